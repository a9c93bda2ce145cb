ROVEX calibration replica against rext over the code
* ------------------------------------------------------------------
* replica_dc.sp  replica and rext currents and the trip code
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/replica.sp
.option warn=1

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
vboard board 0      {vcc}
rref   board vrefp  0.2
lref   vrefp vcc_ref 1n
rfeed  board vfeed  0.2
lfeed  vfeed vcc    1n
vdd    vdd   0      {vdd}
vss    vss   0      0
vcal   cal   0      {vdd}

* rext on the board node of vcc_ref, through its own pin
rext   board extp   50
rpin   extp  extq   0.2
lpin   extq  ext    1n

* ------------------------------------------------------------------
* code
* ------------------------------------------------------------------
* Static code levels stand for the level shifter outputs, 0 V selects a unit.
vcode  code  0  14
.func off(c,w) {1 - floor((c+0.5)/w) + 2*floor((c+0.5)/(2*w))}
bg0    cb0   0  v = v(vcc)*off(v(code),1)
bg1    cb1   0  v = v(vcc)*off(v(code),2)
bg2    cb2   0  v = v(vcc)*off(v(code),4)
bg3    cb3   0  v = v(vcc)*off(v(code),8)
bg4    cb4   0  v = v(vcc)*off(v(code),16)

xrep   cal rep ext cb0 cb1 cb2 cb3 cb4 vcc_ref vcc vdd vss replica

* Nodesets at the tt operating point let Newton reach it directly, because
* the bandgap core has a second state with no current.
.nodeset v(xrep.vbg)=1.05 v(xrep.p)=2.02 v(xrep.gm)=1.37 v(xrep.c1)=1.36 v(xrep.c2)=2.09
.nodeset v(xrep.c2x)=1.29 v(xrep.e1)=0.30 v(xrep.e2)=0.36 v(xrep.dref)=1.39 v(xrep.nd)=1.57
.nodeset v(xrep.sd)=0.40 v(xrep.vsw)={vcc-0.05} v(xrep.st)=0.01 v(xrep.stb)={vcc-0.05}

.control
set noaskquit
op
let iref  = -i(vboard)
let irep  = (v(board) - v(vcc_ref))/0.2
let iext  = (v(board) - v(ext))/50.2
let vbg   = v(xrep.vbg)
let ifeed = (v(board) - v(vfeed))/0.2
print vbg irep iext ifeed v(rep) v(ext) v(xrep.p) v(xrep.dref) v(xrep.nd) v(xrep.vsw)
dc vcode 0 31 1
let irep  = (v(board) - v(vcc_ref))/0.2
let iext  = (v(board) - v(ext))/50.2
let rleg  = (v(vcc_ref) - v(rep))/irep
let match = 100*(irep/iext - 1)
let up    = v(ext) - v(rep)
print v(code) irep iext match rleg up
let hit  = up gt 0
let trip = vecmax(hit*v(code)) + 1
let irepmean = mean(irep)
let matchmax = vecmax(abs(match))
echo "replica_ma = $&irepmean"
echo "mirror_mismatch_pct = $&matchmax"
echo "trip_code = $&trip"

* outside CAL
alter vcal dc=0
op
let ioff = -i(vboard)*1e6
echo "off_current_ua = $&ioff"
.endc
.end
