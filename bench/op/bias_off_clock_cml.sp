bias_off_clock_cml operating point of the clock receiver and dividers with the bias off
* ------------------------------------------------------------------
* bias_off_clock_cml.sp  Receiver and CML dividers, tails off
* ------------------------------------------------------------------
.include ../../ip/clock_receiver.sp
.include ../../ip/cml_divider.sp
.option warn=1
.param high_vcc=2.625 vbn_volts=0 resetp_volts=2.625 resetn_volts=2.625

* supply and the disabled bias's vbn
vvcc   vcc  0  {high_vcc}
vvbn   vbn  0  {vbn_volts}

* 5 GHz clock held with ckp low, floating between its 50 ohm resistors
vclk   sourcen sourcep 0.6
rclkp  sourcep clk5g_p 50
rclkn  sourcen clk5g_n 50

* reset at the converter's levels with the bias off
vrstp  resetp 0  {resetp_volts}
vrstn  resetn 0  {resetn_volts}

* blocks, named as in the clock chain
xreceiver clk5g_p clk5g_n ck5p ck5n vcc 0 vbn clock_receiver
xdiv2g5   ck5p ck5n  resetp resetn  ck2g5p ck2g5n  vcc 0 vbn  cml_divider
xdiv1g25  ck2g5p ck2g5n  resetp resetn  ck1g25p ck1g25n  vcc 0 vbn  cml_divider

.control
option temp=27
rusage time
op
print all
rusage totiter
rusage time
.endc
.end
