mux4_cmos_pins_tb  input charge of the clock and data pins
* ------------------------------------------------------------------
* mux4_cmos_pins_tb.sp  4:1 cell pin capacitance
* ------------------------------------------------------------------
.include ../../ip/mux4_cmos.sp
.option warn=1

vdd   vdd  0  {vdd}

* Each pin is driven through its own sense source with a 50 ps edge, one
* pin at a time, and the charge of the rising edge over VDD is its
* capacitance.
v312  s312 0  pwl(0 0 1n 0 1.05n {vdd})
v625  s625 0  pwl(0 0 3n 0 3.05n {vdd})
v1g25 s1g25 0 pwl(0 0 5n 0 5.05n {vdd})
vd0   sd0  0  pwl(0 0 7n 0 7.05n {vdd})
vi312  s312  p312  0
vi625  s625  p625  0
vi1g25 s1g25 p1g25 0
vid0   sd0   pd0   0
xdut  pd0 0 0 0  p312 p625 p1g25 q qb  vdd 0  mux4_cmos

.tran 1p 9n
.meas tran q312  integ i(vi312)  from=0.9n to=2n
.meas tran q625  integ i(vi625)  from=2.9n to=4n
.meas tran q1g25 integ i(vi1g25) from=4.9n to=6n
.meas tran qd0   integ i(vid0)   from=6.9n to=8n
.meas tran c_ck312_ff  param='q312/vdd*1e15'
.meas tran c_ck625_ff  param='q625/vdd*1e15'
.meas tran c_ck1g25_ff param='q1g25/vdd*1e15'
.meas tran c_d0_ff     param='qd0/vdd*1e15'
.end
