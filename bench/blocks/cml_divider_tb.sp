cml_divider_tb two chained dividers, reset asserted and released three times
* ------------------------------------------------------------------
* cml_divider_tb.sp  Chained dividers, reset release phase
* ------------------------------------------------------------------
.include ../../ip/cml_latch.sp
.include ../../ip/cml_divider.sp
.option warn=1

* clock input stage of the next blocks
.subckt clock_input ckp ckn vcc vss vbn units=2
xq1  vcc  ckp  cbp  vss  npn13G2 Nx=1
xq2  vcc  ckn  cbn  vss  npn13G2 Nx=1
xm1  cbp  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units}
+    ad=1.9p as=3.4p pd=10.8u ps=21.4u
xm2  cbn  vbn  vss vss  sg13_hv_nmos w=10u l=1u ng=2 m={units}
+    ad=1.9p as=3.4p pd=10.8u ps=21.4u
cw1  cbp  vss  10f
cw2  cbn  vss  10f
.ends clock_input

* supplies and bias
vcc   vcc  0    {vcc}
vdiv  vccd 0    {vcc}
ibias vcc  vbn  100u
xmb   vbn  vbn  0  0  sg13_hv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* 5 GHz clock, 50 ohm, 25 ps edges, rising crossings at 12.5 ps + k x 200 ps
vckp  sckp vcc  pulse(-0.3 0 0 25p 25p 75p 200p)
vckn  sckn vcc  pulse(0 -0.3 0 25p 25p 75p 200p)
rckp  sckp ck5p 50
rckn  sckn ck5n 50

* reset, released 60 ps after rising clock edges 10, 39 and 73
vrstp srp  vcc  pwl(0 0 2.0575n 0 2.0875n -0.3 5n -0.3 5.03n 0 7.8575n 0 7.8875n -0.3
+                  11n -0.3 11.03n 0 14.6575n 0 14.6875n -0.3)
vrstn srn  vcc  pwl(0 -0.3 2.0575n -0.3 2.0875n 0 5n 0 5.03n -0.3 7.8575n -0.3 7.8875n 0
+                  11n 0 11.03n -0.3 14.6575n -0.3 14.6875n 0)
rrstp srp  rstp 50
rrstn srn  rstn 50

* 5 to 2.5 GHz
xdiv1 ck5p ck5n rstp rstn ck2p ck2n vccd 0 vbn cml_divider
cw2p  ck2p 0 20f
cw2n  ck2n 0 20f
xser1 ck2p ck2n vcc 0 vbn clock_input units=3
xser2 ck2p ck2n vcc 0 vbn clock_input units=3

* 2.5 to 1.25 GHz
xdiv2 ck2p ck2n rstp rstn ck1p ck1n vccd 0 vbn cml_divider
cw1p  ck1p 0 30f
cw1n  ck1n 0 30f
xser3 ck1p ck1n vcc 0 vbn clock_input units=2
xser4 ck1p ck1n vcc 0 vbn clock_input units=2
xser5 ck1p ck1n vcc 0 vbn clock_input units=2
xser6 ck1p ck1n vcc 0 vbn clock_input units=2
xcnv  ck1p ck1n vcc 0 vbn clock_input units=1

.tran 0.5p 17n 0 1p

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.control
run
let out2 = v(ck2p)-v(ck2n)
let out1 = v(ck1p)-v(ck1n)

* output held low in reset
meas tran held2 find out2 at=7.5n
meas tran held1 find out1 at=7.5n

* first rising edges after each release, from the release clock edge
meas tran edge2a when out2=0 rise=1 td=2.0125n
meas tran edge1a when out1=0 rise=1 td=2.0125n
meas tran edge2b when out2=0 rise=1 td=7.8125n
meas tran edge1b when out1=0 rise=1 td=7.8125n
meas tran edge2c when out2=0 rise=1 td=14.6125n
meas tran edge1c when out1=0 rise=1 td=14.6125n
let delay2a = edge2a-2.0125n
let delay2b = edge2b-7.8125n
let delay2c = edge2c-14.6125n
let delay1a = edge1a-2.0125n
let delay1b = edge1b-7.8125n
let delay1c = edge1c-14.6125n
let spread2 = max(abs(delay2a-delay2b), abs(delay2a-delay2c))
let spread1 = max(abs(delay1a-delay1b), abs(delay1a-delay1c))

* swing, period and supply current after the third release
meas tran swing2 pp out2 from=15.5n to=17n
meas tran swing1 pp out1 from=15.5n to=17n
meas tran period1 trig out1 val=0 rise=1 td=15n targ out1 val=0 rise=2 td=15n
meas tran idiv avg i(vdiv) from=15.5n to=17n
* reset device V_CE, highest after the first release
let vce2 = v(xdiv1.xlm.er)-v(xdiv1.xlm.tail)
let vce1 = v(xdiv2.xlm.er)-v(xdiv2.xlm.tail)
let vces = v(xdiv1.xls2.er)-v(xdiv1.xls2.tail)
meas tran vce_reset2 max vce2 from=2.1n to=17n
meas tran vce_reset1 max vce1 from=2.1n to=17n
meas tran vce_sampler max vces from=2.1n to=17n
print delay2a delay2b delay2c spread2
print delay1a delay1b delay1c spread1
.endc
.end
