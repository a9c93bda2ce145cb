retime_cmos_op operating point of the CMOS clocks with the reset released
* ------------------------------------------------------------------
* retime_cmos_op.sp  CMOS clock converter and divider, reset released
* ------------------------------------------------------------------
.include ../../ip/cml_to_cmos.sp
.include ../../ip/cmos_divider.sp
.option warn=1
.param vbn_volts=1.0

* supplies and tail gate
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvbn   vbn  0  {vbn_volts}

* 1.25 GHz clock held low, reset released
vckp   ck1g25p 0  {vcc-0.3}
vckn   ck1g25n 0  {vcc}
vrst   rst  0  0

* blocks
xtocmos   ck1g25p ck1g25n  ck1g25 ck1g25b  vcc vdd 0 vbn  cml_to_cmos
xcmosdiv  ck1g25 rst  ck625 ck312 ck156  vdd 0  cmos_divider

.control
op
print all
.endc
.end
