* ------------------------------------------------------------------
* replica.sp  calibration replica leg and its current mirror
* ------------------------------------------------------------------
.subckt replica cal rep ext cb0 cb1 cb2 cb3 cb4 vcc_ref vcc vdd vss

* replica leg
* The leg is the pullup cell itself with the code bits, so it matches the pad
* legs by construction. Its own pad vcc_ref carries only the 4 mA of this leg
* and is bonded to the board node of rext.
xleg  rep  cb0 cb1 cb2 cb3 cb4 vcc_ref pullup

* ------------------------------------------------------------------
* enable
* ------------------------------------------------------------------
xmip  calb cal  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin  calb cal  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmen  hg   cal  vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrhg  vcc  hg   vss  rppd w=0.5u l=380u          $ 200 kohm, draws current only in CAL
xmhd  vsw  hg   vcc  vcc  sg13_hv_pmos w=20u  l=0.45u ng=4 as=5.2p ad=3.8p ps=32u pd=21u  $ 10 mV at 0.3 mA
xmvo  vsw  calb vss  vss  sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmno  nd   calb vss  vss  sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------
* bandgap core
* ------------------------------------------------------------------
* The core of the bias block, on the switched supply vsw.
xq1   c1   vbg  e1   vss  npn13G2 Nx=1
xq2   c2x  vbg  e2   vss  npn13G2 Nx=8
xr1   e2   e1   vss  rppd w=1u l=10.2u           $ 2.7 kohm, 20 uA a side
xr2   e1   vss  vss  rppd w=1u l=28u             $ sets the zero temperature coefficient
xqx   cx   c2   gm   vss  npn13G2 Nx=1
xrgm  gm   vss  vss  rppd w=0.5u l=380u          $ 200 kohm
* The follower's V_CE is the V_SG of the mirror, 1.1 to 1.5 V over the
* corners, so its collector hangs 0.3 V under vsw.
xrcx  vsw  cx   vss  rppd w=0.5u l=95u           $ 50 kohm
xmp2  c2   gm   vsw  vsw  sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmp1  p    gm   vsw  vsw  sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* Both collectors hang 0.7 V under the mirror to keep V_CE under 1.6 V at
* 2.625 V and -20 C.
xrls1 p    c1   vss  rppd w=0.5u l=63u           $ 33 kohm
xrls2 c2   c2x  vss  rppd w=0.5u l=63u
xcp   p    vss  cap_cmim w=20u l=20u             $ 0.6 pF, dominant pole of the core

* start-up
* vsw reaches VCC about 2 ns after CAL rises, long before the core conducts.
* st stays high until vbg is up. It sinks both collectors through 50 kohm,
* so neither follows vsw while its HBT is off, and through stb it pushes p
* up, so the core leaves its zero-current state within about 15 ns. A weak
* push let c2 sit near vsw at a few uA and gave 1.9 V of V_CE on xq2.
xrsu  vsw  st   vss  rppd w=0.5u l=760u          $ 400 kohm, 6 uA while running
xmsd  st   vbg  vss  vss  sg13_hv_nmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsb  vsw  stb  vss  rppd w=0.5u l=190u          $ 100 kohm
xmsi  stb  st   vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp  p    stb  vsw  vsw  sg13_hv_pmos w=4u   l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrsj  c1   sj   vss  rppd w=0.5u l=95u           $ 50 kohm
xmsj  sj   st   vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsk  c2x  sk   vss  rppd w=0.5u l=95u
xmsk  sk   st   vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* When CAL falls, p holds its 0.6 pF for tens of ns while vbg and the
* emitters collapse, and c1 followed it to 1.85 V of V_CE. calb sinks both
* collectors through the start-up's 50 kohm, so they fall with the core.
xmdj  sj   calb vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdk  sk   calb vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------
* reference current
* ------------------------------------------------------------------
* The follower is an hv NMOS rather than the HBT of the bias block, because
* its drain hangs one V_SG under vsw, which would saturate an HBT whose base
* sits near 2 V.
xmf   dref p    vbg  vss  sg13_hv_nmos w=20u l=0.5u ng=4 as=4.4p ad=3.8p ps=31u pd=23u
xrf   vbg  vss  vss  rppd w=1u l=78u             $ 20 kohm, 52 uA from the bandgap
xmpr  dref dref vsw  vsw  sg13_hv_pmos w=20u l=1u ng=4 as=4.4p ad=3.8p ps=31u pd=23u
xmpo  nd   dref vsw  vsw  sg13_hv_pmos w=20u l=1u ng=4 as=4.4p ad=3.8p ps=31u pd=23u

* ------------------------------------------------------------------
* mirror into the replica and rext
* ------------------------------------------------------------------
* Both outputs are 40 unit tails over 0.42 V of rppd, so a threshold offset
* counts against 0.42 V rather than the overdrive. Their drains meet at the
* same voltage when the comparison trips, so output conductance cancels.
xmnd  nd   nd   sd   vss  sg13_hv_nmos w=5u  l=1u as=1.7p ad=1.7p ps=10.7u pd=10.7u  $ half a unit at 52 uA
xrd   sd   vss  vss  rppd w=1u  l=30u            $ 8 kohm
xmsr  rep  nd   sr   vss  sg13_hv_nmos w=10u l=1u ng=2 m=40 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xmse  ext  nd   se   vss  sg13_hv_nmos w=10u l=1u ng=2 m=40 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xrsr  sr   vss  vss  rppd w=20u l=7.4u           $ 100 ohm at 4.2 mA
xrse  se   vss  vss  rppd w=20u l=7.4u

* wire load
cwrep rep  vss  20f
cwext ext  vss  20f
cwnd  nd   vss  10f
.ends
