driver_split  predriver and output stage on separate VCC sources
* ------------------------------------------------------------------
* driver_split.sp  supply current of each driver block at its operating point
* ------------------------------------------------------------------
.include ../../ip/predriver.sp
.include ../../ip/output_stage.sp
.include ../../ip/pullup.sp
.include ../../ip/esd.sp
.include ../../channel/channel_6db.sp
.include ../../channel/pads.sp
.option warn=1

* levels of the CI lane at tt (driver_op): vbn from the bias, serializer output held low
.param vbn_volts=1.0621807358 serp_volts=2.1930046074 sern_volts=2.4999937311

* supplies, one for each block
vvccpre  vccpre 0  {vcc}
vvccout  vccout 0  {vcc}
vvbn     vbn    0  {vbn_volts}

* input through the 250 ohm loads of mux2_halfrate
vserp  serp 0  {serp_volts}
vsern  sern 0  {sern_volts}

* peaking code 15 at VCC level, calibration code 14 (cb low turns a unit on)
vpk    pkh  0  {vcc}
vcb0   cb0  0  {vcc}
vcb1   cb1  0  0
vcb2   cb2  0  0
vcb3   cb3  0  0
vcb4   cb4  0  {vcc}

xpre   serp sern op on  pkh pkh pkh pkh  vccpre 0 vbn  predriver
xout   op on txp txn  vccout 0 vbn  output_stage
xpup   txp  cb0 cb1 cb2 cb3 cb4  vccout  pullup
xpun   txn  cb0 cb1 cb2 cb3 cb4  vccout  pullup
xesdp  txp  vccout 0  esd
xesdn  txn  vccout 0  esd
xpads    txp txn 0          pad_tx
xchannel txp txn rxp rxn 0  channel_6db
xfar     rxp rxn 0          far_end

.control
op
let ipre = -i(vvccpre)
let iout = -i(vvccout)
print ipre iout v(txp) v(txn)
.endc
.end
