level_shifter static levels and leakage
* ------------------------------------------------------------------
* level_shifter_dc.sp  code level shifter levels and supply leakage
* ------------------------------------------------------------------
.include ../../ip/level_shifter.sp
.option warn=1

* supplies, one VCC source per shifter to read its own leakage
vdd   vdd   0     {vdd}
vcc0  vcc0  0     {vcc}
vcc1  vcc1  0     {vcc}
vcc2  vcc2  0     {vcc}

* input low, input high, and a slow edge
vhi   hi    0     {vdd}
vstep step  0     pwl(0 0 1n 0 1.1n {vdd})
xls0  0     out0  outb0  vdd  vcc0  0  level_shifter
xls1  hi    out1  outb1  vdd  vcc1  0  level_shifter
xls2  step  out2  outb2  vdd  vcc2  0  level_shifter

* each output drives one pull-up switch gate
xsw0  sw0   out0  vcc0  vcc0  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xsw1  sw1   out1  vcc1  vcc1  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xsw2  sw2   out2  vcc2  vcc2  sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.7u pd=8.7u
rsw0  sw0   0     1meg
rsw1  sw1   0     1meg
rsw2  sw2   0     1meg

.control
op
let out_low_v    = v(out0)
let outb_high_v  = v(outb0)
let out_high_v   = v(out1)
let outb_low_v   = v(outb1)
let icc_low_na   = (-i(vcc0) - v(sw0) / 1e6) * 1e9
let icc_high_na  = (-i(vcc1) - v(sw1) / 1e6) * 1e9
print out_low_v outb_high_v out_high_v outb_low_v icc_low_na icc_high_na
tran 5p 3n
meas tran delay trig v(step) val=0.6 rise=1 targ v(out2) val=1.25 rise=1
let delay_ps = delay * 1e12
print delay_ps
.endc
.end
