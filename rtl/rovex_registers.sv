// ------------------------------------------------------------------
// rovex_registers.sv  register block and configuration crossing
// ------------------------------------------------------------------
module rovex_registers (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       write_i,
  output logic [7:0] rdata_o,

  input  logic [1:0] state_i,
  input  logic       ready_i,
  input  logic       bias_timeout_i,
  input  logic       cal_timeout_i,
  input  logic       align_timeout_i,
  input  logic [4:0] cal_found_i,

  output logic       restart_o,
  output logic       cal_override_o,
  output logic [4:0] cal_code_o,
  output logic [3:0] peaking_o,

  input  logic       hold_i,
  input  logic       run_i,
  output logic [1:0] cross_mode_o,
  output logic [3:0] cross_id_o,
  output logic       cross_reload_o,
  output logic       cross_req_o,
  input  logic       cross_ack_i
);

  localparam logic [3:0] AddrControl = 4'd0;
  localparam logic [3:0] AddrPeaking = 4'd1;
  localparam logic [3:0] AddrCalCode = 4'd2;
  localparam logic [3:0] AddrStatus  = 4'd3;
  localparam logic [3:0] AddrFrameId = 4'd4;

  logic [1:0] mode_q, mode_d;
  logic       cal_override_q, cal_override_d;
  logic       restart_q, restart_d;
  logic [3:0] peaking_q, peaking_d;
  logic [4:0] cal_code_q, cal_code_d;
  logic [3:0] frame_id_q, frame_id_d;

  logic [1:0] cross_mode_q, cross_mode_d;
  logic [3:0] cross_id_q, cross_id_d;
  logic       cross_reload_q, cross_reload_d;
  logic       cross_req_q, cross_req_d;
  logic       pending_q, pending_d;
  logic       reload_q, reload_d;
  logic [1:0] ack_sync_q;

  // register writes
  logic write_control, write_frame_id;
  assign write_control  = write_i && addr_i == AddrControl;
  assign write_frame_id = write_i && addr_i == AddrFrameId;

  always_comb begin
    mode_d         = mode_q;
    cal_override_d = cal_override_q;
    peaking_d      = peaking_q;
    cal_code_d     = cal_code_q;
    frame_id_d     = frame_id_q;
    restart_d      = 1'b0;

    if (write_control) begin
      mode_d         = wdata_i[1:0];
      restart_d      = wdata_i[2];
      cal_override_d = wdata_i[3];
    end
    if (write_i && addr_i == AddrPeaking) begin
      peaking_d = wdata_i[3:0];
    end
    if (write_i && addr_i == AddrCalCode) begin
      cal_code_d = wdata_i[4:0];
    end
    if (write_frame_id) begin
      frame_id_d = wdata_i[3:0];
    end
  end

  // crossing into the word domain
  // While the word domain is held in its clear, the crossing register follows
  // the registers and the toggle rests at zero, so the word domain's
  // unconditional first load takes the last write whatever the number of
  // writes. From the release until RUN the crossing register is frozen, because
  // the first load may fall anywhere in that time. In RUN one write at a time
  // is handed over, and the register changes only after the word domain has
  // acknowledged the previous one. The reload bit goes over only with a
  // FRAME_ID write, so a CONTROL write leaves the identification count running.
  logic handover;
  assign handover = pending_q && run_i && cross_req_q == ack_sync_q[1];

  always_comb begin
    cross_mode_d   = cross_mode_q;
    cross_id_d     = cross_id_q;
    cross_reload_d = cross_reload_q;
    cross_req_d    = cross_req_q;
    pending_d      = (pending_q && !handover) || write_control || write_frame_id;
    reload_d       = (reload_q && !handover) || write_frame_id;

    if (hold_i) begin
      cross_mode_d   = mode_d;
      cross_id_d     = frame_id_d;
      cross_reload_d = 1'b0;
      cross_req_d    = 1'b0;
      pending_d      = 1'b0;
      reload_d       = 1'b0;
    end else if (handover) begin
      cross_mode_d   = mode_q;
      cross_id_d     = frame_id_q;
      cross_reload_d = reload_q;
      cross_req_d    = !cross_req_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q         <= 2'd0;
      cal_override_q <= 1'b0;
      restart_q      <= 1'b0;
      peaking_q      <= 4'd0;
      cal_code_q     <= 5'd16;
      frame_id_q     <= 4'd0;
      cross_mode_q   <= 2'd0;
      cross_id_q     <= 4'd0;
      cross_reload_q <= 1'b0;
      cross_req_q    <= 1'b0;
      pending_q      <= 1'b0;
      reload_q       <= 1'b0;
      ack_sync_q     <= '0;
    end else begin
      mode_q         <= mode_d;
      cal_override_q <= cal_override_d;
      restart_q      <= restart_d;
      peaking_q      <= peaking_d;
      cal_code_q     <= cal_code_d;
      frame_id_q     <= frame_id_d;
      cross_mode_q   <= cross_mode_d;
      cross_id_q     <= cross_id_d;
      cross_reload_q <= cross_reload_d;
      cross_req_q    <= cross_req_d;
      pending_q      <= pending_d;
      reload_q       <= reload_d;
      ack_sync_q     <= {ack_sync_q[0], cross_ack_i};
    end
  end

  // read data
  always_comb begin
    rdata_o = '0;
    unique case (addr_i)
      AddrControl: rdata_o = {4'd0, cal_override_q, 1'b0, mode_q};
      AddrPeaking: rdata_o = {4'd0, peaking_q};
      AddrCalCode: rdata_o = {3'd0, cal_found_i};
      AddrStatus:  rdata_o = {2'd0, align_timeout_i, cal_timeout_i, bias_timeout_i, ready_i, state_i};
      AddrFrameId: rdata_o = {4'd0, frame_id_q};
      default:     rdata_o = '0;
    endcase
  end

  assign restart_o      = restart_q;
  assign cal_override_o = cal_override_q;
  assign cal_code_o     = cal_code_q;
  assign peaking_o      = peaking_q;
  assign cross_mode_o   = cross_mode_q;
  assign cross_id_o     = cross_id_q;
  assign cross_reload_o = cross_reload_q;
  assign cross_req_o    = cross_req_q;

endmodule
