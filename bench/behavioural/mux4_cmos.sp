* ------------------------------------------------------------------
* mux4_cmos.sp  behavioural stand-in, CMOS 4:1 with retiming
* ------------------------------------------------------------------
.subckt mux4_cmos d0 d1 d2 d3 ck312 ck625 ck1g25 q qb vdd vss

ainput  [d0 d1 d2 d3 ck312 ck625 ck1g25] [b0 b1 b2 b3 s312 s625 clk] cmos_in

* capture on the falling ck312
ainvert s312 s312b inverter
acap0   b0 s312b null null c0 c0b flop
acap1   b1 s312b null null c1 c1b flop
acap2   b2 s312b null null c2 c2b flop
acap3   b3 s312b null null c3 c3b flop

* select by the divider state ahead of each rising ck1g25
ainv625 s625 s625b inverter
asel0   [c0 s312b s625 ] pick0 and3
asel1   [c1 s312b s625b] pick1 and3
asel2   [c2 s312  s625 ] pick2 and3
asel3   [c3 s312  s625b] pick3 and3
aor     [pick0 pick1 pick2 pick3] picked or4

* retime
aretime picked clk null null out outb flop
aoutp   [out]  [q]  cmos_out
aoutn   [outb] [qb] cmos_out

.model cmos_in  adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and3     d_and(rise_delay=1p fall_delay=1p)
.model or4      d_or(rise_delay=1p fall_delay=1p)
.model flop     d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model cmos_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.ends
