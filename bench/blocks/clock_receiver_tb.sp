clock_receiver_tb  5 GHz input at 300 mVppd, output swing and duty cycle
* ------------------------------------------------------------------
* clock_receiver_tb.sp  clock receiver at the lowest input swing
* ------------------------------------------------------------------
.include ../../ip/clock_receiver.sp
.include ../../ip/cml_latch.sp
.include ../../ip/cml_divider.sp
.include ../../ip/mux2_halfrate.sp
.option warn=1
.param swing=0.3

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
vcc   vcc  0  {vcc}
vccr  vccr 0  {vcc}
ibn   vcc  vbn  100u
xmbn  vbn  vbn  0  0  sg13_hv_nmos  w=10u l=1u ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ------------------------------------------------------------------
* board source, 2 x 50 ohm, 25 ps edges, AC coupled
* ------------------------------------------------------------------
* Each source swings swing/2 open circuit, so the terminated input sees
* swing peak to peak differential. The waveform starts at its mean to keep
* the coupling capacitors from charging for microseconds.
vsp   sp   0  pwl(0 0 12.5p {swing/2} 87.5p {swing/2} 112.5p {-swing/2} 187.5p {-swing/2} 200p 0) r=0
vsn   sn   0  pwl(0 0 12.5p {-swing/2} 87.5p {-swing/2} 112.5p {swing/2} 187.5p {swing/2} 200p 0) r=0
rsp   sp   bp  50
rsn   sn   bn  50
ccp   bp   padp  100n
ccn   bn   padn  100n
cpadp padp 0  150f
cpadn padn 0  150f

* ------------------------------------------------------------------
* receiver and its loads
* ------------------------------------------------------------------
xdut  padp padn ckp ckn vccr 0 vbn  clock_receiver
cwp   ckp  0  6f
cwn   ckn  0  6f

* the 2:1 mux with its data held, and the first divider, which leaves
* reset at 0.5 ns
vdhi  dhi  0  {vcc}
vdlo  dlo  0  {vcc-0.3}
xmux  dhi dlo dlo dhi ckp ckn mq mqn vcc 0 vbn  mux2_halfrate
vrsp  rstp 0  pwl(0 {vcc} 0.5n {vcc} 0.55n {vcc-0.3})
vrsn  rstn 0  pwl(0 {vcc-0.3} 0.5n {vcc-0.3} 0.55n {vcc})
xdiv  ckp ckn rstp rstn c2p c2n vcc 0 vbn  cml_divider

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.tran 1p 3n
.meas tran ckp_high  max v(ckp)         from=2n to=3n
.meas tran ckp_low   min v(ckp)         from=2n to=3n
.meas tran vcc_node  avg v(vcc)         from=2n to=3n
.meas tran swing_mv  param='(ckp_high-ckp_low)*1e3'
.meas tran drop_mv   param='(vcc_node-ckp_high)*1e3'
.meas tran in_rise   when v(padp)=v(padn)  rise=10
.meas tran out_rise  when v(ckp)=v(ckn)    rise=10
.meas tran out_fall  when v(ckp)=v(ckn)    fall=10
.meas tran out_next  when v(ckp)=v(ckn)    rise=11
.meas tran high_frac param='(out_fall-out_rise)/(out_next-out_rise)'
.meas tran duty      param='high_frac-floor(high_frac)'
.meas tran lag_frac  param='(out_rise-in_rise)/200p'
.meas tran delay_ps  param='(lag_frac-floor(lag_frac))*200'
.meas tran i_vcc_ma  avg par('-i(vccr)*1e3')  from=2n to=3n
.end
