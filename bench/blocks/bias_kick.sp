ROVEX bias response to a current kick on vbn
* ------------------------------------------------------------------
* bias_kick.sp  vbn and leg after a 50 uA kick
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/bias.sp
.option warn=1

* ------------------------------------------------------------------
* supplies and code
* ------------------------------------------------------------------
vcc    vcc   0  {vcc}
vdd    vdd   0  {vdd}
vss    vss   0  0
ven    ens   0  {vdd}
ren    ens   en  50
vcode  code  0  0

* Static code levels stand for the level shifter outputs, 0 V selects a unit.
.func off(c,w) {1 - floor((c+0.5)/w) + 2*floor((c+0.5)/(2*w))}
bg0    cb0   0  v = v(vcc)*off(v(code),1)
bg1    cb1   0  v = v(vcc)*off(v(code),2)
bg2    cb2   0  v = v(vcc)*off(v(code),4)
bg3    cb3   0  v = v(vcc)*off(v(code),8)
bg4    cb4   0  v = v(vcc)*off(v(code),16)

* leg at 4 mA, only to find the code
xleg   pad   cb0 cb1 cb2 cb3 cb4 vcc pullup
vpad   vcc   pad  0.2

* ------------------------------------------------------------------
* bias, copy and tails
* ------------------------------------------------------------------
xcopy  leg   cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20
xbias  en leg vbn bias_ok vcc vdd vss bias
xtail  dt    vbn  vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=160 as=3.4p ad=1.9p ps=21.4u pd=10.8u
vdt    dt    0  0.6

* The kick stands for charge from switching tails, well above what one
* output-stage edge couples in.
ikick  0     vbn  pulse(0 50u 1u 1n 1n 200n 10u)

.control
set noaskquit
dc vcode 0 31 1
let miss = abs(abs(0.2/i(vpad)) - 50)
let cal = vecmax((miss eq vecmin(miss))*v(code))
set cal = "$&cal"
alter vcode dc = $cal
echo "cal_code = $cal"

tran 0.5n 3u 0 0.5n
let dev = abs(v(vbn) - v(vbn)[0])
meas tran vbn_v        find v(vbn) at=0.9u
meas tran kick_peak_v  max dev from=1u to=3u
meas tran settle_1mv_s when dev=1m fall=last from=1.2u to=3u
let settle_after_kick_s = settle_1mv_s - 1.2u
echo "settle_after_kick_s = $&settle_after_kick_s"
.endc
.end
