// ---------------------------------------------------------------------------------------------
// ambl_pkg.sv    Constants, register map and error codes
// ---------------------------------------------------------------------------------------------

package ambl_pkg;

  // -------------------------------------------------------------------------------------------
  // Code widths
  // -------------------------------------------------------------------------------------------
  localparam int unsigned ZQ_CODE_W   = 6;
  localparam int unsigned VREF_CODE_W = 6;
  localparam int unsigned DLY_CODE_W  = 7;
  localparam int unsigned TRIM_CODE_W = 6;
  localparam int unsigned BST_W       = 5;
  localparam int unsigned BDLY_W      = 2;
  localparam int unsigned SHIFT_W     = 4;
  localparam int unsigned WORD_W      = 16;
  localparam int unsigned ERR_W       = 5;

  localparam logic [ZQ_CODE_W-1:0]   ZQ_CODE_MAX   = 6'd63;
  localparam logic [VREF_CODE_W-1:0] VREF_CODE_MAX = 6'd63;
  localparam logic [DLY_CODE_W-1:0]  DLY_CODE_MAX  = 7'd127;
  localparam logic [TRIM_CODE_W-1:0] TRIM_CODE_MAX = 6'd63;

  // vref code 32 is vdd/2
  localparam logic [VREF_CODE_W-1:0] VREF_CODE_MID = 6'd32;

  // trim code 32 is the nominal ck_o delay and no added sampler offset
  localparam logic [TRIM_CODE_W-1:0] TRIM_CODE_MID = 6'd32;

  // -------------------------------------------------------------------------------------------
  // Wait counts (clk800 cycles unless named otherwise)
  // -------------------------------------------------------------------------------------------
  // calibration step settling, 40 ns
  localparam int unsigned ZQ_SETTLE_W       = 6;
  localparam int unsigned ZQ_SETTLE_CYCLES  = 32;

  // training: settle after a code step, then words compared on rck
  localparam int unsigned TRAIN_SETTLE_W      = 5;
  localparam int unsigned TRAIN_SETTLE_CYCLES = 16;
  localparam int unsigned MEAS_WORDS_W        = 8;
  localparam int unsigned MEAS_WORDS          = 64;

  // one delay or vref code step at a time, this many cycles apart
  localparam int unsigned WALK_STEP_W       = 2;
  localparam int unsigned WALK_STEP_CYCLES  = 4;

  // seq: divider reset and receive-clock check
  localparam int unsigned DIV_RESET_CYCLES  = 8;
  localparam int unsigned RCK_ALIVE_EDGES   = 4;

  // Seq's time-outs, each above its stage's longest normal run. A measurement costs 88 cycles
  // (settle, 64 words, crossing) and a code step 4. The delay stage measures at most 644 times
  // (128 coarse codes, 64 vref codes, 129 guarded codes and 97 ck_o trim codes, the last two
  // at both guard levels) and walks at most about 8400 steps, about 90 000 cycles. The vref
  // stage measures at most 161 times (64 vref codes, both offset trims searched at once at
  // two edges, 33 and 64 codes) and walks at most 569 steps, about 16 500 cycles.
  localparam int unsigned TIMEOUT_W              = 17;
  localparam int unsigned RCK_TIMEOUT_CYCLES     = 64;
  localparam int unsigned CAL_TIMEOUT_CYCLES     = 8192;
  localparam int unsigned DLY_TIMEOUT_CYCLES     = 96000;
  localparam int unsigned VREF_TIMEOUT_CYCLES    = 19000;
  localparam int unsigned ALIGN_TIMEOUT_CYCLES   = 2400;
  localparam int unsigned MISSION_TIMEOUT_CYCLES = 256;
  localparam int unsigned ABORT_TIMEOUT_CYCLES   = 1024;

  // -------------------------------------------------------------------------------------------
  // PRBS7 and the alignment marker
  // -------------------------------------------------------------------------------------------
  localparam logic [6:0]        PRBS_SEED = 7'h7f;
  localparam logic [WORD_W-1:0] MARKER    = 16'h1e6b;

  // One checker a sampler, each on its own 8 bits of a word: ck_e's sampler gives the odd word
  // bits, ck_o's the even ones. A phase of PRBS7 is PRBS7 of the same polynomial (127 is odd).
  localparam int unsigned PHASE_W = WORD_W / 2;
  localparam int unsigned CK_O    = 0;
  localparam int unsigned CK_E    = 1;

  // a phase word with more bit errors than this drops its checker's lock
  localparam int unsigned LOCK_LOSS_BITS = 2;

  // Next 16 bits of x^7 + x^6 + 1, bit 0 first in time. hist[i] is b[n-7+i], so hist[6] is the
  // latest bit; the state after the word is its bits 15:9.
  function automatic logic [WORD_W-1:0] prbs7_word(logic [6:0] hist);
    logic [6:0]        h;
    logic [WORD_W-1:0] w;
    h = hist;
    w = '0;
    for (int i = 0; i < WORD_W; i++) begin
      w[i] = h[0] ^ h[1];
      h    = {w[i], h[6:1]};
    end
    return w;
  endfunction

  // next 8 bits of the same polynomial, for one sampler's phase
  function automatic logic [PHASE_W-1:0] prbs7_phase_word(logic [6:0] hist);
    logic [6:0]         h;
    logic [PHASE_W-1:0] w;
    h = hist;
    w = '0;
    for (int i = 0; i < PHASE_W; i++) begin
      w[i] = h[0] ^ h[1];
      h    = {w[i], h[6:1]};
    end
    return w;
  endfunction

  // -------------------------------------------------------------------------------------------
  // Error codes
  // -------------------------------------------------------------------------------------------
  typedef enum logic [ERR_W-1:0] {
    ERR_NONE            = 5'd0,
    ERR_ZQ_NULL         = 5'd1,
    ERR_ZQ_PULL_UP      = 5'd2,
    ERR_ZQ_PULL_DOWN    = 5'd3,
    ERR_DLY_WINDOW      = 5'd4,
    ERR_VREF_WINDOW     = 5'd5,
    ERR_ALIGN_MARKER    = 5'd6,
    ERR_RCK_TIMEOUT     = 5'd7,
    ERR_CAL_TIMEOUT     = 5'd8,
    ERR_DLY_TIMEOUT     = 5'd9,
    ERR_VREF_TIMEOUT    = 5'd10,
    ERR_ALIGN_TIMEOUT   = 5'd11,
    ERR_MISSION_TIMEOUT = 5'd12,
    ERR_ABORT_TIMEOUT   = 5'd13,
    ERR_CKO_RANGE       = 5'd14,
    ERR_GUARD_WINDOW    = 5'd15,
    ERR_OFS_RANGE       = 5'd16
  } err_e;

  // -------------------------------------------------------------------------------------------
  // Register map
  // -------------------------------------------------------------------------------------------
  localparam int unsigned REG_ADDR_W = 8;
  localparam int unsigned REG_DATA_W = 16;

  typedef enum logic [REG_ADDR_W-1:0] {
    REG_CTRL        = 8'h00,
    REG_STATUS      = 8'h01,
    REG_ERR_CODE    = 8'h02,
    REG_PU_CODE     = 8'h03,
    REG_PD_CODE     = 8'h04,
    REG_VREF_NULL   = 8'h05,
    REG_VREF_CODE   = 8'h06,
    REG_DLY_CODE    = 8'h07,
    REG_SHIFT       = 8'h08,
    REG_BOOST       = 8'h09,
    REG_DLY_WINDOW  = 8'h0a,
    REG_VREF_WINDOW = 8'h0b,
    REG_ERR_WORDS   = 8'h0c,
    REG_ERR_BITS    = 8'h0d,
    REG_CKO_TRIM    = 8'h0e,
    REG_CKO_EDGES   = 8'h0f,
    REG_DLY_COARSE  = 8'h10,
    REG_GUARD       = 8'h11,
    REG_OFS_E_TRIM  = 8'h12,
    REG_OFS_O_TRIM  = 8'h13,
    REG_OFS_E_EDGES = 8'h14,
    REG_OFS_O_EDGES = 8'h15
  } reg_addr_e;

  // DLY_WINDOW holds the guarded window and DLY_COARSE the window at one vref level. CKO_EDGES
  // holds the trim code found at the guarded window's first edge in bits 5:0 and at its last
  // in bits 13:8, or the end code where a search stopped. GUARD holds the guard in bits 5:0
  // and the vref code midway between the two guard levels in bits 13:8. OFS_E_EDGES and
  // OFS_O_EDGES hold each sampler's offset trim code found at the vref window's first code in
  // bits 5:0 and at its last in bits 13:8, or the end code where a search stopped.

  // CTRL fields; start and clear read as 0
  localparam int unsigned CTRL_START     = 0;
  localparam int unsigned CTRL_CAL_EN    = 1;
  localparam int unsigned CTRL_DLY_EN    = 2;
  localparam int unsigned CTRL_VREF_EN   = 3;
  localparam int unsigned CTRL_ALIGN_EN  = 4;
  localparam int unsigned CTRL_CLEAR     = 5;
  localparam logic [REG_DATA_W-1:0] CTRL_STORED = 16'h001e;
  localparam logic [REG_DATA_W-1:0] CTRL_RESET  = 16'h001e;

  // BOOST fields: bst in 4:0, bdly in 9:8
  localparam logic [REG_DATA_W-1:0] BOOST_STORED = 16'h031f;
  localparam logic [REG_DATA_W-1:0] BOOST_RESET  = 16'h0003;

  // register port error
  typedef enum logic [1:0] {
    REG_OK        = 2'd0,
    REG_READ_ONLY = 2'd1,
    REG_NO_ADDR   = 2'd2
  } reg_err_e;

  // -------------------------------------------------------------------------------------------
  // Sequencer states (STATUS bits 3:0)
  // -------------------------------------------------------------------------------------------
  typedef enum logic [3:0] {
    SEQ_IDLE       = 4'd0,
    SEQ_RESET      = 4'd1,
    SEQ_RCK_WAIT   = 4'd2,
    SEQ_CAL        = 4'd3,
    SEQ_DLY_TRAIN  = 4'd4,
    SEQ_VREF_TRAIN = 4'd5,
    SEQ_ALIGN      = 4'd6,
    SEQ_MISSION    = 4'd7,
    SEQ_ABORT      = 4'd8,
    SEQ_ERROR      = 4'd9
  } seq_state_e;

endpackage
