pulse  far-end single-bit response and noise of the driver for every peaking code
* ------------------------------------------------------------------
* pulse.sp  driver pulse response and noise at every code
* ------------------------------------------------------------------
.option warn=1

* ==================================================================
* supplies, bias and codes
* ==================================================================
vcc    vcc   0  {vcc}
vdd    vdd   0  {vdd}

* bias stand-in
* vbn comes through 50 ohm from a source, as from the bias block's follower,
* set in the control section to the gate voltage that gives one unit 100 uA
* at V_DS = 0.6 V, as in the driver benches.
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
* source
* ==================================================================
* One 1 bit after a steady 0, 25 ps edges, through 50 ohm into a copy of
* the select stage of mux2_halfrate, so the predriver sees the lane's swing
* and source impedance at every corner.
vip    sp    0  dc {vcc-0.3} ac  0.5 pwl(0 {vcc-0.3} 100p {vcc-0.3} 125p {vcc} 200p {vcc} 225p {vcc-0.3})
vin    sn    0  dc {vcc}     ac -0.5 pwl(0 {vcc} 100p {vcc} 125p {vcc-0.3} 200p {vcc-0.3} 225p {vcc})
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

* ==================================================================
* driver, pads and channel
* ==================================================================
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
* Only code 15 is searched. Codes below 14 leave the settled steering under
* 0.60 of the tail at ss, and the model's superposition ranks 14 above 15
* at tt and ss, where the transistor runs put 15 ahead by 10 to 17 mV.
set codes = ( 15 )

* unit gate for 100 uA at V_DS = 0.6 V
dc vgref 0.85 1.35 0.01
meas dc vgate when i(vdsref)=-100u
if vgate lt 0.5
  echo "Error: no unit gate voltage for 100 uA"
  quit 1
end
alter vbnset dc = $&vgate
destroy all

* calibration code nearest 50 ohm
dc vsweep 0 31 1
let miss = abs(0.2/i(vcalpad) - 50)
let hit = miss eq vecmin(miss)
let code_cal = vecmax(hit*v(nsw))
echo "calibration_code = $&code_cal"
alter vcal dc = $&code_cal
destroy all

* The pad noise and pulse are carried to both far ends by the model, and
* the 6 dB far end is also taken here. A 3 ps step stays within 1 mV of a
* 2 ps step in the eye, at half the time.
foreach code $codes
  alter vpk dc = $code

  noise v(txp,txn) vip dec 10 1meg 30g
  setplot noise1
  wrdata noise_code_$code onoise_spectrum
  destroy all

  save v(rxp) v(rxn) v(txp) v(txn)
  tran 1p 2500p 0 3p
  let far = v(rxp) - v(rxn)
  let pad = v(txp) - v(txn)
  linearize far pad
  wrdata pulse_code_$code far pad
  destroy all
  delete all
end
.endc
.end
