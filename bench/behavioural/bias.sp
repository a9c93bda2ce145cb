* ------------------------------------------------------------------
* bias.sp  behavioural stand-in, unit tail bias
* ------------------------------------------------------------------
.subckt bias en leg vbn bias_ok vcc vdd vss

bgate   vbn     vss      v = 0.7
bready  bias_ok vss      v = v(en)
rleg    leg     vss      1meg
.ends
