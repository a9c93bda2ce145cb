* ------------------------------------------------------------------
* cmos_to_cml.sp  1.2 V CMOS data to CML at VCC
* ------------------------------------------------------------------
.subckt cmos_to_cml d db qp qn vcc vdd vss vbn

* load, 300 mV at 400 uA
xrp   vcc  qp   vss  rppd  w=1u    l=2.63u    $ 750 ohm
xrn   vcc  qn   vss  rppd  w=1u    l=2.63u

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
xm1   cp   d    t    vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2         as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ full 1.2 V drive, so the pair switches completely
xm2   cn   db   t    vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2         as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmt   t    vbn  vss  vss  sg13_hv_nmos  w=10u   l=1u     ng=2  m=4    as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

* wire loads
cwp   qp   vss  3f
cwn   qn   vss  3f
.ends cmos_to_cml
