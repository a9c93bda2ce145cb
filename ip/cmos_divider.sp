* ------------------------------------------------------------------
* cmos_divider.sp  Resettable CMOS divide by 2, 4 and 8
* ------------------------------------------------------------------
.subckt cmos_divider ck rst ck625 ck312 ck156 vdd vss

* ------------------------------------------------------------------
* rising-edge flip-flop, asynchronous reset to q = 0
* ------------------------------------------------------------------
.subckt divider_flop d ck rst rstb q qb vdd vss

* local clock
xc1p  ckb  ck   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc1n  ckb  ck   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xc2p  cki  ckb  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc2n  cki  ckb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* master, open while ck is low
xt1n  d    ckb  a    vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt1p  d    cki  a    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xm1p  ab   a    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xm2p  ab   rstb vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xm1n  ab   a    n1   vss  sg13_lv_nmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xm2n  n1   rstb vss  vss  sg13_lv_nmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xf1p  fa   ab   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xf1n  fa   ab   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt2n  fa   cki  a    vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt2p  fa   ckb  a    vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* slave, open while ck is high
xt3n  ab   cki  s    vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt3p  ab   ckb  s    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs1p  p1   s    vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u               as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xs2p  sb   rst  p1   vdd  sg13_lv_pmos  w=2u    l=0.13u               as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xs1n  sb   s    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs2n  sb   rst  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xf2p  fs   sb   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xf2n  fs   sb   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt4n  fs   ckb  s    vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt4p  fs   cki  s    vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* outputs
xq1p  q    s    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xq1n  q    s    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xq2p  qb   sb   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xq2n  qb   sb   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
.ends divider_flop

* ------------------------------------------------------------------
* reset synchronizer
* ------------------------------------------------------------------
* The reset is asserted at once and released on the second rising ck edge
* after it falls, so the count starts on the third.
xr1p  rstb rst  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xr1n  rstb rst  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xsy1  vdd  ck   rst  rstb  y1   y1b  vdd vss  divider_flop
xsy2  y1   ck   rst  rstb  run  runb vdd vss  divider_flop

* ------------------------------------------------------------------
* three-bit synchronous counter
* ------------------------------------------------------------------
* All three bits change on the same ck edge, so the outputs are aligned to
* within one flip-flop delay and each has exactly 50 % duty cycle.
xb0   b0b  ck   runb  run   b0   b0b  vdd vss  divider_flop
xb1   d1   ck   runb  run   b1   b1b  vdd vss  divider_flop
xb2   d2   ck   runb  run   b2   b2b  vdd vss  divider_flop

* toggle b1 when b0 is set
xg1n  b1   b0b  d1   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg1p  b1   b0   d1   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg2n  b1b  b0   d1   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg2p  b1b  b0b  d1   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* toggle b2 when b0 and b1 are set
xa1p  cb   b0   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa2p  cb   b1   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa1n  cb   b0   n2   vss  sg13_lv_nmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa2n  n2   b1   vss  vss  sg13_lv_nmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa3p  c    cb   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa3n  c    cb   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg3n  b2   cb   d2   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg3p  b2   c    d2   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg4n  b2b  c    d2   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg4p  b2b  cb   d2   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------
* output buffers
* ------------------------------------------------------------------
* ck625 and ck312 each drive eight 4:1 cells and 40 fF of wire, ck312 also
* the launch clock buffers. Both get the same chain to keep them aligned.
xo1p  o625 b0   vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u               as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xo1n  o625 b0   vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u               as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xo2p  ck625 o625 vdd vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4         as=3.18p  ad=2.28p  ps=20.12u pd=13.52u
xo2n  ck625 o625 vss vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2         as=2.04p  ad=1.14p  ps=13.36u pd=6.76u
xo3p  o312 b1   vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u               as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xo3n  o312 b1   vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u               as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xo4p  ck312 o312 vdd vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4         as=3.18p  ad=2.28p  ps=20.12u pd=13.52u
xo4n  ck312 o312 vss vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2         as=2.04p  ad=1.14p  ps=13.36u pd=6.76u
xo5p  o156 b2   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xo5n  o156 b2   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xo6p  ck156 o156 vdd vdd  sg13_lv_pmos  w=2u    l=0.13u               as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xo6n  ck156 o156 vss vss  sg13_lv_nmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* wire loads
cwck  ck   vss  5f
cwb0  b0   vss  2f
cwb1  b1   vss  2f
cwb2  b2   vss  2f
.ends cmos_divider
