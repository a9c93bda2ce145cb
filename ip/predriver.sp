* ------------------------------------------------------------------
* predriver.sp  three-stage CML predriver with tunable peaking
* ------------------------------------------------------------------
.subckt predriver ip in op on pk0 pk1 pk2 pk3 vcc vss vbn

* input followers
* The followers take the top-level input down one V_BE, so the first pair
* keeps about one V_BE of V_CE under its active-inductor load.
xqf1   vcc   ip    fp    vss  npn13G2 Nx=1
xqf2   vcc   in    fn    vss  npn13G2 Nx=1
xmf1   fp    vbn   vss   vss  sg13_hv_nmos w=10u l=1u ng=2 m=4 as=2.65p ad=2.65p ps=16.1u pd=16.1u  $ 0.4 mA
xmf2   fn    vbn   vss   vss  sg13_hv_nmos w=10u l=1u ng=2 m=4 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* ==================================================================
* stage 1, 1 mA
* ==================================================================

* pair
xq11   an    fp    e1p   vss  npn13G2 Nx=1
xq12   ap    fn    e1n   vss  npn13G2 Nx=1
xre1   e1p   e1n   vss  rppd w=1u l=6.25u      $ gain 0.40, sets the output pair's settled steering
xm11   e1p   vbn   vss   vss  sg13_hv_nmos w=10u l=1u ng=2 m=5 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xm12   e1n   vbn   vss   vss  sg13_hv_nmos w=10u l=1u ng=2 m=5 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* active-inductor loads
xql1p  vcc   g1p   l1p   vss  npn13G2 Nx=1
xrs1p  l1p   ap    vss  rppd w=1u l=0.82u      $ 0.14 V of the level shift
xcx1p  g1p   l1p   cap_cmim w=1.83u l=1.83u    $ 5 fF, sets the inductance with the base resistance
xql1n  vcc   g1n   l1n   vss  npn13G2 Nx=1
xrs1n  l1n   an    vss  rppd w=1u l=0.82u
xcx1n  g1n   l1n   cap_cmim w=1.83u l=1.83u
xco1   ap    an    cap_cmim w=4.47u l=4.47u    $ 30 fF, cancels the zero of the tail capacitance

* base resistance, p side
* A code bit at VCC turns its PMOS off and drops that branch, which raises
* the base resistance, so code 15 gives the most peaking. Each PMOS is
* half of its branch at tt.
xrb1p  vcc   g1p   vss  rppd w=0.5u l=5.56u    $ 3 kohm at code 15, 0.38 kohm at code 0
xrb1p0 g1p   s1p0  vss  rppd w=0.5u l=6.00u
xrb1p1 g1p   s1p1  vss  rppd w=0.5u l=2.86u
xrb1p2 g1p   s1p2  vss  rppd w=0.5u l=1.30u
xrb1p3 g1p   s1p3  vss  rppd w=0.5u l=0.51u
xmb1p0 s1p0  pk0   vcc   vcc  sg13_hv_pmos w=1.9u l=0.4u as=0.65p ad=0.65p ps=4.5u pd=4.5u
xmb1p1 s1p1  pk1   vcc   vcc  sg13_hv_pmos w=3.8u l=0.4u as=1.29p ad=1.29p ps=8.3u pd=8.3u
xmb1p2 s1p2  pk2   vcc   vcc  sg13_hv_pmos w=7.6u l=0.4u as=2.58p ad=2.58p ps=15.9u pd=15.9u
xmb1p3 s1p3  pk3   vcc   vcc  sg13_hv_pmos w=15.2u l=0.4u as=5.17p ad=5.17p ps=31.1u pd=31.1u

* base resistance, n side
xrb1n  vcc   g1n   vss  rppd w=0.5u l=5.56u
xrb1n0 g1n   s1n0  vss  rppd w=0.5u l=6.00u
xrb1n1 g1n   s1n1  vss  rppd w=0.5u l=2.86u
xrb1n2 g1n   s1n2  vss  rppd w=0.5u l=1.30u
xrb1n3 g1n   s1n3  vss  rppd w=0.5u l=0.51u
xmb1n0 s1n0  pk0   vcc   vcc  sg13_hv_pmos w=1.9u l=0.4u as=0.65p ad=0.65p ps=4.5u pd=4.5u
xmb1n1 s1n1  pk1   vcc   vcc  sg13_hv_pmos w=3.8u l=0.4u as=1.29p ad=1.29p ps=8.3u pd=8.3u
xmb1n2 s1n2  pk2   vcc   vcc  sg13_hv_pmos w=7.6u l=0.4u as=2.58p ad=2.58p ps=15.9u pd=15.9u
xmb1n3 s1n3  pk3   vcc   vcc  sg13_hv_pmos w=15.2u l=0.4u as=5.17p ad=5.17p ps=31.1u pd=31.1u


* ==================================================================
* stage 2, 2 mA
* ==================================================================

* pair
xq21   bn    ap    e2p   vss  npn13G2 Nx=1
xq22   bp    an    e2n   vss  npn13G2 Nx=1
xre2   e2p   e2n   vss  rppd w=1u l=0.82u      $ unity gain at DC
xm21   e2p   vbn   vss   vss  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xm22   e2n   vbn   vss   vss  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* active-inductor loads
xql2p  vcc   g2p   l2p   vss  npn13G2 Nx=1
xrs2p  l2p   bp    vss  rppd w=2u l=0.82u      $ 0.14 V of the level shift
xcx2p  g2p   l2p   cap_cmim w=3.46u l=3.46u    $ 18 fF, sets the inductance with the base resistance
xql2n  vcc   g2n   l2n   vss  npn13G2 Nx=1
xrs2n  l2n   bn    vss  rppd w=2u l=0.82u
xcx2n  g2n   l2n   cap_cmim w=3.46u l=3.46u

* base resistance, p side
xrb2p  vcc   g2p   vss  rppd w=0.5u l=4u       $ 2.2 kohm at code 15, 0.2 kohm at code 0
xrb2p0 g2p   s2p0  vss  rppd w=0.5u l=2.84u
xrb2p1 g2p   s2p1  vss  rppd w=0.5u l=1.28u
xrb2p2 g2p   s2p2  vss  rppd w=0.5u l=0.51u
xrb2p3 g2p   s2p3  vss  rppd w=1u l=0.51u
xmb2p0 s2p0  pk0   vcc   vcc  sg13_hv_pmos w=3.7u l=0.4u as=1.26p ad=1.26p ps=8.1u pd=8.1u
xmb2p1 s2p1  pk1   vcc   vcc  sg13_hv_pmos w=7.4u l=0.4u as=2.52p ad=2.52p ps=15.5u pd=15.5u
xmb2p2 s2p2  pk2   vcc   vcc  sg13_hv_pmos w=14.8u l=0.4u as=5.03p ad=5.03p ps=30.3u pd=30.3u
xmb2p3 s2p3  pk3   vcc   vcc  sg13_hv_pmos w=29.6u l=0.4u as=10.06p ad=10.06p ps=59.9u pd=59.9u

* base resistance, n side
xrb2n  vcc   g2n   vss  rppd w=0.5u l=4u
xrb2n0 g2n   s2n0  vss  rppd w=0.5u l=2.84u
xrb2n1 g2n   s2n1  vss  rppd w=0.5u l=1.28u
xrb2n2 g2n   s2n2  vss  rppd w=0.5u l=0.51u
xrb2n3 g2n   s2n3  vss  rppd w=1u l=0.51u
xmb2n0 s2n0  pk0   vcc   vcc  sg13_hv_pmos w=3.7u l=0.4u as=1.26p ad=1.26p ps=8.1u pd=8.1u
xmb2n1 s2n1  pk1   vcc   vcc  sg13_hv_pmos w=7.4u l=0.4u as=2.52p ad=2.52p ps=15.5u pd=15.5u
xmb2n2 s2n2  pk2   vcc   vcc  sg13_hv_pmos w=14.8u l=0.4u as=5.03p ad=5.03p ps=30.3u pd=30.3u
xmb2n3 s2n3  pk3   vcc   vcc  sg13_hv_pmos w=29.6u l=0.4u as=10.06p ad=10.06p ps=59.9u pd=59.9u


* ==================================================================
* stage 3, 3 mA
* ==================================================================

* pair
xq31   on    bp    e3p   vss  npn13G2 Nx=1 m=2    $ two single-emitter kit cells
xq32   op    bn    e3n   vss  npn13G2 Nx=1 m=2
xre3   e3p   e3n   vss  rppd w=2u l=1.18u      $ unity gain at DC
xm31   e3p   vbn   vss   vss  sg13_hv_nmos w=10u l=1u ng=2 m=15 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xm32   e3n   vbn   vss   vss  sg13_hv_nmos w=10u l=1u ng=2 m=15 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* active-inductor loads
xql3p  vcc   g3p   l3p   vss  npn13G2 Nx=1 m=2
xrs3p  l3p   op    vss  rppd w=2.5u l=0.81u    $ output at VCC - V_BE - 0.17 V
xcx3p  g3p   l3p   cap_cmim w=10.3u l=10.3u  $ 160 fF, sets the inductance with the base resistance
xql3n  vcc   g3n   l3n   vss  npn13G2 Nx=1 m=2
xrs3n  l3n   on    vss  rppd w=2.5u l=0.81u
xcx3n  g3n   l3n   cap_cmim w=10.3u l=10.3u

* base resistance, p side
xrb3p  vcc   g3p   vss  rppd w=0.5u l=5u       $ 2.7 kohm at code 15, 0.14 kohm at code 0
xrb3p0 g3p   s3p0  vss  rppd w=0.5u l=1.82u
xrb3p1 g3p   s3p1  vss  rppd w=0.5u l=0.77u
xrb3p2 g3p   s3p2  vss  rppd w=1u l=0.77u
xrb3p3 g3p   s3p3  vss  rppd w=2u l=0.77u
xmb3p0 s3p0  pk0   vcc   vcc  sg13_hv_pmos w=5.6u l=0.4u as=1.90p ad=1.90p ps=11.9u pd=11.9u
xmb3p1 s3p1  pk1   vcc   vcc  sg13_hv_pmos w=11.2u l=0.4u as=3.81p ad=3.81p ps=23.1u pd=23.1u
xmb3p2 s3p2  pk2   vcc   vcc  sg13_hv_pmos w=22.4u l=0.4u as=7.62p ad=7.62p ps=45.5u pd=45.5u
xmb3p3 s3p3  pk3   vcc   vcc  sg13_hv_pmos w=44.8u l=0.4u as=15.23p ad=15.23p ps=90.3u pd=90.3u

* base resistance, n side
xrb3n  vcc   g3n   vss  rppd w=0.5u l=5u
xrb3n0 g3n   s3n0  vss  rppd w=0.5u l=1.82u
xrb3n1 g3n   s3n1  vss  rppd w=0.5u l=0.77u
xrb3n2 g3n   s3n2  vss  rppd w=1u l=0.77u
xrb3n3 g3n   s3n3  vss  rppd w=2u l=0.77u
xmb3n0 s3n0  pk0   vcc   vcc  sg13_hv_pmos w=5.6u l=0.4u as=1.90p ad=1.90p ps=11.9u pd=11.9u
xmb3n1 s3n1  pk1   vcc   vcc  sg13_hv_pmos w=11.2u l=0.4u as=3.81p ad=3.81p ps=23.1u pd=23.1u
xmb3n2 s3n2  pk2   vcc   vcc  sg13_hv_pmos w=22.4u l=0.4u as=7.62p ad=7.62p ps=45.5u pd=45.5u
xmb3n3 s3n3  pk3   vcc   vcc  sg13_hv_pmos w=44.8u l=0.4u as=15.23p ad=15.23p ps=90.3u pd=90.3u

.ends
