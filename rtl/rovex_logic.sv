// ------------------------------------------------------------------
// rovex_logic.sv  transmitter slice logic top
// ------------------------------------------------------------------
module rovex_logic #(
  parameter int unsigned BiasTimeout  = 4096,
  parameter int unsigned CalSettle    = 16,
  parameter int unsigned CalTimeout   = 1024,
  parameter int unsigned AlignTimeout = 256
) (
  input  logic        clk_cfg_i,
  input  logic        rst_ni,
  input  logic        clk_word_i,
  input  logic        clk_fast_i,

  input  logic [63:0] data_i,
  output logic [31:0] word_o,

  input  logic [3:0]  reg_addr_i,
  input  logic [7:0]  reg_wdata_i,
  input  logic        reg_write_i,
  output logic [7:0]  reg_rdata_o,

  input  logic        bias_ok_i,
  input  logic        cal_above_i,
  output logic        bias_en_o,
  output logic        replica_en_o,
  output logic [4:0]  cal_code_o,
  output logic [3:0]  peaking_o,
  output logic        divider_rst_o,

  output logic        ready_o,
  output logic        fault_o
);

  logic       restart;
  logic       word_alive;
  logic [4:0] search_code;
  logic       word_clear;
  logic       run;
  logic [1:0] state;
  logic       bias_timeout, cal_timeout, align_timeout;
  logic       cal_override;
  logic [4:0] override_code;
  logic [1:0] cross_mode;
  logic [3:0] cross_id;
  logic       cross_reload;
  logic       cross_req, cross_ack;
  logic [63:0] frame;
  logic       phase;

  // word-domain clear
  // The clear is a clk_cfg flop used as an asynchronous reset, because the
  // word clocks stop while ALIGN holds the divider chain.
  logic word_rst_n;
  assign word_rst_n = !word_clear;

  // sequencer
  rovex_sequencer #(
    .BiasTimeout  (BiasTimeout),
    .CalSettle    (CalSettle),
    .CalTimeout   (CalTimeout),
    .AlignTimeout (AlignTimeout)
  ) u_sequencer (
    .clk_i           (clk_cfg_i),
    .rst_ni          (rst_ni),
    .restart_i       (restart),
    .bias_ok_i       (bias_ok_i),
    .cal_above_i     (cal_above_i),
    .word_alive_i    (word_alive),
    .bias_en_o       (bias_en_o),
    .replica_en_o    (replica_en_o),
    .cal_code_o      (search_code),
    .divider_rst_o   (divider_rst_o),
    .word_clear_o    (word_clear),
    .run_o           (run),
    .state_o         (state),
    .bias_timeout_o  (bias_timeout),
    .cal_timeout_o   (cal_timeout),
    .align_timeout_o (align_timeout)
  );

  // registers
  rovex_registers u_registers (
    .clk_i           (clk_cfg_i),
    .rst_ni          (rst_ni),
    .addr_i          (reg_addr_i),
    .wdata_i         (reg_wdata_i),
    .write_i         (reg_write_i),
    .rdata_o         (reg_rdata_o),
    .state_i         (state),
    .ready_i         (run),
    .bias_timeout_i  (bias_timeout),
    .cal_timeout_i   (cal_timeout),
    .align_timeout_i (align_timeout),
    .cal_found_i     (search_code),
    .restart_o       (restart),
    .cal_override_o  (cal_override),
    .cal_code_o      (override_code),
    .peaking_o       (peaking_o),
    .hold_i          (word_clear),
    .run_i           (run),
    .cross_mode_o    (cross_mode),
    .cross_id_o      (cross_id),
    .cross_reload_o  (cross_reload),
    .cross_req_o     (cross_req),
    .cross_ack_i     (cross_ack)
  );

  // frame builder
  rovex_frame u_frame (
    .clk_i          (clk_word_i),
    .rst_ni         (word_rst_n),
    .data_i         (data_i),
    .cross_mode_i   (cross_mode),
    .cross_id_i     (cross_id),
    .cross_reload_i (cross_reload),
    .cross_req_i    (cross_req),
    .cross_ack_o    (cross_ack),
    .run_i          (run),
    .alive_o        (word_alive),
    .frame_o        (frame),
    .phase_o        (phase)
  );

  // gearbox
  rovex_gearbox u_gearbox (
    .clk_i   (clk_fast_i),
    .rst_ni  (word_rst_n),
    .frame_i (frame),
    .phase_i (phase),
    .word_o  (word_o)
  );

  // calibration code and status
  // The override applies outside CAL only, so the replica always sees the search.
  localparam logic [1:0] StateCal = 2'd1;

  assign cal_code_o = (cal_override && state != StateCal) ? override_code : search_code;
  assign ready_o    = run;
  assign fault_o    = bias_timeout || cal_timeout || align_timeout;

endmodule
