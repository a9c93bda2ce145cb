cmos_divider_pins_tb  input charge of the ck and rst pins
* ------------------------------------------------------------------
* cmos_divider_pins_tb.sp  divider pin capacitance
* ------------------------------------------------------------------
.include ../../ip/cmos_divider.sp
.option warn=1

vdd   vdd  0  {vdd}

* Each pin is driven through its own sense source with a 50 ps edge, and the
* charge of the rising edge over VDD is its capacitance.
vck   sck  0  pwl(0 0 1n 0 1.05n {vdd})
vrs   srs  0  pwl(0 0 3n 0 3.05n {vdd})
vick  sck  pck  0
virs  srs  prs  0
xdut  pck prs ck625 ck312 ck156 vdd 0  cmos_divider

.tran 1p 5n
.meas tran qck   integ i(vick) from=0.9n to=2n
.meas tran qrst  integ i(virs) from=2.9n to=4n
.meas tran c_ck_ff   param='qck/vdd*1e15'
.meas tran c_rst_ff  param='qrst/vdd*1e15'
.end
