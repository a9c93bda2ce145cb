* ------------------------------------------------------------------
* serializer.sp  32:1 serializer, CMOS 4:1 cells and CML tree
* ------------------------------------------------------------------
.subckt serializer
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31
+ ck312 ck625 ck1g25 ck1g25p ck1g25n ck2g5p ck2g5n ck5p ck5n
+ qp qn vcc vdd vss vbn

* 32:8, cell c takes word bits 8 j + r(c), r reversing the bits of c
xcell0 d0  d8  d16 d24  ck312 ck625 ck1g25  mux0 muxb0  vdd vss  mux4_cmos
xcell1 d4  d12 d20 d28  ck312 ck625 ck1g25  mux1 muxb1  vdd vss  mux4_cmos
xcell2 d2  d10 d18 d26  ck312 ck625 ck1g25  mux2 muxb2  vdd vss  mux4_cmos
xcell3 d6  d14 d22 d30  ck312 ck625 ck1g25  mux3 muxb3  vdd vss  mux4_cmos
xcell4 d1  d9  d17 d25  ck312 ck625 ck1g25  mux4 muxb4  vdd vss  mux4_cmos
xcell5 d5  d13 d21 d29  ck312 ck625 ck1g25  mux5 muxb5  vdd vss  mux4_cmos
xcell6 d3  d11 d19 d27  ck312 ck625 ck1g25  mux6 muxb6  vdd vss  mux4_cmos
xcell7 d7  d15 d23 d31  ck312 ck625 ck1g25  mux7 muxb7  vdd vss  mux4_cmos

* CMOS to CML
xconv0 mux0 muxb0  cml0p cml0n  vcc vdd vss vbn  cmos_to_cml
xconv1 mux1 muxb1  cml1p cml1n  vcc vdd vss vbn  cmos_to_cml
xconv2 mux2 muxb2  cml2p cml2n  vcc vdd vss vbn  cmos_to_cml
xconv3 mux3 muxb3  cml3p cml3n  vcc vdd vss vbn  cmos_to_cml
xconv4 mux4 muxb4  cml4p cml4n  vcc vdd vss vbn  cmos_to_cml
xconv5 mux5 muxb5  cml5p cml5n  vcc vdd vss vbn  cmos_to_cml
xconv6 mux6 muxb6  cml6p cml6n  vcc vdd vss vbn  cmos_to_cml
xconv7 mux7 muxb7  cml7p cml7n  vcc vdd vss vbn  cmos_to_cml

* 8:4 at 1.25 GHz
* The clock is inverted here. Data from the 4:1 path arrives about 0.8 ns
* after the rising CML clock at tt, which would sit on the next capture edge.
* Its clock comes through an rppd with the 120 um line and the four stages'
* clock followers behind it, about 40 ps after the divider's output:
* the converted bits arrive latest at ss with bcs resistors (97 ps of setup)
* and earliest at ff (184 ps of hold), so the capture edge moves by half the
* difference, and the 8:4 output, which the 4:2 stage takes one divider
* delay after the same clock edge, gains that much hold at the hand-over.
xrd84p    ck1g25p d1g25p  vss  rppd  w=1u  l=7u      $ 1.9 kohm at tt; 970 ohm gave 19 to 23 ps at ff
xrd84n    ck1g25n d1g25n  vss  rppd  w=1u  l=7u
xser84_0  cml0p cml0n  cml1p cml1n  d1g25n d1g25p  half0p half0n  vcc vss vbn  ser2
xser84_1  cml2p cml2n  cml3p cml3n  d1g25n d1g25p  half1p half1n  vcc vss vbn  ser2
xser84_2  cml4p cml4n  cml5p cml5n  d1g25n d1g25p  half2p half2n  vcc vss vbn  ser2
xser84_3  cml6p cml6n  cml7p cml7n  d1g25n d1g25p  half3p half3n  vcc vss vbn  ser2

* 4:2 at 2.5 GHz
xser42_0  half0p half0n  half1p half1n  ck2g5p ck2g5n  quarter0p quarter0n  vcc vss vbn  ser2 units=3
xser42_1  half2p half2n  half3p half3n  ck2g5p ck2g5n  quarter1p quarter1n  vcc vss vbn  ser2 units=3

* 2:1 at 5 GHz
xfinal quarter0p quarter0n  quarter1p quarter1n  ck5p ck5n  qp qn  vcc vss vbn  mux2_halfrate

* wire loads at 0.2 fF/um
cwmux0   mux0   vss  4f      $ 20 um to the converter
cwmuxb0  muxb0  vss  4f
cwmux1   mux1   vss  4f
cwmuxb1  muxb1  vss  4f
cwmux2   mux2   vss  4f
cwmuxb2  muxb2  vss  4f
cwmux3   mux3   vss  4f
cwmuxb3  muxb3  vss  4f
cwmux4   mux4   vss  4f
cwmuxb4  muxb4  vss  4f
cwmux5   mux5   vss  4f
cwmuxb5  muxb5  vss  4f
cwmux6   mux6   vss  4f
cwmuxb6  muxb6  vss  4f
cwmux7   mux7   vss  4f
cwmuxb7  muxb7  vss  4f
cwcml0p  cml0p  vss  10f     $ 50 um to the 8:4 stage
cwcml0n  cml0n  vss  10f
cwcml1p  cml1p  vss  10f
cwcml1n  cml1n  vss  10f
cwcml2p  cml2p  vss  10f
cwcml2n  cml2n  vss  10f
cwcml3p  cml3p  vss  10f
cwcml3n  cml3n  vss  10f
cwcml4p  cml4p  vss  10f
cwcml4n  cml4n  vss  10f
cwcml5p  cml5p  vss  10f
cwcml5n  cml5n  vss  10f
cwcml6p  cml6p  vss  10f
cwcml6n  cml6n  vss  10f
cwcml7p  cml7p  vss  10f
cwcml7n  cml7n  vss  10f
cwhalf0p half0p vss  12f     $ 60 um to the 4:2 stage
cwhalf0n half0n vss  12f
cwhalf1p half1p vss  12f
cwhalf1n half1n vss  12f
cwhalf2p half2p vss  12f
cwhalf2n half2n vss  12f
cwhalf3p half3p vss  12f
cwhalf3n half3n vss  12f
cwqua0p  quarter0p vss 8f    $ 40 um to the 2:1 stage
cwqua0n  quarter0n vss 8f
cwqua1p  quarter1p vss 8f
cwqua1n  quarter1n vss 8f
cwck312   ck312    vss  40f     $ 200 um along the row of 4:1 cells
cwck625   ck625    vss  40f
cwck1g25  ck1g25   vss  40f
cwd1g25p  d1g25p   vss  24f     $ 120 um to four 8:4 stages, behind the delay rppd
cwd1g25n  d1g25n   vss  24f
cwck2g5p  ck2g5p   vss  12f     $ 60 um to two 4:2 stages
cwck2g5n  ck2g5n   vss  12f
cwck5p    ck5p     vss  6f      $ 30 um to the 2:1 stage
cwck5n    ck5n     vss  6f
.ends serializer
