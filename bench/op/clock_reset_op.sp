clock_reset_op operating point of the reset converter
* ------------------------------------------------------------------
* clock_reset_op.sp  Reset inverter and CMOS-to-CML converter
* ------------------------------------------------------------------
.include ../../ip/cmos_to_cml.sp
.option warn=1
.param vbn_volts=1.0 reset=1

* supplies and tail gate
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvbn   vbn  0  {vbn_volts}

* reset, its inverter drawn as in the clock chain
vrst   rst  0  {reset*vdd}
xrstp  rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn  rstb rst 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstcml rst rstb resetp resetn vcc vdd 0 vbn cmos_to_cml

* The dividers' reset inputs are hv NMOS gates and draw no current, so the
* converter is run alone. With the dividers it found no operating point at ss.
cwresetp resetp 0 16f
cwresetn resetn 0 16f

.control
op
print all
.endc
.end
