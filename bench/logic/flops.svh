// ------------------------------------------------------------------
// flops.svh  every flop of the logic, for power-up states
// ------------------------------------------------------------------
// bench/logic.tcl checks that every _q declared in rtl/ is listed here.

`define POWER_UP(path) begin noise = next_noise(unknown); force path = noise; release path; end
`define POWER_UP_BITS2(path) begin noise = next_noise(unknown); force path[0] = noise[0]; force path[1] = noise[1]; release path[0]; release path[1]; end

// sequencer
`POWER_UP_BITS2(dut.u_sequencer.state_q)
`POWER_UP(dut.u_sequencer.bias_timer_q)
`POWER_UP(dut.u_sequencer.cal_timer_q)
`POWER_UP(dut.u_sequencer.align_timer_q)
`POWER_UP(dut.u_sequencer.ok_count_q)
`POWER_UP(dut.u_sequencer.settle_q)
`POWER_UP(dut.u_sequencer.code_q)
`POWER_UP(dut.u_sequencer.first_q)
`POWER_UP(dut.u_sequencer.previous_q)
`POWER_UP(dut.u_sequencer.bias_en_q)
`POWER_UP(dut.u_sequencer.divider_rst_q)
`POWER_UP(dut.u_sequencer.word_clear_q)
`POWER_UP(dut.u_sequencer.bias_timeout_q)
`POWER_UP(dut.u_sequencer.cal_timeout_q)
`POWER_UP(dut.u_sequencer.align_timeout_q)
`POWER_UP(dut.u_sequencer.bias_ok_sync_q)
`POWER_UP(dut.u_sequencer.above_sync_q)
`POWER_UP(dut.u_sequencer.alive_sync_q)

// registers
`POWER_UP(dut.u_registers.mode_q)
`POWER_UP(dut.u_registers.cal_override_q)
`POWER_UP(dut.u_registers.restart_q)
`POWER_UP(dut.u_registers.peaking_q)
`POWER_UP(dut.u_registers.cal_code_q)
`POWER_UP(dut.u_registers.frame_id_q)
`POWER_UP(dut.u_registers.cross_mode_q)
`POWER_UP(dut.u_registers.cross_id_q)
`POWER_UP(dut.u_registers.cross_reload_q)
`POWER_UP(dut.u_registers.cross_req_q)
`POWER_UP(dut.u_registers.pending_q)
`POWER_UP(dut.u_registers.reload_q)
`POWER_UP(dut.u_registers.ack_sync_q)

// frame builder
`POWER_UP(dut.u_frame.data_q)
`POWER_UP(dut.u_frame.frame_q)
`POWER_UP(dut.u_frame.scrambler_q)
`POWER_UP(dut.u_frame.prbs_q)
`POWER_UP(dut.u_frame.id_q)
`POWER_UP(dut.u_frame.mode_q)
`POWER_UP(dut.u_frame.loaded_q)
`POWER_UP(dut.u_frame.req_sync_q)
`POWER_UP(dut.u_frame.ack_q)
`POWER_UP(dut.u_frame.run_sync_q)
`POWER_UP(dut.u_frame.alive_count_q)
`POWER_UP(dut.u_frame.alive_q)
`POWER_UP(dut.u_frame.phase_q)

// gearbox
`POWER_UP(dut.u_gearbox.phase_q)
`POWER_UP(dut.u_gearbox.word_q)
`POWER_UP(dut.u_gearbox.upper_q)

`undef POWER_UP
`undef POWER_UP_BITS2
