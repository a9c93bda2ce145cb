driver_padcap  driver capacitance at one pad and at the input
* ------------------------------------------------------------------
* driver_padcap.sp  pad and input capacitance of the driver
* ------------------------------------------------------------------
.include ../../ip/predriver.sp
.include ../../ip/output_stage.sp
.include ../../ip/level_shifter.sp
.include ../../ip/pullup.sp
.include ../../ip/driver_core.sp
.include ../../ip/esd.sp
.include ../../ip/driver.sp
.option warn=1

* supplies and bias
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

* peaking code 8, calibration code 14
vlow   low   0  0
vhigh  high  0  {vdd}

* balanced input through 50 ohm
vip    sp    0  {vcc-0.15}
vin    sn    0  {vcc-0.15}
rsp    sp    ip  50
rsn    sn    in  50

* driver with padp held at its working level
xdrv   ip in padp padn leg  low low low high  low high high high low
+      vcc vdd 0 vbn  driver
vleg   leg   0  {vcc-0.53}
vpadp  padp  0  dc {vcc-0.2} ac 1
rlinen padn  vcc  50

* ESD cell alone at the same level
xesd   pade  vcc 0  esd
vpade  pade  0  dc {vcc-0.2} ac 1

.control
* unit gate for 100 uA at V_DS = 0.6 V
dc vgref 0.85 1.35 0.01
meas dc vgate when i(vdsref)=-100u
if vgate lt 0.5
  echo "Error: no unit gate voltage for 100 uA"
  quit 1
end
alter vbnset dc = $&vgate

ac lin 1 5e9 5e9
let ctotal = -imag(i(vpadp)) / (2*pi*5e9) * 1e15
let cesd   = -imag(i(vpade)) / (2*pi*5e9) * 1e15
let cown   = ctotal - cesd
let gtotal = -real(i(vpadp)) * 1e3
echo "pad_cap_total_ff = $&ctotal"
echo "esd_cap_ff = $&cesd"
echo "driver_own_cap_ff = $&cown"
echo "pad_conductance_ms = $&gtotal"

alter vpadp acmag = 0
alter vpade acmag = 0
alter vip acmag = 1
ac lin 1 5e9 5e9
let cin = imag(-i(vip) / v(ip)) / (2*pi*5e9) * 1e15
echo "input_cap_ff = $&cin"
.endc
.end
