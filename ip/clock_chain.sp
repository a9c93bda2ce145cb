* ------------------------------------------------------------------
* clock_chain.sp  5 GHz receiver, divider chain and reset
* ------------------------------------------------------------------
.subckt clock_chain clk5g_p clk5g_n rst ck5p ck5n ck2g5p ck2g5n ck1g25p ck1g25n ck1g25
+ ck625 ck312 ck156 vcc vdd vss vbn

* 5 GHz input
xreceiver clk5g_p clk5g_n ck5p ck5n vcc vss vbn  clock_receiver

* reset to CML
* Each divider samples this reset on its own clock, so no retiming is placed here.
xrstp     rstb  rst  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn     rstb  rst  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstcml   rst rstb  resetp resetn  vcc vdd vss vbn  cmos_to_cml

* divide by four
xdiv2g5   ck5p ck5n    resetp resetn  ck2g5p ck2g5n    vcc vss vbn  cml_divider
xdiv1g25  ck2g5p ck2g5n  resetp resetn  ck1g25p ck1g25n  vcc vss vbn  cml_divider

* CMOS clocks
xtocmos   ck1g25p ck1g25n  ck1g25 ck1g25b  vcc vdd vss vbn  cml_to_cmos
xcmosdiv  ck1g25 rst  ck625 ck312 ck156  vdd vss  cmos_divider

* wire loads at 0.2 fF/um
cwrstb     rstb      vss  2f      $ 10 um
cwresetp   resetp    vss  16f     $ 80 um to both dividers
cwresetn   resetn    vss  16f
cwck1g25b  ck1g25b   vss  2f
.ends clock_chain
