ROVEX bias operating point with its leg copy and the output stage
* ------------------------------------------------------------------
* bias_op.sp  operating point of the bias, copy and output stage
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/bias.sp
.include ../../ip/output_stage.sp
.option warn=1

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
vcc    vcc   0  {vcc}
vdd    vdd   0  {vdd}
vss    vss   0  0
ven    ens   0  {vdd}
ren    ens   en  50

* ------------------------------------------------------------------
* calibration code
* ------------------------------------------------------------------
* Static code levels stand for the level shifter outputs, 0 V selects a unit.
* Code 14 calibrates the leg at tt and is kept at every corner.
vcode  code  0  14
.func off(c,w) {1 - floor((c+0.5)/w) + 2*floor((c+0.5)/(2*w))}
bg0    cb0   0  v = v(vcc)*off(v(code),1)
bg1    cb1   0  v = v(vcc)*off(v(code),2)
bg2    cb2   0  v = v(vcc)*off(v(code),4)
bg3    cb3   0  v = v(vcc)*off(v(code),8)
bg4    cb4   0  v = v(vcc)*off(v(code),16)

* ------------------------------------------------------------------
* bias, copy and output stage
* ------------------------------------------------------------------
xcopy  leg   cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20
xbias  en leg vbn bias_ok vcc vdd vss bias
cwok   bias_ok vss 10f

* output pair balanced at the predriver level, pads on their legs
vin    vin   0  {vcc-0.95}
rinp   vin   ip  50
rinn   vin   in  50
xstage ip in padp padn vcc vss vbn output_stage
xpullp padp  cb0 cb1 cb2 cb3 cb4 vcc pullup
xpulln padn  cb0 cb1 cb2 cb3 cb4 vcc pullup

.control
set noaskquit

* enabled
op
rusage time
let vbn_on_v = v(vbn)
let leg_drop_v = v(vcc) - v(leg)
let ok_on_v = v(bias_ok)
let tail_on_ma = (@n.xstage.xm1.nsg13_hv_nmos[ids] + @n.xstage.xm2.nsg13_hv_nmos[ids])*1e3
echo "vbn_on_v = $&vbn_on_v"
echo "leg_drop_v = $&leg_drop_v"
echo "ok_on_v = $&ok_on_v"
echo "tail_on_ma = $&tail_on_ma"

* disabled
alter ven dc = 0
op
rusage time
let vbn_off_v = v(vbn)
let ok_off_v = v(bias_ok)
echo "vbn_off_v = $&vbn_off_v"
echo "ok_off_v = $&ok_off_v"
.endc
.end
