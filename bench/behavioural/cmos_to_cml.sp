* ------------------------------------------------------------------
* cmos_to_cml.sp  behavioural stand-in, CMOS data to CML
* ------------------------------------------------------------------
.subckt cmos_to_cml d db qp qn vcc vdd vss vbn

bswingp swingp  vss      v = v(vcc) - 0.15 + 0.15 * tanh(10 * (v(d) - v(db)))
bswingn swingn  vss      v = v(vcc) - 0.15 - 0.15 * tanh(10 * (v(d) - v(db)))
rpolep  swingp  qp       100
rpolen  swingn  qn       100
cpolep  qp      vss      150f
cpolen  qn      vss      150f
.ends
