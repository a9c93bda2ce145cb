bias_off_calibration operating point of the calibration replica and comparator disabled
* ------------------------------------------------------------------
* bias_off_calibration.sp  Replica and comparator with cal low
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/replica.sp
.include ../../ip/comparator.sp
.option warn=1
.param high_vcc=2.625 high_vdd=1.26
.param cal0=0 cal1=1 cal2=1 cal3=1 cal4=0

* supplies, the board node feeding vcc_ref and rext
vvcc   vcc   0  {high_vcc}
vvdd   vdd   0  {high_vdd}
rref   vcc   vcc_ref  0.2
rext   vcc   ext      50.2

* calibration off, code at the switch gates
ren    0     cal  1k
vcb0   cb0   0  {high_vcc*(1-cal0)}
vcb1   cb1   0  {high_vcc*(1-cal1)}
vcb2   cb2   0  {high_vcc*(1-cal2)}
vcb3   cb3   0  {high_vcc*(1-cal3)}
vcb4   cb4   0  {high_vcc*(1-cal4)}

* replica and comparator, connected as in the rout bench
* start-up nodes of the replica, all at 0 V with cal low
.nodeset v(xrep.cx)=0 v(xrep.st)=0 v(xrep.stb)=0 v(xrep.sk)=0 v(xrep.sj)=0
xrep   cal rep ext cb0 cb1 cb2 cb3 cb4 vcc_ref vcc vdd 0 replica
xcmp   cal ext rep out vcc vdd 0 comparator
cload  out   0  10f

.control
option temp=27
rusage time
op
print all
rusage totiter
rusage time
.endc
.end
