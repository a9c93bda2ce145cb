* ------------------------------------------------------------------
* driver.sp  behavioural stand-in, 8 mA CML output driver
* ------------------------------------------------------------------
.subckt driver ip in padp padn leg pk0 pk1 pk2 pk3 cal0 cal1 cal2 cal3 cal4 vcc vdd vss vbn

* limiting input, 15 ps pole
blimit  steer   vss      v = tanh((v(ip) - v(in)) / 0.1)
rpole   steer   steered  1k
cpole   steered vss      15f

* output pair, 8 mA tail
bpairp  padp    vss      i = 4m * (1 - v(steered))
bpairn  padn    vss      i = 4m * (1 + v(steered))

* pull-ups, driver capacitance
rpullp  vcc     padp     50
rpulln  vcc     padn     50
cpadp   padp    vss      150f
cpadn   padn    vss      150f

* copy of the pull-up leg, 1:20
rleg    vcc     leg      1k
.ends
