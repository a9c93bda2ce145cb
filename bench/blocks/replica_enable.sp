ROVEX calibration replica and comparator from CAL rising
* ------------------------------------------------------------------
* replica_enable.sp  settling of replica and decision after CAL
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/replica.sp
.include ../../ip/comparator.sp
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
rext   board extp   50
rpin   extp  extq   0.2
lpin   extq  ext    1n

* CAL from a CMOS driver, rising at 100 ns
vcal   cals  0      dc 0 pwl(0 0 100n 0 100.1n {vdd})
rcal   cals  cal    50

* ------------------------------------------------------------------
* code
* ------------------------------------------------------------------
* Code 0 gives a decision of 1 at every corner, so the output must rise.
vcode  code  0  0
.func off(c,w) {1 - floor((c+0.5)/w) + 2*floor((c+0.5)/(2*w))}
bg0    cb0   0  v = v(vcc)*off(v(code),1)
bg1    cb1   0  v = v(vcc)*off(v(code),2)
bg2    cb2   0  v = v(vcc)*off(v(code),4)
bg3    cb3   0  v = v(vcc)*off(v(code),8)
bg4    cb4   0  v = v(vcc)*off(v(code),16)

xrep   cal rep ext cb0 cb1 cb2 cb3 cb4 vcc_ref vcc vdd vss replica
xcmp   cal ext rep out vcc vdd vss comparator
cload  out   0  10f

.control
set noaskquit
tran 1n 3u
let half = v(vdd)[0]/2
meas tran out_at when v(out)=$&half rise=1
let vfinal = v(ext)[length(v(ext))-1] - v(rep)[length(v(rep))-1]
let dropfinal = v(board)[0] - v(ext)[length(v(ext))-1]
let level = v(board)[0] - 0.95*dropfinal
meas tran current_at when v(ext)=$&level fall=1
let current_ns = (current_at - 100n)*1e9
echo "current_95pct_after_cal_ns = $&current_ns"
let out_ns = (out_at - 100n)*1e9
echo "decision_after_cal_ns = $&out_ns"
meas tran bg_at when v(xrep.vbg)=0.98 rise=1
let bg_ns = (bg_at - 100n)*1e9
echo "bandgap_after_cal_ns = $&bg_ns"
let final_mv = vfinal*1000
echo "final_difference_mv = $&final_mv"
.endc
.end
