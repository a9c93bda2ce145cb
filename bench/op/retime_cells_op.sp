retime_cells_op operating point of two 4:1 cells with a word at the pins
* ------------------------------------------------------------------
* retime_cells_op.sp  Two 4:1 cells and converters, ck312 high
* ------------------------------------------------------------------
.include ../../ip/mux4_cmos.sp
.include ../../ip/cmos_to_cml.sp
.option warn=1
.param vbn_volts=1.0 a0=0 a1=0 a2=0 a3=0 b0=0 b1=0 b2=0 b3=0

* supplies and tail gate
vvcc   vcc  0  {vcc}
vvdd   vdd  0  {vdd}
vvbn   vbn  0  {vbn_volts}

* clocks as the divider holds them at count 2, first word at the pins
vck312  ck312  0  {vdd}
vck625  ck625  0  0
vck1g25 ck1g25 0  0
vda0    da0    0  {a0*vdd}
vda1    da1    0  {a1*vdd}
vda2    da2    0  {a2*vdd}
vda3    da3    0  {a3*vdd}
vdb0    db0    0  {b0*vdd}
vdb1    db1    0  {b1*vdd}
vdb2    db2    0  {b2*vdd}
vdb3    db3    0  {b3*vdd}

* cells and converters
xcella  da0 da1 da2 da3  ck312 ck625 ck1g25  qa qba  vdd 0  mux4_cmos
xcellb  db0 db1 db2 db3  ck312 ck625 ck1g25  qb qbb  vdd 0  mux4_cmos
xconva  qa qba  cmlap cmlan  vcc vdd 0 vbn  cmos_to_cml
xconvb  qb qbb  cmlbp cmlbn  vcc vdd 0 vbn  cmos_to_cml

.control
op
print all
.endc
.end
