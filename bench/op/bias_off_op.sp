bias_off_op operating point of the slice with the bias off
* ------------------------------------------------------------------
* bias_off_op.sp  Slice with its bias off at high supplies
* ------------------------------------------------------------------
.include ../../ip/clock_receiver.sp
.include ../../ip/cml_divider.sp
.include ../../ip/cml_to_cmos.sp
.include ../../ip/cmos_divider.sp
.include ../../ip/mux4_cmos.sp
.include ../../ip/cmos_to_cml.sp
.include ../../ip/cml_latch.sp
.include ../../ip/ser2.sp
.include ../../ip/mux2_halfrate.sp
.include ../../ip/bias.sp
.include ../../ip/level_shifter.sp
.include ../../ip/predriver.sp
.include ../../ip/output_stage.sp
.include ../../ip/pullup.sp
.include ../../ip/driver_core.sp
.include ../../ip/esd.sp
.include ../../ip/clock_chain.sp
.include ../../ip/serializer.sp
.include ../../ip/driver.sp
.include ../../ip/lane_tx.sp
.include ../../channel/channel_6db.sp
.include ../../channel/pads.sp
.option warn=1
.param pk0=1 pk1=1 pk2=1 pk3=1 cal0=0 cal1=1 cal2=1 cal3=1 cal4=0
.param high_vcc=2.625 high_vdd=1.26

* supplies 5 % high
vvcc   vcc  0  {high_vcc}
vvdd   vdd  0  {high_vdd}

* 5 GHz clock held with ckp low, floating between its 50 ohm resistors
vclk   sourcen sourcep 0.6
rclkp  sourcep clk5g_p 50
rclkn  sourcen clk5g_n 50

* reset, enable low and codes
vrst   rstsource 0  {high_vdd}
rrst   rstsource rst 50
ren    0    en   1k
vpk0   pk0  0  {pk0*high_vdd}
vpk1   pk1  0  {pk1*high_vdd}
vpk2   pk2  0  {pk2*high_vdd}
vpk3   pk3  0  {pk3*high_vdd}
vcal0  cal0 0  {cal0*high_vdd}
vcal1  cal1 0  {cal1*high_vdd}
vcal2  cal2 0  {cal2*high_vdd}
vcal3  cal3 0  {cal3*high_vdd}
vcal4  cal4 0  {cal4*high_vdd}

* words at zero
vzero  zero 0  0

* slice, pads, channel and far end
xlane
+ zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ clk5g_p clk5g_n rst en txp txn ck312 ck156
+ pk0 pk1 pk2 pk3 cal0 cal1 cal2 cal3 cal4 bias_ok vcc vdd 0 lane_tx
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
