clock_chain_op operating point of the clock chain in reset and released
* ------------------------------------------------------------------
* clock_chain_op.sp  Clock chain operating point, both reset states
* ------------------------------------------------------------------
.include ../../ip/clock_receiver.sp
.include ../../ip/cml_divider.sp
.include ../../ip/cml_to_cmos.sp
.include ../../ip/cmos_divider.sp
.include ../../ip/cmos_to_cml.sp
.include ../../ip/clock_chain.sp
.option warn=1
.param vbn_volts=1.0 reset=1

* supplies and tail gate
* The tail gate comes from a source. A pair whose tail hangs on a
* current-fed diode gets NaN on the first Newton step.
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvbn   vbn  0  {vbn_volts}

* 5 GHz clock held with ckp low
* The source floats between its two 50 ohm resistors, so the receiver sets
* its own common mode as it does behind the board's coupling capacitors.
vclk   sourcen sourcep 0.6
rclkp  sourcep clk5g_p 50
rclkn  sourcen clk5g_n 50

* reset, 50 ohm
vrst   rstsource 0  {reset*vdd}
rrst   rstsource rst 50

* chain
xclock clk5g_p clk5g_n rst ck5p ck5n ck2g5p ck2g5n ck1g25p ck1g25n ck1g25
+      ck625 ck312 ck156 vcc vdd 0 vbn clock_chain

* held states
* With the clock static each divider slave and the reset sampler hold. They
* are set to their reset state, output low and reset still sampled.
.nodeset v(ck2g5p)={vcc-0.3} v(ck2g5n)={vcc} v(ck1g25p)={vcc-0.3} v(ck1g25n)={vcc}
.nodeset v(xclock.xdiv2g5.ss)={vcc-0.3} v(xclock.xdiv2g5.ssn)={vcc}
.nodeset v(xclock.xdiv1g25.ss)={vcc-0.3} v(xclock.xdiv1g25.ssn)={vcc}

* ------------------------------------------------------------------
* runs
* ------------------------------------------------------------------
.control
rusage time
op
echo "state reset"
print all
let reset_ck2g5 = v(ck2g5p)-v(ck2g5n)
let reset_ck1g25 = v(ck1g25p)-v(ck1g25n)
print reset_ck2g5 reset_ck1g25
rusage time
alterparam reset=0
reset
op
echo "state released"
print all
let released_ck2g5 = v(ck2g5p)-v(ck2g5n)
let released_ck1g25 = v(ck1g25p)-v(ck1g25n)
print released_ck2g5 released_ck1g25
rusage time
.endc
.end
