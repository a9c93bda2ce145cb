* ------------------------------------------------------------------
* output_stage.sp  8 mA cascoded HBT output pair
* ------------------------------------------------------------------
.subckt output_stage ip in padp padn vcc vss vbn

* pair
* Every HBT is a set of single-emitter kit cells in parallel, because the kit
* draws only its fixed npn13G2 cell clean.
* Split tails carry no DC current through the degeneration, which the tail
* headroom at 2.375 V and -20 C cannot spare. The pair stays short of full
* steering at the steady level, so the predriver peaking reaches the pads.
* The degeneration is rppd, as are the loads that set the predriver's swing,
* so the settled steering follows a resistor ratio and not the HBTs' 1/gm.
xq1   ca   ip   ep   vss  npn13G2 Nx=1 m=4    $ 2 mA a cell at the 8 mA peak
xq2   cb   in   en   vss  npn13G2 Nx=1 m=4
xre   ep   en   vss  rppd w=8u  l=0.5u    $ 25 ohm, about half the pair's linear range
xm1   ep   vbn  vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=40 as=2.65p ad=2.65p ps=16.1u pd=16.1u  $ split tail, 80 units in all
xm2   en   vbn  vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=40 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* cascode
xq3   padn vcb  ca   vss  npn13G2 Nx=1 m=4
xq4   padp vcb  cb   vss  npn13G2 Nx=1 m=4

* cascode base
* The drop tracks rppd because the sink follows the calibrated bias, and the
* cascode base current adds 10 to 30 mV to it.
xrcb  vcc  vcb  vss  rppd w=1u  l=1.25u   $ 395 ohm at 0.5 mA, 0.20 to 0.25 V below VCC
xmcb  vcb  vbn  vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=5  as=2.65p ad=2.65p ps=16.1u pd=16.1u
xccb  vcb  vcc  cap_cmim w=26u l=26u      $ 1 pF

.ends
