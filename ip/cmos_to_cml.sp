* ------------------------------------------------------------------
* cmos_to_cml.sp  1.2 V CMOS data to CML at VCC
* ------------------------------------------------------------------
.subckt cmos_to_cml d db qp qn vcc vdd vss vbn

* load
* The tail sits at V_DS = 0.41 V (tt) and 0.29 V (ss), where the unit gives
* 93 and 83 uA instead of 100, so the load is sized for 300 mV at 373 uA.
xrp   vcc  qp   vss  rppd  w=1u    l=2.88u    $ 810 ohm
xrn   vcc  qn   vss  rppd  w=1u    l=2.88u

* cascodes
* The gates sit at 0.68 VCC from a divider on VCC alone. With the tail off
* the cascode sources would float up to 1.6 V, so each has a 40 kohm bleed
* that holds it near 1 V and keeps every lv device below 1.32 V.
xmcp  qn   vcas cp   vss  sg13_hv_nmos  w=10u   l=0.45u  ng=2         as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xmcn  qp   vcas cn   vss  sg13_hv_nmos  w=10u   l=0.45u  ng=2         as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xrc1  vcc  vcas vss  rppd  w=0.5u  l=62u      $ 32 kohm
xrc2  vcas vss  vss  rppd  w=0.5u  l=132u     $ 68 kohm, 25 uA
xrbp  cp   vss  vss  rppd  w=0.5u  l=77.6u    $ 40 kohm
xrbn  cn   vss  vss  rppd  w=0.5u  l=77.6u
xcc   vcas vss       cap_cmim  w=8u  l=8u

* input pair and tail
xm1   cp   d    t    vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2         as=3.4p  ad=1.9p  ps=21.36u pd=10.76u  $ wide for tail headroom at 1.14 V
xm2   cn   db   t    vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2         as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xmt   t    vbn  vss  vss  sg13_hv_nmos  w=10u   l=1u     ng=2  m=4    as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

* wire loads
cwp   qp   vss  3f
cwn   qn   vss  3f
.ends cmos_to_cml
