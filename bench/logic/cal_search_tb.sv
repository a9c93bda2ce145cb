// ------------------------------------------------------------------
// cal_search_tb.sv  sequencer calibration against a decision table
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_search_tb;

  localparam real CfgPeriod = 25.0;
  localparam int  Limit     = 20000;

  logic        clk_cfg = 1'b0;
  logic        rst_n   = 1'b0;
  logic [31:0] decisions;
  logic [4:0]  code;
  logic [1:0]  state;
  logic        cal_timeout;
  logic        above;

  always #(CfgPeriod / 2) clk_cfg = !clk_cfg;

  // comparator from the table
  assign above = decisions[code];

  rovex_sequencer u_sequencer (
    .clk_i           (clk_cfg),
    .rst_ni          (rst_n),
    .restart_i       (1'b0),
    .bias_ok_i       (1'b1),
    .cal_above_i     (above),
    .word_alive_i    (1'b0),
    .bias_en_o       (),
    .replica_en_o    (),
    .cal_code_o      (code),
    .divider_rst_o   (),
    .word_clear_o    (),
    .run_o           (),
    .state_o         (state),
    .bias_timeout_o  (),
    .cal_timeout_o   (cal_timeout),
    .align_timeout_o ()
  );

  initial begin
    int cycles, cal_cycles;

    if (!$value$plusargs("decisions=%h", decisions)) begin
      $display("error: no +decisions");
      $fatal(1);
    end

    repeat (3) @(posedge clk_cfg);
    #1 rst_n = 1'b1;

    cal_cycles = 0;
    for (cycles = 0; cycles < Limit; cycles++) begin
      @(posedge clk_cfg);
      #1;
      if (state == 2'd1) cal_cycles++;
      if (state == 2'd2) break;
    end

    if (state != 2'd2) begin
      $display("error: the sequencer did not leave CAL in %0d cycles", Limit);
      $fatal(1);
    end
    $display("cal_code = %0d", code);
    $display("cal_timeout = %0d", cal_timeout);
    $display("cal_cycles = %0d", cal_cycles);
    $finish;
  end

endmodule
