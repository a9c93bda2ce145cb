bias_off_tree operating point of the CML serializer tree with the bias off
* ------------------------------------------------------------------
* bias_off_tree.sp  8:4, 4:2 and 2:1 CML stages, tails off
* ------------------------------------------------------------------
.include ../../ip/cml_latch.sp
.include ../../ip/ser2.sp
.include ../../ip/mux2_halfrate.sp
.option warn=1
.param high_vcc=2.625 vbn_volts=0
.param ck1g25p_volts=2.625 ck1g25n_volts=2.625 ck2g5p_volts=2.625
.param ck2g5n_volts=2.625 ck5p_volts=2.625 ck5n_volts=2.625
.param cml0p_volts=2.625 cml0n_volts=2.625 cml1p_volts=2.625 cml1n_volts=2.625 cml2p_volts=2.625 cml2n_volts=2.625 cml3p_volts=2.625 cml3n_volts=2.625
.param cml4p_volts=2.625 cml4n_volts=2.625 cml5p_volts=2.625 cml5n_volts=2.625 cml6p_volts=2.625 cml6n_volts=2.625 cml7p_volts=2.625 cml7n_volts=2.625

* supply and the disabled bias's vbn
vvcc   vcc  0  {high_vcc}
vvbn   vbn  0  {vbn_volts}

* clocks at the clock chain's levels with the bias off
vck1p  ck1g25p 0 {ck1g25p_volts}
vck1n  ck1g25n 0 {ck1g25n_volts}
vck2p  ck2g5p  0 {ck2g5p_volts}
vck2n  ck2g5n  0 {ck2g5n_volts}
vck5p  ck5p    0 {ck5p_volts}
vck5n  ck5n    0 {ck5n_volts}

* data at the converters' levels with the bias off
vcml0p cml0p  0 {cml0p_volts}
vcml0n cml0n  0 {cml0n_volts}
vcml1p cml1p  0 {cml1p_volts}
vcml1n cml1n  0 {cml1n_volts}
vcml2p cml2p  0 {cml2p_volts}
vcml2n cml2n  0 {cml2n_volts}
vcml3p cml3p  0 {cml3p_volts}
vcml3n cml3n  0 {cml3n_volts}
vcml4p cml4p  0 {cml4p_volts}
vcml4n cml4n  0 {cml4n_volts}
vcml5p cml5p  0 {cml5p_volts}
vcml5n cml5n  0 {cml5n_volts}
vcml6p cml6p  0 {cml6p_volts}
vcml6n cml6n  0 {cml6n_volts}
vcml7p cml7p  0 {cml7p_volts}
vcml7n cml7n  0 {cml7n_volts}

* 8:4 at 1.25 GHz, clock inverted and delayed as in the serializer
xrd84p  ck1g25p d1g25p  0  rppd  w=1u  l=7u
xrd84n  ck1g25n d1g25n  0  rppd  w=1u  l=7u
xser84_0  cml0p cml0n  cml1p cml1n  d1g25n d1g25p  half0p half0n  vcc 0 vbn  ser2
xser84_1  cml2p cml2n  cml3p cml3n  d1g25n d1g25p  half1p half1n  vcc 0 vbn  ser2
xser84_2  cml4p cml4n  cml5p cml5n  d1g25n d1g25p  half2p half2n  vcc 0 vbn  ser2
xser84_3  cml6p cml6n  cml7p cml7n  d1g25n d1g25p  half3p half3n  vcc 0 vbn  ser2

* 4:2 at 2.5 GHz
xser42_0  half0p half0n  half1p half1n  ck2g5p ck2g5n  quarter0p quarter0n  vcc 0 vbn  ser2 units=3
xser42_1  half2p half2n  half3p half3n  ck2g5p ck2g5n  quarter1p quarter1n  vcc 0 vbn  ser2 units=3

* 2:1 at 5 GHz
xfinal quarter0p quarter0n  quarter1p quarter1n  ck5p ck5n  qp qn  vcc 0 vbn  mux2_halfrate

.control
option temp=27
rusage time
op
print all
rusage totiter
rusage time
.endc
.end
