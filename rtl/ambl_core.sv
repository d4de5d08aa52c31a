// ---------------------------------------------------------------------------------------------
// ambl_core.sv    Slice logic: calibration, training, PRBS, registers
// ---------------------------------------------------------------------------------------------

module ambl_core
  import ambl_pkg::*;
(
  input  logic                   clk800_i,
  input  logic                   rst_ni,

  // register port
  input  logic [REG_ADDR_W-1:0]  reg_addr_i,
  input  logic [REG_DATA_W-1:0]  reg_wdata_i,
  input  logic                   reg_write_i,
  input  logic                   reg_read_i,
  output logic [REG_DATA_W-1:0]  reg_rdata_o,
  output logic [1:0]             reg_error_o,

  // transmit word to ser2
  output logic [WORD_W-1:0]      tx_word_o,

  // calibration replica and comparator
  input  logic                   cmp_i,
  output logic                   cal_en_o,
  output logic                   sel_mid_o,
  output logic                   sel_pd_o,

  // slice codes
  output logic [ZQ_CODE_W-1:0]   pu_code_o,
  output logic [ZQ_CODE_W-1:0]   pd_code_o,
  output logic [VREF_CODE_W-1:0] vref_code_o,
  output logic [DLY_CODE_W-1:0]  dly_code_o,
  output logic [TRIM_CODE_W-1:0] cko_trim_o,
  output logic [TRIM_CODE_W-1:0] ofs_e_o,
  output logic [TRIM_CODE_W-1:0] ofs_o_o,
  output logic [BST_W-1:0]       bst_o,
  output logic [BDLY_W-1:0]      bdly_o,
  output logic                   div_rst_no,

  // received word
  input  logic                   rck_i,
  input  logic [WORD_W-1:0]      rx_word_i,

  // status
  output logic                   mission_o,
  output logic                   lock_o,
  output logic [ERR_W-1:0]       err_o
);

  // control
  logic start, clear, cal_en, dly_en, vref_en, align_en;

  // calibration
  logic                   cmp_sync;
  logic                   zq_start, zq_abort, zq_busy, zq_done;
  logic [ERR_W-1:0]       zq_err;
  logic [VREF_CODE_W-1:0] zq_vref;

  // training
  logic                   train_start, train_vref_mode, train_abort;
  logic                   train_busy, train_done, train_req;
  logic [ERR_W-1:0]       train_err;
  logic [VREF_CODE_W-1:0] train_vref;
  logic [DLY_CODE_W-1:0]  dly_first, dly_last, coarse_first, coarse_last;
  logic [VREF_CODE_W-1:0] vref_first, vref_last, level, guard;
  logic [TRIM_CODE_W-1:0] cko_first, cko_last;
  logic [TRIM_CODE_W-1:0] ofs_e_first, ofs_e_last, ofs_o_first, ofs_o_last;

  // measurement crossing
  logic                    seq_req, meas_keep, meas_done, meas_marker;
  logic [1:0]              meas_pass, meas_locked;
  logic [MEAS_WORDS_W-1:0] meas_err_words;
  logic [WORD_W-1:0]       meas_err_bits;
  logic                    req_tgl, ack_tgl, alive, alive_sync;
  logic [MEAS_WORDS_W-1:0] rck_err_words, rck_marker_words;
  logic [WORD_W-1:0]       rck_err_bits;
  logic [1:0]              rck_locked;

  // sequencer
  logic                 marker;
  logic [SHIFT_W-1:0]   shift;
  logic [3:0]           seq_state;
  logic                 seq_busy;
  logic [WORD_W-1:0]    err_words, err_bits;

  // ------------------------------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------------------------------
  regs u_regs (
    .clk_i          (clk800_i),
    .rst_ni         (rst_ni),
    .addr_i         (reg_addr_i),
    .wdata_i        (reg_wdata_i),
    .write_i        (reg_write_i),
    .read_i         (reg_read_i),
    .rdata_o        (reg_rdata_o),
    .error_o        (reg_error_o),
    .start_o        (start),
    .clear_o        (clear),
    .cal_en_o       (cal_en),
    .dly_en_o       (dly_en),
    .vref_en_o      (vref_en),
    .align_en_o     (align_en),
    .bst_o          (bst_o),
    .bdly_o         (bdly_o),
    .state_i        (seq_state),
    .busy_i         (seq_busy),
    .lock_i         (lock_o),
    .err_i          (err_o),
    .pu_code_i      (pu_code_o),
    .pd_code_i      (pd_code_o),
    .vref_null_i    (zq_vref),
    .vref_code_i    (train_vref),
    .dly_code_i     (dly_code_o),
    .cko_trim_i     (cko_trim_o),
    .ofs_e_i        (ofs_e_o),
    .ofs_o_i        (ofs_o_o),
    .shift_i        (shift),
    .dly_first_i    (dly_first),
    .dly_last_i     (dly_last),
    .coarse_first_i (coarse_first),
    .coarse_last_i  (coarse_last),
    .vref_first_i   (vref_first),
    .vref_last_i    (vref_last),
    .level_i        (level),
    .guard_i        (guard),
    .cko_first_i    (cko_first),
    .cko_last_i     (cko_last),
    .ofs_e_first_i  (ofs_e_first),
    .ofs_e_last_i   (ofs_e_last),
    .ofs_o_first_i  (ofs_o_first),
    .ofs_o_last_i   (ofs_o_last),
    .err_words_i    (err_words),
    .err_bits_i     (err_bits)
  );

  // ------------------------------------------------------------------------------------------
  // Calibration
  // ------------------------------------------------------------------------------------------
  sync2 u_cmp_sync (
    .clk_i  (clk800_i),
    .rst_ni (rst_ni),
    .d_i    (cmp_i),
    .q_o    (cmp_sync)
  );

  zq_cal u_zq_cal (
    .clk_i       (clk800_i),
    .rst_ni      (rst_ni),
    .start_i     (zq_start),
    .abort_i     (zq_abort),
    .cmp_i       (cmp_sync),
    .cal_en_o    (cal_en_o),
    .sel_mid_o   (sel_mid_o),
    .sel_pd_o    (sel_pd_o),
    .vref_code_o (zq_vref),
    .pu_code_o   (pu_code_o),
    .pd_code_o   (pd_code_o),
    .busy_o      (zq_busy),
    .done_o      (zq_done),
    .err_o       (zq_err)
  );

  // ------------------------------------------------------------------------------------------
  // Training
  // ------------------------------------------------------------------------------------------
  eye_train u_eye_train (
    .clk_i          (clk800_i),
    .rst_ni         (rst_ni),
    .start_i        (train_start),
    .vref_mode_i    (train_vref_mode),
    .abort_i        (train_abort),
    .meas_req_o     (train_req),
    .meas_done_i    (meas_done),
    .meas_pass_i    (meas_pass),
    .dly_code_o     (dly_code_o),
    .vref_code_o    (train_vref),
    .cko_trim_o     (cko_trim_o),
    .ofs_e_o        (ofs_e_o),
    .ofs_o_o        (ofs_o_o),
    .dly_first_o    (dly_first),
    .dly_last_o     (dly_last),
    .coarse_first_o (coarse_first),
    .coarse_last_o  (coarse_last),
    .vref_first_o   (vref_first),
    .vref_last_o    (vref_last),
    .level_o        (level),
    .guard_o        (guard),
    .cko_first_o    (cko_first),
    .cko_last_o     (cko_last),
    .ofs_e_first_o  (ofs_e_first),
    .ofs_e_last_o   (ofs_e_last),
    .ofs_o_first_o  (ofs_o_first),
    .ofs_o_last_o   (ofs_o_last),
    .busy_o         (train_busy),
    .done_o         (train_done),
    .err_o          (train_err)
  );

  // the comparator's reference comes from the calibration while it runs
  assign vref_code_o = zq_busy ? zq_vref : train_vref;

  // ------------------------------------------------------------------------------------------
  // Transmit and receive words
  // ------------------------------------------------------------------------------------------
  prbs7_gen u_prbs7_gen (
    .clk_i    (clk800_i),
    .rst_ni   (rst_ni),
    .marker_i (marker),
    .word_o   (tx_word_o)
  );

  rx_monitor u_rx_monitor (
    .rck_i          (rck_i),
    .rst_ni         (rst_ni),
    .word_i         (rx_word_i),
    .shift_i        (shift),
    .req_i          (req_tgl),
    .keep_i         (meas_keep),
    .ack_o          (ack_tgl),
    .alive_o        (alive),
    .err_words_o    (rck_err_words),
    .err_bits_o     (rck_err_bits),
    .locked_o       (rck_locked),
    .marker_words_o (rck_marker_words)
  );

  meas_req u_meas_req (
    .clk_i              (clk800_i),
    .rst_ni             (rst_ni),
    .req_i              (train_req || seq_req),
    .done_o             (meas_done),
    .pass_o             (meas_pass),
    .err_words_o        (meas_err_words),
    .err_bits_o         (meas_err_bits),
    .locked_o           (meas_locked),
    .marker_o           (meas_marker),
    .req_tgl_o          (req_tgl),
    .ack_tgl_i          (ack_tgl),
    .rck_err_words_i    (rck_err_words),
    .rck_err_bits_i     (rck_err_bits),
    .rck_locked_i       (rck_locked),
    .rck_marker_words_i (rck_marker_words)
  );

  sync2 u_alive_sync (
    .clk_i  (clk800_i),
    .rst_ni (rst_ni),
    .d_i    (alive),
    .q_o    (alive_sync)
  );

  // ------------------------------------------------------------------------------------------
  // Sequencer
  // ------------------------------------------------------------------------------------------
  seq u_seq (
    .clk_i             (clk800_i),
    .rst_ni            (rst_ni),
    .start_i           (start),
    .clear_i           (clear),
    .cal_en_i          (cal_en),
    .dly_en_i          (dly_en),
    .vref_en_i         (vref_en),
    .align_en_i        (align_en),
    .alive_i           (alive_sync),
    .div_rst_no        (div_rst_no),
    .zq_start_o        (zq_start),
    .zq_abort_o        (zq_abort),
    .zq_busy_i         (zq_busy),
    .zq_done_i         (zq_done),
    .zq_err_i          (zq_err),
    .train_start_o     (train_start),
    .train_vref_mode_o (train_vref_mode),
    .train_abort_o     (train_abort),
    .train_busy_i      (train_busy),
    .train_done_i      (train_done),
    .train_err_i       (train_err),
    .meas_req_o        (seq_req),
    .meas_keep_o       (meas_keep),
    .meas_done_i       (meas_done),
    .meas_marker_i     (meas_marker),
    .meas_err_words_i  (meas_err_words),
    .meas_err_bits_i   (meas_err_bits),
    .meas_locked_i     (meas_locked),
    .marker_o          (marker),
    .shift_o           (shift),
    .state_o           (seq_state),
    .busy_o            (seq_busy),
    .lock_o            (lock_o),
    .err_o             (err_o),
    .err_words_o       (err_words),
    .err_bits_o        (err_bits)
  );

  assign mission_o = (seq_state == SEQ_MISSION);

endmodule
