# ------------------------------------------------------------------
# constraint.sdc  clocks and port budgets of the slice logic
# ------------------------------------------------------------------
current_design rovex_logic

# 4:1 cells at ss (mux4_cmos_setup_tb): d0 rising binds with a setup of
# 100.8 ps before the edge, plus the 3.3 ps divider-to-cell clock delay, and
# d1 falling with a hold of 242.8 ps after it
set word_setup   0.11
set word_hold    0.25

# clocks
create_clock -name clk_fast -period 3.2                       [get_ports clk_fast_i]
create_clock -name clk_word -period 6.4  -waveform {1.6 4.8}  [get_ports clk_word_i]
create_clock -name clk_cfg  -period 25.0                      [get_ports clk_cfg_i]

# clk_cfg comes from off the slice. The crossing register stands still for a
# word cycle before it is loaded, single bits pass two-flop synchronisers and
# the clear moves only while the word clocks stop, so every crossing is bounded
# to one word cycle and has no hold check.
set_max_delay  6.4 -ignore_clock_latency -from [get_clocks clk_cfg]  -to [get_clocks {clk_word clk_fast}]
set_max_delay  6.4 -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_cfg]
set_false_path -hold                     -from [get_clocks clk_cfg]  -to [get_clocks {clk_word clk_fast}]
set_false_path -hold                     -from [get_clocks clk_word] -to [get_clocks clk_cfg]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set cfg_inputs  [get_ports {rst_ni reg_addr_i* reg_wdata_i* reg_write_i bias_ok_i cal_above_i}]
set cfg_outputs [get_ports {reg_rdata_o* bias_en_o replica_en_o cal_code_o* peaking_o* divider_rst_o ready_o fault_o}]
set_input_delay  1.28 -clock clk_word [get_ports data_i*]
set_input_delay  5.0  -clock clk_cfg  $cfg_inputs
set_output_delay 5.0  -clock clk_cfg  $cfg_outputs

# The 4:1 cells capture word_o on the falling edge straight from the divider.
set_output_delay -max $word_setup         -clock clk_fast -clock_fall [get_ports word_o*]
set_output_delay -min [expr {-$word_hold}] -clock clk_fast -clock_fall [get_ports word_o*]
set_load 0.0075 [get_ports word_o*]   ;# 4:1 cell data input at ff
