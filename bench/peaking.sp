peaking  driver gain at 5 GHz over DC, minimum and maximum peaking code
* ------------------------------------------------------------------
* peaking.sp  driver peaking range at the pads
* ------------------------------------------------------------------
.include ../ip/predriver.sp
.include ../ip/output_stage.sp
.include ../ip/level_shifter.sp
.include ../ip/pullup.sp
.include ../ip/driver_core.sp
.include ../ip/esd.sp
.include ../ip/driver.sp
.include ../channel/pads.sp
.option warn=1

* ==================================================================
* supplies and bias
* ==================================================================
vcc    vcc   0  {vcc}
vdd    vdd   0  {vdd}

* bias stand-in
* vbn comes through 50 ohm from a source, as from the bias block's follower,
* set in the control section to the gate voltage that gives one unit 100 uA at
* V_DS = 0.6 V. A current into a diode-connected unit leaves vbn without
* conductance from a zero start, which sent the operating point to the
* transient fallback at ff.
vbnset vbnset 0  1.05
rbnout vbnset vbn  50
vgref  gref   0  1.05
vdsref dref   0  0.6
xmref  dref   gref  0  0  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* ==================================================================
* codes
* ==================================================================
* static CMOS code levels, decoded from one number each
vpk    npk   0  0
vcal   ncal  0  14
bpk0   pk0   0  v = v(vdd)*(floor(v(npk)+0.5)        - 2*floor((v(npk)+0.5)/2))
bpk1   pk1   0  v = v(vdd)*(floor((v(npk)+0.5)/2)    - 2*floor((v(npk)+0.5)/4))
bpk2   pk2   0  v = v(vdd)*(floor((v(npk)+0.5)/4)    - 2*floor((v(npk)+0.5)/8))
bpk3   pk3   0  v = v(vdd)*(floor((v(npk)+0.5)/8)    - 2*floor((v(npk)+0.5)/16))
bcal0  cal0  0  v = v(vdd)*(floor(v(ncal)+0.5)       - 2*floor((v(ncal)+0.5)/2))
bcal1  cal1  0  v = v(vdd)*(floor((v(ncal)+0.5)/2)   - 2*floor((v(ncal)+0.5)/4))
bcal2  cal2  0  v = v(vdd)*(floor((v(ncal)+0.5)/4)   - 2*floor((v(ncal)+0.5)/8))
bcal3  cal3  0  v = v(vdd)*(floor((v(ncal)+0.5)/8)   - 2*floor((v(ncal)+0.5)/16))
bcal4  cal4  0  v = v(vdd)*(floor((v(ncal)+0.5)/16)  - 2*floor((v(ncal)+0.5)/32))

* calibration leg, swept apart from the driver to find the 50 ohm code
vsweep nsw   0  0
bsw0   sw0   0  v = v(vcc)*(1 - (floor(v(nsw)+0.5)      - 2*floor((v(nsw)+0.5)/2)))
bsw1   sw1   0  v = v(vcc)*(1 - (floor((v(nsw)+0.5)/2)  - 2*floor((v(nsw)+0.5)/4)))
bsw2   sw2   0  v = v(vcc)*(1 - (floor((v(nsw)+0.5)/4)  - 2*floor((v(nsw)+0.5)/8)))
bsw3   sw3   0  v = v(vcc)*(1 - (floor((v(nsw)+0.5)/8)  - 2*floor((v(nsw)+0.5)/16)))
bsw4   sw4   0  v = v(vcc)*(1 - (floor((v(nsw)+0.5)/16) - 2*floor((v(nsw)+0.5)/32)))
xcal   calpad  sw0 sw1 sw2 sw3 sw4  vcc  pullup
vcalpad calpad 0  {vcc-0.2}

* ==================================================================
* driver and pad load
* ==================================================================
* 50 ohm sources at the top CML level stand for mux2_halfrate.
vip    sp    0  dc {vcc-0.15} ac  0.5
vin    sn    0  dc {vcc-0.15} ac -0.5
rsp    sp    ip  50
rsn    sn    in  50

xdrv   ip in padp padn leg  pk0 pk1 pk2 pk3  cal0 cal1 cal2 cal3 cal4
+      vcc vdd 0 vbn  driver
vleg   leg   0  {vcc-0.53}

* pad capacitance and the line's 50 ohm at each pad
xpads  padp  padn  0  pad_tx
rlinep padp  vcc   50
rlinen padn  vcc   50

* ==================================================================
* analysis
* ==================================================================
.control
* unit gate for 100 uA at V_DS = 0.6 V
dc vgref 0.85 1.35 0.01
meas dc vgate when i(vdsref)=-100u
if vgate lt 0.5
  echo "Error: no unit gate voltage for 100 uA"
  quit 1
end
alter vbnset dc = $&vgate

* calibration code nearest 50 ohm
dc vsweep 0 31 1
let miss = abs(0.2/i(vcalpad) - 50)
let hit = miss eq vecmin(miss)
let code_cal = vecmax(hit*v(nsw))
echo "cal_code = $&code_cal"
alter vcal dc = $&code_cal

* minimum peaking code
alter vpk dc = 0
ac dec 40 1e6 2e10
let gd = db(v(padp) - v(padn))
meas ac g0_c0 find gd at=1e6
meas ac g5_c0 find gd at=5e9
set gain0_c0 = "$&g0_c0"
set gain5_c0 = "$&g5_c0"

* maximum peaking code
alter vpk dc = 15
ac dec 40 1e6 2e10
let gd = db(v(padp) - v(padn))
meas ac g0_c15 find gd at=1e6
meas ac g5_c15 find gd at=5e9

* results
let peak0  = $gain5_c0 - ($gain0_c0)
let peak15 = g5_c15 - g0_c15
let range  = peak15 - peak0
echo "gain0_code0_db = $gain0_c0"
echo "gain5g_code0_db = $gain5_c0"
echo "gain0_code15_db = $&g0_c15"
echo "gain5g_code15_db = $&g5_c15"
echo "peaking_code0_db = $&peak0"
echo "peaking_code15_db = $&peak15"
echo "range_db = $&range"
.endc
.end
