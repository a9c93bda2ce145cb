driver_op operating point of the driver into pads and channel
* ------------------------------------------------------------------
* driver_op.sp  Driver with its input held low, pads and channel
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
.param vbn_volts=1.0 leg_volts=2.0 serp_volts=2.2 sern_volts=2.5
.param pk0=1 pk1=1 pk2=1 pk3=1 cal0=0 cal1=1 cal2=1 cal3=1 cal4=0

* supplies, tail gate and the bias's leg level
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvbn   vbn  0  {vbn_volts}
vleg   leg  0  {leg_volts}

* input at the serializer's output levels
vserp  serp 0  {serp_volts}
vsern  sern 0  {sern_volts}

* codes
vpk0   pk0  0  {pk0*vdd}
vpk1   pk1  0  {pk1*vdd}
vpk2   pk2  0  {pk2*vdd}
vpk3   pk3  0  {pk3*vdd}
vcal0  cal0 0  {cal0*vdd}
vcal1  cal1 0  {cal1*vdd}
vcal2  cal2 0  {cal2*vdd}
vcal3  cal3 0  {cal3*vdd}
vcal4  cal4 0  {cal4*vdd}

* driver, pads, channel and far end
xdriver  serp sern txp txn leg pk0 pk1 pk2 pk3 cal0 cal1 cal2 cal3 cal4 vcc vdd 0 vbn driver
xpads    txp txn 0          pad_tx
xchannel txp txn rxp rxn 0  channel_6db
xfar     rxp rxn 0          far_end

.control
op
print all
.endc
.end
