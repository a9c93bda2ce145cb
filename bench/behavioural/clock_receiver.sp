* ------------------------------------------------------------------
* clock_receiver.sp  behavioural stand-in, limiting clock input
* ------------------------------------------------------------------
.subckt clock_receiver inp inn ckp ckn vcc vss vbn

* termination
rtermp  inp     common   50
rtermn  inn     common   50
ecommon common  vss      vcc vss 0.7

* limiter, 300 mV swing, 10 ps pole
blimp   swingp  vss      v = v(vcc) - 0.15 + 0.15 * tanh(20 * (v(inp) - v(inn)))
blimn   swingn  vss      v = v(vcc) - 0.15 - 0.15 * tanh(20 * (v(inp) - v(inn)))
rpolep  swingp  ckp      100
rpolen  swingn  ckn      100
cpolep  ckp     vss      100f
cpolen  ckn     vss      100f
.ends
