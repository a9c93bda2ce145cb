cmos_to_cml_tb  1.25 Gb/s CMOS data to CML, biased and unbiased
* ------------------------------------------------------------------
* cmos_to_cml_tb.sp  CMOS to CML swing, delay and stress
* ------------------------------------------------------------------
.include ../../ip/cmos_to_cml.sp
.include ../../ip/cml_latch.sp
.include ../../ip/ser2.sp
* The short form keeps the kit cells on the search path, because the runner
* makes every relative .include absolute from this folder.
.inc sg13g2_stdcell.spice
.option warn=1

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
vcc   vcc  0  {vcc}
vdd   vdd  0  {vdd}
vccd  vccd 0  {vcc}
ibn   vcc  vbn  100u
xmbn  vbn  vbn  0  0  sg13_hv_nmos  w=10u l=1u ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ------------------------------------------------------------------
* 1.25 Gb/s data from kit inverters
* ------------------------------------------------------------------
* 0.8 ns bits 0 1 1 0 1 0 0 0 1 1 1 0, repeated, 50 ps edges at the source.
vdat  src  0  pwl(0 {vdd} 0.8n {vdd} 0.85n 0 2.4n 0 2.45n {vdd} 3.2n {vdd} 3.25n 0 4n 0 4.05n {vdd} 6.4n {vdd} 6.45n 0 8.8n 0 8.85n {vdd} 9.6n {vdd}) r=0
xin1  db   src  vdd 0  sg13g2_inv_2
xin2  d    db   vdd 0  sg13g2_inv_2
cwd   d    0  4f
cwdb  db   0  4f

* ------------------------------------------------------------------
* converter, biased and with its tail off
* ------------------------------------------------------------------
xdut  d  db qp qn vccd vdd 0 vbn  cmos_to_cml
xoff  d  db op on vcc  vdd 0 0    cmos_to_cml

* ------------------------------------------------------------------
* load, one ser2 as in the serializer
* ------------------------------------------------------------------
* A second converter with the data inverted feeds the b input, so both
* inputs carry their real load. The 1.25 GHz clock has 50 ohm and 30 ps
* edges, and its rising crossings at 0.5 ns + k x 0.8 ns sample the middle
* of each bit.
xdutb db d  bp bn vcc  vdd 0 vbn  cmos_to_cml
vckp  sckp vcc  pulse(-0.3 0 485p 30p 30p 370p 800p)
vckn  sckn vcc  pulse(0 -0.3 485p 30p 30p 370p 800p)
rckp  sckp ckp  50
rckn  sckn ckn  50
xser  qp qn bp bn ckp ckn sp sn vcc 0 vbn  ser2 units=2
* Latches that hold at t = 0 start from a valid state, because gmin
* stepping would leave them balanced.
.nodeset v(xser.arp)={vcc} v(xser.arn)={vcc-0.3} v(xser.b2p)={vcc-0.3} v(xser.b2n)={vcc}
cwsp  sp   0  10f
cwsn  sn   0  10f

* The converter with its tail off keeps the track pair of a ser2 input with
* its 200 uA tail, because only its stress is measured.
.subckt ser2_input ip in vcc vss vbn
xqa   la   ip   ea   vss  npn13G2  Nx=1
xqb   lb   in   ea   vss  npn13G2  Nx=1
xra   vcc  la   vss  rppd  w=1u  l=5.53u
xrb   vcc  lb   vss  rppd  w=1u  l=5.53u
xmta  ea   vbn  vss  vss  sg13_hv_nmos  w=10u l=1u ng=2 m=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends ser2_input
xld2  op on vcc 0 vbn  ser2_input
cwp   qp   0  10f
cwn   qn   0  10f

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.tran 1p 20n
.meas tran qp_high   max v(qp)  from=10n to=20n
.meas tran qp_low    min v(qp)  from=10n to=20n
.meas tran vcc_node  avg v(vccd) from=10n to=20n
.meas tran swing_mv  param='(qp_high-qp_low)*1e3'
.meas tran drop_mv   param='(vcc_node-qp_high)*1e3'
* settled swing at the ends of the three-bit runs of 1 and of 0
.meas tran run_high  find par('v(qp)-v(qn)') at=15.9n
.meas tran run_low   find par('v(qp)-v(qn)') at=18.3n
.meas tran settled_mv param='(run_high-run_low)/2*1e3'
* The pair switches where d crosses db, which at ss comes before d reaches
* VDD/2 on a falling edge, so the delays start at that crossing.
.meas tran d_rise    when v(d)=v(db)    rise=3
.meas tran q_rise    when v(qp)=v(qn)   rise=3
.meas tran d_fall    when v(d)=v(db)    fall=3
.meas tran q_fall    when v(qp)=v(qn)   fall=3
.meas tran delay_rise_ps param='(q_rise-d_rise)*1e12'
.meas tran delay_fall_ps param='(q_fall-d_fall)*1e12'
.meas tran i_vcc_ma  avg par('-i(vccd)*1e3')  from=10n to=19.6n
.meas tran tail_vds_v find v(xdut.t)       at=15.9n

* first latch of ser2
* Bit k is sampled at 0.5 ns + k x 0.8 ns, and the latch is read at the end
* of its hold phase 0.38 ns later. Each value is signed by the bit sent, so
* the smallest is the margin and a negative one is a wrong bit.
.meas tran l13 find par('v(xser.a1n)-v(xser.a1p)') at=11.28n
.meas tran l14 find par('v(xser.a1n)-v(xser.a1p)') at=12.08n
.meas tran l15 find par('v(xser.a1p)-v(xser.a1n)') at=12.88n
.meas tran l16 find par('v(xser.a1n)-v(xser.a1p)') at=13.68n
.meas tran l17 find par('v(xser.a1p)-v(xser.a1n)') at=14.48n
.meas tran l18 find par('v(xser.a1p)-v(xser.a1n)') at=15.28n
.meas tran l19 find par('v(xser.a1p)-v(xser.a1n)') at=16.08n
.meas tran l20 find par('v(xser.a1n)-v(xser.a1p)') at=16.88n
.meas tran l21 find par('v(xser.a1n)-v(xser.a1p)') at=17.68n
.meas tran l22 find par('v(xser.a1n)-v(xser.a1p)') at=18.48n
.meas tran l23 find par('v(xser.a1p)-v(xser.a1n)') at=19.28n
.meas tran latch_min_mv param='min(min(min(min(l13,l14),min(l15,l16)),min(min(l17,l18),min(l19,l20))),min(min(l21,l22),l23))*1e3'

* lv stress, biased and unbiased
.meas tran stress_dg max par('max(v(xdut.cp)-v(d), v(xdut.cn)-v(db))')        from=1n to=20n
.meas tran stress_ds max par('max(v(xdut.cp)-v(xdut.t), v(xdut.cn)-v(xdut.t))') from=1n to=20n
.meas tran off_dg    max par('max(v(xoff.cp)-v(d), v(xoff.cn)-v(db))')        from=1n to=20n
.meas tran off_db    max par('max(v(xoff.cp), v(xoff.cn))')                   from=1n to=20n
.end
