ROVEX bias tail current through the 1:20 leg copy
* ------------------------------------------------------------------
* bias_tail.sp  output-stage tail from the bias and leg copy
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/bias.sp
.option warn=1

* ------------------------------------------------------------------
* supplies, 10 us ramp
* ------------------------------------------------------------------
vccsrc vccs  0  dc {vcc} pwl(0 0 10u {vcc})
vddsrc vdds  0  dc {vdd} pwl(0 0 10u {vdd})
rvcc   vccs  vcc  0.2
rvdd   vdds  vdd  0.2
vss    vss   0  0

* enable from a CMOS driver, dropped for 5 us after start-up
ven    ens   0  dc {vdd} pwl(0 0 10u {vdd} 25u {vdd} 25.03u 0 30u 0 30.03u {vdd})
ren    ens   en  50

* ------------------------------------------------------------------
* calibration code
* ------------------------------------------------------------------
* Static code levels stand for the level shifter outputs, 0 V selects a unit.
vcode  code  0  0
.func off(c,w) {1 - floor((c+0.5)/w) + 2*floor((c+0.5)/(2*w))}
bg0    cb0   0  v = v(vcc)*off(v(code),1)
bg1    cb1   0  v = v(vcc)*off(v(code),2)
bg2    cb2   0  v = v(vcc)*off(v(code),4)
bg3    cb3   0  v = v(vcc)*off(v(code),8)
bg4    cb4   0  v = v(vcc)*off(v(code),16)

* leg at 4 mA, only to find the code
xleg   pad   cb0 cb1 cb2 cb3 cb4 vcc pullup
vpad   vcc   pad  0.2

* ------------------------------------------------------------------
* bias, copy and tails
* ------------------------------------------------------------------
vmeas  vcc   vccb  0
xcopy  leg   cb0 cb1 cb2 cb3 cb4 vccb pullup scale=20
xbias  en leg vbn bias_ok vccb vdd vss bias
cwok   bias_ok vss 10f

* Two output-stage tails, 160 units on vbn, more than the slice's 130.
xtlo   dlo   vbn  vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=80 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xthi   dhi   vbn  vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=80 as=3.4p ad=1.9p ps=21.4u pd=10.8u
vdlo   dlo   0  0.4
vdhi   dhi   0  1.0

.control
set noaskquit

* code that calibrates the leg to 50 ohm
dc vcode 0 31 1
let miss = abs(abs(0.2/i(vpad)) - 50)
let cal = vecmax((miss eq vecmin(miss))*v(code))
set cal = "$&cal"
alter vcode dc = $cal
echo "cal_code = $cal"

* tail against its V_DS
* Run before the transient: a DC sweep started from the transient end point
* lands in a spurious HBT solution with beta near 1.
dc vdhi 0.4 1.0 0.02
let itail = -i(vdhi)*1e3
let tail_at_040_ma = itail[0]
let tail_at_060_ma = itail[10]
let tail_at_076_ma = itail[18]
let tail_at_100_ma = itail[30]
echo "tail_at_040_ma = $&tail_at_040_ma"
echo "tail_at_060_ma = $&tail_at_060_ma"
echo "tail_at_076_ma = $&tail_at_076_ma"
echo "tail_at_100_ma = $&tail_at_100_ma"
let err_lo  = 100*(tail_at_040_ma/8 - 1)
let err_mid = 100*(tail_at_060_ma/8 - 1)
let err_op  = 100*(tail_at_076_ma/8 - 1)
let err_hi  = 100*(tail_at_100_ma/8 - 1)
echo "tail_err_040_pct = $&err_lo"
echo "tail_err_060_pct = $&err_mid"
echo "tail_err_076_pct = $&err_op"
echo "tail_err_100_pct = $&err_hi"

* start-up, steady state, en low and high again
tran 1n 40u 0 1n
let ilo   = -i(vdlo)*1e3
let ihi   = -i(vdhi)*1e3
let ibias = i(vmeas)*1e3
let drop  = v(vcc) - v(leg)
meas tran tail_lo_ma      find ilo at=24u
meas tran tail_hi_ma      find ihi at=24u
meas tran vbn_v           find v(vbn) at=24u
meas tran leg_drop_v      find drop at=24u
meas tran ivcc_ma         find ibias at=24u
meas tran vbn_off_v       find v(vbn) at=29u
meas tran ok_off_v        find v(bias_ok) at=29u
meas tran ok_rise_s       when v(bias_ok)=0.6 rise=1
meas tran vcc_at_ok_v     find v(vcc) when v(bias_ok)=0.6 rise=1
meas tran ok_fall_s       when v(bias_ok)=0.6 fall=1
meas tran ok_rerise_s     when v(bias_ok)=0.6 rise=2
let band = abs(ihi/tail_hi_ma - 1)
meas tran tail_settle_s   when band=0.01 fall=last from=0 to=24u
meas tran tail_resettle_s when band=0.01 fall=last from=30u to=40u
let ok_after_en_s = ok_rerise_s - 30u
let tail_after_en_s = tail_resettle_s - 30u
echo "ok_after_en_s = $&ok_after_en_s"
echo "tail_after_en_s = $&tail_after_en_s"

.endc
.end
