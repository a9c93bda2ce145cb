ROVEX calibration comparator offset and decision time
* ------------------------------------------------------------------
* comparator_tb.sp  offset and decision time of the comparator
* ------------------------------------------------------------------
.include ../../ip/comparator.sp
.option warn=1

* ------------------------------------------------------------------
* supplies and inputs
* ------------------------------------------------------------------
* Both inputs come through 50 ohm at the replica level, 0.2 V under VCC. The
* step goes from 10 mV on one side to 3 mV on the other, one code step.
vcc    vcc   0  {vcc}
vdd    vdd   0  {vdd}
vss    vss   0  0
vcal   cal   0  {vdd}
vcm    cm    0  {vcc-0.2}
vdiff  dp    cm dc -10m pwl(0 -10m 1u -10m 1.001u 3m 3u 3m 3.001u -10m 5u -10m 5.001u 3m)
rinp   dp    inp 50
rinn   cm    inn 50

* Operating point at tt with the input 10 mV low, so that Newton starts near it
.nodeset v(xcmp.s1)=1.32 v(xcmp.an)={vcc-0.36} v(xcmp.ap)={vcc-0.41} v(xcmp.bp)={vcc-0.46}
.nodeset v(xcmp.bn)={vcc-0.30} v(xcmp.fp)=1.05 v(xcmp.fn)=1.19 v(xcmp.o3d)={vcc-1.02}
.nodeset v(xcmp.o3)={vcc-0.09} v(xcmp.vsw)={vcc-0.06} v(xcmp.nb)=0.74 v(xcmp.s2)=1.12
.nodeset v(xcmp.s3)=0.32 v(xcmp.y)=0 v(xcmp.z)={vdd} v(out)=0 v(xcmp.hg)=0.06 v(xcmp.calb)=0

xcmp   cal inp inn out vcc vdd vss comparator

* logic input
cload  out   0  10f

.control
set noaskquit
op
print v(xcmp.s1) v(xcmp.an) v(xcmp.ap) v(xcmp.bp) v(xcmp.bn) v(xcmp.fp) v(xcmp.fn) v(xcmp.o3) v(xcmp.o3d) v(xcmp.y) v(out) v(xcmp.vsw) v(xcmp.nb)
let icc = -i(vcc)
print icc
dc vdiff -10m 10m 0.02m
let half = v(vdd)[0]/2
meas dc offset_v when v(out)=$&half
let offset_mv = offset_v*1000
echo "offset_mv = $&offset_mv"
tran 2n 5u
let half = v(vdd)[0]/2
meas tran rise_at when v(out)=$&half rise=1
meas tran fall_at when v(out)=$&half fall=1
let rise_ns = (rise_at - 1.0005u)*1e9
let fall_ns = (fall_at - 3.0005u)*1e9
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"

* outside CAL
alter vcal dc=0
op
let ioff = -i(vcc)*1e6
let outoff = v(out)
echo "off_current_ua = $&ioff"
echo "off_out_v = $&outoff"
.endc
.end
