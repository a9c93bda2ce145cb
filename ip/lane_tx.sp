* ------------------------------------------------------------------
* lane_tx.sp  one transmitter lane, clocks to pads
* ------------------------------------------------------------------
.subckt lane_tx
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31
+ clk5g_p clk5g_n rst en txp txn ck312 ck156
+ pk0 pk1 pk2 pk3 cal0 cal1 cal2 cal3 cal4 bias_ok vcc vdd vss

* clocks
xclock  clk5g_p clk5g_n rst  ck5p ck5n ck2g5p ck2g5n ck1g25p ck1g25n ck1g25
+       ck625 ck312 ck156  vcc vdd vss vbn  clock_chain

* data path
xser
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31
+       ck312 ck625 ck1g25 ck1g25p ck1g25n ck2g5p ck2g5n ck5p ck5n
+       serp sern  vcc vdd vss vbn  serializer
xdriver serp sern  txp txn  leg  pk0 pk1 pk2 pk3  cal0 cal1 cal2 cal3 cal4
+       vcc vdd vss vbn  driver

* bias
xbias   en leg vbn bias_ok  vcc vdd vss  bias

* wire loads at 0.2 fF/um
cwck5p      ck5p      vss  12f     $ 60 um, receiver placed beside the 2:1 stage
cwck5n      ck5n      vss  12f
cwck2g5p    ck2g5p    vss  30f     $ 150 um, clock chain to serializer
cwck2g5n    ck2g5n    vss  30f
cwck1g25p   ck1g25p   vss  30f
cwck1g25n   ck1g25n   vss  30f
cwck1g25    ck1g25    vss  30f
cwck625     ck625     vss  30f
cwck312     ck312     vss  30f
cwserp      serp      vss  20f     $ 100 um, serializer to driver
cwsern      sern      vss  20f
cwleg       leg       vss  20f     $ 100 um, driver to bias
cwvbn       vbn       vss  100f    $ 500 um, bias to every tail
.ends lane_tx
