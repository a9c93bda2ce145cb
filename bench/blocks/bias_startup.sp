ROVEX bias start-up with its leg copy and the output stage
* ------------------------------------------------------------------
* bias_startup.sp  bias, copy and output stage as the supplies rise
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.include ../../ip/bias.sp
.include ../../ip/output_stage.sp
.option warn=1 maxwarns=100000

* maxwarns lifts the limit of five SOA warnings a kind, so that the log holds
* every warning that soa_warnings counts.

* The start-up is checked at -20 C with both ends of the supply range at
* every corner: the control block overrides the supplies and temperature of
* the corner file.
.param ramp = 10u

* ------------------------------------------------------------------
* supplies and enable
* ------------------------------------------------------------------
vccsrc vccs  0  dc {vcc} pwl(0 0 {ramp} {vcc})
vddsrc vdds  0  dc {vdd} pwl(0 0 {ramp} {vdd})
rvcc   vccs  vcc  0.2
rvdd   vdds  vdd  0.2
vss    vss   0  0

* en rises with vdd from a CMOS driver
ven    ens   0  dc {vdd} pwl(0 0 {ramp} {vdd})
ren    ens   en  50

* ------------------------------------------------------------------
* calibration code
* ------------------------------------------------------------------
* Code levels follow vcc as the level shifter outputs do, 0 V selects a unit.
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
* bias, copy and output stage
* ------------------------------------------------------------------
xcopy  leg   cb0 cb1 cb2 cb3 cb4 vcc pullup scale=20
xbias  en leg vbn bias_ok vcc vdd vss bias
cwok   bias_ok vss 10f
cwvbn  vbn   vss  100f

* The predriver is left out. Its output level follows vcc one V_BE and
* 0.15 V down, through its 50 ohm.
bin    vin   0  v = max(v(vcc) - 0.95, 0)
rinp   vin   ip  50
rinn   vin   in  50
xstage ip in padp padn vcc vss vbn output_stage
xpullp padp  cb0 cb1 cb2 cb3 cb4 vcc pullup
xpulln padn  cb0 cb1 cb2 cb3 cb4 vcc pullup

.control
set noaskquit

foreach supply 2625 2375
  if $supply = 2625
    alterparam vcc = 2.625
    alterparam vdd = 1.26
  else
    alterparam vcc = 2.375
    alterparam vdd = 1.14
  end
  reset
  option temp = -20

  * code that calibrates the leg to 50 ohm at this supply and -20 C
  dc vcode 0 31 1
  let miss = abs(abs(0.2/i(vpad)) - 50)
  let cal = vecmax((miss eq vecmin(miss))*v(code))
  set cal = "$&cal"
  echo "cal_code_$supply = $cal"

  * Figures end in slow for the 10 us ramp and fast for the 100 ns one.
  * reset puts the corner file's temperature back, so it is set again.
  foreach ramp 1 2
    if $ramp = 1
      set suffix = "slow_$supply"
      alterparam ramp = 10u
      set stop = 16u
    else
      set suffix = "fast_$supply"
      alterparam ramp = 100n
      set stop = 3u
    end
    reset
    option temp = -20
    alter vcode dc = $cal
    save all @n.xstage.xm1.nsg13_hv_nmos[ids] @n.xstage.xm2.nsg13_hv_nmos[ids]
    tran 1n $stop 0 1n

    * every HBT of the bias and the output stage: V_CE and V_BE
    let vce_q1    = v(xbias.c1)     - v(xbias.e1)
    let vce_q2    = v(xbias.c2x)    - v(xbias.e2)
    let vce_qx    = v(vcc)          - v(xbias.gm)
    let vce_q3    = v(xbias.vrefhi) - v(xbias.vbg)
    let vce_qfl   = v(vcc)          - v(xbias.la)
    let vce_qfr   = v(vcc)          - v(xbias.lr)
    let vce_qft   = v(vcc)          - v(xbias.lt)
    let vce_qfp   = v(xbias.cp)     - v(xbias.lp)
    let vce_qsl   = v(xbias.kl)     - v(xbias.sl)
    let vce_qsr   = v(xbias.kr)     - v(xbias.sr)
    let vce_qst   = v(xbias.kt)     - v(xbias.stt)
    let vce_qsp   = v(xbias.kp)     - v(xbias.sp)
    let vce_qa    = v(xbias.s1)     - v(xbias.ea1)
    let vce_qb    = v(xbias.na)     - v(xbias.ea2)
    let vce_qbl1  = v(xbias.na)     - v(xbias.bl1)
    let vce_qbl2  = v(xbias.s1)     - v(xbias.bl2)
    let vce_qc    = v(xbias.nc)     - v(xbias.ec)
    let vce_qd    = v(xbias.nd)     - v(xbias.ec)
    let vce_qe    = v(xbias.ne)     - v(xbias.ee)
    let vce_qfq   = v(xbias.cq)     - v(xbias.lq)
    let vce_qf    = v(xbias.nf)     - v(xbias.ee)
    let vce_os1   = v(xstage.ca)    - v(xstage.ep)
    let vce_os2   = v(xstage.cb)    - v(xstage.en)
    let vce_os3   = v(padn)         - v(xstage.ca)
    let vce_os4   = v(padp)         - v(xstage.cb)
    let vbe_q1    = v(xbias.vbg)    - v(xbias.e1)
    let vbe_q2    = v(xbias.vbg)    - v(xbias.e2)
    let vbe_qx    = v(xbias.c2)     - v(xbias.gm)
    let vbe_q3    = v(xbias.p)      - v(xbias.vbg)
    let vbe_qfl   = v(leg)          - v(xbias.la)
    let vbe_qfr   = v(xbias.vrefhi) - v(xbias.lr)
    let vbe_qft   = v(xbias.tap)    - v(xbias.lt)
    let vbe_qfp   = v(xbias.p)      - v(xbias.lp)
    let vbe_qsl   = v(xbias.vbg)    - v(xbias.sl)
    let vbe_qsr   = v(xbias.vbg)    - v(xbias.sr)
    let vbe_qst   = v(xbias.vbg)    - v(xbias.stt)
    let vbe_qsp   = v(xbias.vbg)    - v(xbias.sp)
    let vbe_qa    = v(xbias.la)     - v(xbias.ea1)
    let vbe_qb    = v(xbias.lr)     - v(xbias.ea2)
    let vbe_qbl1  = v(xbias.vbg)    - v(xbias.bl1)
    let vbe_qbl2  = v(xbias.vbg)    - v(xbias.bl2)
    let vbe_qc    = v(xbias.la)     - v(xbias.ec)
    let vbe_qd    = v(xbias.lt)     - v(xbias.ec)
    let vbe_qe    = v(xbias.lp)     - v(xbias.ee)
    let vbe_qf    = v(xbias.lq)     - v(xbias.ee)
    let vbe_qfq   = v(xbias.q)      - v(xbias.lq)
    let vbe_os1   = v(ip)           - v(xstage.ep)
    let vbe_os2   = v(in)           - v(xstage.en)
    let vbe_os3   = v(xstage.vcb)   - v(xstage.ca)
    let vbe_os4   = v(xstage.vcb)   - v(xstage.cb)

    * time points and devices past vce_max or vbe_max (1.6 V)
    let points = 0
    let devices = 0
    let vce_peak = 0
    foreach dev q1 q2 qx q3 qfl qfr qft qfp qfq qsl qsr qst qsp qa qb qbl1 qbl2 qc qd qe qf os1 os2 os3 os4
      let over = (abs(vce_$dev) gt 1.6) + (abs(vbe_$dev) gt 1.6)
      let count = mean(over)*length(over)
      let points = points + count
      let devices = devices + (count gt 0)
      let peak = vecmax(abs(vce_$dev))
      let vce_peak = vce_peak + (peak - vce_peak)*(peak gt vce_peak)
      if count > 0
        echo "  over 1.6 V: $dev, $&count points, V_CE up to $&peak"
      end
    end
    let vce_qbl1_max = vecmax(abs(vce_qbl1))
    let vce_qf_max   = vecmax(abs(vce_qf))
    let vce_qb_max   = vecmax(abs(vce_qb))
    echo "soa_warnings_$suffix = $&points"
    echo "soa_devices_$suffix = $&devices"
    echo "vce_peak_$suffix = $&vce_peak"
    echo "vce_xqbl1_$suffix = $&vce_qbl1_max"
    echo "vce_xqf_$suffix = $&vce_qf_max"
    echo "vce_xqb_$suffix = $&vce_qb_max"

    * bias_ok and the tail at the end of the run
    let tail = (@n.xstage.xm1.nsg13_hv_nmos[ids] + @n.xstage.xm2.nsg13_hv_nmos[ids])*1e3
    let final = length(time) - 1
    let tail_end_ma = tail[final]
    let vbn_end = v(vbn)[final]
    echo "tail_end_ma_$suffix = $&tail_end_ma"
    echo "vbn_end_$suffix = $&vbn_end"
    meas tran ok_rise_s when v(bias_ok)=0.63 rise=1
    meas tran vcc_at_ok_v find v(vcc) when v(bias_ok)=0.63 rise=1
    echo "ok_rise_$suffix = $&ok_rise_s"
    echo "vcc_at_ok_$suffix = $&vcc_at_ok_v"

    * A settled bias raises bias_ok once. More rises mean it rose early.
    let high = v(bias_ok) gt 0.63
    let later = high[1,final]
    let earlier = high[0,final-1]
    let ok_rises = mean(later gt earlier)*length(later)
    echo "ok_rises_$suffix = $&ok_rises"
  end
end
.endc
.end
