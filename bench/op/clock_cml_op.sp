clock_cml_op operating point of the clock receiver and CML dividers
* ------------------------------------------------------------------
* clock_cml_op.sp  Receiver and CML dividers, reset from sources
* ------------------------------------------------------------------
.include ../../ip/clock_receiver.sp
.include ../../ip/cml_divider.sp
.option warn=1
.param vbn_volts=1.0 reset=1

* supplies and tail gate
vvcc   vcc  0  {vcc}
vvbn   vbn  0  {vbn_volts}

* 5 GHz clock held with ckp low, floating between its 50 ohm resistors
vclk   sourcen sourcep 0.6
rclkp  sourcep clk5g_p 50
rclkn  sourcen clk5g_n 50

* reset at the converter's levels
vrstp  resetp 0  {vcc-0.3+0.3*reset}
vrstn  resetn 0  {vcc-0.3*reset}

* blocks
xreceiver clk5g_p clk5g_n ck5p ck5n vcc 0 vbn clock_receiver
xdiv2g5   ck5p ck5n  resetp resetn  ck2g5p ck2g5n  vcc 0 vbn  cml_divider
xdiv1g25  ck2g5p ck2g5n  resetp resetn  ck1g25p ck1g25n  vcc 0 vbn  cml_divider

* held states, output low and reset still sampled
.nodeset v(ck2g5p)={vcc-0.3} v(ck2g5n)={vcc} v(ck1g25p)={vcc-0.3} v(ck1g25n)={vcc}
.nodeset v(xdiv2g5.ss)={vcc-0.3} v(xdiv2g5.ssn)={vcc}
.nodeset v(xdiv1g25.ss)={vcc-0.3} v(xdiv1g25.ssn)={vcc}

* reset level shift sources
* Left at 0 V, these nodes start every pair device of the reset level
* shifts with 2.1 to 2.4 V of gate drive. At ff_hot_low the sampled reset
* follower xqb then never recovers from its self-heating NaN, and direct,
* gmin, source stepping and the transient op all fail.
.nodeset v(xdiv2g5.ra)={vcc-1.1}  v(xdiv2g5.sb)={vcc-1.1}
.nodeset v(xdiv1g25.ra)={vcc-1.1} v(xdiv1g25.sb)={vcc-1.1}

.control
op
print all
.endc
.end
