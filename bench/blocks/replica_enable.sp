ROVEX calibration replica and comparator from CAL rising
* ------------------------------------------------------------------
* replica_enable.sp  settling and HBT stress of the replica after CAL
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/replica.sp
.include ../../ip/comparator.sp
.option warn=1 maxwarns=100000

* maxwarns lifts the limit of five SOA warnings a kind, so that the log holds
* every warning that a wrapper counts.

* The supplies are up before CAL rises. The control block runs the corner's
* VCC, then 2.375 V (_low) and 2.625 V (_high), with the corner's models, VDD
* and temperature.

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
foreach supply 0 2.375 2.625
  set tag = ""
  if $supply > 0
    alterparam vcc = $supply
    reset
    set tag = "_high"
    if $supply < 2.5
      set tag = "_low"
    end
  end

  * The print step is 1 ns and the largest step 0.2 ns, so that the stress
  * during the first nanoseconds after CAL is sampled finely.
  tran 1n 1.5u 0 0.2n
  let final = length(time) - 1
  let vcc_v = v(vcc)[0]
  echo "vcc_v$tag = $&vcc_v"

  * every HBT of the replica: V_CE and V_BE
  let vce_q1 = v(xrep.c1)  - v(xrep.e1)
  let vce_q2 = v(xrep.c2x) - v(xrep.e2)
  let vce_qx = v(xrep.cx)  - v(xrep.gm)
  let vbe_q1 = v(xrep.vbg) - v(xrep.e1)
  let vbe_q2 = v(xrep.vbg) - v(xrep.e2)
  let vbe_qx = v(xrep.c2)  - v(xrep.gm)

  * time points past vce_max or vbe_max (1.6 V), and the largest V_CE
  let points = 0
  foreach dev q1 q2 qx
    let over = (abs(vce_$dev) gt 1.6) + (abs(vbe_$dev) gt 1.6)
    let count = mean(over)*length(over)
    let points = points + count
    let peak = vecmax(abs(vce_$dev))
    echo "vce_$dev$tag = $&peak"
  end
  echo "soa_points$tag = $&points"

  * bandgap: to 98 % of its final value, and to 0.98 V where it settles above
  let bg_final = v(xrep.vbg)[final]
  let bg_level = 0.98*bg_final
  meas tran bg_settled when v(xrep.vbg)=$&bg_level rise=1
  let bg_ns = (bg_settled - 100n)*1e9
  echo "bandgap_v$tag = $&bg_final"
  echo "bandgap_settled_ns$tag = $&bg_ns"
  if bg_final ge 0.98
    meas tran bg_098 when v(xrep.vbg)=0.98 rise=1
    let bg_098_ns = (bg_098 - 100n)*1e9
    echo "bandgap_098_ns$tag = $&bg_098_ns"
  end

  * rext current to 95 % of its final value
  let drop_final = v(board)[0] - v(ext)[final]
  let level = v(board)[0] - 0.95*drop_final
  meas tran current_at when v(ext)=$&level fall=1
  let current_ns = (current_at - 100n)*1e9
  echo "current_95pct_after_cal_ns$tag = $&current_ns"

  * comparator output at VDD/2
  let half = v(vdd)[0]/2
  meas tran out_at when v(out)=$&half rise=1
  let out_ns = (out_at - 100n)*1e9
  echo "decision_after_cal_ns$tag = $&out_ns"

  let final_mv = (v(ext)[final] - v(rep)[final])*1000
  echo "final_difference_mv$tag = $&final_mv"

  * The core can ring at c2 long after the bandgap looks settled, so c2 is
  * held to its peak-to-peak swing over the last 500 ns.
  let tail = time gt 1u
  let c2_high = vecmax(v(xrep.c2)*tail - 10*(1 - tail))
  let c2_low = -vecmax(-v(xrep.c2)*tail - 10*(1 - tail))
  let ripple_mv = (c2_high - c2_low)*1000
  echo "core_ripple_mv$tag = $&ripple_mv"
end
.endc
.end
