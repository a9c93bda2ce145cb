ROVEX output resistance of one pad
* ------------------------------------------------------------------
* rout.sp  output resistance of one pad
* ------------------------------------------------------------------
* The pad is the pull-up leg with the output stage at its DC current and the
* kit ESD diodes. The predriver is not in this deck: the pair inputs are held
* at one static level, so both collectors carry their balanced 4 mA.
.include ../ip/pullup.sp
.include ../ip/bias.sp
.include ../ip/output_stage.sp
.include ../ip/esd.sp
.option warn=1

* calibration code, default is the tt code
.param code = 14
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
* The main feed carries the whole slice (about 50 mA) through 0.2 ohm and
* 1 nH, so the grid drop that the replica does not see is in the figure.
vboard vboard 0      {vcc}
rfeed  vboard vfeed  0.2
lfeed  vfeed  vcc    1n
rslice vcc    vss    47
vdd    vdd    0      {vdd}
vss    vss    0      0
ven    en     0      {vdd}

* code levels from the level shifters, 0 V selects a unit
vcb0   cb0    0      {vcc*(1-bit0)}
vcb1   cb1    0      {vcc*(1-bit1)}
vcb2   cb2    0      {vcc*(1-bit2)}
vcb3   cb3    0      {vcc*(1-bit3)}
vcb4   cb4    0      {vcc*(1-bit4)}

* ------------------------------------------------------------------
* driver at DC
* ------------------------------------------------------------------
xcopy  leg    cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20
xbias  en leg vbn bias_ok vcc vdd vss bias
xstage ip in padp padn vcc vss vbn output_stage
xpullp padp   cb0 cb1 cb2 cb3 cb4 vcc pullup
xpulln padn   cb0 cb1 cb2 cb3 cb4 vcc pullup
xesdp  padp   vcc vss esd
xesdn  padn   vcc vss esd
vin    vin    0      {vcc-0.95}
rinp   vin    ip     50
rinn   vin    in     50

* probe
iprobe 0      padp   dc 0 ac 1

.control
set noaskquit
ac lin 1 1e6 1e6
let rout = real(v(padp))
echo "rout_ohm = $&rout"
.endc
.end
