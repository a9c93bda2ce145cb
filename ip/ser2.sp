* ------------------------------------------------------------------
* ser2.sp  CML 2:1 serializer with latch retiming
* ------------------------------------------------------------------
.subckt ser2 ap an bp bn ckp ckn qp qn vcc vss vbn units=2
.param rsel = {1500/units}
.param lsel = {max((rsel-70)/257, 0.8)*1u}

* clock buffer
xqc1  vcc  ckp  cbp  vss  npn13G2 Nx=1
xqc2  vcc  ckn  cbn  vss  npn13G2 Nx=1
xmc1  cbp  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units}   $ scales with the six clock pairs it drives
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmc2  cbn  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units}
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u
cwc1  cbp  vss  10f
cwc2  cbn  vss  10f

* a retiming, master and slave
xla1  ap   an   cbn  cbp  a1p  a1n  vcc vss vbn  cml_latch units={units}
xla2  a1p  a1n  cbp  cbn  arp  arn  vcc vss vbn  cml_latch units={units}

* b retiming, master, slave and master
xlb1  bp   bn   cbn  cbp  b1p  b1n  vcc vss vbn  cml_latch units={units}
xlb2  b1p  b1n  cbp  cbn  b2p  b2n  vcc vss vbn  cml_latch units={units}
xlb3  b2p  b2n  cbn  cbp  brp  brn  vcc vss vbn  cml_latch units={units}

* select, a while the clock is low
xrs1  vcc  qp   vss  rppd w=1u l={lsel}              $ 0.3 V swing at 2 x units x 100 uA
xrs2  vcc  qn   vss  rppd w=1u l={lsel}
xqs1  qn   arp  esa  vss  npn13G2 Nx=1
xqs2  qp   arn  esa  vss  npn13G2 Nx=1
xqs3  qn   brp  esb  vss  npn13G2 Nx=1
xqs4  qp   brn  esb  vss  npn13G2 Nx=1
xqs5  esa  cbn  ts   vss  npn13G2 Nx=1
xqs6  esb  cbp  ts   vss  npn13G2 Nx=1
xms   ts   vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={2*units}
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u

* select emitter bleeds, about 1 uA each
xmba  esa  vbn  vss vss  sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmbb  esb  vbn  vss vss  sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* wire loads
cwq1  qp   vss  5f
cwq2  qn   vss  5f
.ends ser2
