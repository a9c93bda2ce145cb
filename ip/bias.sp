* ------------------------------------------------------------------
* bias.sp  bandgap across the leg copy, vbn and bias_ok
* ------------------------------------------------------------------
.subckt bias en leg vbn bias_ok vcc vdd vss

* ------------------------------------------------------------------
* bandgap core
* ------------------------------------------------------------------
xq1   c1   vbg  e1   vss  npn13G2 Nx=1
xq2   c2x  vbg  e2   vss  npn13G2 Nx=8
xr1   e2   e1   vss  rppd w=1u l=10.2u           $ 2.7 kohm, 20 uA a side
xr2   e1   vss  vss  rppd w=1u l=28u             $ sets the zero temperature coefficient

* mirror load
* The mirror gate is driven by a follower from c2, because a plain diode put
* c2 one V_SG under vcc, which is 0.1 V below vbg at ss.
xqx   vcc  c2   gm   vss  npn13G2 Nx=1
xrgm  gm   vss  vss  rppd w=0.5u l=380u          $ 200 kohm
xmp2  c2   gm   vcc  vcc  sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp1  p    gm   vcc  vcc  sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* Both collectors hang 0.5 V under the mirror to keep V_CE under 1.6 V at ff.
xrls1 p    c1   vss  rppd w=0.5u l=42u           $ 22 kohm
xrls2 c2   c2x  vss  rppd w=0.5u l=42u
xcp   p    vss  cap_cmim w=20u l=20u             $ 0.6 pF, dominant pole of the core

* follower and reference current
xq3   vrefhi p  vbg  vss  npn13G2 Nx=1
xra0  vbg  a1   vss  rppd w=1u l=3u
xra1  a1   a2   vss  rppd w=1u l=3u
xra2  a2   a3   vss  rppd w=1u l=3u
xra3  a3   a4   vss  rppd w=1u l=3u
xra4  a4   a5   vss  rppd w=1u l=3u
xra5  a5   a6   vss  rppd w=1u l=3u
xra6  a6   a7   vss  rppd w=1u l=3u
xra7  a7   a8   vss  rppd w=1u l=3u
xra8  a8   a9   vss  rppd w=1u l=3u
xra9  a9   a10  vss  rppd w=1u l=3u
xra10 a10  a11  vss  rppd w=1u l=3u
xra11 a11  a12  vss  rppd w=1u l=3u
xra12 a12  a13  vss  rppd w=1u l=3u
xra13 a13  a14  vss  rppd w=1u l=3u
xra14 a14  a15  vss  rppd w=1u l=3u
xra15 a15  a16  vss  rppd w=1u l=3u
xra16 a16  a17  vss  rppd w=1u l=3u
xra17 a17  a18  vss  rppd w=1u l=3u
xra18 a18  a19  vss  rppd w=1u l=3u
xra19 a19  a20  vss  rppd w=1u l=3u
xra20 a20  a21  vss  rppd w=1u l=3u
xra21 a21  a22  vss  rppd w=1u l=3u
xra22 a22  a23  vss  rppd w=1u l=3u
xra23 a23  a24  vss  rppd w=1u l=3u
xra24 a24  vss  vss  rppd w=1u l=3u

* reference below vcc
* The same unit stripes as above, so vcc - vrefhi is the bandgap times 12/25
* (0.5 V). tap sits at 11/12 of that drop.
xrb0  vcc  b1     vss  rppd w=1u l=3u
xrb1  b1   b2     vss  rppd w=1u l=3u
xrb2  b2   b3     vss  rppd w=1u l=3u
xrb3  b3   b4     vss  rppd w=1u l=3u
xrb4  b4   b5     vss  rppd w=1u l=3u
xrb5  b5   b6     vss  rppd w=1u l=3u
xrb6  b6   b7     vss  rppd w=1u l=3u
xrb7  b7   b8     vss  rppd w=1u l=3u
xrb8  b8   b9     vss  rppd w=1u l=3u
xrb9  b9   b10    vss  rppd w=1u l=3u
xrb10 b10  tap    vss  rppd w=1u l=3u
xrb11 tap  vrefhi vss  rppd w=1u l=3u

* start-up
* st stays high until vbg is up. Through stb it pulls p towards vcc and it
* draws c2 down, so the core nodes follow a 100 ns supply ramp and no core
* HBT sees the whole of vcc while it is still off.
xrsu  vcc  st   vss  rppd w=0.5u l=760u          $ 400 kohm, 6 uA while running
xmsd  st   vbg  vss  vss  sg13_hv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsb  vcc  stb  vss  rppd w=0.5u l=190u          $ 100 kohm
xmsi  stb  st   vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp  p    stb  vcc  vcc  sg13_hv_pmos w=4u   l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrsk  c2   sk   vss  rppd w=0.5u l=95u           $ 50 kohm
xmsk  sk   st   vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------
* level shift
* ------------------------------------------------------------------
* The hv PMOS loads need 1.2 to 1.5 V of V_SG, so the compared nodes near
* vcc are moved down one V_BE before they reach the pairs.
xqfl  vcc  leg    la   vss  npn13G2 Nx=1
xqfr  vcc  vrefhi lr   vss  npn13G2 Nx=1
xqft  vcc  tap    lt   vss  npn13G2 Nx=1
xqfp  cp   p      lp   vss  npn13G2 Nx=1
xrcp  vcc  cp   vss  rppd w=0.5u l=75u           $ keeps V_CE under 1.6 V at ff
* sinks, with 0.2 V in each collector for V_CE while the leg is idle at ff
xqsl  kl   vbg    sl   vss  npn13G2 Nx=1
xqsr  kr   vbg    sr   vss  npn13G2 Nx=1
xqst  kt   vbg    stt  vss  npn13G2 Nx=1
xqsp  kp   vbg    sp   vss  npn13G2 Nx=1
xrkl  la   kl   vss  rppd w=0.5u l=38u
xrkr  lr   kr   vss  rppd w=0.5u l=38u
xrkt  lt   kt   vss  rppd w=0.5u l=38u
xrkp  lp   kp   vss  rppd w=0.5u l=38u
xrsl  sl   vss  vss  rppd w=0.5u l=75u           $ 10 uA
xrsr  sr   vss  vss  rppd w=0.5u l=75u
xrst  stt  vss  vss  rppd w=0.5u l=75u
xrsp  sp   vss  vss  rppd w=0.5u l=75u

* ------------------------------------------------------------------
* leg regulator
* ------------------------------------------------------------------
* input stage, mirror diode on the reference side
xqa   s1   la   ea1  vss  npn13G2 Nx=1
xqb   na   lr   ea2  vss  npn13G2 Nx=1
xre1  ea1  ea   vss  rppd w=0.5u l=38u           $ 20 kohm, sets the loop bandwidth
xre2  ea2  ea   vss  rppd w=0.5u l=38u
xrt   ea   vss  vss  rppd w=0.5u l=85u           $ 10 uA tail
xmpa  na   na   vcc  vcc  sg13_hv_pmos w=4u  l=2u  ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpb  s1   na   vcc  vcc  sg13_hv_pmos w=4u  l=2u  ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Matched 2 uA bleeds keep the mirror on while a pair side is cut off, which
* otherwise let na float up to 1.6 V of V_CE on xqb during the ff ramp.
xqbl1 na   vbg  bl1  vss  npn13G2 Nx=1
xqbl2 s1   vbg  bl2  vss  npn13G2 Nx=1
xrbl1 bl1  vss  vss  rppd w=0.5u l=290u
xrbl2 bl2  vss  vss  rppd w=0.5u l=290u

* output stage
* A single stage offset the leg by 10 mV at ss because its mirror output sat
* 0.7 V above the diode side. The second stage keeps both at one V_SG.
xmsw  gs   hb   vcc  vcc  sg13_hv_pmos w=8u  l=0.45u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcs  g    s1   gs   vcc  sg13_hv_pmos w=8u  l=1u  ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xrg   g    vss  vss  rppd w=0.5u l=190u          $ 100 kohm, 19 uA
xcc   g    gz   cap_cmim w=36u l=36u             $ 2 pF Miller
xrz   gz   s1   vss  rppd w=0.5u l=19u           $ 10 kohm, moves the Miller zero into the left half plane

* pass device
* An HBT here would see the whole of vcc across it while disabled, so the
* pass device is a wide hv NMOS. At ss its gate sits 0.25 to 0.3 V under vcc.
xmr   leg  g    er   vss  sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311.4u
* The decoupling on vbn turns the follower into a common-source stage above
* a few MHz and raises the loop gain there. xriso holds that gain near its
* low-frequency value.
xriso er   vbn  vss  rppd w=8u l=1.3u            $ 50 ohm

* reference unit
* The drop across xrs holds the unit V_DS near 0.6 V, the middle of the
* output-stage tail range, rather than at its gate voltage.
xrs   vbn  dn   vss  rppd w=2u l=6.7u            $ 900 ohm
xmu   dn   vbn  vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=5 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xcv   vbn  vss  cap_cmim w=50u l=50u             $ 3.8 pF against tail kicks

* ------------------------------------------------------------------
* enable
* ------------------------------------------------------------------
xmei  enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmeip enb  en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The second stage is cut at its source while disabled, because the first
* stage then drives it fully on.
xmh   h    enb  vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrh   vcc  h    vss  rppd w=0.5u l=190u          $ 100 kohm, draws current only while disabled
xmhp  hb   h    vcc  vcc  sg13_hv_pmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn  hb   h    vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmog  g    enb  vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmov  vbn  enb  vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------
* settled detector
* ------------------------------------------------------------------
* bias_ok needs the leg loop in regulation (leg below tap and s1 off its
* floor) and the core mirror output in saturation (p below q). Both
* comparators trip where their two sides carry equal current, so the trip
* does not move with their tails.

* mirror edge
* xmt follows the mirror gate at about 1/7 of the mirror's current density,
* so q sits near the drain level where xmp1 leaves saturation. The trip
* moves by about 1.5 mV for 1 % in the xmq/xmt current ratio.
xmq   q    gm   vcc  vcc  sg13_hv_pmos w=1.15u l=4u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xmt   vss  gm   q    q    sg13_hv_pmos w=4u   l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The start-up holds gm low, so it pulls q up with p.
xmsq  q    stb  vcc  vcc  sg13_hv_pmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The q follower is loaded by a resistor, because a sink's base on vbg
* draws through the 12/25 divider and moves the leg drop.
xqfq  cq   q    lq   vss  npn13G2 Nx=1
xrcq  vcc  cq   vss  rppd w=0.5u l=75u           $ as xrcp, for V_CE during start-up
xrsq  lq   vss  vss  rppd w=0.5u l=190u          $ 100 kohm, 10 uA near the trip

* leg drop past 11/12
xqc   nc   la   ec   vss  npn13G2 Nx=1
xqd   nd   lt   ec   vss  npn13G2 Nx=1
xrct  ec   vss  vss  rppd w=0.5u l=170u          $ 5 uA tail
xmpc  nc   nc   vcc  vcc  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd  nd   nd   vcc  vcc  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpo  y    nd   vcc  vcc  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpx  mc   nc   vcc  vcc  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnx  mc   mc   vss  vss  sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmny  y    mc   vss  vss  sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The resistor across the loads carries no current at the trip. It keeps
* the load of a cut-off side on, which otherwise let its collector rise to
* 1.8 V of V_CE.
xrnc  nc   nd   vss  rppd w=0.5u l=190u          $ 100 kohm
* A dead bandgap leaves both conditions true, so st holds y low as well.
xmyd  y    st   vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regulator drive
* The leg loop holds its error small until s1 reaches its floor, so the drop
* alone gives no warning. xmls turns off as s1, the gate of the second stage,
* falls towards its floor, and w then holds y low. At ss that is 10 to 30 mV
* of vcc before the loop lets go.
xmls  w    s1   vss  vss  sg13_hv_nmos w=4u   l=1u    as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpw  w    nd   vcc  vcc  sg13_hv_pmos w=4u   l=4u    as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmyw  y    w    vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The mirrors lag a 100 ns supply ramp and let y rise for about 10 ns while
* the leg is still far off, so both outputs carry 0.2 pF.
xcy   y    vss  cap_cmim w=12u l=12u

* mirror in saturation
* The double emitter on the p side moves the trip about 20 mV further into
* saturation.
xqe   ne   lp   ee   vss  npn13G2 Nx=2
xqf   nf   lq   ee   vss  npn13G2 Nx=1
xrect ee   vss  vss  rppd w=0.5u l=170u
xmpe  ne   ne   vcc  vcc  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpf  nf   nf   vcc  vcc  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpo2 y2   nf   vcc  vcc  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpx2 me   ne   vcc  vcc  sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnx2 me   me   vss  vss  sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmny2 y2   me   vss  vss  sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrne  ne   nf   vss  rppd w=0.5u l=190u
xcy2  y2   vss  cap_cmim w=12u l=12u

* level down to vdd
xmyp  z    y    vdd  vdd  sg13_hv_pmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmyn  z    y    vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmy2p z2   y2   vdd  vdd  sg13_hv_pmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmy2n z2   y2   vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias_ok = en and both conditions
xmn1  bias_ok enb vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2  bias_ok z   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3  bias_ok z2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3  o1   enb  vdd  vdd  sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp4  o2   z    o1   vdd  sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp5  bias_ok z2 o2  vdd  sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wire load
cwleg leg  vss  20f
cwvbn vbn  vss  50f
.ends
