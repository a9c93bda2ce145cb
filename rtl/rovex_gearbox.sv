// ------------------------------------------------------------------
// rovex_gearbox.sv  2:1 gearbox, 64 to 32 bits
// ------------------------------------------------------------------
module rovex_gearbox (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [63:0] frame_i,
  input  logic        phase_i,

  output logic [31:0] word_o
);

  logic [1:0]  phase_q;
  logic [31:0] word_q;
  logic [31:0] upper_q;

  // The word clock rises where clk_i falls. The change of the word phase flop
  // is sampled on the next clk_i edge, and the frame is taken one clk_i cycle
  // later, so frame_i has 1.5 clk_i cycles from its word edge to settle and
  // only the one-bit phase path has half a cycle.
  logic first_half;
  assign first_half = phase_q[0] != phase_q[1];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= '0;
      word_q  <= '0;
      upper_q <= '0;
    end else begin
      phase_q <= {phase_q[0], phase_i};
      if (first_half) begin
        word_q  <= frame_i[31:0];
        upper_q <= frame_i[63:32];
      end else begin
        word_q  <= upper_q;
      end
    end
  end

  assign word_o = word_q;

endmodule
