bias_off_bias operating point of the bias disabled at high supplies
* ------------------------------------------------------------------
* bias_off_bias.sp  Bias and leg copy with the enable low
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/bias.sp
.option warn=1
.param high_vcc=2.625 high_vdd=1.26
.param cal0=0 cal1=1 cal2=1 cal3=1 cal4=0

* supplies
vvcc   vcc  0  {high_vcc}
vvdd   vdd  0  {high_vdd}

* enable low through the lane deck's 1 kohm
ren    0    en   1k

* calibration code at the switch gates, a bit at 1 turns its unit on
vcb0   cb0  0  {high_vcc*(1-cal0)}
vcb1   cb1  0  {high_vcc*(1-cal1)}
vcb2   cb2  0  {high_vcc*(1-cal2)}
vcb3   cb3  0  {high_vcc*(1-cal3)}
vcb4   cb4  0  {high_vcc*(1-cal4)}

* bias and leg copy, named as in the lane
xcopy  leg cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20
xbias  en leg vbn bias_ok vcc vdd 0 bias
cwleg  leg  0  20f
cwvbn  vbn  0  100f

.control
option temp=27
rusage time
op
print all
rusage totiter
rusage time
.endc
.end
