ROVEX pull-up leg resistance against code
* ------------------------------------------------------------------
* pullup_dc.sp  leg and copy resistance against code
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.option warn=1

* ------------------------------------------------------------------
* supply and code
* ------------------------------------------------------------------
vcc    vcc   0  {vcc}
vcode  code  0  0

* Static code levels stand for the level shifter outputs, 0 V selects a unit.
bg0    cb0   0  v = v(vcc)*(1 - (floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2)))
bg1    cb1   0  v = v(vcc)*(1 - (floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4)))
bg2    cb2   0  v = v(vcc)*(1 - (floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8)))
bg3    cb3   0  v = v(vcc)*(1 - (floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16)))
bg4    cb4   0  v = v(vcc)*(1 - (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)))

* ------------------------------------------------------------------
* leg and copy
* ------------------------------------------------------------------
xleg   pad   cb0 cb1 cb2 cb3 cb4 vcc pullup
xcopy  leg   cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20

* Each is held at its own working drop: 0.2 V for the pad (4 mA),
* 0.53 V for the copy under bias.
vpad   pad   0  {vcc-0.2}
vleg   leg   0  {vcc-0.53}

.control
set noaskquit
dc vcode 0 31 1
let rleg  = 0.2/i(vpad)
let rcopy = 0.53/i(vleg)
let ratio = rcopy/(20*rleg)
print v(code) rleg rcopy ratio
let miss = abs(rleg - 50)
let hit  = miss eq vecmin(miss)
let cal  = vecmax(hit*v(code))
let rcal = vecmax(hit*rleg)
let rhigh = rleg[0]
let rlow  = rleg[31]
let rcopycal = vecmax(hit*rcopy)
echo "cal_code = $&cal"
echo "rcal_ohm = $&rcal"
echo "rcopy_cal_ohm = $&rcopycal"
echo "r_code0_ohm = $&rhigh"
echo "r_code31_ohm = $&rlow"
.endc
.end
