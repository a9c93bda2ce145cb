bias_off_cells operating point of the 4:1 cells and converters with the bias off
* ------------------------------------------------------------------
* bias_off_cells.sp  4:1 cells and converters, tails off
* ------------------------------------------------------------------
.include ../../ip/mux4_cmos.sp
.include ../../ip/cmos_to_cml.sp
.option warn=1
.param high_vcc=2.625 high_vdd=1.26 vbn_volts=0
.param ck312_volts=0 ck625_volts=0 ck1g25_volts=0

* supplies and the disabled bias's vbn
vvcc   vcc  0  {high_vcc}
vvdd   vdd  0  {high_vdd}
vvbn   vbn  0  {vbn_volts}

* clocks at the clock chain's levels with the bias off, words at zero
vck312  ck312  0  {ck312_volts}
vck625  ck625  0  {ck625_volts}
vck1g25 ck1g25 0  {ck1g25_volts}
vzero   zero   0  0

* 32:8, named as in the serializer
xcell0 zero zero zero zero  ck312 ck625 ck1g25  mux0 muxb0  vdd 0  mux4_cmos
xcell1 zero zero zero zero  ck312 ck625 ck1g25  mux1 muxb1  vdd 0  mux4_cmos
xcell2 zero zero zero zero  ck312 ck625 ck1g25  mux2 muxb2  vdd 0  mux4_cmos
xcell3 zero zero zero zero  ck312 ck625 ck1g25  mux3 muxb3  vdd 0  mux4_cmos
xcell4 zero zero zero zero  ck312 ck625 ck1g25  mux4 muxb4  vdd 0  mux4_cmos
xcell5 zero zero zero zero  ck312 ck625 ck1g25  mux5 muxb5  vdd 0  mux4_cmos
xcell6 zero zero zero zero  ck312 ck625 ck1g25  mux6 muxb6  vdd 0  mux4_cmos
xcell7 zero zero zero zero  ck312 ck625 ck1g25  mux7 muxb7  vdd 0  mux4_cmos

* CMOS to CML
xconv0 mux0 muxb0  cml0p cml0n  vcc vdd 0 vbn  cmos_to_cml
xconv1 mux1 muxb1  cml1p cml1n  vcc vdd 0 vbn  cmos_to_cml
xconv2 mux2 muxb2  cml2p cml2n  vcc vdd 0 vbn  cmos_to_cml
xconv3 mux3 muxb3  cml3p cml3n  vcc vdd 0 vbn  cmos_to_cml
xconv4 mux4 muxb4  cml4p cml4n  vcc vdd 0 vbn  cmos_to_cml
xconv5 mux5 muxb5  cml5p cml5n  vcc vdd 0 vbn  cmos_to_cml
xconv6 mux6 muxb6  cml6p cml6n  vcc vdd 0 vbn  cmos_to_cml
xconv7 mux7 muxb7  cml7p cml7n  vcc vdd 0 vbn  cmos_to_cml

.control
option temp=27
rusage time
op
print all
rusage totiter
rusage time
.endc
.end
