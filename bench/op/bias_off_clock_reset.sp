bias_off_clock_reset operating point of the reset converter with the bias off
* ------------------------------------------------------------------
* bias_off_clock_reset.sp  Reset inverter and converter, tail off
* ------------------------------------------------------------------
.include ../../ip/cmos_to_cml.sp
.option warn=1
.param high_vcc=2.625 high_vdd=1.26 vbn_volts=0

* supplies and the disabled bias's vbn
vvcc   vcc  0  {high_vcc}
vvdd   vdd  0  {high_vdd}
vvbn   vbn  0  {vbn_volts}

* reset, 50 ohm
vrst   rstsource 0  {high_vdd}
rrst   rstsource rst 50

* reset inverter and converter, drawn and named as in the clock chain
xrstp  rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn  rstb rst 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstcml rst rstb resetp resetn vcc vdd 0 vbn cmos_to_cml
cwresetp resetp 0 16f
cwresetn resetn 0 16f

.control
option temp=27
rusage time
op
print all
rusage totiter
rusage time
.endc
.end
