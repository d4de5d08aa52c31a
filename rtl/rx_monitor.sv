// ---------------------------------------------------------------------------------------------
// rx_monitor.sv    Received word alignment, check and counts on rck
// ---------------------------------------------------------------------------------------------

module rx_monitor
  import ambl_pkg::*;
(
  input  logic                    rck_i,
  input  logic                    rst_ni,
  input  logic [WORD_W-1:0]       word_i,
  input  logic [SHIFT_W-1:0]      shift_i,
  input  logic                    req_i,
  input  logic                    keep_i,
  output logic                    ack_o,
  output logic                    alive_o,
  output logic [MEAS_WORDS_W-1:0] err_words_o,
  output logic [WORD_W-1:0]       err_bits_o,
  output logic [1:0]              locked_o,
  output logic [MEAS_WORDS_W-1:0] marker_words_o
);

  logic                    rst_n;
  logic                    req_sync;
  logic                    req_seen_q;
  logic                    active_q;
  logic [MEAS_WORDS_W-1:0] count_q;
  logic                    ack_q;
  logic [1:0]              alive_q;
  logic [WORD_W-1:0]       aligned;
  logic                    start;
  logic                    reseed;
  logic                    keep_sync;

  logic [1:0][PHASE_W-1:0] phase_word;
  logic [1:0][PHASE_W-1:0] phase_err;
  logic [1:0]              chk_locked;
  logic [1:0]              chk_lost;
  logic [WORD_W-1:0]       chk_err_bits;
  logic                    chk_err_word;

  logic [MEAS_WORDS_W-1:0] err_words_q;
  logic [WORD_W-1:0]       err_bits_q;
  logic [1:0]              lost_q;
  logic [MEAS_WORDS_W-1:0] marker_words_q;
  logic [MEAS_WORDS_W-1:0] res_err_words_q;
  logic [WORD_W-1:0]       res_err_bits_q;
  logic [1:0]              res_locked_q;
  logic [MEAS_WORDS_W-1:0] res_marker_words_q;

  function automatic logic [MEAS_WORDS_W-1:0] sat_add(logic [MEAS_WORDS_W-1:0] a, logic b);
    return (a == '1) ? a : a + MEAS_WORDS_W'(b);
  endfunction

  rst_sync u_rst_sync (
    .clk_i  (rck_i),
    .rst_ni (rst_ni),
    .rst_no (rst_n)
  );

  // ------------------------------------------------------------------------------------------
  // Alignment and check
  // ------------------------------------------------------------------------------------------
  // shift_i is quasi-static: it changes only between measurements and has settled before the
  // next request arrives.
  word_align u_word_align (
    .clk_i   (rck_i),
    .rst_ni  (rst_n),
    .word_i  (word_i),
    .shift_i (shift_i),
    .word_o  (aligned)
  );

  // one checker a sampler: word bit 2k + p comes from phase p, bit k of its phase word
  for (genvar p = 0; p < 2; p++) begin : g_chk
    for (genvar k = 0; k < PHASE_W; k++) begin : g_bit
      assign phase_word[p][k]      = aligned[2*k + p];
      assign chk_err_bits[2*k + p] = phase_err[p][k];
    end

    prbs7_chk u_prbs7_chk (
      .clk_i      (rck_i),
      .rst_ni     (rst_n),
      .reseed_i   (reseed),
      .word_i     (phase_word[p]),
      .err_bits_o (phase_err[p]),
      .locked_o   (chk_locked[p]),
      .lost_o     (chk_lost[p])
    );
  end

  assign chk_err_word = |chk_err_bits;

  // ------------------------------------------------------------------------------------------
  // Request and acknowledge
  // ------------------------------------------------------------------------------------------
  sync2 u_req_sync (
    .clk_i  (rck_i),
    .rst_ni (rst_n),
    .d_i    (req_i),
    .q_o    (req_sync)
  );

  sync2 u_keep_sync (
    .clk_i  (rck_i),
    .rst_ni (rst_n),
    .d_i    (keep_i),
    .q_o    (keep_sync)
  );

  assign start = (req_sync != req_seen_q);

  // ------------------------------------------------------------------------------------------
  // Counts over one measurement
  // ------------------------------------------------------------------------------------------
  // A request reseeds the checker and clears the counts, so it locks again from the words it
  // now receives. With keep_i (set at least a settling time before its request) the counts run on through every word and each result takes
  // what came since the last one, so mission mode leaves no word uncounted between requests.
  assign reseed = start && !keep_sync;

  always_ff @(posedge rck_i or negedge rst_n) begin
    if (!rst_n) begin
      req_seen_q         <= 1'b0;
      active_q           <= 1'b0;
      count_q            <= '0;
      ack_q              <= 1'b0;
      alive_q            <= '0;
      err_words_q        <= '0;
      err_bits_q         <= '0;
      lost_q             <= '0;
      marker_words_q     <= '0;
      res_err_words_q    <= '0;
      res_err_bits_q     <= '0;
      res_locked_q       <= '0;
      res_marker_words_q <= '0;
    end else begin
      alive_q <= alive_q + 1'b1;

      err_bits_q <= err_bits_q | chk_err_bits;
      lost_q     <= lost_q | chk_lost;
      if (chk_err_word && err_words_q != '1) begin
        err_words_q <= err_words_q + 1'b1;
      end
      if (aligned == MARKER && marker_words_q != '1) begin
        marker_words_q <= marker_words_q + 1'b1;
      end

      if (start) begin
        req_seen_q <= req_sync;
        active_q   <= 1'b1;
        count_q    <= '0;
      end else if (active_q) begin
        count_q <= count_q + 1'b1;
      end

      if (reseed || (active_q && count_q == MEAS_WORDS_W'(MEAS_WORDS - 1))) begin
        err_words_q    <= '0;
        err_bits_q     <= '0;
        lost_q         <= '0;
        marker_words_q <= '0;
      end

      if (!start && active_q && count_q == MEAS_WORDS_W'(MEAS_WORDS - 1)) begin
        active_q           <= 1'b0;
        ack_q              <= ~ack_q;
        res_err_words_q    <= sat_add(err_words_q, chk_err_word);
        res_err_bits_q     <= err_bits_q | chk_err_bits;
        res_locked_q       <= chk_locked & ~(lost_q | chk_lost);
        res_marker_words_q <= sat_add(marker_words_q, aligned == MARKER);
      end
    end
  end

  // results hold still between acknowledges, so clk800 reads them after the synchroniser
  assign ack_o          = ack_q;
  assign alive_o        = alive_q[1];
  assign err_words_o    = res_err_words_q;
  assign err_bits_o     = res_err_bits_q;
  assign locked_o       = res_locked_q;
  assign marker_words_o = res_marker_words_q;

endmodule
