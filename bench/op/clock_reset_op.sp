clock_reset_op operating point of the reset converter and CML dividers
* ------------------------------------------------------------------
* clock_reset_op.sp  Reset converter and CML dividers, clock held
* ------------------------------------------------------------------
.include ../../ip/cml_divider.sp
.include ../../ip/cmos_to_cml.sp
.option warn=1
.param vbn_volts=1.0 reset=1

* supplies and tail gate
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvbn   vbn  0  {vbn_volts}

* clock held with ckp low at the receiver's levels
vckp   ck5p 0  {vcc-0.25}
vckn   ck5n 0  {vcc}

* reset, its inverter drawn as in the clock chain
vrst   rst  0  {reset*vdd}
xrstp  rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn  rstb rst 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstcml rst rstb resetp resetn vcc vdd 0 vbn cmos_to_cml

* dividers
xdiv2g5   ck5p ck5n  resetp resetn  ck2g5p ck2g5n  vcc 0 vbn  cml_divider
xdiv1g25  ck2g5p ck2g5n  resetp resetn  ck1g25p ck1g25n  vcc 0 vbn  cml_divider

* held states, output low and reset still sampled
.nodeset v(ck2g5p)={vcc-0.3} v(ck2g5n)={vcc} v(ck1g25p)={vcc-0.3} v(ck1g25n)={vcc}
.nodeset v(xdiv2g5.ss)={vcc-0.3} v(xdiv2g5.ssn)={vcc}
.nodeset v(xdiv1g25.ss)={vcc-0.3} v(xdiv1g25.ssn)={vcc}

.control
op
print all
.endc
.end
