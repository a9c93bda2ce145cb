bias_off_clock_cmos operating point of the CMOS clock converter and divider with the bias off
* ------------------------------------------------------------------
* bias_off_clock_cmos.sp  CML to CMOS converter and divider, tails off
* ------------------------------------------------------------------
.include ../../ip/cml_to_cmos.sp
.include ../../ip/cmos_divider.sp
.option warn=1
.param high_vcc=2.625 high_vdd=1.26 vbn_volts=0
.param ck1g25p_volts=2.625 ck1g25n_volts=2.625

* supplies and the disabled bias's vbn
vvcc   vcc  0  {high_vcc}
vvdd   vdd  0  {high_vdd}
vvbn   vbn  0  {vbn_volts}

* 1.25 GHz clock at the dividers' levels with the bias off, reset held
vckp   ck1g25p 0  {ck1g25p_volts}
vckn   ck1g25n 0  {ck1g25n_volts}
vrst   rstsource 0  {high_vdd}
rrst   rstsource rst 50

* blocks, named as in the clock chain
xtocmos   ck1g25p ck1g25n  ck1g25 ck1g25b  vcc vdd 0 vbn  cml_to_cmos
xcmosdiv  ck1g25 rst  ck625 ck312 ck156  vdd 0  cmos_divider
cwck1g25b ck1g25b 0 2f

.control
option temp=27
rusage time
op
print all
rusage totiter
rusage time
.endc
.end
