// ---------------------------------------------------------------------------------------------
// meas_req.sv    Measurement request and acknowledge on clk800
// ---------------------------------------------------------------------------------------------

module meas_req
  import ambl_pkg::*;
(
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    req_i,
  output logic                    done_o,
  output logic [1:0]              pass_o,
  output logic [MEAS_WORDS_W-1:0] err_words_o,
  output logic [WORD_W-1:0]       err_bits_o,
  output logic [1:0]              locked_o,
  output logic                    marker_o,
  output logic                    req_tgl_o,
  input  logic                    ack_tgl_i,
  input  logic [MEAS_WORDS_W-1:0] rck_err_words_i,
  input  logic [WORD_W-1:0]       rck_err_bits_i,
  input  logic [1:0]              rck_locked_i,
  input  logic [MEAS_WORDS_W-1:0] rck_marker_words_i
);

  logic       ack_sync;
  logic       ack_seen_q;
  logic       busy_q;
  logic       req_tgl_q;
  logic       done_q;
  logic       acked;
  logic [1:0] phase_err;

  sync2 u_ack_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ack_tgl_i),
    .q_o    (ack_sync)
  );

  assign acked = busy_q && (ack_sync != ack_seen_q);

  // A requester that drops req_i before the acknowledge gets no done: the late result is
  // discarded, and the next request waits for it.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ack_seen_q <= 1'b0;
      busy_q     <= 1'b0;
      req_tgl_q  <= 1'b0;
      done_q     <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (acked) begin
        ack_seen_q <= ack_sync;
        busy_q     <= 1'b0;
        done_q     <= req_i;
      end else if (!busy_q && !done_q && req_i) begin
        req_tgl_q <= ~req_tgl_q;
        busy_q    <= 1'b1;
      end
    end
  end

  assign req_tgl_o   = req_tgl_q;
  assign done_o      = done_q;
  assign err_words_o = rck_err_words_i;
  assign err_bits_o  = rck_err_bits_i;
  assign locked_o    = rck_locked_i;
  assign marker_o    = (rck_marker_words_i == MEAS_WORDS_W'(MEAS_WORDS));

  // each checker passes on its own bits
  always_comb begin
    phase_err = '0;
    for (int k = 0; k < WORD_W; k++) begin
      phase_err[k % 2] = phase_err[k % 2] | rck_err_bits_i[k];
    end
  end

  assign pass_o = rck_locked_i & ~phase_err;

endmodule
