// ---------------------------------------------------------------------------------------------
// prbs7_gen.sv    PRBS7 word generator with marker mode
// ---------------------------------------------------------------------------------------------

module prbs7_gen
  import ambl_pkg::*;
(
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              marker_i,
  output logic [WORD_W-1:0] word_o
);

  logic [6:0]        hist_q;
  logic [WORD_W-1:0] word_q;
  logic [WORD_W-1:0] next_word;

  assign next_word = prbs7_word(hist_q);

  // The register holds its state while the marker is sent, so the stream resumes where it left.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q <= PRBS_SEED;
      word_q <= '0;
    end else if (marker_i) begin
      word_q <= MARKER;
    end else begin
      hist_q <= next_word[WORD_W-1:WORD_W-7];
      word_q <= next_word;
    end
  end

  assign word_o = word_q;

endmodule
