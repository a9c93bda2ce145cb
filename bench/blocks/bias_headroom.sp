ROVEX bias_ok and the tail against a falling VCC
* ------------------------------------------------------------------
* bias_headroom.sp  VCC at which bias_ok falls, and the tail there
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/bias.sp
.option warn=1

* ------------------------------------------------------------------
* supplies and code
* ------------------------------------------------------------------
vcc    vcc   0  {vcc}
vdd    vdd   0  {vdd}
vss    vss   0  0
ven    ens   0  {vdd}
ren    ens   en  50
vcode  code  0  0

* Static code levels stand for the level shifter outputs, 0 V selects a unit.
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
xcopy  leg   cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20
xbias  en leg vbn bias_ok vcc vdd vss bias
cwok   bias_ok vss 10f

* Two output-stage tails, 160 units on vbn as in bias_tail.
xtmid  dmid  vbn  vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=80 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xtop   dop   vbn  vss  vss  sg13_hv_nmos w=10u l=1u ng=2 m=80 as=3.4p ad=1.9p ps=21.4u pd=10.8u
vdmid  dmid  0  0.6
vdop   dop   0  0.76

.control
set noaskquit
op
let vcc_corner = v(vcc)
let half = v(vdd)/2
set corner_vcc = "$&vcc_corner"
set half = "$&half"

* The corner's own temperature first, then both ends of the range. Each
* run finds its code at the corner's VCC and sweeps VCC down from there and
* back up, so a hysteresis shows as a rise above the fall.
foreach run 1 2 3
  set suffix = ""
  if $run = 2
    option temp = -20
    set suffix = "_m20"
  end
  if $run = 3
    option temp = 105
    set suffix = "_105"
  end

  * code that calibrates the leg to 50 ohm
  alter vcc dc = $corner_vcc
  dc vcode 0 31 1
  let miss = abs(abs(0.2/i(vpad)) - 50)
  let cal = vecmax((miss eq vecmin(miss))*v(code))
  set cal = "$&cal"
  alter vcode dc = $cal
  echo "cal_code$suffix = $cal"

  * down
  save all @n.xbias.xmp1.nsg13_hv_pmos[vdss]
  dc vcc $corner_vcc 1.9 -0.001
  let tail = -i(vdmid)*1e3
  let margin = v(vcc) - v(xbias.p) - @n.xbias.xmp1.nsg13_hv_pmos[vdss]
  meas dc falls_v   when v(bias_ok)=$half fall=1

  * Each condition alone, to 1 mV, and 0 where it held down to 1.9 V.
  let leg_v = vecmax((v(xbias.z) gt $half)*v(vcc))
  let mirror_v = vecmax((v(xbias.z2) gt $half)*v(vcc))

  * tail and the mirror's margin over its V_DSsat where bias_ok falls
  meas dc tail_fall find tail when v(bias_ok)=$half fall=1
  meas dc tail_2375 find tail at=2.375
  meas dc margin_fall find margin when v(bias_ok)=$half fall=1
  let tail_fall_pct = 100*(tail_fall/tail_2375 - 1)
  let tail_fall_err_pct = 100*(tail_fall/8 - 1)
  echo "bias_ok_falls_v$suffix = $&falls_v"
  echo "leg_ok_falls_v$suffix = $&leg_v"
  echo "mirror_ok_falls_v$suffix = $&mirror_v"
  echo "mirror_margin_v$suffix = $&margin_fall"
  echo "tail_2375_ma$suffix = $&tail_2375"
  echo "tail_fall_ma$suffix = $&tail_fall"
  echo "tail_fall_pct$suffix = $&tail_fall_pct"
  echo "tail_fall_err_pct$suffix = $&tail_fall_err_pct"

  * up
  dc vcc 1.9 $corner_vcc 0.001
  meas dc rises_v   when v(bias_ok)=$half rise=1
  echo "bias_ok_rises_v$suffix = $&rises_v"
end
.endc
.end
