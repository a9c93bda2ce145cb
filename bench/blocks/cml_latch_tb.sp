cml_latch_tb tail headroom and levels of the latch under the divider clock buffer
* ------------------------------------------------------------------
* cml_latch_tb.sp  Latch headroom, levels and V_CE
* ------------------------------------------------------------------
.include ../../ip/cml_latch.sp
.option warn=1

* supplies and bias
* The latch has its own supply source, so i(vlat) is its tail current.
vcc   vcc  0    {vcc}
vlat  vccl 0    {vcc}
ibias vcc  vbn  100u
xmb   vbn  vbn  0  0  sg13_hv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* unit tail at 0.5 V for reference
vref  dref 0    0.5
xmref dref vbn  0  0  sg13_hv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* clock and data, 50 ohm
* Track with d high until 1 ns, hold while d falls, track the low d from
* 2 ns, then both clock phases at their crossing from 3 ns.
vckp  sckp vcc  pwl(0 0 1n 0 1.03n -0.3 2n -0.3 2.03n 0 3n 0 3.03n -0.15)
vckn  sckn vcc  pwl(0 -0.3 1n -0.3 1.03n 0 2n 0 2.03n -0.3 3n -0.3 3.03n -0.15)
vdp   sdp  vcc  pwl(0 0 1.2n 0 1.23n -0.3 2n -0.3 2.03n 0)
vdn   sdn  vcc  pwl(0 -0.3 1.2n -0.3 1.23n 0 2n 0 2.03n -0.3)
rckp  sckp ckp  50
rckn  sckn ckn  50
rdp   sdp  dp   50
rdn   sdn  dn   50

* clock buffer drawn as in the divider
xqc1  vcc  ckp  cfp  0  npn13G2 Nx=1
xqc2  vcc  ckn  cfn  0  npn13G2 Nx=1
xrs1  cfp  cbp  0  rppd w=1u l=1.19u
xrs2  cfn  cbn  0  rppd w=1u l=1.19u
xmc1  cbp  vbn  0  0  sg13_hv_nmos w=10u l=1u ng=2 m=4 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmc2  cbn  vbn  0  0  sg13_hv_nmos w=10u l=1u ng=2 m=4 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* latch, loaded by a latch of its own size
xdut  dp   dn   cbp  cbn  qp   qn   vccl 0 vbn  cml_latch units=6
xload qp   qn   cbn  cbp  lp   ln   vcc  0 vbn  cml_latch units=6

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.control
let pass = 0

* corner conditions, then 2.375 V and -20 C
repeat 2
  if pass = 1
    option temp=-20
    alter vcc dc=2.375
    alter vlat dc=2.375
    echo "2.375 V, -20 C"
  else
    echo "corner conditions"
  end
  tran 1p 4n
  let unit = -i(vref)
  let ratio = -i(vlat)/(6*unit)
  let vds = v(xdut.tail)
  let swing = v(qp)-v(qn)

  * tracking, holding after d fell, tracking again, clock at its crossing
  meas tran track_ratio  find ratio  at=0.9n
  meas tran track_vds    find vds    at=0.9n
  meas tran track_swing  find swing  at=0.9n
  meas tran hold_ratio   find ratio  at=1.9n
  meas tran hold_vds     find vds    at=1.9n
  meas tran hold_swing   find swing  at=1.9n
  meas tran low_vds      find vds    at=2.9n
  meas tran low_swing    find swing  at=2.9n
  meas tran cross_vds    find vds    at=3.9n
  let pass = pass + 1
end
.endc
.end
