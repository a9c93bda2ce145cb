driver_prbs  far-end eye height against peaking code, PRBS7 through the 6 dB channel
* ------------------------------------------------------------------
* driver_prbs.sp  far-end eye height for each peaking code
* ------------------------------------------------------------------
.include ../../ip/predriver.sp
.include ../../ip/output_stage.sp
.include ../../ip/level_shifter.sp
.include ../../ip/pullup.sp
.include ../../ip/driver_core.sp
.include ../../ip/esd.sp
.include ../../ip/driver.sp
.include ../../channel/pads.sp
.include ../../channel/channel_6db.sp
.option warn=1
.save v(rxp) v(rxn) i(vcalpad) v(nsw) i(vdsref)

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
* source, driver, pads and channel
* ==================================================================
* PRBS7 (x^7 + x^6 + 1, seed all ones) at 10 Gb/s after its own last
* 24 bits, 25 ps edges, 50 ohm per side at the top CML level, into a copy
* of the select stage of mux2_halfrate, so the predriver sees the lane's
* swing and source at every corner.
vip    sp    0  pwl(
+ 0p {vcc}  100p {vcc}  125p {vcc-0.3}  300p {vcc-0.3}  325p {vcc}  400p {vcc}
+ 425p {vcc-0.3}  500p {vcc-0.3}  525p {vcc}  800p {vcc}  825p {vcc-0.3}  900p {vcc-0.3}
+ 925p {vcc}  1200p {vcc}  1225p {vcc-0.3}  1400p {vcc-0.3}  1425p {vcc}  1600p {vcc}
+ 1625p {vcc-0.3}  1800p {vcc-0.3}  1825p {vcc}  1900p {vcc}  1925p {vcc-0.3}  2000p {vcc-0.3}
+ 2025p {vcc}  2100p {vcc}  2125p {vcc-0.3}  2200p {vcc-0.3}  2225p {vcc}  2300p {vcc}
+ 2325p {vcc-0.3}  2400p {vcc-0.3}  2425p {vcc}  3100p {vcc}  3125p {vcc-0.3}  3700p {vcc-0.3}
+ 3725p {vcc}  3800p {vcc}  3825p {vcc-0.3}  4300p {vcc-0.3}  4325p {vcc}  4500p {vcc}
+ 4525p {vcc-0.3}  4900p {vcc-0.3}  4925p {vcc}  5000p {vcc}  5025p {vcc-0.3}  5100p {vcc-0.3}
+ 5125p {vcc}  5200p {vcc}  5225p {vcc-0.3}  5500p {vcc-0.3}  5525p {vcc}  5900p {vcc}
+ 5925p {vcc-0.3}  6100p {vcc-0.3}  6125p {vcc}  6200p {vcc}  6225p {vcc-0.3}  6500p {vcc-0.3}
+ 6525p {vcc}  6600p {vcc}  6625p {vcc-0.3}  6700p {vcc-0.3}  6725p {vcc}  6900p {vcc}
+ 6925p {vcc-0.3}  7100p {vcc-0.3}  7125p {vcc}  7400p {vcc}  7425p {vcc-0.3}  7500p {vcc-0.3}
+ 7525p {vcc}  7600p {vcc}  7625p {vcc-0.3}  7700p {vcc-0.3}  7725p {vcc}  7800p {vcc}
+ 7825p {vcc-0.3}  8000p {vcc-0.3}  8025p {vcc}  8500p {vcc}  8525p {vcc-0.3}  8600p {vcc-0.3}
+ 8625p {vcc}  8700p {vcc}  8725p {vcc-0.3}  9100p {vcc-0.3}  9125p {vcc}  9400p {vcc}
+ 9425p {vcc-0.3}  9700p {vcc-0.3}  9725p {vcc}  9800p {vcc}  9825p {vcc-0.3}  10000p {vcc-0.3}
+ 10025p {vcc}  10100p {vcc}  10125p {vcc-0.3}  10300p {vcc-0.3}  10325p {vcc}  10500p {vcc}
+ 10525p {vcc-0.3}  10600p {vcc-0.3}  10625p {vcc}  10800p {vcc}  10825p {vcc-0.3}  10900p {vcc-0.3}
+ 10925p {vcc}  11000p {vcc}  11025p {vcc-0.3}  11100p {vcc-0.3}  11125p {vcc}  11300p {vcc}
+ 11325p {vcc-0.3}  11400p {vcc-0.3}  11425p {vcc}  11800p {vcc}  11825p {vcc-0.3}  11900p {vcc-0.3}
+ 11925p {vcc}  12100p {vcc}  12125p {vcc-0.3}  12400p {vcc-0.3}  12425p {vcc}  12600p {vcc}
+ 12625p {vcc-0.3}  12700p {vcc-0.3}  12725p {vcc}  12800p {vcc}  12825p {vcc-0.3}  13000p {vcc-0.3}
+ 13025p {vcc}  13100p {vcc}  13125p {vcc-0.3}  13200p {vcc-0.3}  13225p {vcc}  13500p {vcc}
+ 13525p {vcc-0.3}  13600p {vcc-0.3}  13625p {vcc}  13900p {vcc}  13925p {vcc-0.3}  14100p {vcc-0.3}
+ 14125p {vcc}  14300p {vcc}  14325p {vcc-0.3}  14500p {vcc-0.3}  14525p {vcc}  14600p {vcc}
+ 14625p {vcc-0.3}  14700p {vcc-0.3}  14725p {vcc}  14800p {vcc}  14825p {vcc-0.3}  14900p {vcc-0.3}
+ 14925p {vcc}  15000p {vcc}  15025p {vcc-0.3}  15100p {vcc-0.3} )
vin    sn    0  pwl(
+ 0p {vcc-0.3}  100p {vcc-0.3}  125p {vcc}  300p {vcc}  325p {vcc-0.3}  400p {vcc-0.3}
+ 425p {vcc}  500p {vcc}  525p {vcc-0.3}  800p {vcc-0.3}  825p {vcc}  900p {vcc}
+ 925p {vcc-0.3}  1200p {vcc-0.3}  1225p {vcc}  1400p {vcc}  1425p {vcc-0.3}  1600p {vcc-0.3}
+ 1625p {vcc}  1800p {vcc}  1825p {vcc-0.3}  1900p {vcc-0.3}  1925p {vcc}  2000p {vcc}
+ 2025p {vcc-0.3}  2100p {vcc-0.3}  2125p {vcc}  2200p {vcc}  2225p {vcc-0.3}  2300p {vcc-0.3}
+ 2325p {vcc}  2400p {vcc}  2425p {vcc-0.3}  3100p {vcc-0.3}  3125p {vcc}  3700p {vcc}
+ 3725p {vcc-0.3}  3800p {vcc-0.3}  3825p {vcc}  4300p {vcc}  4325p {vcc-0.3}  4500p {vcc-0.3}
+ 4525p {vcc}  4900p {vcc}  4925p {vcc-0.3}  5000p {vcc-0.3}  5025p {vcc}  5100p {vcc}
+ 5125p {vcc-0.3}  5200p {vcc-0.3}  5225p {vcc}  5500p {vcc}  5525p {vcc-0.3}  5900p {vcc-0.3}
+ 5925p {vcc}  6100p {vcc}  6125p {vcc-0.3}  6200p {vcc-0.3}  6225p {vcc}  6500p {vcc}
+ 6525p {vcc-0.3}  6600p {vcc-0.3}  6625p {vcc}  6700p {vcc}  6725p {vcc-0.3}  6900p {vcc-0.3}
+ 6925p {vcc}  7100p {vcc}  7125p {vcc-0.3}  7400p {vcc-0.3}  7425p {vcc}  7500p {vcc}
+ 7525p {vcc-0.3}  7600p {vcc-0.3}  7625p {vcc}  7700p {vcc}  7725p {vcc-0.3}  7800p {vcc-0.3}
+ 7825p {vcc}  8000p {vcc}  8025p {vcc-0.3}  8500p {vcc-0.3}  8525p {vcc}  8600p {vcc}
+ 8625p {vcc-0.3}  8700p {vcc-0.3}  8725p {vcc}  9100p {vcc}  9125p {vcc-0.3}  9400p {vcc-0.3}
+ 9425p {vcc}  9700p {vcc}  9725p {vcc-0.3}  9800p {vcc-0.3}  9825p {vcc}  10000p {vcc}
+ 10025p {vcc-0.3}  10100p {vcc-0.3}  10125p {vcc}  10300p {vcc}  10325p {vcc-0.3}  10500p {vcc-0.3}
+ 10525p {vcc}  10600p {vcc}  10625p {vcc-0.3}  10800p {vcc-0.3}  10825p {vcc}  10900p {vcc}
+ 10925p {vcc-0.3}  11000p {vcc-0.3}  11025p {vcc}  11100p {vcc}  11125p {vcc-0.3}  11300p {vcc-0.3}
+ 11325p {vcc}  11400p {vcc}  11425p {vcc-0.3}  11800p {vcc-0.3}  11825p {vcc}  11900p {vcc}
+ 11925p {vcc-0.3}  12100p {vcc-0.3}  12125p {vcc}  12400p {vcc}  12425p {vcc-0.3}  12600p {vcc-0.3}
+ 12625p {vcc}  12700p {vcc}  12725p {vcc-0.3}  12800p {vcc-0.3}  12825p {vcc}  13000p {vcc}
+ 13025p {vcc-0.3}  13100p {vcc-0.3}  13125p {vcc}  13200p {vcc}  13225p {vcc-0.3}  13500p {vcc-0.3}
+ 13525p {vcc}  13600p {vcc}  13625p {vcc-0.3}  13900p {vcc-0.3}  13925p {vcc}  14100p {vcc}
+ 14125p {vcc-0.3}  14300p {vcc-0.3}  14325p {vcc}  14500p {vcc}  14525p {vcc-0.3}  14600p {vcc-0.3}
+ 14625p {vcc}  14700p {vcc}  14725p {vcc-0.3}  14800p {vcc-0.3}  14825p {vcc}  14900p {vcc}
+ 14925p {vcc-0.3}  15000p {vcc-0.3}  15025p {vcc}  15100p {vcc} )
rsp    sp    bsp  50
rsn    sn    bsn  50

* select stage copy
xrsp   vcc   ip   0  rppd w=2u l=1.67u
xrsn   vcc   in   0  rppd w=2u l=1.67u
xqsp   in    bsp  es   0  npn13G2 Nx=2
xqsn   ip    bsn  es   0  npn13G2 Nx=2
xqsc   es    ckh  ts   0  npn13G2 Nx=2
xmst   ts    vbn  0    0  sg13_hv_nmos w=10u l=1u ng=2 m=12 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* The clock pair is held on from a follower at the clock's top level, so the
* tail sits two V_BE under VCC as in the mux and carries the lane's current.
xqcf   vcc   vcc  ckh  0  npn13G2 Nx=1
xmcf   ckh   vbn  0    0  sg13_hv_nmos w=10u l=1u ng=2 m=4 ad=1.9p as=3.4p pd=10.8u ps=21.4u
cwip   ip    0  30f     $ mux output and 100 um to the driver
cwin   in    0  30f

xdrv   ip in txp txn leg  pk0 pk1 pk2 pk3  cal0 cal1 cal2 cal3 cal4
+      vcc vdd 0 vbn  driver
vleg   leg   0  {vcc-0.53}

xpads  txp  txn  0  pad_tx
xline  txp  txn  rxp  rxn  0  channel_6db
xfar   rxp  rxn  0  far_end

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

set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

* calibration code nearest 50 ohm
dc vsweep 0 31 1
let miss = abs(0.2/i(vcalpad) - 50)
let hit = miss eq vecmin(miss)
let code_cal = vecmax(hit*v(nsw))
alter vcal dc = $&code_cal

* the 127 bits of one PRBS7 period, as sent
set sentbits = ( 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 )

set best = -1
set besteye = -1000

foreach code $codes
alter vpk dc = $code
tran 2p 15700p
let vd = v(rxp) - v(rxn)

* Latency from the first sent edge to the first far-end crossing, then
* every bit is read on a 2 ps grid at 50 phases across its interval.
meas tran tfar when vd=0 cross=1
set latency = "$&tfar"
linearize vd
compose sent values $sentbits
let nbit = length(sent)
set bits = "$&nbit"
let lat = $latency - 100p

* eye height at the best phase
let eye = -1000
let phase = 0
while phase lt 50
  let onemin = 10
  let zeromax = -10
  let k = 0
  while k lt nbit
    let idx = floor((24*100p + k*100p + lat + phase*2p) / 2p + 0.5)
    let s = vd[idx]
    if sent[k] gt 0.5
      if s lt onemin
        let onemin = s
      end
    else
      if s gt zeromax
        let zeromax = s
      end
    end
    let k = k + 1
  end
  if onemin - zeromax gt eye
    let eye = onemin - zeromax
  end
  let phase = phase + 1
end
let eye_mv = eye*1e3
echo "eye_height_mv_code$code = $&eye_mv"
if eye_mv gt $besteye
  set besteye = "$&eye_mv"
  set best = $code
end
destroy all
end
echo "bits_per_code = $bits"
echo "best_code = $best"
echo "best_eye_height_mv = $besteye"
rusage time
.endc
.end
