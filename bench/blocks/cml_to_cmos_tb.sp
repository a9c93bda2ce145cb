cml_to_cmos_tb  1.25 GHz CML clock from cml_divider to CMOS
* ------------------------------------------------------------------
* cml_to_cmos_tb.sp  CML to CMOS clock, duty cycle and delay
* ------------------------------------------------------------------
.include ../../ip/cml_latch.sp
.include ../../ip/cml_divider.sp
.include ../../ip/cml_to_cmos.sp
.option warn=1

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
vcc   vcc  0  {vcc}
vccd  vccd 0  {vcc}
vddd  vddd 0  {vdd}
vdd   vdd  0  {vdd}
ibn   vcc  vbn  100u
xmbn  vbn  vbn  0  0  sg13_hv_nmos  w=10u l=1u ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ------------------------------------------------------------------
* 2.5 GHz CML clock into the divider
* ------------------------------------------------------------------
* 50 ohm sources swinging VCC to VCC - 0.3 V with 25 ps edges
vsp   sp   0  pulse({vcc-0.3} {vcc} 0 25p 25p 175p 400p)
vsn   sn   0  pulse({vcc} {vcc-0.3} 0 25p 25p 175p 400p)
rsp   sp   c2p  50
rsn   sn   c2n  50
* the divider leaves reset at 1 ns
vrp   rstp 0  pwl(0 {vcc} 1n {vcc} 1.05n {vcc-0.3})
vrn   rstn 0  pwl(0 {vcc-0.3} 1n {vcc-0.3} 1.05n {vcc})
xdiv  c2p c2n rstp rstn ckp ckn vcc 0 vbn  cml_divider

* ------------------------------------------------------------------
* converter and loads
* ------------------------------------------------------------------
vickp ckp  ckpd 0
xdut  ckpd ckn ck ckb vccd vddd 0 vbn  cml_to_cmos
.nodeset v(xdut.x)=0.6 v(xdut.d1)=0.6 v(xdut.y)=0.6 v(xdut.d2)=0.6
cwp   ckp  0  24f
cwn   ckn  0  24f

* The clock pins of cmos_divider (20 fF) and of the eight 4:1 cells (3 fF
* each) stand as capacitors, because with those cells in place behind
* cml_divider the deck finds no operating point.
cpck  ck   0  44f
cwck  ck   0  40f

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.tran 1p 12n
.meas tran ck_rise   when v(ck)={vdd/2}  rise=8
.meas tran ck_fall   when v(ck)={vdd/2}  fall=8
.meas tran ck_next   when v(ck)={vdd/2}  rise=9
.meas tran high_frac param='(ck_fall-ck_rise)/(ck_next-ck_rise)'
.meas tran duty      param='high_frac-floor(high_frac)'
.meas tran ckp_cross when v(ckp)=v(ckn) rise=8
.meas tran lag_frac  param='(ck_rise-ckp_cross)/800p'
.meas tran delay_ps  param='(lag_frac-floor(lag_frac))*800'
.meas tran i_vcc_ma  avg par('-i(vccd)*1e3')  from=4n to=12n
.meas tran i_vdd_ma  avg par('-i(vddd)*1e3')  from=4n to=12n
.meas tran q_ckp     integ i(vickp)  from=8n to=8.4n
.meas tran c_ckp_ff  param='abs(q_ckp)/0.3*1e15'
.end
