// ------------------------------------------------------------------
// calibration_sequencer.sv  RTL sequencer of the calibration transient
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module calibration_sequencer (
  input  wire       clk_i,
  input  wire       rst_ni,
  input  wire       bias_ok_i,
  input  wire       above_i,
  output wire       bias_en_o,
  output wire       replica_en_o,
  output wire [4:0] code_o,
  output wire       done_o
);

  logic       bias_en, replica_en, cal_timeout;
  logic [4:0] code;
  logic [1:0] state;

  rovex_sequencer u_sequencer (
    .clk_i           (clk_i),
    .rst_ni          (rst_ni),
    .restart_i       (1'b0),
    .bias_ok_i       (bias_ok_i),
    .cal_above_i     (above_i),
    .word_alive_i    (1'b0),
    .bias_en_o       (bias_en),
    .replica_en_o    (replica_en),
    .cal_code_o      (code),
    .divider_rst_o   (),
    .word_clear_o    (),
    .run_o           (),
    .state_o         (state),
    .bias_timeout_o  (),
    .cal_timeout_o   (cal_timeout),
    .align_timeout_o ()
  );

  // The outputs take their reset values while reset is low, so that the
  // operating point sees defined levels before the first event reaches the
  // flops.
  assign bias_en_o     = rst_ni === 1'b1 ? bias_en : 1'b0;
  assign replica_en_o  = rst_ni === 1'b1 ? replica_en : 1'b0;
  assign code_o        = rst_ni === 1'b1 ? code : 5'd16;

  // event record
  // The synchroniser takes the comparator at one edge and the sequencer acts
  // on it two edges later, so each decision line carries the earlier edge.
  integer record;
  real    captured [0:1];

  initial begin
    record = $fopen("calibration_events.txt", "w");
    captured[0] = 0.0;
    captured[1] = 0.0;
  end

  always @(posedge replica_en_o) begin
    $fdisplay(record, "enable %.4f", $realtime);
    $fflush(record);
  end

  always @(posedge clk_i) begin
    if (rst_ni && state == 2'd1 && u_sequencer.decide) begin
      $fdisplay(record, "decision %.4f %.4f %0d %0d", captured[1], $realtime, code,
                u_sequencer.above);
      $fflush(record);
    end
    captured[1] <= captured[0];
    captured[0] <= $realtime;
  end

  // code kept, read one edge after the sequencer left CAL
  logic kept = 1'b0;
  always @(posedge clk_i) begin
    if (rst_ni && state == 2'd2 && !kept) begin
      $fdisplay(record, "kept %.4f %0d %0d", $realtime, code, cal_timeout);
      $fflush(record);
      kept <= 1'b1;
    end
  end

  assign done_o = kept;

endmodule
