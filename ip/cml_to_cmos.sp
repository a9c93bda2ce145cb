* ------------------------------------------------------------------
* cml_to_cmos.sp  CML clock to 1.2 V CMOS clock
* ------------------------------------------------------------------
.subckt cml_to_cmos ckp ckn ck ckb vcc vdd vss vbn

* followers and level dividers
* Each follower feeds 0.55 of its emitter level to ground through rppd. V_BE
* and VCC move the emitter in opposite directions over the corners, so the
* comparator inputs stay near 0.9 V. The capacitor across the upper resistor
* flattens the divider against the comparator gates.
* Self-heating is off in these two followers. At 105 C their thermal node
* goes to NaN in ngspice and stops transients after about 15 ns, and at
* 60 uA they heat by less than 1 K.
xqp   vcc  ckp  ep   vss  npn13G2  Nx=1  selft=0
xqn   vcc  ckn  en   vss  npn13G2  Nx=1  selft=0
xr1p  ep   ap   vss  rppd  w=0.5u  l=23.9u    $ 12.4 kohm
xr2p  ap   vss  vss  rppd  w=0.5u  l=29.1u    $ 15.1 kohm, 60 uA
xr1n  en   an   vss  rppd  w=0.5u  l=23.9u
xr2n  an   vss  vss  rppd  w=0.5u  l=29.1u
xc1p  ep   ap        cap_cmim  w=3.6u  l=3.6u
xc1n  en   an        cap_cmim  w=3.6u  l=3.6u

* comparators, 100 uA each
* Two mirror comparators with swapped inputs. Each has a slow rising and a
* fast falling output, and the cross coupling below averages the two, which
* holds the duty cycle near 50 % at every corner.
xm1   d1   ap   t1    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2         as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xm2   x    an   t1    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2         as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xm3   d1   d1   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2         as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
xm4   x    d1   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2         as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
xm5   t1   vbn  vss   vss  sg13_hv_nmos  w=10u   l=1u     ng=2         as=3.4p   ad=1.9p   ps=21.36u pd=10.76u   $ unit tail
xm6   d2   an   t2    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2         as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xm7   y    ap   t2    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2         as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xm8   d2   d2   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2         as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
xm9   y    d2   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2         as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
xm10  t2   vbn  vss   vss  sg13_hv_nmos  w=10u   l=1u     ng=2         as=3.4p   ad=1.9p   ps=21.36u pd=10.76u

* buffer chains
xa1p  a1   x    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa1n  a1   x    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xb1p  b1   y    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xb1n  b1   y    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xa2p  a2   a1   vdd   vdd  sg13_lv_pmos  w=3u    l=0.13u               as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xa2n  a2   a1   vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u               as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xb2p  b2   b1   vdd   vdd  sg13_lv_pmos  w=3u    l=0.13u               as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xb2n  b2   b1   vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u               as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* cross coupling
xk1p  b1   a1   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u    $ a third of the chain strength
xk1n  b1   a1   vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xk2p  a1   b1   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xk2n  a1   b1   vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xk3p  b2   a2   vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u               as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xk3n  b2   a2   vss   vss  sg13_lv_nmos  w=0.75u l=0.13u               as=0.255p ad=0.255p ps=2.18u  pd=2.18u
xk4p  a2   b2   vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u               as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xk4n  a2   b2   vss   vss  sg13_lv_nmos  w=0.75u l=0.13u               as=0.255p ad=0.255p ps=2.18u  pd=2.18u

* drivers
xa3p  a3   a2   vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4         as=2.12p  ad=1.52p  ps=14.12u pd=9.52u
xa3n  a3   a2   vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2         as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xa4p  ck   a3   vdd   vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=8         as=5.46p  ad=4.56p  ps=33.64u pd=27.04u   $ 8 4:1 cells, the divider and 40 fF of wire
xa4n  ck   a3   vss   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4         as=3.18p  ad=2.28p  ps=20.12u pd=13.52u
xb3p  b3   b2   vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4         as=2.12p  ad=1.52p  ps=14.12u pd=9.52u
xb3n  b3   b2   vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2         as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xb4p  ckb  b3   vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u    $ light load, kept to balance the chains
xb4n  ckb  b3   vss   vss  sg13_lv_nmos  w=2u    l=0.13u               as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* wire loads
cwa   ap   vss  2f
cwb   an   vss  2f
cwx   x    vss  2f
cwy   y    vss  2f
.ends cml_to_cmos
