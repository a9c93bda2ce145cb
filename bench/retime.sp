retime  serializer crossings of one copy shifted against a reference chain
* ------------------------------------------------------------------
* retime.sp  reference chain and one shifted copy
* ------------------------------------------------------------------
.include ../ip/clock_receiver.sp
.include ../ip/cml_latch.sp
.include ../ip/cml_divider.sp
.include ../ip/cml_to_cmos.sp
.include ../ip/cmos_divider.sp
.include ../ip/mux4_cmos.sp
.include ../ip/cmos_to_cml.sp
.include ../ip/ser2.sp
.include sg13g2_stdcell.spice

* shift and time step of this run, tail gate and start of this corner
.include retime_shift.spi
.include retime_start.spi

* With KLU's default pivoting the deck at ss_bcs_hot met a singular matrix
* at the delay rppd's node in every method. Gmin stepping is left out so
* that a failed direct Newton goes to source stepping at once.
.option warn=1 klu pivrel=1e-2 pivtol=1e-12 gminsteps=0

* ==================================================================
* timing
* ==================================================================

.param lead       = 350p
.param first_edge = 1.2n
.param word_change= 3.2n
.param bit        = 800p
.param tail       = 0.7n
.param start      = {lead + max(0, -shift)}
.param copy_start = {start + shift}
.param change     = {start + first_edge + word_change}
.param stop       = {start + first_edge + 9.5*bit + max(0, shift) + tail}

* ==================================================================
* sources
* ==================================================================

* supplies and tail gate
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
vbench vddl  0  {vdd}
vvbn   vbn   0  {vbn_volts}
cwvbn  vbn   0  100f

* 5 GHz feeds, 600 mVppd into each receiver's 100 ohm, floating between
* their 50 ohm resistors as behind the board's coupling capacitors. Each is
* pulse(0.6 -0.6 delay 25p 25p 75p 200p) as its first level from a source
* and its edges from a behavioural source, which sets no breakpoints. The
* pulse source's breakpoints of a shifted copy fell between the
* reference's, and every one restarted the step small: 2714 time points
* against 1484 at tt and -342 ps. Source stepping scales no behavioural
* source, so the first level stays in a plain one: with the whole feed in
* the behavioural source no method found the operating point at ss_bcs_hot.
.func phase(t) {t - 200p*floor(t/200p)}
.func edges(t) {-1.2*u(t)*(min(1, phase(t)/25p) - max(0, min(1, (phase(t) - 100p)/25p)))}
vclkr  snr fr   0.6
bclkr  fr  spr  v = edges(time - {start})
rclkpr spr clkpr 50
rclknr snr clknr 50
vclk1  sn1 f1   0.6
bclk1  f1  sp1  v = edges(time - {copy_start})
rclkp1 sp1 clkp1 50
rclkn1 sn1 clkn1 50

* Each chain's reset rises from the start and lets go 200 ps before its
* feed's first edge, so that every chain starts as after a reset in the
* lane. The reference's CMOS divider is held out of reset, its count set.
vrstr  rstsourcer 0  pwl(0 0 50p {vdd} {start - 200p} {vdd} {start - 150p} 0)
rrstr  rstsourcer rstr  50
vrst1  rstsource1 0  pwl(0 0 50p {vdd} {copy_start - 200p} {vdd} {copy_start - 150p} 0)
rrst1  rstsource1 rst1  50
vrstcmos rstcmos 0  0

* words, the first from the start and the second inside the capture window
vwa0  wa0 0  pwl(0 0      {change} 0      {change + 50p} {vdd})
vwa1  wa1 0  pwl(0 {vdd}  {change} {vdd}  {change + 50p} {vdd})
vwa2  wa2 0  pwl(0 0      {change} 0      {change + 50p} 0)
vwa3  wa3 0  pwl(0 0      {change} 0      {change + 50p} 0)
vwb0  wb0 0  pwl(0 {vdd}  {change} {vdd}  {change + 50p} 0)
vwb1  wb1 0  pwl(0 0      {change} 0      {change + 50p} 0)
vwb2  wb2 0  pwl(0 0      {change} 0      {change + 50p} {vdd})
vwb3  wb3 0  pwl(0 {vdd}  {change} {vdd}  {change + 50p} 0)

* one kit buffer a bit, as in the lane
xbufa0  da0  wa0  vddl 0  sg13g2_buf_1
xbufa1  da1  wa1  vddl 0  sg13g2_buf_1
xbufa2  da2  wa2  vddl 0  sg13g2_buf_1
xbufa3  da3  wa3  vddl 0  sg13g2_buf_1
xbufb0  db0  wb0  vddl 0  sg13g2_buf_1
xbufb1  db1  wb1  vddl 0  sg13g2_buf_1
xbufb2  db2  wb2  vddl 0  sg13g2_buf_1
xbufb3  db3  wb3  vddl 0  sg13g2_buf_1
cwda0   da0  0  20f
cwda1   da1  0  20f
cwda2   da2  0  20f
cwda3   da3  0  20f
cwdb0   db0  0  20f
cwdb1   db1  0  20f
cwdb2   db2  0  20f
cwdb3   db3  0  20f

* ==================================================================
* reference chain
* ==================================================================

xref  clkpr clknr rstr rstcmos  ck5p ck5n ck2g5p ck2g5n ck1g25p ck1g25n ck1g25
+     ck625 ck312 ck156  vcc vdd 0 vbn  retime_reference

* lane wires
cwck5p      ck5p      0  18f
cwck5n      ck5n      0  18f
cwck2g5p    ck2g5p    0  42f
cwck2g5n    ck2g5n    0  42f
cwck1g25p   ck1g25p   0  30f
cwck1g25n   ck1g25n   0  30f
cwck1g25    ck1g25    0  70f
cwck625     ck625     0  70f
cwck312     ck312     0  70f
cwd1g25p    d1g25p    0  24f
cwd1g25n    d1g25n    0  24f

* the serializer's delay of the 8:4 clock
xrd84p    ck1g25p d1g25p  0  rppd  w=1u  l=7u
xrd84n    ck1g25n d1g25n  0  rppd  w=1u  l=7u

* Pins of the lane's blocks that the deck leaves out: 3.0 fF on ck312 and
* ck625 and 11.0 fF on ck1g25 a 4:1 cell (mux4_cmos_pins_tb, tt), the
* clock followers of the CML stages, and the clock tree and word buffers.
cpck1g25  ck1g25  0  {8*11.0f}
cpck312   ck312   0  {6*3.0f}
cpck625   ck625   0  {6*3.0f}
xpin841   d1g25p d1g25n vcc 0 vbn  clock_pin units=2
xpin842   d1g25p d1g25n vcc 0 vbn  clock_pin units=2
xpin843   d1g25p d1g25n vcc 0 vbn  clock_pin units=2
xpin42a   ck2g5p ck2g5n vcc 0 vbn  clock_pin units=3
xpin42b   ck2g5p ck2g5n vcc 0 vbn  clock_pin units=3
xpin21    ck5p ck5n vcc 0 vbn  clock_pin units=4
xtree     tree  ck312  vddl 0  sg13g2_buf_4
cwtree    tree  0  10f
xword     word  ck156  vddl 0  sg13g2_buf_4

* ==================================================================
* shifted copy
* ==================================================================

xc1  clkp1 clkn1 rst1 ck312 ck625 d1g25p d1g25n
+     da0 da1 da2 da3 db0 db1 db2 db3  vcc vdd 0 vbn  retime_copy

* ==================================================================
* subcircuits
* ==================================================================

* The blocks and wires of clock_chain, the CMOS divider's reset on a pin
* of its own.
.subckt retime_reference clk5g_p clk5g_n rst rstcmos ck5p ck5n ck2g5p ck2g5n ck1g25p ck1g25n ck1g25
+ ck625 ck312 ck156 vcc vdd vss vbn

* 5 GHz input
xreceiver clk5g_p clk5g_n ck5p ck5n vcc vss vbn  clock_receiver

* reset to CML
xrstp     rstb  rst  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn     rstb  rst  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstcml   rst rstb  resetp resetn  vcc vdd vss vbn  cmos_to_cml

* divide by four
xdiv2g5   ck5p ck5n    resetp resetn  ck2g5p ck2g5n    vcc vss vbn  cml_divider
xdiv1g25  ck2g5p ck2g5n  resetp resetn  ck1g25p ck1g25n  vcc vss vbn  cml_divider

* CMOS clocks
xtocmos   ck1g25p ck1g25n  ck1g25 ck1g25b  vcc vdd vss vbn  cml_to_cmos
xcmosdiv  ck1g25 rstcmos  ck625 ck312 ck156  vdd vss  cmos_divider

* wire loads at 0.2 fF/um
cwrstb     rstb      vss  2f
cwresetp   resetp    vss  16f
cwresetn   resetn    vss  16f
cwck1g25b  ck1g25b   vss  2f
.ends retime_reference

* The rest of a clock chain on a feed of its own, two 4:1 cells on its
* ck1g25, an 8:4 stage on the reference's delayed clock and a 4:2 stage on
* its own ck2g5.
.subckt retime_copy clk5g_p clk5g_n rst ck312 ck625 ck1g25pr ck1g25nr
+ da0 da1 da2 da3 db0 db1 db2 db3 vcc vdd vss vbn

* 5 GHz input
xreceiver clk5g_p clk5g_n ck5p ck5n vcc vss vbn  clock_receiver

* reset to CML
xrstp     rstb  rst  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn     rstb  rst  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstcml   rst rstb  resetp resetn  vcc vdd vss vbn  cmos_to_cml

* divide by four
xdiv2g5   ck5p ck5n    resetp resetn  ck2g5p ck2g5n    vcc vss vbn  cml_divider
xdiv1g25  ck2g5p ck2g5n  resetp resetn  ck1g25p ck1g25n  vcc vss vbn  cml_divider

* CMOS clock, the divider standing as its pin
xtocmos   ck1g25p ck1g25n  ck1g25 ck1g25b  vcc vdd vss vbn  cml_to_cmos

* wire loads
cwrstb     rstb      vss  2f
cwresetp   resetp    vss  16f
cwresetn   resetn    vss  16f
cwck1g25b  ck1g25b   vss  2f
cwck5p     ck5p      vss  18f
cwck5n     ck5n      vss  18f
cwck2g5p   ck2g5p    vss  42f
cwck2g5n   ck2g5n    vss  42f
cwck1g25p  ck1g25p   vss  30f
cwck1g25n  ck1g25n   vss  30f
cwck1g25   ck1g25    vss  70f
cwd1g25p   d1g25p    vss  24f
cwd1g25n   d1g25n    vss  24f

* the serializer's delay of the 8:4 clock
xrd84p    ck1g25p d1g25p  vss  rppd  w=1u  l=7u
xrd84n    ck1g25n d1g25n  vss  rppd  w=1u  l=7u

* pins of the blocks the copy leaves out (cmos_divider_pins_tb, tt)
cpdivck    ck1g25  vss  19.9f
cpcells    ck1g25  vss  {6*11.0f}
xpin840    d1g25p d1g25n vcc vss vbn  clock_pin units=2
xpin841    d1g25p d1g25n vcc vss vbn  clock_pin units=2
xpin842    d1g25p d1g25n vcc vss vbn  clock_pin units=2
xpin843    d1g25p d1g25n vcc vss vbn  clock_pin units=2
xpin42     ck2g5p ck2g5n vcc vss vbn  clock_pin units=3
xpin21     ck5p ck5n vcc vss vbn  clock_pin units=4

* 4:1 cells and converters
xcella  da0 da1 da2 da3  ck312 ck625 ck1g25  qa qba  vdd vss  mux4_cmos
xconva  qa qba  cmlap cmlan  vcc vdd vss vbn  cmos_to_cml
xcellb  db0 db1 db2 db3  ck312 ck625 ck1g25  qb qbb  vdd vss  mux4_cmos
xconvb  qb qbb  cmlbp cmlbn  vcc vdd vss vbn  cmos_to_cml
cwqa    qa    vss  4f
cwqba   qba   vss  4f
cwcmlap cmlap vss  10f
cwcmlan cmlan vss  10f
cwqb    qb    vss  4f
cwqbb   qbb   vss  4f
cwcmlbp cmlbp vss  10f
cwcmlbn cmlbn vss  10f

* 8:4 on the reference clock, inverted as in the serializer
x84  cmlap cmlan cmlbp cmlbn  ck1g25nr ck1g25pr  halfp halfn  vcc vss vbn  ser2
cwhalfp  halfp  vss  12f
cwhalfn  halfn  vss  12f

* 4:2 on this copy's clock, its b input from a converter at rest
xrest    vss vdd  restp restn  vcc vdd vss vbn  cmos_to_cml
cwrestp  restp  vss  12f
cwrestn  restn  vss  12f
x42  halfp halfn restp restn  ck2g5p ck2g5n  quarterp quartern  vcc vss vbn  ser2 units=3
cwquarp  quarterp vss  8f
cwquarn  quartern vss  8f
.ends retime_copy

* Emitter followers of a CML stage's clock input. They stand for a pin's
* load only and run without self-heating: with it, the first Newton
* iterate at ss and 105 C took their thermal nodes to NaN.
.subckt clock_pin ckp ckn vcc vss vbn units=2
xqc1  vcc ckp cbp vss  npn13G2 Nx=1 selft=0
xqc2  vcc ckn cbn vss  npn13G2 Nx=1 selft=0
xmc1  cbp vbn vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units} ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmc2  cbn vbn vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units} ad=1.9p as=3.4p pd=10.8u ps=21.4u
cwc1  cbp vss  30f
cwc2  cbn vss  30f
.ends clock_pin

* ==================================================================
* run
* ==================================================================

.tran {step} {stop} 0 {step}

.control
* The op run stops after the first step of its transient, whose operating
* point holds the .ic states that a plain op leaves out, and saves it for
* the others. At ss a 0.1 ps run stopped on that first step (timestep too
* small at an HBT of the receiver), and one 7 ps step did not.
if $?retime_op
  tran 7p 7p 0 7p
  wrnodev retime_found.spi
else
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  save v(ck1g25) v(ck312) v(d1g25p) v(d1g25n) v(xc1.ck1g25) v(xc1.qa) v(xc1.qb)
  + v(xc1.cmlap) v(xc1.cmlan) v(xc1.cmlbp) v(xc1.cmlbn) v(xc1.halfp) v(xc1.halfn)
  + v(xc1.ck2g5p) v(xc1.ck2g5n) v(xc1.x84.a1p) v(xc1.x84.a1n) v(xc1.x84.b1p) v(xc1.x84.b1n)
  + v(xc1.x42.a1p) v(xc1.x42.a1n) v(xc1.xcella.h0) v(xc1.xcella.f0) v(xc1.xcella.m)
  run
  wrdata waves.dat v(ck1g25) v(ck312) v(d1g25p) v(d1g25n) v(xc1.ck1g25) v(xc1.qa) v(xc1.qb)
  + v(xc1.cmlap) v(xc1.cmlan) v(xc1.cmlbp) v(xc1.cmlbn) v(xc1.halfp) v(xc1.halfn)
  + v(xc1.ck2g5p) v(xc1.ck2g5n) v(xc1.x84.a1p) v(xc1.x84.a1n) v(xc1.x84.b1p) v(xc1.x84.b1n)
  + v(xc1.x42.a1p) v(xc1.x42.a1n) v(xc1.xcella.h0) v(xc1.xcella.f0) v(xc1.xcella.m)
end
rusage all
quit
.endc
.end
