* ------------------------------------------------------------------
* cml_divider.sp  CML divide by two with synchronous reset release
* ------------------------------------------------------------------
.subckt cml_divider ckp ckn rstp rstn qp qn vcc vss vbn

* ------------------------------------------------------------------
* latch with reset
* ------------------------------------------------------------------
* The reset device xq7 takes the whole tail and pulls qp low. Its base must
* sit 0.15 V above the clock high level to win, and 0.3 V below it to let go.
.subckt divider_latch dp dn ckp ckn rst qp qn vcc vss vbn units=6
.param rload = {3000/units}
.param lload = {max((rload-70)/257, 0.8)*1u}

* load
xr1  vcc qp  vss  rppd w=1u l={lload}          $ 0.3 V swing at units x 100 uA
xr2  vcc qn  vss  rppd w=1u l={lload}
cwq  qp  vss 3f
cwqn qn  vss 3f

* track and hold pairs
xq1  qn  dp   et  vss  npn13G2 Nx=1
xq2  qp  dn   et  vss  npn13G2 Nx=1
xq3  qn  qp   eh  vss  npn13G2 Nx=1
xq4  qp  qn   eh  vss  npn13G2 Nx=1

* clock pair and reset device
xq5  et  ckp  tail vss  npn13G2 Nx=1
xq6  eh  ckn  tail vss  npn13G2 Nx=1
xq7  er  rst  tail vss  npn13G2 Nx=1
cwt  tail vss 4f

* reset cascode
* An hv NMOS with its gate on vcc, so er always has a channel to qp. An HBT
* cascode left er on the bleed and two off junctions while idle, where
* Newton swung it by kilovolts and no operating point was found.
xm5  qp  vcc  er   vss  sg13_hv_nmos w=20u l=0.45u ng=4
+    ad=2.0p as=3.0p pd=12u ps=18u

* bleeds, about 1 uA each
xm2  er  vbn  vss  vss  sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xm3  et  vbn  vss  vss  sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xm4  eh  vbn  vss  vss  sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* tail
xm1  tail vbn vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units}   $ units x 100 uA
+    ad=1.9p as=3.4p pd=10.8u ps=21.4u
.ends divider_latch

* ------------------------------------------------------------------
* divider
* ------------------------------------------------------------------

* clock buffer
* The followers drop the clock 0.15 V further through xrs1 and xrs2, so the
* reset device in every latch can outvote the clock pair.
xqc1  vcc  ckp  cfp  vss  npn13G2 Nx=1
xqc2  vcc  ckn  cfn  vss  npn13G2 Nx=1
xrs1  cfp  cbp  vss  rppd w=1u l=1.19u                 $ 375 ohm at 0.4 mA
xrs2  cfn  cbn  vss  rppd w=1u l=1.19u
xmc1  cbp  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=4
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmc2  cbn  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=4
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u
cwc1  cbp  vss  8f
cwc2  cbn  vss  8f

* reset level shift
* The reset devices need a 0.6 V swing, which an HBT pair with its inputs
* shifted down would buy with V_CE above 1.6 V. hv NMOS pairs make it.
xma1  vcc  rstp ra   vss  sg13_hv_nmos w=20u l=0.45u ng=4
+     ad=2.0p as=3.0p pd=12u ps=18u
xma2  rh   rstn ra   vss  sg13_hv_nmos w=20u l=0.45u ng=4
+     ad=2.0p as=3.0p pd=12u ps=18u
xra   vcc  rh   vss  rppd w=1u l=11.4u                 $ 3 kohm, 0.6 V at 0.2 mA
xmat  ra   vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=2
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u
xqa   vcc  rh   rsa  vss  npn13G2 Nx=1
xmaf  rsa  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=1
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u

* reset sampler
* The raw reset sets the sampler at once. The release passes only through
* its slave, which opens on the rising clock edge.
xls1  rstn rstp cbn  cbp  rsa  sm   smn  vcc vss vbn  divider_latch units=3   $ sampler carries no fan-out
xls2  sm   smn  cbp  cbn  rsa  ss   ssn  vcc vss vbn  divider_latch units=3

* sampled reset level shift
xmb1  vcc  ssn  sb   vss  sg13_hv_nmos w=20u l=0.45u ng=4
+     ad=2.0p as=3.0p pd=12u ps=18u
xmb2  sh   ss   sb   vss  sg13_hv_nmos w=20u l=0.45u ng=4
+     ad=2.0p as=3.0p pd=12u ps=18u
xrb   vcc  sh   vss  rppd w=1u l=11.4u
xmbt  sb   vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=2
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u
xqb   vcc  sh   rsd  vss  npn13G2 Nx=1
xmbf  rsd  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=2
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u
cwr   rsd  vss  4f

* divide by two
* The master opens on the low clock phase and the slave on the high one. The
* first rising output edge is therefore the rising clock edge after the
* sampling edge, whether the sampled reset lets go in the high or the low
* phase, as long as it lets go within one clock period less the master setup.
xlm   qn   qp   cbn  cbp  rsd  mp   mn   vcc vss vbn  divider_latch units=6
xlsl  mp   mn   cbp  cbn  rsd  qp   qn   vcc vss vbn  divider_latch units=6   $ 0.6 mA drives the next divider and four ser2 clocks
.ends cml_divider
