// ---------------------------------------------------------------------------------------------
// word_align.sv    Sixteen-position bit shifter on rck
// ---------------------------------------------------------------------------------------------

module word_align
  import ambl_pkg::*;
(
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic [WORD_W-1:0]  word_i,
  input  logic [SHIFT_W-1:0] shift_i,
  output logic [WORD_W-1:0]  word_o
);

  logic [WORD_W-1:0]   prev_q;
  logic [WORD_W-1:0]   word_q;
  logic [2*WORD_W-1:0] stream;

  // the previous word is earlier in time, so it takes the low half
  assign stream = {word_i, prev_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prev_q <= '0;
      word_q <= '0;
    end else begin
      prev_q <= word_i;
      word_q <= stream[{1'b0, shift_i} +: WORD_W];
    end
  end

  assign word_o = word_q;

endmodule
