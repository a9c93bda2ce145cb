driver_tran  large-signal peaking at both code limits
* ------------------------------------------------------------------
* driver_tran.sp  transition over steady level at the pads
* ------------------------------------------------------------------
.include ../../ip/predriver.sp
.include ../../ip/output_stage.sp
.include ../../ip/level_shifter.sp
.include ../../ip/pullup.sp
.include ../../ip/driver_core.sp
.include ../../ip/esd.sp
.include ../../ip/driver.sp
.include ../../channel/pads.sp
.option warn=1

* ==================================================================
* supplies, bias and codes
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

* static CMOS codes, decoded from one number each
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
* source, driver and pad load
* ==================================================================
* 10 Gb/s pattern at the top CML level, 25 ps edges, 50 ohm per side.
* Runs of eight bits give the steady level, and the bit after each run
* gives the transition level.
vip    sp    0  dc {vcc-0.15} ac  0.5 pwl(
+ 0p {vcc-0.3}  800p {vcc-0.3}  825p {vcc}  1600p {vcc}  1625p {vcc-0.3}  2400p {vcc-0.3}
+ 2425p {vcc}  3200p {vcc}  3225p {vcc-0.3}  4000p {vcc-0.3}  4025p {vcc}  4100p {vcc}
+ 4125p {vcc-0.3}  4200p {vcc-0.3}  4225p {vcc}  4300p {vcc}  4325p {vcc-0.3}  4400p {vcc-0.3}
+ 4425p {vcc}  4500p {vcc}  4525p {vcc-0.3}  4600p {vcc-0.3}  4625p {vcc}  4700p {vcc}
+ 4725p {vcc-0.3}  4800p {vcc-0.3}  4825p {vcc}  5600p {vcc} )
vin    sn    0  dc {vcc-0.15} ac -0.5 pwl(
+ 0p {vcc}  800p {vcc}  825p {vcc-0.3}  1600p {vcc-0.3}  1625p {vcc}  2400p {vcc}
+ 2425p {vcc-0.3}  3200p {vcc-0.3}  3225p {vcc}  4000p {vcc}  4025p {vcc-0.3}  4100p {vcc-0.3}
+ 4125p {vcc}  4200p {vcc}  4225p {vcc-0.3}  4300p {vcc-0.3}  4325p {vcc}  4400p {vcc}
+ 4425p {vcc-0.3}  4500p {vcc-0.3}  4525p {vcc}  4600p {vcc}  4625p {vcc-0.3}  4700p {vcc-0.3}
+ 4725p {vcc}  4800p {vcc}  4825p {vcc-0.3}  5600p {vcc-0.3} )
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

dc vsweep 0 31 1
let miss = abs(0.2/i(vcalpad) - 50)
let hit = miss eq vecmin(miss)
let code_cal = vecmax(hit*v(nsw))
alter vcal dc = $&code_cal

* code 0
alter vpk dc = 0
ac dec 40 1e6 2e10
let gd = db(v(padp) - v(padn))
meas ac g0_c0 find gd at=1e6
meas ac g5_c0 find gd at=5e9
let acpk = g5_c0 - g0_c0
set ac_c0 = "$&acpk"
tran 1p 5.6n
let vd = v(padp) - v(padn)
meas tran tr_c0 when vd=0 rise=2
meas tran tf_c0 when vd=0 fall=2
let t1 = tr_c0 + 50p
let t2 = tf_c0 + 50p
let t3 = tr_c0 + 750p
let t4 = tf_c0 + 750p
meas tran vth_c0 find vd at=$&t1
meas tran vtl_c0 find vd at=$&t2
meas tran vsh_c0 find vd at=$&t3
meas tran vsl_c0 find vd at=$&t4
let trans = vth_c0 - vtl_c0
let steady = vsh_c0 - vsl_c0
let ratio = db(trans / steady)
let diff = ratio - $ac_c0
let trans_mv = trans * 1e3
let steady_mv = steady * 1e3
echo "transition_code0_mvpp = $&trans_mv"
echo "steady_code0_mvpp = $&steady_mv"
echo "tran_ratio_code0_db = $&ratio"
echo "ac_peaking_code0_db = $ac_c0"
echo "tran_minus_ac_code0_db = $&diff"

* Load current share of each stage, from the drops across the series rppd.
let f1 = (v(xdrv.xcore.xpre.l1p) - v(xdrv.xcore.xpre.ap)) / (v(xdrv.xcore.xpre.l1p) - v(xdrv.xcore.xpre.ap) + v(xdrv.xcore.xpre.l1n) - v(xdrv.xcore.xpre.an))
let f2 = (v(xdrv.xcore.xpre.l2p) - v(xdrv.xcore.xpre.bp)) / (v(xdrv.xcore.xpre.l2p) - v(xdrv.xcore.xpre.bp) + v(xdrv.xcore.xpre.l2n) - v(xdrv.xcore.xpre.bn))
let f3 = (v(xdrv.xcore.xpre.l3p) - v(xdrv.xcore.op)) / (v(xdrv.xcore.xpre.l3p) - v(xdrv.xcore.op) + v(xdrv.xcore.xpre.l3n) - v(xdrv.xcore.on))
let m1 = vecmin(f1) * (vecmin(f1) lt vecmin(1 - f1)) + vecmin(1 - f1) * (vecmin(f1) ge vecmin(1 - f1))
let m2 = vecmin(f2) * (vecmin(f2) lt vecmin(1 - f2)) + vecmin(1 - f2) * (vecmin(f2) ge vecmin(1 - f2))
let m3 = vecmin(f3) * (vecmin(f3) lt vecmin(1 - f3)) + vecmin(1 - f3) * (vecmin(f3) ge vecmin(1 - f3))
echo "min_load_share_stage1_code0 = $&m1"
echo "min_load_share_stage2_code0 = $&m2"
echo "min_load_share_stage3_code0 = $&m3"

* code 15
alter vpk dc = 15
ac dec 40 1e6 2e10
let gd = db(v(padp) - v(padn))
meas ac g0_c15 find gd at=1e6
meas ac g5_c15 find gd at=5e9
let acpk = g5_c15 - g0_c15
set ac_c15 = "$&acpk"
tran 1p 5.6n
let vd = v(padp) - v(padn)
meas tran tr_c15 when vd=0 rise=2
meas tran tf_c15 when vd=0 fall=2
let t1 = tr_c15 + 50p
let t2 = tf_c15 + 50p
let t3 = tr_c15 + 750p
let t4 = tf_c15 + 750p
meas tran vth_c15 find vd at=$&t1
meas tran vtl_c15 find vd at=$&t2
meas tran vsh_c15 find vd at=$&t3
meas tran vsl_c15 find vd at=$&t4
let trans = vth_c15 - vtl_c15
let steady = vsh_c15 - vsl_c15
let ratio = db(trans / steady)
let diff = ratio - $ac_c15
let trans_mv = trans * 1e3
let steady_mv = steady * 1e3
echo "transition_code15_mvpp = $&trans_mv"
echo "steady_code15_mvpp = $&steady_mv"
echo "tran_ratio_code15_db = $&ratio"
echo "ac_peaking_code15_db = $ac_c15"
echo "tran_minus_ac_code15_db = $&diff"

* Load current share of each stage, from the drops across the series rppd.
let f1 = (v(xdrv.xcore.xpre.l1p) - v(xdrv.xcore.xpre.ap)) / (v(xdrv.xcore.xpre.l1p) - v(xdrv.xcore.xpre.ap) + v(xdrv.xcore.xpre.l1n) - v(xdrv.xcore.xpre.an))
let f2 = (v(xdrv.xcore.xpre.l2p) - v(xdrv.xcore.xpre.bp)) / (v(xdrv.xcore.xpre.l2p) - v(xdrv.xcore.xpre.bp) + v(xdrv.xcore.xpre.l2n) - v(xdrv.xcore.xpre.bn))
let f3 = (v(xdrv.xcore.xpre.l3p) - v(xdrv.xcore.op)) / (v(xdrv.xcore.xpre.l3p) - v(xdrv.xcore.op) + v(xdrv.xcore.xpre.l3n) - v(xdrv.xcore.on))
let m1 = vecmin(f1) * (vecmin(f1) lt vecmin(1 - f1)) + vecmin(1 - f1) * (vecmin(f1) ge vecmin(1 - f1))
let m2 = vecmin(f2) * (vecmin(f2) lt vecmin(1 - f2)) + vecmin(1 - f2) * (vecmin(f2) ge vecmin(1 - f2))
let m3 = vecmin(f3) * (vecmin(f3) lt vecmin(1 - f3)) + vecmin(1 - f3) * (vecmin(f3) ge vecmin(1 - f3))
echo "min_load_share_stage1_code15 = $&m1"
echo "min_load_share_stage2_code15 = $&m2"
echo "min_load_share_stage3_code15 = $&m3"
.endc
.end
