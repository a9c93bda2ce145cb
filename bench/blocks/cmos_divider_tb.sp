cmos_divider_tb  divider chain from the converted 1.25 GHz clock, reset twice
* ------------------------------------------------------------------
* cmos_divider_tb.sp  CMOS divider reset and release phase
* ------------------------------------------------------------------
.include ../../ip/cml_to_cmos.sp
.include ../../ip/cmos_divider.sp
.include ../../ip/mux4_cmos.sp
* The short form keeps the kit cells on the search path, because the runner
* makes every relative .include absolute from this folder.
.inc sg13g2_stdcell.spice
.option warn=1

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
vcc   vcc  0  {vcc}
vdd   vdd  0  {vdd}
vddd  vddd 0  {vdd}
ibn   vcc  vbn  100u
xmbn  vbn  vbn  0  0  sg13_hv_nmos  w=10u l=1u ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ------------------------------------------------------------------
* 1.25 GHz clock through the converter
* ------------------------------------------------------------------
vsp   sp   0  pulse({vcc-0.3} {vcc} 0 25p 25p 375p 800p)
vsn   sn   0  pulse({vcc} {vcc-0.3} 0 25p 25p 375p 800p)
rsp   sp   ckp  50
rsn   sn   ckn  50
xconv ckp ckn ck ckb vcc vdd 0 vbn  cml_to_cmos
.nodeset v(xconv.x)=0.6 v(xconv.d1)=0.6 v(xconv.y)=0.6 v(xconv.d2)=0.6

* ------------------------------------------------------------------
* reset from a kit inverter
* ------------------------------------------------------------------
* Released at 3.1 ns, asserted again at 9 ns and released at 16.2 ns, which
* is 16 clock periods plus 0.3 ns after the first release.
vrs   rsin 0  pwl(0 0  3.1n 0  3.15n {vdd}  9n {vdd}  9.05n 0  16.2n 0  16.25n {vdd})
xrsi  rst  rsin vdd 0  sg13g2_inv_1

* ------------------------------------------------------------------
* divider and its loads
* ------------------------------------------------------------------
xdut  ck rst ck625 ck312 ck156 vddd 0  cmos_divider
xm0   0 0 0 0  ck312 ck625 ck  q0 qb0  vdd 0  mux4_cmos

* the other seven 4:1 cells, 3 fF on each clock pin, and wire
cpck  ck    0  21f
cp625 ck625 0  21f
cp312 ck312 0  21f
cwck  ck    0  40f
cw625 ck625 0  40f
cw312 ck312 0  40f
cw156 ck156 0  10f

* launch clock buffers, loaded with 32 flip-flop clock pins and wire
xlb1  lc1  ck312 vdd 0  sg13g2_buf_4
xlb2  lc2  lc1   vdd 0  sg13g2_buf_4
xlb3  lc3  lc2   vdd 0  sg13g2_buf_4
cwlc  lc3  0  120f
xwb   wb   ck156 vdd 0  sg13g2_buf_1

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
.tran 2p 28n
.meas tran release1  when v(rst)={vdd/2}   fall=1
.meas tran release2  when v(rst)={vdd/2}   fall=2
.meas tran first625a when v(ck625)={vdd/2} rise=1 td=3.1n
.meas tran first312a when v(ck312)={vdd/2} rise=1 td=3.1n
.meas tran first156a when v(ck156)={vdd/2} rise=1 td=3.1n
.meas tran first625b when v(ck625)={vdd/2} rise=1 td=16.2n
.meas tran first312b when v(ck312)={vdd/2} rise=1 td=16.2n
.meas tran first156b when v(ck156)={vdd/2} rise=1 td=16.2n
.meas tran shift_ns  param='(release2-release1)*1e9'
.meas tran shift625  param='(first625b-first625a)*1e9'
.meas tran shift312  param='(first312b-first312a)*1e9'
.meas tran shift156  param='(first156b-first156a)*1e9'
.meas tran ck_edge   when v(ck)={vdd/2}    rise=1 td=7.3n
.meas tran edge625   when v(ck625)={vdd/2} cross=1 td=7.3n
.meas tran edge312   when v(ck312)={vdd/2} cross=1 td=7.3n
.meas tran edge156   when v(ck156)={vdd/2} cross=1 td=7.3n
.meas tran lag625    param='(edge625-ck_edge)/800p'
.meas tran lag312    param='(edge312-ck_edge)/800p'
.meas tran lag156    param='(edge156-ck_edge)/800p'
.meas tran delay625  param='(lag625-floor(lag625))*800'
.meas tran delay312  param='(lag312-floor(lag312))*800'
.meas tran delay156  param='(lag156-floor(lag156))*800'
.meas tran i_vdd_ma  avg par('-i(vddd)*1e3')  from=19.6n to=26n

.end
