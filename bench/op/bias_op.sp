bias_op operating point of the bias with its leg copy
* ------------------------------------------------------------------
* bias_op.sp  Bias with the 1:20 pull-up leg copy
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/bias.sp
.option warn=1
.param cal0=0 cal1=1 cal2=1 cal3=1 cal4=0

* supplies and enable
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
ven    en   0  {vdd}

* calibration code at the switch gates, a bit at 1 turns its unit on
vcb0   cb0  0  {vcc*(1-cal0)}
vcb1   cb1  0  {vcc*(1-cal1)}
vcb2   cb2  0  {vcc*(1-cal2)}
vcb3   cb3  0  {vcc*(1-cal3)}
vcb4   cb4  0  {vcc*(1-cal4)}

* bias and leg copy
xcopy  leg cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20
xbias  en leg vbn bias_ok vcc vdd 0 bias
cwleg  leg  0  20f
cwvbn  vbn  0  100f

.control
op
print all
.endc
.end
