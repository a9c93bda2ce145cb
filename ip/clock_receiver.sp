* ------------------------------------------------------------------
* clock_receiver.sp  5 GHz clock input, termination and limiter
* ------------------------------------------------------------------
.subckt clock_receiver inp inn ckp ckn vcc vss vbn

* termination, 50 ohm each side
xrtp  inp  cm   vss  rppd  w=10u   l=1.655u
xrtn  inn  cm   vss  rppd  w=10u   l=1.655u
xccm  cm   vss       cap_cmim  w=18u  l=18u      $ 0.5 pF, common-mode ground at 5 GHz

* common-mode bias
* The input pair sits 0.6 V below VCC, set by one unit through 6 kohm, so the
* level follows the tail current that also sets the load drops.
xrcm  vcc  cm   vss  rppd  w=0.5u  l=11.4u
xmcm  cm   vbn  vss  vss  sg13_hv_nmos  w=10u l=1u ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u

* first limiting stage, 1 mA
xr1p  top1 o1n  vss  rppd  w=2u    l=2.04u    $ 300 ohm
xr1n  top1 o1p  vss  rppd  w=2u    l=2.04u
xr1c  vcc  top1 vss  rppd  w=4u    l=2.04u    $ 150 ohm, drops the second stage bases to keep its V_BC below 0.2 V
xq1   o1n  inp  e1  vss  npn13G2  Nx=1
xq2   o1p  inn  e1  vss  npn13G2  Nx=1
xm1   e1   vbn  vss vss  sg13_hv_nmos  w=10u l=1u ng=2 m=10  as=3.4p ad=1.9p ps=21.36u pd=10.76u

* second limiting stage, 1.5 mA, 300 mV swing at VCC
xr2p  vcc  ckn  vss  rppd  w=3u    l=2.04u    $ 200 ohm
xr2n  vcc  ckp  vss  rppd  w=3u    l=2.04u
xq3   ckn  o1p  e2  vss  npn13G2  Nx=1
xq4   ckp  o1n  e2  vss  npn13G2  Nx=1
xm2   e2   vbn  vss vss  sg13_hv_nmos  w=10u l=1u ng=2 m=15  as=3.4p ad=1.9p ps=21.36u pd=10.76u

* wire loads
cwi1  inp  vss  20f
cwi2  inn  vss  20f
cwo1  o1p  vss  5f
cwo2  o1n  vss  5f
cwc1  ckp  vss  10f
cwc2  ckn  vss  10f
.ends clock_receiver
