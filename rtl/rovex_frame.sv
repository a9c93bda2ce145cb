// ------------------------------------------------------------------
// rovex_frame.sv  frame builder, test modes and word-domain load
// ------------------------------------------------------------------
module rovex_frame #(
  parameter logic [57:0] ScramblerSeed = 58'h2F0_9C3A_5B6E_D147,
  parameter logic [6:0]  PrbsSeed      = 7'h7F,
  parameter int unsigned AliveCycles   = 16
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [63:0] data_i,

  input  logic [1:0]  cross_mode_i,
  input  logic [3:0]  cross_id_i,
  input  logic        cross_reload_i,
  input  logic        cross_req_i,
  output logic        cross_ack_o,
  input  logic        run_i,
  output logic        alive_o,

  output logic [63:0] frame_o,
  output logic        phase_o
);

  localparam logic [1:0] ModeFramed      = 2'd0;
  localparam logic [1:0] ModePrbs        = 2'd1;
  localparam logic [1:0] ModeTransparent = 2'd2;

  localparam logic [7:0] CrcPoly  = 8'h2F;
  localparam logic [3:0] Boundary = 4'b0101;

  localparam int unsigned AliveWidth = $clog2(AliveCycles + 1);

  logic [63:0]           data_q;
  logic [63:0]           frame_q, frame_d;
  logic [57:0]           scrambler_q, scrambler_d;
  logic [6:0]            prbs_q, prbs_d;
  logic [3:0]            id_q, id_d;
  logic [1:0]            mode_q;
  logic                  loaded_q;
  logic [1:0]            req_sync_q;
  logic                  ack_q;
  logic [1:0]            run_sync_q;
  logic [AliveWidth-1:0] alive_count_q;
  logic                  alive_q;
  logic                  phase_q;

  // synchronisers
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      req_sync_q <= '0;
      run_sync_q <= '0;
    end else begin
      req_sync_q <= {req_sync_q[0], cross_req_i};
      run_sync_q <= {run_sync_q[0], run_i};
    end
  end

  logic sending;
  assign sending = run_sync_q[1];

  // configuration load
  // The first frame boundary after the clear loads the crossing register
  // without waiting for a toggle, so writes made while the word clock was
  // stopped take effect whatever their number. The identification count is
  // taken at that load and at a load that carries a FRAME_ID write, and
  // keeps counting through every other.
  logic load, reload;
  assign load   = !loaded_q || req_sync_q[1] != ack_q;
  assign reload = load && (!loaded_q || cross_reload_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q   <= ModeFramed;
      loaded_q <= 1'b0;
      ack_q    <= 1'b0;
    end else if (load) begin
      mode_q   <= cross_mode_i;
      loaded_q <= 1'b1;
      ack_q    <= req_sync_q[1];
    end
  end

  // scrambled payload, bit 0 sent first
  // Index 57 of the scrambler state is the last payload bit sent.
  logic [105:0] stream;
  logic [47:0]  payload;

  always_comb begin
    stream        = '0;
    stream[57:0]  = scrambler_q;
    for (int i = 0; i < 48; i++) begin
      stream[58 + i] = data_q[i] ^ stream[19 + i] ^ stream[i];
    end
    payload = stream[105:58];
  end

  // CRC-8 over the payload as sent
  logic [7:0] crc;

  always_comb begin
    crc = '0;
    for (int i = 0; i < 48; i++) begin
      crc = {crc[6:0], 1'b0} ^ ((payload[i] ^ crc[7]) ? CrcPoly : 8'h00);
    end
  end

  // PRBS7, 64 bits a word
  logic [63:0] prbs_bits;

  always_comb begin
    prbs_d = prbs_q;
    for (int i = 0; i < 64; i++) begin
      prbs_bits[i] = prbs_d[6] ^ prbs_d[5];
      prbs_d       = {prbs_d[5:0], prbs_bits[i]};
    end
  end

  // frame select
  logic [63:0] framed;

  always_comb begin
    framed[47:0] = payload;
    for (int j = 0; j < 8; j++) begin
      framed[48 + j] = crc[7 - j];
    end
    framed[59:56] = Boundary;
    for (int j = 0; j < 4; j++) begin
      framed[60 + j] = id_q[3 - j];
    end
  end

  always_comb begin
    frame_d     = '0;
    scrambler_d = scrambler_q;
    id_d        = id_q;

    if (sending) begin
      unique case (mode_q)
        ModePrbs:        frame_d = prbs_bits;
        ModeTransparent: frame_d = data_q;
        default: begin
          frame_d     = framed;
          scrambler_d = stream[105:48];
          id_d        = id_q + 1'b1;
        end
      endcase
    end

    if (reload) begin
      id_d = cross_id_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q      <= '0;
      frame_q     <= '0;
      scrambler_q <= ScramblerSeed;
      prbs_q      <= PrbsSeed;
      id_q        <= '0;
      phase_q     <= 1'b0;
    end else begin
      data_q      <= data_i;
      frame_q     <= frame_d;
      scrambler_q <= scrambler_d;
      id_q        <= id_d;
      phase_q     <= !phase_q;
      if (sending && mode_q == ModePrbs) begin
        prbs_q <= prbs_d;
      end
    end
  end

  // word clock running
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      alive_count_q <= '0;
      alive_q       <= 1'b0;
    end else if (!alive_q) begin
      alive_count_q <= alive_count_q + 1'b1;
      alive_q       <= alive_count_q == AliveWidth'(AliveCycles - 1);
    end
  end

  assign cross_ack_o = ack_q;
  assign alive_o     = alive_q;
  assign frame_o     = frame_q;
  assign phase_o     = phase_q;

endmodule
