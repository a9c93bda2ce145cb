cmos_to_cml_tb  1.25 Gb/s CMOS data to CML, biased and unbiased
* ------------------------------------------------------------------
* cmos_to_cml_tb.sp  CMOS to CML swing, delay and stress
* ------------------------------------------------------------------
.include ../../ip/cmos_to_cml.sp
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
xdut  d db qp qn vccd vdd 0 vbn  cmos_to_cml
xoff  d db op on vcc  vdd 0 0    cmos_to_cml

* Stand-in for the a input of ser2, the track pair of its first latch with
* its 200 uA tail.
.subckt ser2_input ip in vcc vss vbn
xqa   la   ip   ea   vss  npn13G2  Nx=1
xqb   lb   in   ea   vss  npn13G2  Nx=1
xra   vcc  la   vss  rppd  w=1u  l=5.53u
xrb   vcc  lb   vss  rppd  w=1u  l=5.53u
xmta  ea   vbn  vss  vss  sg13_hv_nmos  w=10u l=1u ng=2 m=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends ser2_input
xld1  qp qn vcc 0 vbn  ser2_input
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
.meas tran d_rise    when v(d)={vdd/2}  rise=3
.meas tran q_rise    when v(qp)=v(qn)   rise=3
.meas tran d_fall    when v(d)={vdd/2}  fall=3
.meas tran q_fall    when v(qp)=v(qn)   fall=3
.meas tran delay_rise_ps param='(q_rise-d_rise)*1e12'
.meas tran delay_fall_ps param='(q_fall-d_fall)*1e12'
.meas tran i_vcc_ma  avg par('-i(vccd)*1e3')  from=10n to=19.6n

* lv stress, biased and unbiased
.meas tran stress_dg max par('max(v(xdut.cp)-v(d), v(xdut.cn)-v(db))')        from=1n to=20n
.meas tran stress_ds max par('max(v(xdut.cp)-v(xdut.t), v(xdut.cn)-v(xdut.t))') from=1n to=20n
.meas tran off_dg    max par('max(v(xoff.cp)-v(d), v(xoff.cn)-v(db))')        from=1n to=20n
.meas tran off_db    max par('max(v(xoff.cp), v(xoff.cn))')                   from=1n to=20n
.end
