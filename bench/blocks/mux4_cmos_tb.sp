mux4_cmos_tb  one 4:1 cell with launch flops and converter
* ------------------------------------------------------------------
* mux4_cmos_tb.sp  4:1 cell from launch flops to CML
* ------------------------------------------------------------------
.include ../../ip/cml_to_cmos.sp
.include ../../ip/cmos_divider.sp
.include ../../ip/mux4_cmos.sp
.include ../../ip/cmos_to_cml.sp
* The short form keeps the kit cells on the search path, because the runner
* makes every relative .include absolute from this folder.
.inc sg13g2_stdcell.spice
.option warn=1

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
vcc   vcc  0  {vcc}
vdd   vdd  0  {vdd}
vddm  vddm 0  {vdd}
vccc  vccc 0  {vcc}
ibn   vcc  vbn  100u
xmbn  vbn  vbn  0  0  sg13_hv_nmos  w=10u l=1u ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ------------------------------------------------------------------
* clocks
* ------------------------------------------------------------------
vsp   sp   0  pwl(0 {vcc-0.15} 12.5p {vcc} 387.5p {vcc} 412.5p {vcc-0.3} 787.5p {vcc-0.3} 800p {vcc-0.15}) r=0
vsn   sn   0  pwl(0 {vcc-0.15} 12.5p {vcc-0.3} 387.5p {vcc-0.3} 412.5p {vcc} 787.5p {vcc} 800p {vcc-0.15}) r=0
rsp   sp   ckp  50
rsn   sn   ckn  50
cwcp  ckp  0  24f
cwcn  ckn  0  24f
xconv ckp ckn ck ckb vcc vdd 0 vbn  cml_to_cmos
.nodeset v(xconv.x)=0.6 v(xconv.d1)=0.6 v(xconv.y)=0.6 v(xconv.d2)=0.6

vrs   rsin 0  pwl(0 0  3.1n 0  3.15n {vdd})
xrsi  rst  rsin vdd 0  sg13g2_inv_1
xdiv  ck rst ck625 ck312 ck156 vdd 0  cmos_divider

* the other seven cells on each clock, and wire
cpck  ck    0  21f
cp625 ck625 0  21f
cp312 ck312 0  21f
cwck  ck    0  40f
cw625 ck625 0  40f
cw312 ck312 0  40f
cw156 ck156 0  10f

* ------------------------------------------------------------------
* launch flops behind 0.6 ns of clock buffers
* ------------------------------------------------------------------
xlb1  lc1  ck312 vdd 0  sg13g2_buf_4
xlb2  lc2  lc1   vdd 0  sg13g2_buf_4
xlb3  lc3  lc2   vdd 0  sg13g2_buf_4
xlb4  lc4  lc3   vdd 0  sg13g2_buf_4
xlb5  lc5  lc4   vdd 0  sg13g2_buf_4
xlb6  lc6  lc5   vdd 0  sg13g2_buf_4
xlb7  lc7  lc6   vdd 0  sg13g2_buf_4
xlb8  lc8  lc7   vdd 0  sg13g2_buf_4
cwlc  lc8  0  120f

* Word k (d0 d1 d2 d3) is 1000 0110 1101 0011 1010 0101 1110 0001, held
* from 1.8 ns after one rising edge of ck312 to 1.8 ns after the next.
vw0   w0   0  pwl(0 0 4.89n 0 4.94n {vdd} 8.09n {vdd} 8.14n 0 11.29n 0 11.34n {vdd} 14.49n {vdd} 14.54n 0 17.69n 0 17.74n {vdd} 20.89n {vdd} 20.94n 0 24.09n 0 24.14n {vdd} 27.29n {vdd} 27.34n 0)
vw1   w1   0  pwl(0 0 8.09n 0 8.14n {vdd} 14.49n {vdd} 14.54n 0 20.89n 0 20.94n {vdd} 27.29n {vdd} 27.34n 0)
vw2   w2   0  pwl(0 0 8.09n 0 8.14n {vdd} 11.29n {vdd} 11.34n 0 14.49n 0 14.54n {vdd} 20.89n {vdd} 20.94n 0 24.09n 0 24.14n {vdd} 27.29n {vdd} 27.34n 0)
vw3   w3   0  pwl(0 0 11.29n 0 11.34n {vdd} 17.69n {vdd} 17.74n 0 20.89n 0 20.94n {vdd} 24.09n {vdd} 24.14n 0 27.29n 0 27.34n {vdd})
xf0   d0 d0n lc8 w0 vdd vdd 0  sg13g2_dfrbp_1
xf1   d1 d1n lc8 w1 vdd vdd 0  sg13g2_dfrbp_1
xf2   d2 d2n lc8 w2 vdd vdd 0  sg13g2_dfrbp_1
xf3   d3 d3n lc8 w3 vdd vdd 0  sg13g2_dfrbp_1
cwd0  d0   0  10f
cwd1  d1   0  10f
cwd2  d2   0  10f
cwd3  d3   0  10f

* ------------------------------------------------------------------
* cell and converter
* ------------------------------------------------------------------
xdut  d0 d1 d2 d3 ck312 ck625 ck q qb vddm 0  mux4_cmos
cwq   q    0  4f
cwqb  qb   0  4f
xcml  q qb qp qn vccc vdd 0 vbn  cmos_to_cml
cwqp  qp   0  10f
cwqn  qn   0  10f

* The base of the ser2 input pair stands as 5 fF on each line. The whole
* ser2 leaves no operating point in this deck, and an HBT pair in its place
* stops the ss run at 15.6 ns with a time step too small.
cbqp  qp   0  5f
cbqn  qn   0  5f

* ------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------
* Bit n of the stream is read at rising ck edge 12 + n, one edge after the
* retiming edge that launched it. The expected bits enter the error count
* as signs.
.meas tran bit0   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=12
.meas tran bit1   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=13
.meas tran bit2   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=14
.meas tran bit3   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=15
.meas tran bit4   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=16
.meas tran bit5   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=17
.meas tran bit6   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=18
.meas tran bit7   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=19
.meas tran bit8   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=20
.meas tran bit9   find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=21
.meas tran bit10  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=22
.meas tran bit11  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=23
.meas tran bit12  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=24
.meas tran bit13  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=25
.meas tran bit14  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=26
.meas tran bit15  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=27
.meas tran bit16  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=28
.meas tran bit17  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=29
.meas tran bit18  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=30
.meas tran bit19  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=31
.meas tran bit20  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=32
.meas tran bit21  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=33
.meas tran bit22  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=34
.meas tran bit23  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=35
.meas tran bit24  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=36
.meas tran bit25  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=37
.meas tran bit26  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=38
.meas tran bit27  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=39
.meas tran bit28  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=40
.meas tran bit29  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=41
.meas tran bit30  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=42
.meas tran bit31  find par('v(qp)-v(qn)') when v(ck)={vdd/2} rise=43
.meas tran bit_errors param='((1-sgn(bit0)) + (1+sgn(bit1)) + (1+sgn(bit2)) + (1+sgn(bit3)) + (1+sgn(bit4)) + (1-sgn(bit5)) + (1-sgn(bit6)) + (1+sgn(bit7))
+ + (1-sgn(bit8)) + (1-sgn(bit9)) + (1+sgn(bit10)) + (1-sgn(bit11)) + (1+sgn(bit12)) + (1+sgn(bit13)) + (1-sgn(bit14)) + (1-sgn(bit15))
+ + (1-sgn(bit16)) + (1+sgn(bit17)) + (1-sgn(bit18)) + (1+sgn(bit19)) + (1+sgn(bit20)) + (1-sgn(bit21)) + (1+sgn(bit22)) + (1-sgn(bit23))
+ + (1-sgn(bit24)) + (1-sgn(bit25)) + (1-sgn(bit26)) + (1+sgn(bit27)) + (1+sgn(bit28)) + (1+sgn(bit29)) + (1+sgn(bit30)) + (1-sgn(bit31))
+ )/2'

* capture of word 2, launched on the third rising ck312 edge
.meas tran d0_launch  when v(d0)={vdd/2}     rise=1 td=12.5n
.meas tran capture    when v(ck312)={vdd/2}  fall=3
.meas tran capture_margin_ps param='(capture-d0_launch)*1e12'
.meas tran launch_clk when v(ck312)={vdd/2}  rise=3
.meas tran launch_buf when v(lc8)={vdd/2}    rise=3
.meas tran tree_delay_ps param='(launch_buf-launch_clk)*1e12'
.meas tran clk_to_q_ps   param='(d0_launch-launch_buf)*1e12'

* retiming of the first bit of word 2 and of the second of word 5
* The windows start after the last falling edge of m before each, so a
* select glitch cannot be counted.
.meas tran m_setup    when v(xdut.m)={vdd/2}  rise=1 td=14.15n
.meas tran rck_setup  when v(ck)={vdd/2} rise=19
.meas tran setup_margin_ps param='(rck_setup-m_setup)*1e12'
.meas tran rck_hold   when v(ck)={vdd/2} rise=31
.meas tran m_hold     when v(xdut.m)={vdd/2}  rise=1 td=24.45n
.meas tran hold_margin_ps param='(m_hold-rck_hold)*1e12'

* delays
* q can follow the cell's start-up state before the first word, so the
* delays are taken at bit 5, the first rising bit after four zeros, which
* leaves at rising ck edge 16, 12.3 to 12.5 ns in.
.meas tran ck_first   when v(ck)={vdd/2}     rise=16
.meas tran q_first    when v(q)={vdd/2}      rise=1  td=12.2n
.meas tran cml_first  when v(qp)=v(qn)       rise=1  td=12.2n
.meas tran ck_to_q_ps   param='(q_first-ck_first)*1e12'
.meas tran ck_to_cml_ps param='(cml_first-ck_first)*1e12'
.meas tran ck_fall_312 when v(ck)={vdd/2}    rise=10
.meas tran ck_to_312_ps param='(capture-ck_fall_312)*1e12-6400'
.meas tran i_vdd_ma   avg par('-i(vddm)*1e3')  from=12n to=35.6n
.meas tran i_vcc_ma   avg par('-i(vccc)*1e3')  from=12n to=35.6n

.tran 2p 36n
.end
