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

  logic        phase_q;
  logic [31:0] word_q;
  logic [31:0] upper_q;

  // The word clock's phase flop changes on every word edge, so the first fast
  // edge that sees it changed is the middle of the word cycle, where frame_i
  // has settled for half a word.
  logic first_half;
  assign first_half = phase_i != phase_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= 1'b0;
      word_q  <= '0;
      upper_q <= '0;
    end else begin
      phase_q <= phase_i;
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
