* ------------------------------------------------------------------
* sg13g2_stdcell.sp  behavioural launch flop and clock buffer
* ------------------------------------------------------------------
* Flops here run about a hundred times faster than the kit's transistor
* cells, which dominate a lane on stand-ins.

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
ainput  [CLK D RESET_B] [clock data release] cmos_in
ainvert release reset inverter
aflop   data clock null reset out outb flop
aoutput [out outb] [Q Q_N] cmos_out
.model cmos_in  adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model flop     d_dff(clk_delay=250p set_delay=250p reset_delay=250p ic=0 rise_delay=1p fall_delay=1p)
.model cmos_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
.ends

.subckt sg13g2_buf_4 X A VDD VSS
ainput  [A] [in] cmos_in
abuffer in out buffer
aoutput [out] [X] cmos_out
.model cmos_in  adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model buffer   d_buffer(rise_delay=40p fall_delay=40p)
.model cmos_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.ends
