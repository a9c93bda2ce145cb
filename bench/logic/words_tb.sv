// ------------------------------------------------------------------
// words_tb.sv  PRBS7 launch words and latency of the logic top
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module words_tb;

  localparam real CfgHalfPeriod = 12.5;
  localparam int  Limit         = 100000;

  logic        clk_cfg = 1'b0;
  logic        rst_n   = 1'b0;
  logic        clk_word, clk_fast;
  logic        divider_rst;
  logic [63:0] data = '0;
  logic [31:0] word;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [7:0]  reg_rdata;
  logic [31:0] decisions;
  logic [4:0]  cal_code;
  logic        bias_en, replica_en, ready, fault;

  always #(CfgHalfPeriod) clk_cfg = !clk_cfg;

  slice_clocks u_clocks (
    .divider_rst_i (divider_rst),
    .clk_word_o    (clk_word),
    .clk_fast_o    (clk_fast)
  );

  rovex_logic dut (
    .clk_cfg_i     (clk_cfg),
    .rst_ni        (rst_n),
    .clk_word_i    (clk_word),
    .clk_fast_i    (clk_fast),
    .data_i        (data),
    .word_o        (word),
    .reg_addr_i    (reg_addr),
    .reg_wdata_i   (reg_wdata),
    .reg_write_i   (reg_write),
    .reg_rdata_o   (reg_rdata),
    .bias_ok_i     (bias_en),
    .cal_above_i   (decisions[cal_code]),
    .bias_en_o     (bias_en),
    .replica_en_o  (replica_en),
    .cal_code_o    (cal_code),
    .peaking_o     (),
    .divider_rst_o (divider_rst),
    .ready_o       (ready),
    .fault_o       (fault)
  );

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(posedge clk_cfg);
    #1 reg_addr = address; reg_wdata = value; reg_write = 1'b1;
    @(posedge clk_cfg);
    #1 reg_write = 1'b0;
  endtask

  // first word of RUN
  // A frame is a RUN frame when the frame builder was sending at the word edge
  // that registered it; its lower half leaves at the next fast edge that
  // starts a frame.
  logic frame_run = 1'b0;
  logic dumping   = 1'b0;
  int   dumped    = 0;
  int   count;
  int   file;

  always @(posedge clk_word) frame_run <= dut.u_frame.sending;

  always @(posedge clk_fast) begin
    if (!dumping && dut.u_gearbox.first_half && frame_run) dumping = 1'b1;
    if (dumping && dumped < count) begin
      #0.01;
      for (int k = 0; k < 32; k++) $fwrite(file, "%b", word[k]);
      $fwrite(file, "\n");
      dumped++;
    end
  end

  // latency marker
  localparam logic [63:0] Marker = 64'hC3A5_96F0_0F69_5A3C;
  realtime capture, launch;

  initial begin
    string path;
    int    cycles;

    if (!$value$plusargs("words=%d", count) || !$value$plusargs("out=%s", path)) begin
      $display("error: +words and +out are needed");
      $fatal(1);
    end
    if (!$value$plusargs("decisions=%h", decisions)) decisions = 32'h0000_7FFF;
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("error: cannot write %s", path);
      $fatal(1);
    end

    u_clocks.start(1, 1'b0);
    repeat (4) @(posedge clk_cfg);
    #1 rst_n = 1'b1;

    // PRBS7 before ALIGN
    write_register(4'd0, 8'h01);

    for (cycles = 0; cycles < Limit && !(dumped == count); cycles++) @(posedge clk_cfg);
    $fclose(file);
    if (dumped != count || fault) begin
      $display("error: %0d of %0d words, fault %0d", dumped, count, fault);
      $fatal(1);
    end

    // transparent mode, one marker word among zeros
    write_register(4'd0, 8'h02);
    for (cycles = 0; cycles < 100 && dut.u_frame.mode_q != 2'd2; cycles++) @(posedge clk_cfg);
    repeat (8) @(posedge clk_word);
    #1 data = Marker;
    @(posedge clk_word);
    capture = $realtime;
    #1 data = '0;
    launch = 0;
    for (cycles = 0; cycles < 64; cycles++) begin
      @(posedge clk_fast);
      #0.01;
      if (word == Marker[31:0]) begin
        launch = $realtime - 0.01;
        break;
      end
    end
    if (launch == 0) begin
      $display("error: the marker word never left the gearbox");
      $fatal(1);
    end
    $display("logic_latency_ns = %.3f", launch - capture);
    $finish;
  end

endmodule
