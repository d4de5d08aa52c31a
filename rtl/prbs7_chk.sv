// ---------------------------------------------------------------------------------------------
// prbs7_chk.sv    PRBS7 checker of one sampler's phase
// ---------------------------------------------------------------------------------------------

module prbs7_chk
  import ambl_pkg::*;
(
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic               reseed_i,
  input  logic [PHASE_W-1:0] word_i,
  output logic [PHASE_W-1:0] err_bits_o,
  output logic               locked_o,
  output logic               lost_o
);

  logic [6:0]           hist_q, hist_d;
  logic [5:0]           tail_q;
  logic                 seeded_q, seeded_d;
  logic                 locked_q, locked_d;
  logic [PHASE_W-1:0]   err_bits_q, err_bits_d;
  logic                 lost_q, lost_d;
  logic [PHASE_W-1:0]   predicted;
  logic [PHASE_W-1:0]   diff;
  logic [PHASE_W+5:0]   window;
  logic                 zero_run;
  logic [3:0]           diff_count;

  // ------------------------------------------------------------------------------------------
  // Zero run and prediction
  // ------------------------------------------------------------------------------------------
  // PRBS7 never sends seven zeros in a row: such a run, across the word boundary too, is a dead
  // or stuck-low input, never data.
  assign window = {word_i, tail_q};

  always_comb begin
    zero_run = 1'b0;
    for (int i = 0; i <= PHASE_W - 1; i++) begin
      if (window[i +: 7] == 7'd0) begin
        zero_run = 1'b1;
      end
    end
  end

  assign predicted = prbs7_phase_word(hist_q);
  assign diff      = predicted ^ word_i;

  always_comb begin
    diff_count = '0;
    for (int i = 0; i < PHASE_W; i++) begin
      diff_count = diff_count + 4'(diff[i]);
    end
  end

  // ------------------------------------------------------------------------------------------
  // Seeding, comparison and lock
  // ------------------------------------------------------------------------------------------
  always_comb begin
    hist_d     = hist_q;
    seeded_d   = seeded_q;
    locked_d   = locked_q;
    err_bits_d = '0;
    lost_d     = 1'b0;

    if (reseed_i) begin
      seeded_d = 1'b0;
      locked_d = 1'b0;
    end else if (zero_run) begin
      err_bits_d = '1;
      seeded_d   = 1'b0;
      locked_d   = 1'b0;
      lost_d     = locked_q;
    end else if (!seeded_q) begin
      if (word_i[PHASE_W-1:PHASE_W-7] != 7'd0) begin
        hist_d   = word_i[PHASE_W-1:PHASE_W-7];
        seeded_d = 1'b1;
      end
    end else begin
      err_bits_d = diff;
      hist_d     = predicted[PHASE_W-1:PHASE_W-7];
      if (diff_count > 4'(LOCK_LOSS_BITS)) begin
        seeded_d = 1'b0;
        locked_d = 1'b0;
        lost_d   = locked_q;
      end else if (diff == '0) begin
        locked_d = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q     <= '0;
      tail_q     <= '1;
      seeded_q   <= 1'b0;
      locked_q   <= 1'b0;
      err_bits_q <= '0;
      lost_q     <= 1'b0;
    end else begin
      hist_q     <= hist_d;
      tail_q     <= word_i[PHASE_W-1:PHASE_W-6];
      seeded_q   <= seeded_d;
      locked_q   <= locked_d;
      err_bits_q <= err_bits_d;
      lost_q     <= lost_d;
    end
  end

  assign err_bits_o = err_bits_q;
  assign locked_o   = locked_q;
  assign lost_o     = lost_q;

endmodule
