// ------------------------------------------------------------------
// rovex_sequencer.sv  bring-up sequencer with time-outs
// ------------------------------------------------------------------
module rovex_sequencer #(
  parameter int unsigned BiasOkCycles = 16,
  parameter int unsigned BiasTimeout  = 4096,
  parameter int unsigned CalFirst     = 48,
  parameter int unsigned CalSettle    = 16,
  parameter int unsigned CalTimeout   = 1024,
  parameter int unsigned AlignHold    = 8,
  parameter int unsigned AlignTimeout = 256
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       restart_i,
  input  logic       bias_ok_i,
  input  logic       cal_above_i,
  input  logic       word_alive_i,

  output logic       bias_en_o,
  output logic       replica_en_o,
  output logic [4:0] cal_code_o,
  output logic       divider_rst_o,
  output logic       word_clear_o,
  output logic       run_o,

  output logic [1:0] state_o,
  output logic       bias_timeout_o,
  output logic       cal_timeout_o,
  output logic       align_timeout_o
);

  typedef enum logic [1:0] {
    StBias  = 2'd0,
    StCal   = 2'd1,
    StAlign = 2'd2,
    StRun   = 2'd3
  } state_e;

  localparam logic [4:0] CodeMid = 5'd16;
  localparam int unsigned BiasWidth  = $clog2(BiasTimeout + 1);
  localparam int unsigned CalWidth   = $clog2(CalTimeout + 1);
  localparam int unsigned AlignWidth = $clog2(AlignTimeout + 1);
  localparam int unsigned OkWidth    = $clog2(BiasOkCycles + 1);
  localparam int unsigned SettleWidth = $clog2((CalFirst > CalSettle ? CalFirst : CalSettle) + 1);

  state_e                 state_q, state_d;
  logic [BiasWidth-1:0]   bias_timer_q, bias_timer_d;
  logic [CalWidth-1:0]    cal_timer_q, cal_timer_d;
  logic [AlignWidth-1:0]  align_timer_q, align_timer_d;
  logic [OkWidth-1:0]     ok_count_q, ok_count_d;
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic [4:0]             code_q, code_d;
  logic                   first_q, first_d;
  logic                   previous_q, previous_d;
  logic                   bias_en_q, bias_en_d;
  logic                   divider_rst_q, divider_rst_d;
  logic                   word_clear_q, word_clear_d;
  logic                   bias_timeout_q, bias_timeout_d;
  logic                   cal_timeout_q, cal_timeout_d;
  logic                   align_timeout_q, align_timeout_d;

  // decision strobe
  // The replica starts with the bias in BIAS, and the first decision waits
  // CalFirst cycles counted from the start of CAL, so a quick bias_ok cannot
  // shorten it and a restart begins it again. The synchroniser takes the
  // comparator two cycles earlier, 1.15 us into CAL. The replica settles
  // within 0.17 us of its enable at every corner, and the wait alone would
  // cover the 0.84 us it took at ss and -20 C before its start-up repair.
  // Later decisions follow a code step, which the comparator resolves within
  // 62 ns.
  logic decide;
  assign decide = settle_q == SettleWidth'((first_q ? CalFirst : CalSettle) - 1);

  // input synchronisers
  logic [1:0] bias_ok_sync_q, above_sync_q, alive_sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bias_ok_sync_q <= '0;
      above_sync_q   <= '0;
      alive_sync_q   <= '0;
    end else begin
      bias_ok_sync_q <= {bias_ok_sync_q[0], bias_ok_i};
      above_sync_q   <= {above_sync_q[0], cal_above_i};
      alive_sync_q   <= {alive_sync_q[0], word_alive_i};
    end
  end

  logic bias_ok, above, alive;
  assign bias_ok = bias_ok_sync_q[1];
  assign above   = above_sync_q[1];
  assign alive   = alive_sync_q[1];

  // next state
  always_comb begin
    state_d         = state_q;
    bias_timer_d    = bias_timer_q;
    cal_timer_d     = cal_timer_q;
    align_timer_d   = align_timer_q;
    ok_count_d      = ok_count_q;
    settle_d        = settle_q;
    code_d          = code_q;
    first_d         = first_q;
    previous_d      = previous_q;
    bias_en_d       = 1'b1;
    divider_rst_d   = 1'b0;
    word_clear_d    = 1'b1;
    bias_timeout_d  = bias_timeout_q;
    cal_timeout_d   = cal_timeout_q;
    align_timeout_d = align_timeout_q;

    unique case (state_q)
      StBias: begin
        ok_count_d = bias_ok ? ok_count_q + 1'b1 : '0;
        if (!bias_timeout_q) begin
          bias_timer_d = bias_timer_q + 1'b1;
        end

        if (bias_timeout_q) begin
          // stay
        end else if (bias_ok && ok_count_q == OkWidth'(BiasOkCycles - 1)) begin
          state_d  = StCal;
          code_d   = CodeMid;
          first_d  = 1'b1;
          settle_d = '0;
        end else if (bias_timer_q == BiasWidth'(BiasTimeout - 1)) begin
          bias_timeout_d = 1'b1;
        end
      end

      StCal: begin
        cal_timer_d = cal_timer_q + 1'b1;
        settle_d    = settle_q + 1'b1;

        // Of the two adjacent codes around the sign change, the one whose
        // replica is still above rext is kept. A step is a fixed conductance,
        // and at tt the model's 50 ohm point lies 0.23 of a step above code 14,
        // so the lower code is the nearer one there. At ff it lies 0.59 of a
        // step above code 4, and the leg ends 0.7 % high.
        if (cal_timer_q == CalWidth'(CalTimeout - 1)) begin
          cal_timeout_d = 1'b1;
          code_d        = CodeMid;
          state_d       = StAlign;
        end else if (decide) begin
          settle_d = '0;
          if (!first_q && above != previous_q) begin
            code_d  = above ? code_q : code_q - 1'b1;
            state_d = StAlign;
          end else begin
            first_d    = 1'b0;
            previous_d = above;
            if (above && code_q != 5'd31) begin
              code_d = code_q + 1'b1;
            end else if (!above && code_q != 5'd0) begin
              code_d = code_q - 1'b1;
            end
          end
        end

        if (state_d == StAlign) begin
          divider_rst_d = 1'b1;
        end
      end

      // The word-domain clear is released one cycle ahead of the divider, while
      // every word clock is still stopped.
      StAlign: begin
        if (!align_timeout_q) begin
          align_timer_d = align_timer_q + 1'b1;
        end
        divider_rst_d = align_timer_d < AlignWidth'(AlignHold + 1);
        word_clear_d  = align_timer_d < AlignWidth'(AlignHold);

        if (align_timeout_q) begin
          // stay
        end else if (alive && align_timer_q > AlignWidth'(AlignHold + 2)) begin
          state_d = StRun;
        end else if (align_timer_q == AlignWidth'(AlignTimeout - 1)) begin
          align_timeout_d = 1'b1;
        end
      end

      StRun: begin
        word_clear_d = 1'b0;
      end

      default: state_d = StBias;
    endcase

    // restart
    if (restart_i) begin
      state_d         = StBias;
      bias_timer_d    = '0;
      cal_timer_d     = '0;
      align_timer_d   = '0;
      ok_count_d      = '0;
      code_d          = CodeMid;
      divider_rst_d   = 1'b0;
      word_clear_d    = 1'b1;
      bias_timeout_d  = 1'b0;
      cal_timeout_d   = 1'b0;
      align_timeout_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StBias;
      bias_timer_q    <= '0;
      cal_timer_q     <= '0;
      align_timer_q   <= '0;
      ok_count_q      <= '0;
      settle_q        <= '0;
      code_q          <= CodeMid;
      first_q         <= 1'b1;
      previous_q      <= 1'b0;
      bias_en_q       <= 1'b0;
      divider_rst_q   <= 1'b0;
      word_clear_q    <= 1'b1;
      bias_timeout_q  <= 1'b0;
      cal_timeout_q   <= 1'b0;
      align_timeout_q <= 1'b0;
    end else begin
      state_q         <= state_d;
      bias_timer_q    <= bias_timer_d;
      cal_timer_q     <= cal_timer_d;
      align_timer_q   <= align_timer_d;
      ok_count_q      <= ok_count_d;
      settle_q        <= settle_d;
      code_q          <= code_d;
      first_q         <= first_d;
      previous_q      <= previous_d;
      bias_en_q       <= bias_en_d;
      divider_rst_q   <= divider_rst_d;
      word_clear_q    <= word_clear_d;
      bias_timeout_q  <= bias_timeout_d;
      cal_timeout_q   <= cal_timeout_d;
      align_timeout_q <= align_timeout_d;
    end
  end

  // outputs
  assign bias_en_o       = bias_en_q;
  assign replica_en_o    = bias_en_q && (state_q == StBias || state_q == StCal);
  assign cal_code_o      = code_q;
  assign divider_rst_o   = divider_rst_q;
  assign word_clear_o    = word_clear_q;
  assign run_o           = state_q == StRun;
  assign state_o         = state_q;
  assign bias_timeout_o  = bias_timeout_q;
  assign cal_timeout_o   = cal_timeout_q;
  assign align_timeout_o = align_timeout_q;

endmodule
