// ------------------------------------------------------------------
// slice_clocks.sv  5 GHz clock, retimed reset and divider chain
// ------------------------------------------------------------------
`timescale 1ns / 1ps

// The two CML stages toggle on the rising edge of their input, and the CMOS
// stages are a binary counter on the rising edge of the 1.25 GHz clock, so
// clk_word rises where clk_fast falls. The stages start in whatever state
// start() gives them and run freely until divider_rst_i, retimed on the 5 GHz
// clock, clears them. A stuck chain never toggles. The retiming chain sees the
// reset as asserted before held_until, so a bench can move the first word edge
// after a release to any 5 GHz edge.
module slice_clocks (
  input  logic divider_rst_i,
  output logic clk_word_o,
  output logic clk_fast_o
);

  localparam real HalfPeriod = 0.1;

  logic       clk5g = 1'b0;
  logic [2:0] retime;
  logic [4:0] stage;
  logic       stuck;
  realtime    held_until = 0.0;

  initial begin
    retime     = '0;
    stage      = '0;
    stuck      = 1'b0;
    clk_word_o = 1'b0;
    clk_fast_o = 1'b0;
  end

  task automatic start(input int seed, input bit stuck_chain);
    int state;
    state  = seed;
    stage  = 5'($random(state));
    retime = 3'($random(state));
    stuck  = stuck_chain;
    held_until = 0.0;
    clk_fast_o = stage[3];
    clk_word_o = stage[4];
  endtask

  always #(HalfPeriod) clk5g = !clk5g;

  always @(posedge clk5g) begin
    retime = {retime[1:0], divider_rst_i || $realtime < held_until};
    if (retime[2]) begin
      stage = '0;
    end else if (!stuck) begin
      stage[0] = !stage[0];
      if (stage[0]) begin
        stage[1] = !stage[1];
        if (stage[1]) stage[4:2] = stage[4:2] + 3'd1;
      end
    end
    clk_fast_o = stage[3];
    clk_word_o = stage[4];
  end

endmodule
