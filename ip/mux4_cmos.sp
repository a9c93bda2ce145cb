* ------------------------------------------------------------------
* mux4_cmos.sp  Static CMOS 4:1 with capture and retiming
* ------------------------------------------------------------------
.subckt mux4_cmos d0 d1 d2 d3 ck312 ck625 ck1g25 q qb vdd vss

* ------------------------------------------------------------------
* rising-edge flip-flop
* ------------------------------------------------------------------
.subckt mux4_flop d ck q qb vdd vss drive=1

* local clock
xc1p  ckb  ck   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc1n  ckb  ck   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xc2p  cki  ckb  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc2n  cki  ckb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* master, open while ck is low
xt1n  d    ckb  a    vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt1p  d    cki  a    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xm1p  ab   a    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xm1n  ab   a    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xf1p  fa   ab   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xf1n  fa   ab   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt2n  fa   cki  a    vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt2p  fa   ckb  a    vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* slave, open while ck is high
xt3n  ab   cki  s    vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt3p  ab   ckb  s    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs1p  sb   s    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs1n  sb   s    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xf2p  fs   sb   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xf2n  fs   sb   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt4n  fs   ckb  s    vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt4p  fs   cki  s    vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* outputs
xq1p  q    s    vdd  vdd  sg13_lv_pmos  w={drive*1u}    l=0.13u       as={drive*0.34p}  ad={drive*0.34p}  ps={drive*2u+0.68u}  pd={drive*2u+0.68u}
xq1n  q    s    vss  vss  sg13_lv_nmos  w={drive*0.5u}  l=0.13u       as={drive*0.17p}  ad={drive*0.17p}  ps={drive*1u+0.68u}  pd={drive*1u+0.68u}
xq2p  qb   sb   vdd  vdd  sg13_lv_pmos  w={drive*1u}    l=0.13u       as={drive*0.34p}  ad={drive*0.34p}  ps={drive*2u+0.68u}  pd={drive*2u+0.68u}
xq2n  qb   sb   vss  vss  sg13_lv_nmos  w={drive*0.5u}  l=0.13u       as={drive*0.17p}  ad={drive*0.17p}  ps={drive*1u+0.68u}  pd={drive*1u+0.68u}
.ends mux4_flop

* ------------------------------------------------------------------
* select flip-flop, matched complementary outputs
* ------------------------------------------------------------------
* q is one inverter and an always-on gate after the slave node, qb two
* inverters, so the two halves of every select gate switch together.
.subckt mux4_select d ck q qb vdd vss

* local clock
xc1p  ckb  ck   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc1n  ckb  ck   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xc2p  cki  ckb  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc2n  cki  ckb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* master, open while ck is low
xt1n  d    ckb  a    vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt1p  d    cki  a    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xm1p  ab   a    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xm1n  ab   a    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xf1p  fa   ab   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xf1n  fa   ab   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt2n  fa   cki  a    vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt2p  fa   ckb  a    vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* slave, open while ck is high
xt3n  ab   cki  s    vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt3p  ab   ckb  s    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs1p  sb   s    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs1n  sb   s    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xf2p  fs   sb   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xf2n  fs   sb   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt4n  fs   ckb  s    vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt4p  fs   cki  s    vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* outputs
xq1p  qi   s    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xq1n  qi   s    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xg1n  qi   vdd  q    vss  sg13_lv_nmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ stands for the inverter of qb
xg1p  qi   vss  q    vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xq2p  qb   sb   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xq2n  qb   sb   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
.ends mux4_select

* ------------------------------------------------------------------
* latch, open while ck is high
* ------------------------------------------------------------------
.subckt mux4_latch d ck qb vdd vss
xc1p  ckb  ck   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc1n  ckb  ck   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xc2p  cki  ckb  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc2n  cki  ckb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt1n  d    cki  a    vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt1p  d    ckb  a    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xm1p  ab   a    vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xm1n  ab   a    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xf1p  fa   ab   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xf1n  fa   ab   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt2n  fa   ckb  a    vss  sg13_lv_nmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xt2p  fa   cki  a    vdd  sg13_lv_pmos  w=0.3u  l=0.13u               as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xq1p  qb   a    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xq1n  qb   a    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
.ends mux4_latch

* ------------------------------------------------------------------
* capture and select clocks
* ------------------------------------------------------------------
xi1p  h0   ck312 vdd vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xi1n  h0   ck312 vss vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xi2p  h1   h0   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xi2n  h1   h0   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xi3n  h0   vdd  h0d  vss  sg13_lv_nmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ matches h0d to h1
xi3p  h0   vss  h0d  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xi4p  f0   ck625 vdd vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xi4n  f0   ck625 vss vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------
* capture on the falling edge of ck312
* ------------------------------------------------------------------
* d0 and d1 are sent while ck312 is low, so latches open while it is high
* hold them, and a word that arrives early is already at the select when
* its d0 slot starts. d2 and d3 are sent while ck312 is high and need
* flip-flops.
xr0   d0   h1   r0b  vdd vss  mux4_latch
xr1   d1   h1   r1b  vdd vss  mux4_latch
xr2   d2   h0   r2   r2b  vdd vss  mux4_flop
xr3   d3   h0   r3   r3b  vdd vss  mux4_flop

* ------------------------------------------------------------------
* select flip-flops on ck1g25
* ------------------------------------------------------------------
* Each takes the divider state of the slot before, from h0 and f0, so the
* selects move on the same ck1g25 edge as the retiming flip-flop, one
* flip-flop delay after it, and never wait for the divider. p312 is high in
* slots 3 and 0 and picks d0 for e a slot ahead, p625 is high in slots 0
* and 2 and puts e on m.
xp312 h0   ck1g25 p312b p312  vdd vss  mux4_select
xp625 f0   ck1g25 p625b p625  vdd vss  mux4_select

* ------------------------------------------------------------------
* 4:1 select
* ------------------------------------------------------------------
* o takes d1 while ck312 is low and d3 while it is high, a slot before m
* needs it.
xe0n  r0b  p312  e   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xe0p  r0b  p312b e   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xe2n  r2b  p312b e   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xe2p  r2b  p312  e   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xo1n  r1b  h0d   o   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xo1p  r1b  h1    o   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xo3n  r3b  h1    o   vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xo3p  r3b  h0d   o   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xe1p  et   e    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xe1n  et   e    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xo2p  ot   o    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xo2n  ot   o    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u               as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xs0n  et   p625  m   vss  sg13_lv_nmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ last gate before the retiming flip-flop
xs0p  et   p625b m   vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs1n  ot   p625b m   vss  sg13_lv_nmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs1p  ot   p625  m   vdd  sg13_lv_pmos  w=1u    l=0.13u               as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------
* retiming on ck1g25
* ------------------------------------------------------------------
* m settles one select flip-flop and one gate after the edge that starts
* its slot, so the retiming clock needs no delay of its own.
xrt   m    ck1g25 rq  rqb  vdd vss  mux4_flop drive=3                  $ drives the 6 um output inverters
xd1p  q    rqb  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u    $ cmos_to_cml input pair and 4 fF of wire
xd1n  q    rqb  vss  vss  sg13_lv_nmos  w=2u    l=0.13u               as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xd2p  qb   rq   vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xd2n  qb   rq   vss  vss  sg13_lv_nmos  w=2u    l=0.13u               as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* wire loads
cwe   e     vss  1f
cwo   o     vss  1f
cwm   m     vss  1f
cwp1  p312  vss  1f
cwp2  p312b vss  1f
cwp3  p625  vss  1f
cwp4  p625b vss  1f
cwck  ck1g25 vss 2f          $ three flip-flops
.ends mux4_cmos
