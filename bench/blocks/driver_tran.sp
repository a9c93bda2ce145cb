driver_tran  settled steering, worst V_BC and large-signal peaking at every code
* ------------------------------------------------------------------
* driver_tran.sp  output pair steering and transitions at the pads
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
* The predriver is fed by a copy of the select stage of mux2_halfrate, with
* its 250 ohm rppd loads, its 1.2 mA tail and the lane's wire loads, so the
* input swing follows the corner as in the lane. Its bases are driven at the
* top CML level through 50 ohm with 25 ps edges.
* Runs of sixteen bits give the settled level, the bit after each run gives
* the transition level, and eight alternating bits follow. The DC level is
* mid-swing, so the AC runs about the balanced point.
vdp    dp    0  dc {vcc-0.15} pwl(
+ 0p {vcc-0.3}  200p {vcc-0.3}  225p {vcc}  1800p {vcc}  1825p {vcc-0.3}  3400p {vcc-0.3}
+ 3425p {vcc}  3500p {vcc}  3525p {vcc-0.3}  3600p {vcc-0.3}  3625p {vcc}  3700p {vcc}
+ 3725p {vcc-0.3}  3800p {vcc-0.3}  3825p {vcc}  3900p {vcc}  3925p {vcc-0.3}  4000p {vcc-0.3}
+ 4025p {vcc}  4100p {vcc}  4125p {vcc-0.3}  4200p {vcc-0.3}  4225p {vcc}  5200p {vcc} )
vdn    dn    0  dc {vcc-0.15} pwl(
+ 0p {vcc}  200p {vcc}  225p {vcc-0.3}  1800p {vcc-0.3}  1825p {vcc}  3400p {vcc}
+ 3425p {vcc-0.3}  3500p {vcc-0.3}  3525p {vcc}  3600p {vcc}  3625p {vcc-0.3}  3700p {vcc-0.3}
+ 3725p {vcc}  3800p {vcc}  3825p {vcc-0.3}  3900p {vcc-0.3}  3925p {vcc}  4000p {vcc}
+ 4025p {vcc-0.3}  4100p {vcc-0.3}  4125p {vcc}  4200p {vcc}  4225p {vcc-0.3}  5200p {vcc-0.3} )
rdp    dp    bap  50
rdn    dn    ban  50

* select stage copy
xrsp   vcc   ip   0  rppd w=2u l=1.67u
xrsn   vcc   in   0  rppd w=2u l=1.67u
xqsp   in    bdp  es   0  npn13G2 Nx=2
xqsn   ip    bdn  es   0  npn13G2 Nx=2
xqsc   es    ckh  ts   0  npn13G2 Nx=2
xmst   ts    vbn  0    0  sg13_hv_nmos w=10u l=1u ng=2 m=12 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* The clock pair is held on from a follower at the clock's top level, so the
* tail sits two V_BE under VCC as in the mux and carries the lane's current.
xqcf   vcc   vcc  ckh  0  npn13G2 Nx=1
xmcf   ckh   vbn  0    0  sg13_hv_nmos w=10u l=1u ng=2 m=4 ad=1.9p as=3.4p pd=10.8u ps=21.4u
cwip   ip    0  30f     $ mux output and 100 um to the driver
cwin   in    0  30f

xdrv   ip in padp padn leg  pk0 pk1 pk2 pk3  cal0 cal1 cal2 cal3 cal4
+      vcc vdd 0 vbn  driver
vleg   leg   0  {vcc-0.53}

* pad capacitance and the line's 50 ohm at each pad
xpads  padp  padn  0  pad_tx
rlinep padp  vcc   50
rlinen padn  vcc   50

* AC drive at the select stage's bases
vacp   bdp   bap  dc 0 ac  0.5
vacn   bdn   ban  dc 0 ac -0.5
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
destroy all

set failed = 0
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
foreach code $codes
  alter vpk dc = $code

  * AC peaking of the driver alone, from the select stage's outputs
  ac dec 40 1e6 2e10
  let gd = db((v(padp) - v(padn)) / (v(ip) - v(in)))
  meas ac g0 find gd at=1e6
  meas ac g5 find gd at=5e9
  let acpk = g5 - g0
  set acpeak = "$&acpk"
  destroy all

  save v(ip) v(in) v(padp) v(padn) v(xdrv.xcore.op) v(xdrv.xcore.on)
  save v(xdrv.xcore.xout.ca) v(xdrv.xcore.xout.cb)
  save v(xdrv.xcore.xpre.l1p) v(xdrv.xcore.xpre.l1n) v(xdrv.xcore.xpre.ap) v(xdrv.xcore.xpre.an)
  save v(xdrv.xcore.xpre.l2p) v(xdrv.xcore.xpre.l2n) v(xdrv.xcore.xpre.bp) v(xdrv.xcore.xpre.bn)
  save v(xdrv.xcore.xpre.l3p) v(xdrv.xcore.xpre.l3n)
  save @q.xdrv.xcore.xout.xq1.qnpn13g2[ic] @q.xdrv.xcore.xout.xq2.qnpn13g2[ic]
  * A 2 ps maximum step ended some codes with a time step too small at the
  * stop time, so the step stays at 1 ps.
  tran 1p 5n
  let vd = v(padp) - v(padn)
  let ic1 = @q.xdrv.xcore.xout.xq1.qnpn13g2[ic]
  let ic2 = @q.xdrv.xcore.xout.xq2.qnpn13g2[ic]
  let share = (ic1 - ic2) / (ic1 + ic2)
  let vin = v(ip) - v(in)

  * settled level at the end of each 16-bit run
  meas tran sh find share at=1750p
  meas tran sl find share at=3350p
  meas tran vsh find vd at=1750p
  meas tran vsl find vd at=3350p
  meas tran vih find vin at=1750p
  meas tran vil find vin at=3350p
  let steering = (sh - sl) / 2
  let steady = vsh - vsl
  let swing = vih - vil

  * transition level 50 ps after the first crossing out of each run
  meas tran tf when vd=0 fall=1 from=1750p
  meas tran tr when vd=0 rise=1 from=3350p
  let t1 = tr + 50p
  let t2 = tf + 50p
  meas tran vth find vd at=$&t1
  meas tran vtl find vd at=$&t2
  let trans = vth - vtl
  let ratio = db(trans / steady)
  let diff = ratio - $acpeak

  * forward V_BC of the output pair over the whole pattern
  let vbc = vecmax(v(xdrv.xcore.op) - v(xdrv.xcore.xout.ca))
  let vbcn = vecmax(v(xdrv.xcore.on) - v(xdrv.xcore.xout.cb))
  if vbcn gt vbc
    let vbc = vbcn
  end

  * load share of each stage, from the drops across the series rppd
  let f1 = (v(xdrv.xcore.xpre.l1p) - v(xdrv.xcore.xpre.ap)) / (v(xdrv.xcore.xpre.l1p) - v(xdrv.xcore.xpre.ap) + v(xdrv.xcore.xpre.l1n) - v(xdrv.xcore.xpre.an))
  let f2 = (v(xdrv.xcore.xpre.l2p) - v(xdrv.xcore.xpre.bp)) / (v(xdrv.xcore.xpre.l2p) - v(xdrv.xcore.xpre.bp) + v(xdrv.xcore.xpre.l2n) - v(xdrv.xcore.xpre.bn))
  let f3 = (v(xdrv.xcore.xpre.l3p) - v(xdrv.xcore.op)) / (v(xdrv.xcore.xpre.l3p) - v(xdrv.xcore.op) + v(xdrv.xcore.xpre.l3n) - v(xdrv.xcore.on))
  let m1 = vecmin(f1) * (vecmin(f1) lt vecmin(1 - f1)) + vecmin(1 - f1) * (vecmin(f1) ge vecmin(1 - f1))
  let m2 = vecmin(f2) * (vecmin(f2) lt vecmin(1 - f2)) + vecmin(1 - f2) * (vecmin(f2) ge vecmin(1 - f2))
  let m3 = vecmin(f3) * (vecmin(f3) lt vecmin(1 - f3)) + vecmin(1 - f3) * (vecmin(f3) ge vecmin(1 - f3))

  * a steering outside 0 to 1 or an unsettled run means a broken measure
  if steering le 0 or steering ge 1 or swing le 0 or steady le 0
    echo "Error: no settled level at code $code"
    set failed = 1
  end

  let swing_mv = swing * 1e3
  let trans_mv = trans * 1e3
  let steady_mv = steady * 1e3
  echo "input_swing_code{$code}_mvpp = $&swing_mv"
  echo "settled_steering_code$code = $&steering"
  echo "worst_vbc_code{$code}_v = $&vbc"
  echo "transition_code{$code}_mvpp = $&trans_mv"
  echo "steady_code{$code}_mvpp = $&steady_mv"
  echo "tran_ratio_code{$code}_db = $&ratio"
  echo "ac_peaking_code{$code}_db = $acpeak"
  echo "tran_minus_ac_code{$code}_db = $&diff"
  echo "min_load_share_stage1_code$code = $&m1"
  echo "min_load_share_stage2_code$code = $&m2"
  echo "min_load_share_stage3_code$code = $&m3"
  destroy all
end

rusage time
if $failed gt 0
  quit 1
end
.endc
.end
