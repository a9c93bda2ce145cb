* ------------------------------------------------------------------
* mux2_halfrate.sp  Half-rate CML 2:1 mux, 5 GHz clock
* ------------------------------------------------------------------
.subckt mux2_halfrate ap an bp bn ckp ckn qp qn vcc vss vbn

* clock buffer
xqc1  vcc  ckp  cbp  vss  npn13G2 Nx=1
xqc2  vcc  ckn  cbn  vss  npn13G2 Nx=1
xmc1  cbp  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=4       $ 0.4 mA drives six clock pairs
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmc2  cbn  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=4
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u
cwc1  cbp  vss  12f
cwc2  cbn  vss  12f

* a retiming, master and slave
xla1  ap   an   cbn  cbp  a1p  a1n  vcc vss vbn  cml_latch units=4   $ 0.4 mA, 750 ohm loads settle in a 100 ps phase
xla2  a1p  a1n  cbp  cbn  arp  arn  vcc vss vbn  cml_latch units=4

* b retiming, master, slave and master
xlb1  bp   bn   cbn  cbp  b1p  b1n  vcc vss vbn  cml_latch units=4
xlb2  b1p  b1n  cbp  cbn  b2p  b2n  vcc vss vbn  cml_latch units=4
xlb3  b2p  b2n  cbn  cbp  brp  brn  vcc vss vbn  cml_latch units=4

* select, a while the clock is low
xrs1  vcc  qp   vss  rppd w=2u l=1.67u               $ 250 ohm, 0.3 V swing at 1.2 mA
xrs2  vcc  qn   vss  rppd w=2u l=1.67u
xqs1  qn   arp  esa  vss  npn13G2 Nx=2                 $ two emitters for 1.2 mA
xqs2  qp   arn  esa  vss  npn13G2 Nx=2
xqs3  qn   brp  esb  vss  npn13G2 Nx=2
xqs4  qp   brn  esb  vss  npn13G2 Nx=2
xqs5  esa  cbn  ts   vss  npn13G2 Nx=2
xqs6  esb  cbp  ts   vss  npn13G2 Nx=2
xms   ts   vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m=12   $ 1.2 mA for 10 Gb/s into the predriver
+     ad=1.9p as=3.4p pd=10.8u ps=21.4u

* select emitter bleeds, about 1 uA each
xmba  esa  vbn  vss vss  sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmbb  esb  vbn  vss vss  sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* wire loads
cwq1  qp   vss  10f
cwq2  qn   vss  10f
.ends mux2_halfrate
