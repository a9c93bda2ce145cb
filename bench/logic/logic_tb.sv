// ------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of the slice logic
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  // ================================================================
  // settings
  // ================================================================

  localparam real CfgHalfPeriod = 12.5;
  localparam real WordPeriod    = 6.4;
  localparam real UnitInterval  = 0.1;
  localparam real Skew          = 0.3;
  localparam real DividerStart  = 2.8;
  localparam real ReplicaSettle = 162.5;

  localparam int  BiasTimeout   = 4096;
  localparam int  LatencySeeds  = 16;
  localparam int  PhaseSteps    = 32;
  localparam int  ZeroFrames    = 1024;
  localparam int  RunBound      = 24;
  localparam int  ChangeBound   = 32;

  localparam logic [1:0] Framed      = 2'd0;
  localparam logic [1:0] Prbs        = 2'd1;
  localparam logic [1:0] Transparent = 2'd2;

  // Payload bits sent before the first frame after a clear, bit k sent 58 - k
  // bits ahead of the frame, and the PRBS7 register of ones.
  localparam logic [57:0] ScramblerSeed = 58'h2F0_9C3A_5B6E_D147;
  localparam logic [6:0]  PrbsSeed      = 7'h7F;

  // ================================================================
  // clocks, analog stand-ins and the logic
  // ================================================================

  logic        clk_cfg = 1'b0;
  real         cfg_shift = 0.0;
  logic        rst_n = 1'b1;
  logic        clk_word, clk_fast;
  logic [63:0] data = '0;
  logic [31:0] word;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [7:0]  reg_rdata;
  logic        bias_ok = 1'b0;
  logic        bias_broken = 1'b0;
  logic [31:0] decisions = '0;
  logic        bias_en, replica_en, divider_rst, ready, fault;
  logic [4:0]  cal_code;
  logic [3:0]  peaking;

  // clk_cfg, with a phase shift taken once by the next low half
  always begin
    #(CfgHalfPeriod) clk_cfg = 1'b1;
    #(CfgHalfPeriod + cfg_shift) clk_cfg = 1'b0;
    cfg_shift = 0.0;
  end

  slice_clocks u_clocks (
    .divider_rst_i (divider_rst),
    .clk_word_o    (clk_word),
    .clk_fast_o    (clk_fast)
  );

  // bias_ok follows the enable after 0.3 us unless the bias is broken
  real bias_delay = 300.0;
  always @(bias_en or bias_broken) begin
    if (bias_en !== 1'b1 || bias_broken) bias_ok = 1'b0;
    else #(bias_delay) bias_ok = bias_en === 1'b1 && !bias_broken;
  end

  // comparator on the replica table, idle low while the replica is off
  // Until the replica has been on for ReplicaSettle its currents are still
  // rising, and the comparator gives the opposite of the settled decision.
  // ReplicaSettle is the longest settling of the calibration transient over
  // tt, ss, ff and the crossed corners, at ss (tclsh bench/rout.tcl --corner
  // ss, schematic, after the replica's start-up repair).
  logic    replica_settled = 1'b0;
  realtime replica_since = 0;
  always begin
    wait (replica_en === 1'b1);
    replica_since = $realtime;
    fork : settling
      #(ReplicaSettle) replica_settled = 1'b1;
      wait (replica_en !== 1'b1);
    join_any
    disable settling;
    wait (replica_en !== 1'b1);
    replica_settled = 1'b0;
  end

  logic above;
  assign above = replica_en !== 1'b1 ? 1'b0
               : replica_settled ? decisions[cal_code] : !decisions[cal_code];

  // one mode bit of the crossing arrives late
  logic skew_on = 1'b0;
  logic       skewed_bit;
  logic [1:0] skewed_mode;
  assign #(Skew) skewed_bit = dut.u_registers.cross_mode_q[0];
  assign skewed_mode = {dut.u_registers.cross_mode_q[1], skewed_bit};

  always @(skew_on) begin
    if (skew_on) force dut.u_frame.cross_mode_i = skewed_mode;
    else release dut.u_frame.cross_mode_i;
  end

  // or one identification bit
  logic       skew_id_on = 1'b0;
  logic       skewed_id_bit;
  logic [3:0] skewed_id;
  assign #(Skew) skewed_id_bit = dut.u_registers.cross_id_q[0];
  assign skewed_id = {dut.u_registers.cross_id_q[3:1], skewed_id_bit};

  always @(skew_id_on) begin
    if (skew_id_on) force dut.u_frame.cross_id_i = skewed_id;
    else release dut.u_frame.cross_id_i;
  end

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
  // bookkeeping
  // ================================================================

  logic [31:0] phase_bins = '0;
  int    failures = 0;
  int    checks   = 0;
  string current  = "";

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 40) $display("miss %s: %s at %0.3f ns", current, what, $realtime);
    end
  endtask

  // ================================================================
  // unknown outputs
  // ================================================================

  logic [53:0] outputs;
  logic [53:0] unknown_seen = '0;
  logic        watching = 1'b0;

  assign outputs = {word, reg_rdata, bias_en, replica_en, cal_code, peaking, divider_rst, ready, fault};

  always @(outputs or watching) begin
    if (watching) begin
      for (int k = 0; k < 54; k++) begin
        if ($isunknown(outputs[k])) unknown_seen[k] = 1'b1;
      end
    end
  end

  // ================================================================
  // data at the word clock
  // ================================================================

  int data_seed = 7;
  int data_source = 0;

  always @(posedge clk_word) begin
    #1;
    unique case (data_source)
      0: data = '0;
      1: data = {$random(data_seed), $random(data_seed)};
      default: ;
    endcase
  end

  realtime word_edge = 0;
  always @(posedge clk_word) word_edge = $realtime;

  realtime first_edge = 0;
  bit      first_edge_armed = 0;
  always @(posedge clk_word) begin
    if (first_edge_armed) first_edge = $realtime;
    first_edge_armed = 0;
  end

  // ================================================================
  // independent frame reference
  // ================================================================

  // history[0] is the payload bit sent last; the history after the frame is
  // returned above the frame
  function automatic logic [121:0] reference_framed(input logic [47:0] payload,
                                                    input logic [57:0] history,
                                                    input logic [3:0] id);
    logic [63:0] frame;
    logic [55:0] remainder;
    logic        bit_sent;

    for (int n = 0; n < 48; n++) begin
      bit_sent = payload[n] ^ history[38] ^ history[57];
      history  = {history[56:0], bit_sent};
      frame[n] = bit_sent;
    end

    // CRC-8 as the remainder of the payload, first bit highest, times x^8
    remainder = '0;
    for (int n = 0; n < 48; n++) remainder[55 - n] = frame[n];
    for (int degree = 55; degree >= 8; degree--) begin
      if (remainder[degree]) remainder[degree -: 9] = remainder[degree -: 9] ^ 9'h12F;
    end
    for (int j = 0; j < 8; j++) frame[48 + j] = remainder[7 - j];

    frame[56] = 1'b1;
    frame[57] = 1'b0;
    frame[58] = 1'b1;
    frame[59] = 1'b0;
    for (int j = 0; j < 4; j++) frame[60 + j] = id[3 - j];
    return {history, frame};
  endfunction

  // PRBS7 from its recurrence, b(n) = b(n-6) xor b(n-7); last[0] is the last
  // bit sent, and the bits after the frame are returned above it
  function automatic logic [70:0] reference_prbs(input logic [6:0] last);
    logic [63:0] frame;
    for (int n = 0; n < 64; n++) begin
      frame[n] = last[5] ^ last[6];
      last     = {last[5:0], frame[n]};
    end
    return {last, frame};
  endfunction

  function automatic logic [57:0] seed_history();
    logic [57:0] history;
    for (int k = 0; k < 58; k++) history[k] = ScramblerSeed[57 - k];
    return history;
  endfunction

  // ================================================================
  // frame checker on the gearbox output
  // ================================================================

  // A frame's lower half leaves at the second fast edge after the word edge
  // that registered it, and its upper half at the next fast edge, which falls
  // in the following word cycle; its data were captured one word edge before
  // the one that registered it (112 UI, which the latency case checks).
  logic [63:0] captured [0:2];
  logic [31:0] lower;

  bit          checking = 0;
  bit          started;
  int          waiting;
  logic [1:0]  mode_old, mode_new;
  bit          changed;
  int          since_write;
  bit          write_seen;
  logic [57:0] history;
  logic [6:0]  prbs_last;
  logic [3:0]  frame_id;
  logic [3:0]  last_id;
  logic [3:0]  first_id;
  bit          first_id_allowed;
  bit          new_id_seen;
  bit          last_framed;
  bit          reload_allowed;
  int          frames;
  int          longest_run, run_length;
  logic        last_bit;
  int          mode_frames [0:2];

  task automatic checker_start(input logic [1:0] mode, input logic [3:0] id);
    started          = 0;
    waiting          = 0;
    mode_old         = mode;
    mode_new         = mode;
    changed          = 1;
    write_seen       = 0;
    history          = seed_history();
    prbs_last        = PrbsSeed;
    frame_id         = id;
    first_id         = id;
    first_id_allowed = 0;
    new_id_seen      = 0;
    last_framed      = 0;
    reload_allowed   = 0;
    frames           = 0;
    longest_run      = 0;
    run_length       = 0;
    mode_frames      = '{0, 0, 0};
    checking         = 1;
  endtask

  function automatic bit frame_matches(input logic [1:0] mode, input logic [63:0] frame,
                                       input logic [63:0] slot);
    logic [121:0] framed;
    logic [70:0]  prbs;
    logic [3:0]   id;
    unique case (mode)
      Framed: begin
        id = last_framed ? last_id + 1'b1 : frame_id;
        framed = reference_framed(slot[47:0], history, id);
        if (frame === framed[63:0]) return 1;
        framed = reference_framed(slot[47:0], history, first_id);
        if (!last_framed && first_id_allowed && frame === framed[63:0]) return 1;
        framed = reference_framed(slot[47:0], history, frame_id);
        return reload_allowed && frame === framed[63:0];
      end
      Prbs: begin
        prbs = reference_prbs(prbs_last);
        return frame === prbs[63:0];
      end
      Transparent: return frame === slot;
      default:     return 0;
    endcase
  endfunction

  task automatic frame_accept(input logic [1:0] mode, input logic [63:0] frame,
                              input logic [63:0] slot);
    logic [121:0] framed;
    logic [70:0]  prbs;
    logic [3:0]   id;
    mode_frames[mode]++;
    if (mode == Framed) begin
      framed  = reference_framed(slot[47:0], history, 4'd0);
      history = framed[121:64];
      id      = {frame[60], frame[61], frame[62], frame[63]};
      if (id == frame_id && !(last_framed && last_id + 1'b1 == id)) new_id_seen = 1;
      last_id = id;
      first_id_allowed = 0;
      if (last_id == frame_id) reload_allowed = 0;
    end else if (mode == Prbs) begin
      prbs      = reference_prbs(prbs_last);
      prbs_last = prbs[70:64];
    end
    last_framed = mode == Framed;
  endtask

  task automatic frame_check(input logic [63:0] frame, input logic [63:0] slot);
    bit old_match, new_match;

    if (!started) begin
      if (frame === '0 && ready !== 1'b1) return;
      if (frame === '0) begin
        waiting++;
        check(waiting <= 16, "no frame within 16 words of ready");
        return;
      end
      started = 1;
      check(ready === 1'b1, "frame sent before ready");
    end

    frames++;
    for (int n = 0; n < 64; n++) begin
      if (frame[n] === last_bit) run_length++;
      else run_length = 1;
      last_bit = frame[n];
      if (run_length > longest_run) longest_run = run_length;
    end

    if (write_seen) since_write++;
    new_match = frame_matches(mode_new, frame, slot);
    old_match = !changed && frame_matches(mode_old, frame, slot);

    if (new_match) begin
      if (!changed) check(since_write <= ChangeBound, "mode change later than the bound");
      changed    = 1;
      write_seen = 0;
      frame_accept(mode_new, frame, slot);
      checks++;
    end else if (old_match) begin
      check(since_write <= ChangeBound, "mode change later than the bound");
      frame_accept(mode_old, frame, slot);
    end else begin
      check(0, $sformatf("frame %h in no selected mode (%0d then %0d)", frame, mode_old, mode_new));
      last_framed = 0;
    end
  endtask

  always @(posedge clk_word) begin
    captured[2] = captured[1];
    captured[1] = captured[0];
    captured[0] = data;
  end

  always @(posedge clk_fast) begin
    bit second;
    second = $realtime - word_edge >= WordPeriod / 2;
    #0.01;
    if (second) lower = word;
    else if (checking) frame_check({word, lower}, captured[2]);
  end

  // ================================================================
  // register bus
  // ================================================================

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(posedge clk_cfg);
    #1 reg_addr = address; reg_wdata = value; reg_write = 1'b1;
    @(posedge clk_cfg);
    #1 reg_write = 1'b0; reg_addr = 4'd0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(posedge clk_cfg);
    #1 reg_addr = address;
    #1 value = reg_rdata;
    reg_addr = 4'd0;
  endtask

  // the clk_cfg edge before the one that samples in phase step bin after a word edge
  task automatic wait_phase(input int bin, output bit found);
    real phase;
    int  step;
    for (int tries = 0; tries < 4 * PhaseSteps; tries++) begin
      @(posedge clk_cfg);
      phase = $realtime + 2 * CfgHalfPeriod - word_edge;
      while (phase >= WordPeriod) phase -= WordPeriod;
      step = $rtoi(phase / (WordPeriod / PhaseSteps) + 0.5) % PhaseSteps;
      if (step == bin) break;
    end
    found = step == bin;
  endtask

  // a CONTROL write whose sampling clk_cfg edge lies in phase step bin after a word edge
  task automatic write_control_at(input logic [1:0] mode, input int bin);
    bit found;
    wait_phase(bin, found);
    phase_bins[bin] = found;
    #1 reg_addr = 4'd0; reg_wdata = {6'd0, mode}; reg_write = 1'b1;
    @(posedge clk_cfg);
    since_write = 0;
    write_seen  = 1;
    #1 reg_write = 1'b0;
  endtask

  // ================================================================
  // power-up, reset and bring-up
  // ================================================================

  logic [127:0] noise;
  int           seed;
  bit           unknown;

  function automatic logic [127:0] next_noise(input bit make_unknown);
    if (make_unknown) return 'x;
    return {$random(seed), $random(seed), $random(seed), $random(seed)};
  endfunction

  // Every flop of the logic is set to X, or to a random state, before reset.
  task automatic power_up(input int power_seed, input bit random_state,
                          input bit stuck_divider, input bit broken_bias,
                          input logic [31:0] table_bits);
    checking    = 0;
    watching    = 1'b0;
    skew_on     = 1'b0;
    data_source = 0;
    reg_write   = 1'b0;
    reg_addr    = 4'd0;
    bias_broken = broken_bias;
    bias_delay  = 300.0;
    decisions   = table_bits;
    rst_n       = 1'b1;
    skew_id_on  = 1'b0;

    seed    = power_seed;
    unknown = !random_state;
    if (random_state) u_clocks.start(power_seed, stuck_divider);
    else begin
      u_clocks.start(power_seed, stuck_divider);
      u_clocks.stage = 'x;
    end
    `include "flops.svh"
    cfg_shift = (power_seed % 250) * 0.1;

    // A clear that is already asserted gives the word domain no reset edge,
    // and with its clocks stopped it would keep its power-up state, which a
    // cleared flop never holds. The clear is dropped for zero time to give
    // that edge.
    #40 force dut.u_sequencer.word_clear_q = 1'b0;
    #0 release dut.u_sequencer.word_clear_q;
    rst_n = 1'b0;
    #1 watching = 1'b1;
    repeat (4) @(posedge clk_cfg);
    #1 rst_n = 1'b1;
  endtask

  int cal_cycles = 0;
  always @(posedge clk_cfg) begin
    if (rst_n === 1'b0) cal_cycles = 0;
    else if (replica_en === 1'b1) cal_cycles++;
  end

  task automatic wait_state(input logic [1:0] state, input int limit, output bit reached);
    reached = 0;
    for (int cycles = 0; cycles < limit; cycles++) begin
      @(posedge clk_cfg);
      if (dut.u_registers.state_i === state) begin
        reached = 1;
        break;
      end
    end
  endtask

  task automatic read_status(output logic [7:0] status);
    read_register(4'd3, status);
  endtask

  // ================================================================
  // calibration tables
  // ================================================================

  logic [31:0] table_50, table_25, table_100;
  real         leg [0:31];

  `include "replica_table.svh"

  task automatic load_leg(input string option);
    string path;
    int    file, code, count;
    real   ohm;
    if (!$value$plusargs({option, "=%s"}, path)) $fatal(1, "no +%s", option);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    count = 0;
    while ($fscanf(file, "%d %f\n", code, ohm) == 2) begin
      if (code < 0 || code > 31) $fatal(1, "%s: bad line", path);
      leg[code] = ohm;
      count++;
    end
    $fclose(file);
    if (count != 32) $fatal(1, "%s: %0d lines, 32 expected", path, count);
  endtask

  // ================================================================
  // cases
  // ================================================================

  int  latency_ui [0:LatencySeeds-1];
  int  cal_code_50, cal_cycles_50;
  int  zero_run;

  // bring-up on the 50 ohm table, zero payloads, framed from reset
  task automatic case_reset_framed();
    logic [7:0] status, code;
    bit         reached;

    current = "reset_framed";
    power_up(0, 0, 0, 0, table_50);
    checker_start(Framed, 4'd0);

    wait_state(2'd1, 400, reached);
    check(reached, "CAL not reached");
    wait_state(2'd2, 1200, reached);
    cal_cycles_50 = cal_cycles;
    wait_state(2'd3, 400, reached);
    check(reached, "RUN not reached");

    read_status(status);
    read_register(4'd2, code);
    cal_code_50 = code;
    check(status[5:3] == 3'b000 && fault === 1'b0, "time-out flag on the 50 ohm table");
    check(status[2] && ready === 1'b1, "not ready in RUN");
    check(code > 0 && code < 31 && 2 * (leg[code] - 50.0) <= leg[code] - leg[code + 1]
          && 2 * (50.0 - leg[code]) <= leg[code - 1] - leg[code],
          $sformatf("code %0d, %.3f ohm, not within half a code of 50 ohm", code, leg[code]));

    wait (frames >= ZeroFrames);
    zero_run = longest_run;
    check(longest_run <= RunBound, $sformatf("longest run %0d bits with zero payloads", longest_run));
    check(mode_frames[Framed] == frames, "a zero-payload frame not framed");

    // random payloads
    current = "framed_random";
    data_source = 1;
    repeat (256) @(posedge clk_word);
  endtask

  // every ordered pair of modes during RUN, clk_cfg phase swept, one bit skewed
  task automatic case_mode_pairs();
    logic [1:0] order [0:6];
    logic [3:0] next_id;
    int         start_frames;

    current = "mode_pairs";
    order = '{Framed, Prbs, Transparent, Framed, Transparent, Prbs, Framed};
    skew_on = 1'b1;
    next_id = 4'd5;

    for (int bin = 0; bin < PhaseSteps; bin++) begin
      for (int step = 0; step < 6; step++) begin
        if (order[step + 1] == Framed) begin
          next_id = next_id + 4'd3;
          write_register(4'd4, {4'd0, next_id});
          frame_id = next_id;
          reload_allowed = 1;
          repeat (6) @(posedge clk_cfg);
        end
        mode_old = order[step];
        mode_new = order[step + 1];
        changed  = 0;
        write_control_at(order[step + 1], (bin + 11 * step) % PhaseSteps);
        start_frames = frames;
        repeat (10) @(posedge clk_cfg);
        check(changed, $sformatf("no change from mode %0d to %0d", order[step], order[step + 1]));
        changed = 1;
        mode_old = mode_new;
      end
    end
    check(&phase_bins, "clk_cfg phase not swept over every step of a word");
    skew_on = 1'b0;
  endtask

  // writes before ALIGN, one and two of each
  task automatic case_writes(input string name, input logic [1:0] mode_first,
                             input logic [1:0] mode_last, input int control_writes,
                             input logic [3:0] id_first, input logic [3:0] id_last,
                             input int id_writes);
    logic [7:0] status;
    bit         reached;

    current = name;
    power_up(101 + control_writes + 2 * id_writes, 1, 0, 0, table_50);
    data_source = 1;
    checker_start(mode_last, id_writes == 0 ? 4'd0 : id_last);

    repeat (3) @(posedge clk_cfg);
    read_status(status);
    check(status[1:0] == 2'd0, "writes not made in BIAS");
    if (control_writes > 0) write_register(4'd0, {6'd0, control_writes > 1 ? mode_first : mode_last});
    if (id_writes > 0)      write_register(4'd4, {4'd0, id_writes > 1 ? id_first : id_last});
    if (control_writes > 1) write_register(4'd0, {6'd0, mode_last});
    if (id_writes > 1)      write_register(4'd4, {4'd0, id_last});
    read_status(status);
    check(status[1:0] == 2'd0, "writes not finished in BIAS");

    wait_state(2'd3, 2000, reached);
    check(reached, "RUN not reached");
    repeat (64) @(posedge clk_word);
    check(started && mode_frames[mode_last] == frames && frames > 32,
          $sformatf("%0d of %0d frames in mode %0d", mode_frames[mode_last], frames, mode_last));
  endtask

  // A write whose clk_cfg cycle holds the first word edge after the clear, that
  // edge swept over a word after the write's clk_cfg edge, one crossing bit
  // late. The divider stand-in is held in reset for about one clk_cfg cycle
  // past its release, so the first word edge falls where the sweep puts it,
  // DividerStart after the first 5 GHz edge that sees the release.
  logic [31:0] first_bins = '0;

  task automatic case_first_boundary(input string name, input bit id_write);
    // Old and new differ in the late bit and in another, so a mixed value is
    // neither. The count from the old value reaches the new one only after 13
    // frames, well after the toggle has arrived.
    localparam logic [3:0] IdOld = 4'd7;
    localparam logic [3:0] IdNew = 4'd4;

    bit      reached;
    realtime clear_edge, write_edge, phase;
    longint  edge_ps, release_ps;
    int      step;

    current    = name;
    first_bins = '0;

    for (int bin = 0; bin < PhaseSteps; bin++) begin
      power_up(500 + 37 * bin + id_write, 1, 0, 0, table_50);
      data_source = 1;
      skew_on     = !id_write;
      skew_id_on  = id_write;

      if (id_write) begin
        checker_start(Framed, IdNew);
        first_id         = IdOld;
        first_id_allowed = 1;
        reload_allowed   = 1;
      end else begin
        checker_start(Prbs, 4'd0);
        mode_new = Transparent;
        changed  = 0;
      end

      // old value in BIAS
      repeat (3) @(posedge clk_cfg);
      if (id_write) write_register(4'd4, {4'd0, IdOld});
      else write_register(4'd0, {6'd0, Prbs});

      // release of the word-domain clear
      wait_state(2'd2, 2000, reached);
      check(reached, "ALIGN not reached");
      for (int cycles = 0; cycles < 64; cycles++) begin
        @(posedge clk_cfg);
        #0.01;
        if (dut.word_clear === 1'b0) break;
      end
      check(dut.word_clear === 1'b0, "word-domain clear not released");
      clear_edge       = $realtime - 0.01;
      first_edge_armed = 1;

      // first word edge bin steps after the second clk_cfg edge from the release
      edge_ps    = longint'((clear_edge + 4 * CfgHalfPeriod) * 1000.0 + 0.5);
      release_ps = 100 + 200 * ((edge_ps - longint'(DividerStart * 1000.0) - 100 + 200) / 200 + bin);
      u_clocks.held_until = (release_ps - 50) / 1000.0;

      // the write, sampled on that edge
      @(posedge clk_cfg);
      #1 reg_addr = id_write ? 4'd4 : 4'd0;
      reg_wdata = id_write ? {4'd0, IdNew} : {6'd0, Transparent};
      reg_write = 1'b1;
      @(posedge clk_cfg);
      write_edge  = $realtime;
      since_write = 0;
      write_seen  = 1;
      #1 reg_write = 1'b0;
      reg_addr = 4'd0;

      for (int cycles = 0; cycles < 4 && first_edge_armed; cycles++) @(posedge clk_cfg);
      check(!first_edge_armed, "no word edge after the divider release");
      phase = first_edge_armed ? 0.0 : first_edge - write_edge;
      step  = $rtoi((phase - 0.001) / (WordPeriod / PhaseSteps));
      first_bins[bin] = phase > 0 && step == bin;

      wait_state(2'd3, 400, reached);
      check(reached, "RUN not reached");
      repeat (64) @(posedge clk_word);
      if (id_write) begin
        check(started && frames > 32 && mode_frames[Framed] == frames,
              $sformatf("%0d of %0d frames framed", mode_frames[Framed], frames));
        check(new_id_seen, $sformatf("identification %0d never loaded", IdNew));
      end else begin
        check(started && frames > 32 && changed,
              $sformatf("no change from mode %0d to %0d", Prbs, Transparent));
      end
    end

    check(&first_bins, "first word edge not swept over every step of a word");
    skew_on    = 1'b0;
    skew_id_on = 1'b0;
  endtask

  // calibration against an out-of-range reference
  task automatic case_cal_timeout(input string name, input logic [31:0] table_bits);
    logic [7:0] status, code;
    bit         reached;

    current = name;
    power_up(200 + table_bits[0], 1, 0, 0, table_bits);
    wait_state(2'd3, 3000, reached);
    check(reached, "RUN not reached after the calibration time-out");
    read_status(status);
    read_register(4'd2, code);
    check(status[4] == 1'b1 && fault === 1'b1, "no cal_timeout or no fault");
    check(status[3] == 1'b0 && status[5] == 1'b0, "other time-out flags set");
    check(code == 8'd16, $sformatf("code %0d after the time-out, 16 expected", code));
  endtask

  // A bias_ok one cycle after the enable, a restart or a reset in CAL must
  // not bring the first comparator sample, two cycles ahead of the first
  // code step, closer to the start of CAL or to the replica's enable than
  // the replica's settling.
  task automatic case_cal_interrupted(input string name, input int interruption);
    logic [7:0] status, code;
    bit         reached;
    realtime    cal_start, sample;

    current = name;
    power_up(600 + interruption, 1, 0, 0, table_50);
    bias_delay = 25.0;
    wait_state(2'd1, 400, reached);
    check(reached, "CAL not reached");
    if (interruption == 1) begin
      repeat (30) @(posedge clk_cfg);
      write_register(4'd0, {5'd0, 1'b1, Framed});
    end else if (interruption == 2) begin
      repeat (30) @(posedge clk_cfg);
      #1 rst_n = 1'b0;
      repeat (2) @(posedge clk_cfg);
      #1 rst_n = 1'b1;
    end
    if (interruption != 0) begin
      wait_state(2'd0, 400, reached);
      check(reached, "BIAS not entered again");
      wait_state(2'd1, 400, reached);
      check(reached, "CAL not reached again");
    end
    // wait_state sees CAL one edge after the state changed
    cal_start = $realtime - 2 * CfgHalfPeriod;
    @(cal_code);
    sample = $realtime - 4 * CfgHalfPeriod;
    check(sample - cal_start >= ReplicaSettle,
          $sformatf("first sample %.1f ns into CAL", sample - cal_start));
    check(sample - replica_since >= ReplicaSettle,
          $sformatf("first sample %.1f ns after the replica's enable", sample - replica_since));

    wait_state(2'd3, 2000, reached);
    check(reached, "RUN not reached");
    read_status(status);
    read_register(4'd2, code);
    check(status[5:3] == 3'b000 && fault === 1'b0, "time-out flag");
    check(code == cal_code_50, $sformatf("code %0d, %0d expected", code, cal_code_50));
  endtask

  task automatic case_bias_never();
    logic [7:0] status;
    bit         reached;

    current = "bias_never";
    power_up(300, 1, 0, 1, table_50);
    repeat (BiasTimeout + 100) @(posedge clk_cfg);
    read_status(status);
    check(status[3] == 1'b1 && fault === 1'b1, "no bias_timeout or no fault");
    check(status[1:0] == 2'd0 && ready === 1'b0, "left BIAS after the time-out");
    repeat (200) @(posedge clk_cfg);
    read_status(status);
    check(status[1:0] == 2'd0 && status[3], "did not stay in BIAS");
  endtask

  task automatic case_divider_stuck();
    logic [7:0] status;
    bit         reached;

    current = "divider_stuck";
    power_up(400, 1, 1, 0, table_50);
    wait_state(2'd2, 2000, reached);
    check(reached, "ALIGN not reached");
    repeat (400) @(posedge clk_cfg);
    read_status(status);
    check(status[5] == 1'b1 && fault === 1'b1, "no align_timeout or no fault");
    check(status[1:0] == 2'd2 && ready === 1'b0, "did not stay in ALIGN");
  endtask

  // latency from the capturing edge to the launch of d[0], random power-up states
  localparam logic [63:0] Marker = 64'hC3A5_96F0_0F69_5A3C;

  task automatic case_latency(input int index);
    bit      reached;
    realtime capture, launch;

    current = $sformatf("latency_%0d", index);
    power_up(1000 + 17 * index, 1, 0, 0, table_50);
    repeat (3) @(posedge clk_cfg);
    write_register(4'd0, {6'd0, Transparent});
    wait_state(2'd3, 2000, reached);
    check(reached, "RUN not reached");

    data_source = 2;
    repeat (16) @(posedge clk_word);
    #1 data = Marker;
    @(posedge clk_word);
    capture = $realtime;
    #1 data = '0;

    launch = 0;
    for (int edges = 0; edges < 64; edges++) begin
      @(posedge clk_fast);
      #0.01;
      if (word === Marker[31:0]) begin
        launch = $realtime - 0.01;
        break;
      end
    end
    check(launch > 0, "marker never left the gearbox");
    @(posedge clk_fast);
    #0.01;
    check(word === Marker[63:32], "upper half not next");
    latency_ui[index] = launch > 0 ? $rtoi((launch - capture) / UnitInterval + 0.5) : -1;
  endtask

  // ================================================================
  // identification count
  // ================================================================

  // Each frame's identification field is taken from the frame builder's
  // output, with the mode the frame was built in. A toggle of the crossing
  // passes the two synchroniser flops on the first two word edges after it and
  // is loaded on the third, so a reload must show in the frame registered on
  // the fourth. On a word edge that coincides with the toggle, the
  // synchroniser's own first flop tells whether that edge took it, because the
  // order of two events in one time step is the simulator's choice. The frame
  // checker's reload allowance is renewed from a FRAME_ID write until a few
  // frames after the reload, since the running count may pass the new value
  // first and close it.
  localparam int ReloadEdge = 4;
  localparam int ReloadKept = 4;

  bit          count_watching = 0;
  bit          count_known;
  logic [3:0]  count_next;
  int          count_frames;
  bit          reload_wanted;
  logic [3:0]  reload_value;
  realtime     toggle_time;
  int          toggle_edges = -1;
  bit          toggle_direction;
  bit          toggle_reload;
  logic [3:0]  toggle_value;
  int          reload_kept;
  logic [7:0]  load_bins;
  logic [1:0]  return_bins;

  task automatic count_start();
    count_known    = 0;
    count_frames   = 0;
    reload_wanted  = 0;
    toggle_edges   = -1;
    reload_kept    = 0;
    load_bins      = '0;
    return_bins    = '0;
    count_watching = 1;
  endtask

  always @(dut.u_registers.cross_req_q) begin
    if (count_watching) begin
      check(toggle_edges < 0, "crossing toggled before the previous load");
      toggle_time      = $realtime;
      toggle_edges     = 0;
      toggle_direction = dut.u_registers.cross_req_q;
      toggle_reload    = reload_wanted;
      toggle_value     = reload_value;
      reload_wanted    = 0;
    end
  end

  always @(posedge clk_word) begin
    realtime    edge_time;
    bit         framed_now;
    logic [3:0] id;

    edge_time  = $realtime;
    framed_now = dut.u_frame.sending === 1'b1 && dut.u_frame.mode_q !== Prbs
                 && dut.u_frame.mode_q !== Transparent;
    #0.01;

    if (count_watching && toggle_edges >= 0) begin
      if (edge_time > toggle_time + 0.001) toggle_edges++;
      else if (edge_time > toggle_time - 0.001
               && dut.u_frame.req_sync_q[0] === toggle_direction) toggle_edges++;

      if (toggle_edges == ReloadEdge - 1) begin
        load_bins[{toggle_reload, toggle_direction, dut.u_frame.phase_o}] = 1'b1;
      end
      if (toggle_edges == ReloadEdge) begin
        if (toggle_reload) begin
          count_next  = toggle_value;
          count_known = 1;
          reload_kept = ReloadKept;
        end
        toggle_edges = -1;
      end
    end

    if (count_watching) begin
      if (reload_wanted || (toggle_edges >= 0 && toggle_reload) || reload_kept > 0) begin
        reload_allowed = 1;
      end
      if (reload_kept > 0) reload_kept--;
    end

    if (count_watching && framed_now) begin
      id = {dut.u_frame.frame_o[60], dut.u_frame.frame_o[61],
            dut.u_frame.frame_o[62], dut.u_frame.frame_o[63]};
      check(!count_known || id === count_next,
            $sformatf("identification %0d, %0d expected", id, count_next));
      count_frames++;
      count_next  = id + 1'b1;
      count_known = 1;
    end
  end

  // a register write whose sampling clk_cfg edge lies in phase step bin after a word edge
  task automatic write_at(input logic [3:0] address, input logic [7:0] value, input int bin);
    bit found;
    wait_phase(bin, found);
    check(found, $sformatf("no clk_cfg edge in phase step %0d", bin));
    #1 reg_addr = address; reg_wdata = value; reg_write = 1'b1;
    @(posedge clk_cfg);
    since_write = 0;
    write_seen  = 1;
    #1 reg_write = 1'b0; reg_addr = 4'd0;
    if (address == 4'd4) begin
      reload_wanted = 1;
      reload_value  = value[3:0];
    end
  endtask

  // a write is loaded and acknowledged well within 12 clk_cfg cycles
  task automatic settle();
    repeat (12) @(posedge clk_cfg);
    check(toggle_edges < 0, "crossing not loaded within 12 clk_cfg cycles");
  endtask

  task automatic wait_change(input logic [1:0] mode_from, input logic [1:0] mode_to);
    for (int cycles = 0; cycles < 12 && !changed; cycles++) @(posedge clk_cfg);
    check(changed, $sformatf("no change from mode %0d to %0d", mode_from, mode_to));
    changed  = 1;
    mode_old = mode_to;
  endtask

  // CONTROL written in framed mode, cal_override alone changing
  task automatic count_control_writes();
    current = "count_control";
    for (int write = 0; write < 4 * PhaseSteps; write++) begin
      write_at(4'd0, {4'd0, write[0], 1'b0, Framed}, (7 * write) % PhaseSteps);
      settle();
      if (write >= PhaseSteps && &load_bins[3:0]) break;
    end
    check(&load_bins[3:0], $sformatf("CONTROL loads cover toggle and parity bins %b of 1111",
                                     load_bins[3:0]));
    write_register(4'd0, {6'd0, Framed});
    settle();
  endtask

  // framed, a test mode, framed again, no FRAME_ID write
  task automatic count_mode_returns();
    logic [1:0] test_mode;

    current = "count_mode_return";
    for (int round = 0; round < 16; round++) begin
      test_mode = round[0] ? Transparent : Prbs;

      // an odd write on every other pair of rounds turns the toggle round
      if (round[1]) begin
        write_at(4'd0, {4'd0, 1'b1, 1'b0, Framed}, (5 * round + 3) % PhaseSteps);
        settle();
      end

      mode_old = Framed;
      mode_new = test_mode;
      changed  = 0;
      write_at(4'd0, {6'd0, test_mode}, (5 * round) % PhaseSteps);
      wait_change(Framed, test_mode);
      frame_id = last_id + 1'b1;
      settle();

      mode_new = Framed;
      changed  = 0;
      write_at(4'd0, {6'd0, Framed}, (5 * round + 17) % PhaseSteps);
      wait_change(test_mode, Framed);
      return_bins[toggle_direction] = 1'b1;
      settle();
    end
    check(&return_bins, "return to framed not loaded with both toggle directions");
  endtask

  // FRAME_ID written in framed mode, in a test mode, and next to a CONTROL write
  task automatic count_frame_id_writes();
    logic [3:0] value;

    current = "count_frame_id";
    for (int write = 0; write < 4 * PhaseSteps; write++) begin
      value    = count_next + 4'd3 + 4'(write % 5);
      frame_id = value;
      write_at(4'd4, {4'd0, value}, (7 * write + 2) % PhaseSteps);
      settle();
      if (write >= PhaseSteps && &load_bins[7:4]) break;
    end
    check(&load_bins[7:4], $sformatf("FRAME_ID loads cover toggle and parity bins %b of 1111",
                                     load_bins[7:4]));

    current = "count_frame_id_prbs";
    for (int round = 0; round < 4; round++) begin
      mode_old = Framed;
      mode_new = Prbs;
      changed  = 0;
      write_at(4'd0, {6'd0, Prbs}, (9 * round) % PhaseSteps);
      wait_change(Framed, Prbs);
      settle();

      value    = count_next + 4'd5 + 4'(round);
      frame_id = value;
      write_at(4'd4, {4'd0, value}, (9 * round + 4) % PhaseSteps);
      settle();

      mode_new = Framed;
      changed  = 0;
      write_at(4'd0, {6'd0, Framed}, (9 * round + 20) % PhaseSteps);
      wait_change(Prbs, Framed);
      settle();
    end

    current = "count_frame_id_pairs";
    for (int round = 0; round < 4; round++) begin
      value    = count_next + 4'd6 + 4'(round);
      frame_id = value;
      if (round[0]) begin
        write_register(4'd0, {4'd0, 1'b1, 1'b0, Framed});
        write_register(4'd4, {4'd0, value});
        reload_wanted = 1;
        reload_value  = value;
      end else begin
        write_register(4'd4, {4'd0, value});
        reload_wanted = 1;
        reload_value  = value;
        write_register(4'd0, {4'd0, 1'b1, 1'b0, Framed});
      end
      settle();
      settle();
    end
    write_register(4'd0, {6'd0, Framed});
    settle();
  endtask

  // CONTROL writes in RUN leave the count running, FRAME_ID writes reload it
  task automatic case_frame_count();
    bit reached;

    current = "count_start";
    power_up(700, 1, 0, 0, table_50);
    data_source = 1;
    checker_start(Framed, 4'd0);
    wait_state(2'd3, 2000, reached);
    check(reached, "RUN not reached");
    repeat (32) @(posedge clk_word);
    count_start();

    count_control_writes();
    count_mode_returns();
    count_frame_id_writes();
    check(count_frames > 2000, $sformatf("only %0d framed frames followed", count_frames));
    count_watching = 0;
  endtask

  // ================================================================
  // run
  // ================================================================

  initial begin
    int lowest, highest, measured, unknown_count;

    load_table("table50", table_50);
    load_table("table25", table_25);
    load_table("table100", table_100);
    load_leg("leg50");

    case_reset_framed();
    case_mode_pairs();
    case_writes("prbs_one_write", Prbs, Prbs, 1, 0, 0, 0);
    case_writes("transparent_two_writes", Prbs, Transparent, 2, 0, 0, 0);
    case_writes("frame_id_one_write", Framed, Framed, 0, 0, 4'd7, 1);
    case_writes("frame_id_two_writes", Prbs, Framed, 2, 4'd3, 4'd12, 2);
    case_first_boundary("first_boundary_control", 0);
    case_first_boundary("first_boundary_frame_id", 1);
    case_frame_count();
    case_cal_timeout("cal_25_ohm", table_25);
    case_cal_timeout("cal_100_ohm", table_100);
    case_cal_interrupted("cal_quick_bias_ok", 0);
    case_cal_interrupted("cal_restart", 1);
    case_cal_interrupted("cal_reset", 2);
    case_bias_never();
    case_divider_stuck();
    for (int index = 0; index < LatencySeeds; index++) case_latency(index);
    watching = 1'b0;

    lowest  = latency_ui[0];
    highest = latency_ui[0];
    measured = 0;
    for (int index = 0; index < LatencySeeds; index++) begin
      if (latency_ui[index] < 0) continue;
      if (measured == 0 || latency_ui[index] < lowest)  lowest  = latency_ui[index];
      if (measured == 0 || latency_ui[index] > highest) highest = latency_ui[index];
      measured++;
    end
    unknown_count = 0;
    for (int k = 0; k < 54; k++) unknown_count += unknown_seen[k];

    $display("result failures %0d", failures);
    $display("result checks %0d", checks);
    $display("result unknown_outputs %0d", unknown_count);
    $display("result latency_seeds %0d", measured);
    $display("result latency_spread_ui %0d", highest - lowest);
    $display("result latency_ui %0d", lowest);
    $display("result cal_code_50 %0d", cal_code_50);
    $display("result cal_cycles_50 %0d", cal_cycles_50);
    $display("result zero_payload_longest_run %0d", zero_run);
    $finish;
  end

endmodule
