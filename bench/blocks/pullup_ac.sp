ROVEX pull-up leg admittance at 5 GHz, before and after the fixed part
* ------------------------------------------------------------------
* pullup_ac.sp  leg admittance at 5 GHz against DC
* ------------------------------------------------------------------
.include ../../ip/pullup.sp
.option warn=1

* ------------------------------------------------------------------
* fully switched leg
* ------------------------------------------------------------------
* Every segment is switched, an always-on base of 62.5 ohm and five binary
* bits of 2.9 kohm units (50 ohm -20 to +33 % in conductance), each switch 4 %
* of its own segment at tt. It is the reference for the leg with a fixed part.
.subckt pullup_switched pad cb0 cb1 cb2 cb3 cb4 vcc
xmb   sb   0    vcc  vcc  sg13_hv_pmos w=2276u l=0.4u ng=2 as=773.8p ad=432.4p ps=4553.4u pd=2276.8u
xm0   s0   cb0  vcc  vcc  sg13_hv_pmos w=49u   l=0.4u ng=2 m=1  as=16.7p ad=9.3p ps=99.4u pd=49.8u
xm1   s1   cb1  vcc  vcc  sg13_hv_pmos w=49u   l=0.4u ng=2 m=2  as=16.7p ad=9.3p ps=99.4u pd=49.8u
xm2   s2   cb2  vcc  vcc  sg13_hv_pmos w=49u   l=0.4u ng=2 m=4  as=16.7p ad=9.3p ps=99.4u pd=49.8u
xm3   s3   cb3  vcc  vcc  sg13_hv_pmos w=49u   l=0.4u ng=2 m=8  as=16.7p ad=9.3p ps=99.4u pd=49.8u
xm4   s4   cb4  vcc  vcc  sg13_hv_pmos w=49u   l=0.4u ng=2 m=16 as=16.7p ad=9.3p ps=99.4u pd=49.8u
xrb   sb   pad  vcc  rppd w=20u  l=4.5u
xr0   s0   pad  vcc  rppd w=0.5u l=5.36u m=1
xr1   s1   pad  vcc  rppd w=0.5u l=5.36u m=2
xr2   s2   pad  vcc  rppd w=0.5u l=5.36u m=4
xr3   s3   pad  vcc  rppd w=0.5u l=5.36u m=8
xr4   s4   pad  vcc  rppd w=0.5u l=5.36u m=16
cwpad pad  vcc  4f
.ends

* ------------------------------------------------------------------
* supply and codes
* ------------------------------------------------------------------
vcc    vcc    0  {vcc}
vcodea codea  0  0
vcodeb codeb  0  0

* Static code levels stand for the level shifter outputs, 0 V selects a unit.
.func off(c,w) {1 - floor((c+0.5)/w) + 2*floor((c+0.5)/(2*w))}
ba0    a0  0  v = v(vcc)*off(v(codea),1)
ba1    a1  0  v = v(vcc)*off(v(codea),2)
ba2    a2  0  v = v(vcc)*off(v(codea),4)
ba3    a3  0  v = v(vcc)*off(v(codea),8)
ba4    a4  0  v = v(vcc)*off(v(codea),16)
bb0    b0  0  v = v(vcc)*off(v(codeb),1)
bb1    b1  0  v = v(vcc)*off(v(codeb),2)
bb2    b2  0  v = v(vcc)*off(v(codeb),4)
bb3    b3  0  v = v(vcc)*off(v(codeb),8)
bb4    b4  0  v = v(vcc)*off(v(codeb),16)

* ------------------------------------------------------------------
* legs at 4 mA
* ------------------------------------------------------------------
xafter  pada  a0 a1 a2 a3 a4 vcc pullup
xbefore padb  b0 b1 b2 b3 b4 vcc pullup_switched
vpada   pada  0  dc {vcc-0.2} ac 1
vpadb   padb  0  dc {vcc-0.2} ac 1

.control
set noaskquit

* calibration codes
dc vcodea 0 31 1
let miss = abs(0.2/i(vpada) - 50)
let cal = vecmax((miss eq vecmin(miss))*v(codea))
set cala = "$&cal"
dc vcodeb 0 31 1
let miss = abs(0.2/i(vpadb) - 50)
let cal = vecmax((miss eq vecmin(miss))*v(codeb))
set calb = "$&cal"
echo "cal_code_after = $cala"
echo "cal_code_before = $calb"

* admittance at 1 MHz and 5 GHz
set codes_a = ( $cala 0 31 )
set codes_b = ( $calb 0 31 )
foreach k 1 2 3
  alter vcodea dc = $codes_a[$k]
  alter vcodeb dc = $codes_b[$k]
  ac lin 1 1e6 1e6
  let ga = real(-i(vpada))
  let gb = real(-i(vpadb))
  set ga = "$&ga"
  set gb = "$&gb"
  ac lin 1 5e9 5e9
  let ya = -i(vpada)
  let yb = -i(vpadb)
  let rdc_a = 1/$ga
  let rdc_b = 1/$gb
  let ratio_a = mag(ya)/$ga
  let ratio_b = mag(yb)/$gb
  let real_a = real(ya)/$ga
  let real_b = real(yb)/$gb
  let cap_a = 1e15*imag(ya)/(2*pi*5e9)
  let cap_b = 1e15*imag(yb)/(2*pi*5e9)
  echo "after  code $codes_a[$k]  rdc_ohm $&rdc_a  y5g_over_ydc $&ratio_a  re_y5g_over_ydc $&real_a  c5g_ff $&cap_a"
  echo "before code $codes_b[$k]  rdc_ohm $&rdc_b  y5g_over_ydc $&ratio_b  re_y5g_over_ydc $&real_b  c5g_ff $&cap_b"
end
.endc
.end
