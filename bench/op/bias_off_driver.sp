bias_off_driver operating point of the driver with the bias off
* ------------------------------------------------------------------
* bias_off_driver.sp  Driver into pads and channel, tails off
* ------------------------------------------------------------------
.include ../../ip/level_shifter.sp
.include ../../ip/predriver.sp
.include ../../ip/output_stage.sp
.include ../../ip/pullup.sp
.include ../../ip/driver_core.sp
.include ../../ip/esd.sp
.include ../../ip/driver.sp
.include ../../channel/channel_6db.sp
.include ../../channel/pads.sp
.option warn=1
.param high_vcc=2.625 high_vdd=1.26 vbn_volts=0 leg_volts=2.6
.param serp_volts=2.625 sern_volts=2.625
.param pk0=1 pk1=1 pk2=1 pk3=1 cal0=0 cal1=1 cal2=1 cal3=1 cal4=0

* supplies, the disabled bias's vbn and leg
vvcc   vcc  0  {high_vcc}
vvdd   vdd  0  {high_vdd}
vvbn   vbn  0  {vbn_volts}
vleg   leg  0  {leg_volts}

* input at the serializer's levels with the bias off
vserp  serp 0  {serp_volts}
vsern  sern 0  {sern_volts}

* codes
vpk0   pk0  0  {pk0*high_vdd}
vpk1   pk1  0  {pk1*high_vdd}
vpk2   pk2  0  {pk2*high_vdd}
vpk3   pk3  0  {pk3*high_vdd}
vcal0  cal0 0  {cal0*high_vdd}
vcal1  cal1 0  {cal1*high_vdd}
vcal2  cal2 0  {cal2*high_vdd}
vcal3  cal3 0  {cal3*high_vdd}
vcal4  cal4 0  {cal4*high_vdd}

* driver, named as in the lane, pads, channel and far end
xdriver  serp sern txp txn leg pk0 pk1 pk2 pk3 cal0 cal1 cal2 cal3 cal4 vcc vdd 0 vbn driver
xpads    txp txn 0          pad_tx
xchannel txp txn rxp rxn 0  channel_6db
xfar     rxp rxn 0          far_end

.control
option temp=27
rusage time
op
print all
rusage totiter
rusage time
.endc
.end
