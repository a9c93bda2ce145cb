// ------------------------------------------------------------------
// training_tb.sv  calibration trace of the logic on the replica
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module training_tb;

  localparam real CfgHalfPeriod = 12.5;
  localparam int  Limit         = 4096;
  localparam int  RunCycles     = 40;

  logic        clk_cfg = 1'b0;
  logic        rst_n   = 1'b0;
  logic        clk_word, clk_fast;
  logic [31:0] word;
  logic [7:0]  reg_rdata;
  logic        bias_ok = 1'b0;
  logic [31:0] decisions;
  logic        bias_en, replica_en, divider_rst, ready, fault;
  logic [4:0]  cal_code;
  logic [3:0]  peaking;

  always #(CfgHalfPeriod) clk_cfg = !clk_cfg;

  slice_clocks u_clocks (
    .divider_rst_i (divider_rst),
    .clk_word_o    (clk_word),
    .clk_fast_o    (clk_fast)
  );

  // bias_ok 0.3 us after the enable, as in the logic bench
  always @(bias_en) begin
    if (bias_en !== 1'b1) bias_ok = 1'b0;
    else #300 bias_ok = bias_en === 1'b1;
  end

  // comparator on the replica table, idle low outside CAL
  logic       above;
  logic [1:0] state;
  assign above = replica_en === 1'b1 ? decisions[cal_code] : 1'b0;
  assign state = dut.u_registers.state_i;

  rovex_logic dut (
    .clk_cfg_i     (clk_cfg),
    .rst_ni        (rst_n),
    .clk_word_i    (clk_word),
    .clk_fast_i    (clk_fast),
    .data_i        (64'd0),
    .word_o        (word),
    .reg_addr_i    (4'd0),
    .reg_wdata_i   (8'd0),
    .reg_write_i   (1'b0),
    .reg_rdata_o   (reg_rdata),
    .bias_ok_i     (bias_ok),
    .cal_above_i   (above),
    .bias_en_o     (bias_en),
    .replica_en_o  (replica_en),
    .cal_code_o    (cal_code),
    .peaking_o     (peaking),
    .divider_rst_o (divider_rst),
    .ready_o       (ready),
    .fault_o       (fault)
  );

  // ================================================================
  // replica table
  // ================================================================

  `include "replica_table.svh"

  // ================================================================
  // trace from reset to RUN
  // ================================================================

  initial begin
    string path;
    int    trace, cycles, cal_cycles, after_run;
    real   released;

    load_table("table", decisions);
    if (!$value$plusargs("trace=%s", path)) $fatal(1, "no +trace");
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "cannot write %s", path);
    $fwrite(trace, "time_ns state cal_code cal_above\n");

    repeat (4) @(posedge clk_cfg);
    #1 rst_n = 1'b1;
    released = $realtime;

    // Each line is taken 1 ns after a clk_cfg edge, once the flops have moved.
    cal_cycles = 0;
    after_run  = 0;
    for (cycles = 0; cycles < Limit && after_run < RunCycles; cycles++) begin
      @(posedge clk_cfg);
      #1;
      if ($isunknown(state) || $isunknown(cal_code) || $isunknown(above))
        $fatal(1, "unknown state, code or decision at %0.1f ns", $realtime);
      $fwrite(trace, "%0.1f %0d %0d %0d\n", $realtime - released, state, cal_code, above);
      if (replica_en) cal_cycles++;
      if (ready) after_run++;
    end
    $fclose(trace);

    if (!ready) $fatal(1, "RUN not reached in %0d clk_cfg cycles", Limit);
    $display("result cal_code %0d", cal_code);
    $display("result cal_cycles %0d", cal_cycles);
    $display("result fault %0d", fault);
    $finish;
  end

endmodule
