output_stage DC levels at the supply and temperature extremes
* ------------------------------------------------------------------
* output_stage_dc.sp  HBT and tail levels of predriver and output pair
* ------------------------------------------------------------------
.include ../../ip/predriver.sp
.include ../../ip/output_stage.sp
.include ../../ip/pullup.sp
.option warn=1

* supplies and bias
* vbn from a follower through 50 ohm, set in the control section so that one
* unit carries 100 uA at V_DS = 0.6 V, as the bias block does
vcc    vcc   0    {vcc}
vbnset vbnset 0   1.05
rbnout vbnset vbn 50
vgref  gref  0    1.05
vdsref dref  0    0.6
xmref  dref  gref 0  0  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* peaking code 15 for the largest base drop, calibration code 14 (50 ohm at tt)
vpk    pk    0    {vcc}
vcbon  cbon  0    0
vcboff cboff 0    {vcc}

* input held at one logic state through 50 ohm
vip    sp    0    {vcc}
vin    sn    0    {vcc-0.3}
rsp    sp    ip   50
rsn    sn    in   50

* blocks under test, with the pad current read in series
xpre   ip in op on  pk pk pk pk  vcc 0 vbn  predriver
xout   op on padp padn  vcc 0 vbn  output_stage
vsensp padx  padp  0
vsensn pady  padn  0
xpup   padx  cboff cbon cbon cbon cboff  vcc  pullup
xpun   pady  cboff cbon cbon cbon cboff  vcc  pullup
rlinep padx  vcc  50
rlinen pady  vcc  50

.control
foreach supply 2.375 2.625
foreach celsius -20 105
alterparam vcc = $supply
reset
option temp = $celsius
dc vgref 0.85 1.35 0.01
meas dc vgate when i(vdsref)=-100u
if vgate lt 0.5
  echo "Error: no unit gate voltage for 100 uA"
  quit 1
end
alter vbnset dc = $&vgate
op
echo "condition vcc $supply V, $celsius C"
let vcemax = 0
let vbemax = 0
let vdsmin = 10
let vce = v(vcc) - v(xpre.fp)
let vbe = v(ip) - v(xpre.fp)
echo "  pre.qf1   vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(vcc) - v(xpre.fn)
let vbe = v(in) - v(xpre.fn)
echo "  pre.qf2   vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(xpre.an) - v(xpre.e1p)
let vbe = v(xpre.fp) - v(xpre.e1p)
echo "  pre.q11   vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(xpre.ap) - v(xpre.e1n)
let vbe = v(xpre.fn) - v(xpre.e1n)
echo "  pre.q12   vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(vcc) - v(xpre.l1p)
let vbe = v(xpre.g1p) - v(xpre.l1p)
echo "  pre.ql1p  vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(vcc) - v(xpre.l1n)
let vbe = v(xpre.g1n) - v(xpre.l1n)
echo "  pre.ql1n  vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(xpre.bn) - v(xpre.e2p)
let vbe = v(xpre.ap) - v(xpre.e2p)
echo "  pre.q21   vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(xpre.bp) - v(xpre.e2n)
let vbe = v(xpre.an) - v(xpre.e2n)
echo "  pre.q22   vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(vcc) - v(xpre.l2p)
let vbe = v(xpre.g2p) - v(xpre.l2p)
echo "  pre.ql2p  vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(vcc) - v(xpre.l2n)
let vbe = v(xpre.g2n) - v(xpre.l2n)
echo "  pre.ql2n  vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(on) - v(xpre.e3p)
let vbe = v(xpre.bp) - v(xpre.e3p)
echo "  pre.q31   vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(op) - v(xpre.e3n)
let vbe = v(xpre.bn) - v(xpre.e3n)
echo "  pre.q32   vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(vcc) - v(xpre.l3p)
let vbe = v(xpre.g3p) - v(xpre.l3p)
echo "  pre.ql3p  vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(vcc) - v(xpre.l3n)
let vbe = v(xpre.g3n) - v(xpre.l3n)
echo "  pre.ql3n  vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(xout.ca) - v(xout.ep)
let vbe = v(op) - v(xout.ep)
echo "  out.q1    vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(xout.cb) - v(xout.en)
let vbe = v(on) - v(xout.en)
echo "  out.q2    vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(padn) - v(xout.ca)
let vbe = v(xout.vcb) - v(xout.ca)
echo "  out.q3    vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vce = v(padp) - v(xout.cb)
let vbe = v(xout.vcb) - v(xout.cb)
echo "  out.q4    vce $&vce  vbe $&vbe"
let vcemax = vcemax + (vce - vcemax)*(vce gt vcemax)
let vbemax = vbemax + (vbe - vbemax)*(vbe gt vbemax)
let vds = v(xpre.fp)
echo "  pre.mf1   vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xpre.fn)
echo "  pre.mf2   vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xpre.e1p)
echo "  pre.m11   vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xpre.e1n)
echo "  pre.m12   vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xpre.e2p)
echo "  pre.m21   vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xpre.e2n)
echo "  pre.m22   vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xpre.e3p)
echo "  pre.m31   vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xpre.e3n)
echo "  pre.m32   vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xout.ep)
echo "  out.m1    vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xout.en)
echo "  out.m2    vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
let vds = v(xout.vcb)
echo "  out.mcb   vds $&vds"
let vdsmin = vdsmin + (vds - vdsmin)*(vds lt vdsmin)
echo "  worst     vce $&vcemax  vbe $&vbemax  vds $&vdsmin"
let iout = (i(vsensp) + i(vsensn))*1e3
let icc = -i(vcc)*1e3
echo "  output pair current $&iout mA, supply $&icc mA"
end
end
.endc
.end
