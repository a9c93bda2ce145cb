* ------------------------------------------------------------------
* cmos_divider.sp  behavioural stand-in, CMOS ripple divider
* ------------------------------------------------------------------
.subckt cmos_divider ck rst ck625 ck312 ck156 vdd vss

ainput  [ck rst] [clk reset] cmos_in

* three toggles, each on the rising edge of the one before
aflop1  q1b clk  null reset q1 q1b flop
aflop2  q2b q1   null reset q2 q2b flop
aflop3  q3b q2   null reset q3 q3b flop

aout    [q1 q2 q3] [ck625 ck312 ck156] cmos_out

.model cmos_in  adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model flop     d_dff(clk_delay=15p set_delay=15p reset_delay=15p ic=0 rise_delay=1p fall_delay=1p)
.model cmos_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.ends
