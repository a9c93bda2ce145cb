driver_op  operating point of the driver composite into the channel
* ------------------------------------------------------------------
* driver_op.sp  DC operating point of the driver composite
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

* ==================================================================
* supplies, bias and codes
* ==================================================================
vcc    vcc   0  {vcc}
vdd    vdd   0  {vdd}

* bias stand-in
* vbn comes through 50 ohm from a source, as from the bias block's follower,
* set in the control section to the gate voltage that gives one unit 100 uA at
* V_DS = 0.6 V.
vbnset vbnset 0  1.05
rbnout vbnset vbn  50
vgref  gref   0  1.05
vdsref dref   0  0.6
xmref  dref   gref  0  0  sg13_hv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* peaking code 15, calibration code 14 (50 ohm at tt)
vlow   low   0  0
vhigh  high  0  {vdd}

* ==================================================================
* driver, pads and channel
* ==================================================================
* one data state through the 50 ohm of mux2_halfrate
vip    sp    0  {vcc-0.15}
vin    sn    0  {vcc-0.45}
rsp    sp    ip  50
rsn    sn    in  50

xdrv   ip in txp txn leg  high high high high  low high high high low
+      vcc vdd 0 vbn  driver
vleg   leg   0  {vcc-0.53}

xpads  txp  txn  0  pad_tx
xline  txp  txn  rxp  rxn  0  channel_6db
xfar   rxp  rxn  0  far_end

* ==================================================================
* analysis
* ==================================================================
.control
dc vgref 0.85 1.35 0.01
meas dc vgate when i(vdsref)=-100u
if vgate lt 0.5
  echo "Error: no unit gate voltage for 100 uA"
  quit 1
end
alter vbnset dc = $&vgate

op
let pad_p      = v(txp)
let pad_n      = v(txn)
let launch_mv  = (v(txp) - v(txn))*1e3
let base_p     = v(xdrv.op)
let base_n     = v(xdrv.on)
let emitter_p  = v(xdrv.xout.ep)
let cascode_b  = v(xdrv.xout.vcb)
let supply_ma  = -i(vcc)*1e3
echo "pad_p_v = $&pad_p"
echo "pad_n_v = $&pad_n"
echo "steady_launch_mv = $&launch_mv"
echo "pair_base_p_v = $&base_p"
echo "pair_base_n_v = $&base_n"
echo "pair_emitter_p_v = $&emitter_p"
echo "cascode_base_v = $&cascode_b"
echo "vcc_current_ma = $&supply_ma"
.endc
.end
