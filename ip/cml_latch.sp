* ------------------------------------------------------------------
* cml_latch.sp  HBT CML D latch
* ------------------------------------------------------------------
.subckt cml_latch dp dn ckp ckn qp qn vcc vss vbn units=8
.param rload = {3000/units}
.param lload = {max((rload-70)/257, 0.8)*1u}

* load
xr1  vcc qp  vss  rppd w=1u l={lload}          $ 0.3 V swing at units x 100 uA
xr2  vcc qn  vss  rppd w=1u l={lload}
cwq  qp  vss 3f
cwqn qn  vss 3f

* track pair
xq1  qn  dp   et  vss  npn13G2 Nx=1
xq2  qp  dn   et  vss  npn13G2 Nx=1

* hold pair
xq3  qn  qp   eh  vss  npn13G2 Nx=1
xq4  qp  qn   eh  vss  npn13G2 Nx=1

* clock pair
xq5  et  ckp  tail vss  npn13G2 Nx=1
xq6  eh  ckn  tail vss  npn13G2 Nx=1
cwt  tail vss 4f

* bleeds
* About 1 uA each holds the emitter node of the off pair one V_BE under its
* bases. Left on off junctions alone, it floats and the clock device can see
* V_CE above 1.6 V.
xm3  et  vbn  vss  vss  sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xm4  eh  vbn  vss  vss  sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* tail
xm1  tail vbn vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units}   $ units x 100 uA
+    ad=1.9p as=3.4p pd=10.8u ps=21.4u
.ends cml_latch
