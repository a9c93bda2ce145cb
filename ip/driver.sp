* ------------------------------------------------------------------
* driver.sp  output driver, predriver to pads
* ------------------------------------------------------------------
.subckt driver ip in padp padn leg pk0 pk1 pk2 pk3 cal0 cal1 cal2 cal3 cal4
+ vcc vdd vss vbn

* drawn core
xcore  ip  in  padp padn  pkh0 pkh1 pkh2 pkh3  cb0 cb1 cb2 cb3 cb4  vcc vss vbn  driver_core

* calibration copy
xcopy  leg   cb0 cb1 cb2 cb3 cb4  vcc  pullup scale=20

* ESD
xesdp  padp  vcc vss  esd
xesdn  padn  vcc vss  esd

* peaking code, a bit at 1 gives more peaking
xlsp0  pk0   pkh0  pkl0  vdd vcc vss  level_shifter
xlsp1  pk1   pkh1  pkl1  vdd vcc vss  level_shifter
xlsp2  pk2   pkh2  pkl2  vdd vcc vss  level_shifter
xlsp3  pk3   pkh3  pkl3  vdd vcc vss  level_shifter

* calibration code, a bit at 1 drives its gate low and turns a unit on
xlsc0  cal0  cbh0  cb0   vdd vcc vss  level_shifter
xlsc1  cal1  cbh1  cb1   vdd vcc vss  level_shifter
xlsc2  cal2  cbh2  cb2   vdd vcc vss  level_shifter
xlsc3  cal3  cbh3  cb3   vdd vcc vss  level_shifter
xlsc4  cal4  cbh4  cb4   vdd vcc vss  level_shifter

* pad straps beyond the drawn core
cwpadp padp  vss  40f     $ 120 um of wide strap
cwpadn padn  vss  40f
.ends
