// ser2: 16:8 transmit serializer stage, 800 MHz words to 8 lanes at 1.6 GHz.
//
// A 16-bit word is captured on the rising edge of clk800. Output q[k] then gives word bit k
// for one clk1600 period and word bit k+8 for the next, so that ser8 (an 8:1 tree that sends
// q[0], q[1], ..., q[7] in each 625 ps) puts word bit 0 first on the line.
//
// Clock phases (t = 0 at a rising edge of clk800, period 1250 ps; clk1600 period 625 ps):
//   clk1600 rises at t = 312.5 ps and t = 937.5 ps, i.e. a quarter of the clk800 period after
//   each clk800 edge (clk1600 lags clk800 by 90 degrees of clk800). The edge at 312.5 ps,
//   inside the high phase of clk800, loads q <= word[7:0]; the edge at 937.5 ps, inside the
//   low phase, loads q <= word[15:8]. q holds each half for the clk1600 period that follows.
//   The level of clk800 is the half select: each clk1600 edge sits 312.5 ps away from every
//   clk800 edge, which is the timing margin for the select (clock used as data, on purpose).
//   The word register changes 312.5 ps after the last clk1600 edge that reads its upper half
//   and 312.5 ps before the next that reads its lower half.
//
// No reset: every state is a copy of the inputs and is overwritten within one clk800 period.
module ser2 (
  input  logic [15:0] d16,
  input  logic        clk800,
  input  logic        clk1600,
  output logic [7:0]  q
);

  logic [15:0] word_q;
  logic [7:0]  q_d;

  // Word register: the 16-bit word of the current clk800 period.
  always_ff @(posedge clk800) begin
    word_q <= d16;
  end

  // Half select by the level of clk800: high selects bits 7:0, low selects bits 15:8.
  always_comb begin
    q_d = clk800 ? word_q[7:0] : word_q[15:8];
  end

  // Output register: one half a clk1600 period.
  always_ff @(posedge clk1600) begin
    q <= q_d;
  end

endmodule
