ROVEX pull-up leg drift after calibration across temperature
* ------------------------------------------------------------------
* pullup_drift.sp  leg drift from -20 C to 105 C at one code
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.option warn=1

* ------------------------------------------------------------------
* supply and code
* ------------------------------------------------------------------
vcc    vcc   0  {vcc}
vcode  code  0  0

* Static code levels stand for the level shifter outputs, 0 V selects a unit.
.func off(c,w) {1 - floor((c+0.5)/w) + 2*floor((c+0.5)/(2*w))}
bg0    cb0   0  v = v(vcc)*off(v(code),1)
bg1    cb1   0  v = v(vcc)*off(v(code),2)
bg2    cb2   0  v = v(vcc)*off(v(code),4)
bg3    cb3   0  v = v(vcc)*off(v(code),8)
bg4    cb4   0  v = v(vcc)*off(v(code),16)

* leg at 4 mA
xleg   pad   cb0 cb1 cb2 cb3 cb4 vcc pullup
vpad   pad   0  {vcc-0.2}

.control
set noaskquit

* The corner's own temperature is replaced: the code is found at one end
* of the range and the leg is read at the other.
foreach hot 0 1
  if $hot = 0
    option temp = -20
  else
    option temp = 105
  end
  dc vcode 0 31 1
  let r = 0.2/i(vpad)
  let miss = abs(r - 50)
  let cal = vecmax((miss eq vecmin(miss))*v(code))
  let rcal = vecmax((miss eq vecmin(miss))*r)
  set cal = "$&cal"
  set rcal = "$&rcal"
  if $hot = 0
    option temp = 105
  else
    option temp = -20
  end
  dc vcode $cal $cal 1
  let rother = 0.2/i(vpad)
  let drift = 100*(rother/$rcal - 1)
  if $hot = 0
    echo "cold_code = $cal"
    echo "cold_cal_ohm = $rcal"
    echo "hot_ohm = $&rother"
    echo "cold_to_hot_pct = $&drift"
  else
    echo "hot_code = $cal"
    echo "hot_cal_ohm = $rcal"
    echo "cold_ohm = $&rother"
    echo "hot_to_cold_pct = $&drift"
  end
end
.endc
.end
