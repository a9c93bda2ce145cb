// ------------------------------------------------------------------
// lane_launch.v  launch flip-flops of the lane testbench
// ------------------------------------------------------------------
`timescale 1ps / 1ps

module lane_launch #(
  parameter integer Delay = 500,
  parameter integer Words = 8
) (
  input  wire        clk_i,
  output reg  [31:0] d_o
);

  reg [31:0] words_q [0:Words-1];
  integer    index_q;

  // words file, one line a word, leftmost character d[31]
  initial begin
    d_o     = 32'b0;
    index_q = 0;
    $readmemb("launch_words.txt", words_q);
  end

  // the kit flip-flop's clock to output delay at the corner
  always @(posedge clk_i) begin
    if (index_q < Words) d_o <= #Delay words_q[index_q];
    index_q = index_q + 1;
  end

endmodule
