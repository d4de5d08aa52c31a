// ---------------------------------------------------------------------------------------------
// seq.sv    Bring-up sequencer with time-outs
// ---------------------------------------------------------------------------------------------

module seq
  import ambl_pkg::*;
(
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    start_i,
  input  logic                    clear_i,
  input  logic                    cal_en_i,
  input  logic                    dly_en_i,
  input  logic                    vref_en_i,
  input  logic                    align_en_i,
  input  logic                    alive_i,
  output logic                    div_rst_no,
  output logic                    zq_start_o,
  output logic                    zq_abort_o,
  input  logic                    zq_busy_i,
  input  logic                    zq_done_i,
  input  logic [ERR_W-1:0]        zq_err_i,
  output logic                    train_start_o,
  output logic                    train_vref_mode_o,
  output logic                    train_abort_o,
  input  logic                    train_busy_i,
  input  logic                    train_done_i,
  input  logic [ERR_W-1:0]        train_err_i,
  output logic                    meas_req_o,
  output logic                    meas_keep_o,
  input  logic                    meas_done_i,
  input  logic                    meas_marker_i,
  input  logic [MEAS_WORDS_W-1:0] meas_err_words_i,
  input  logic [WORD_W-1:0]       meas_err_bits_i,
  input  logic [1:0]              meas_locked_i,
  output logic                    marker_o,
  output logic [SHIFT_W-1:0]      shift_o,
  output logic [3:0]              state_o,
  output logic                    busy_o,
  output logic                    lock_o,
  output logic [ERR_W-1:0]        err_o,
  output logic [WORD_W-1:0]       err_words_o,
  output logic [WORD_W-1:0]       err_bits_o
);

  seq_state_e                state_q, state_d;
  logic [TIMEOUT_W-1:0]      timer_q, timer_d;
  logic [TRAIN_SETTLE_W-1:0] settle_q, settle_d;
  logic                      settled_q, settled_d;
  logic                      keep_q, keep_d;
  logic [2:0]                edges_q, edges_d;
  logic                      alive_q;
  logic [SHIFT_W-1:0]        shift_q, shift_d;
  logic                      zq_start_q, zq_start_d;
  logic                      train_start_q, train_start_d;
  logic                      train_vref_q, train_vref_d;
  logic                      abort_q, abort_d;
  logic                      lock_q, lock_d;
  err_e                      err_q, err_d;
  logic [WORD_W-1:0]         err_words_q, err_words_d;
  logic [WORD_W-1:0]         err_bits_q, err_bits_d;
  logic [WORD_W:0]           err_sum;
  logic                      first_cycle;

  // a block's done is read from the second cycle on, after its start has cleared it
  assign first_cycle = (timer_q == '0);
  assign err_sum     = {1'b0, err_words_q} + (WORD_W+1)'(meas_err_words_i);

  // ------------------------------------------------------------------------------------------
  // Next stage
  // ------------------------------------------------------------------------------------------
  function automatic seq_state_e after_cal(logic dly_en, logic vref_en, logic align_en);
    if (dly_en)        return SEQ_DLY_TRAIN;
    else if (vref_en)  return SEQ_VREF_TRAIN;
    else if (align_en) return SEQ_ALIGN;
    else               return SEQ_MISSION;
  endfunction

  // ------------------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------------------
  always_comb begin
    state_d       = state_q;
    timer_d       = (timer_q == '1) ? timer_q : timer_q + 1'b1;
    settle_d      = settle_q;
    settled_d     = settled_q;
    keep_d        = keep_q;
    edges_d       = edges_q;
    shift_d       = shift_q;
    zq_start_d    = 1'b0;
    train_start_d = 1'b0;
    train_vref_d  = train_vref_q;
    abort_d       = 1'b0;
    lock_d        = lock_q;
    err_d         = err_q;
    err_words_d   = err_words_q;
    err_bits_d    = err_bits_q;

    unique case (state_q)
      SEQ_IDLE, SEQ_ERROR: ;

      // wait for the aborted training to walk its delay code back
      SEQ_ABORT: begin
        if (!first_cycle && !train_busy_i) begin
          state_d = SEQ_RESET;
          timer_d = '0;
        end else if (timer_q == TIMEOUT_W'(ABORT_TIMEOUT_CYCLES)) begin
          err_d   = ERR_ABORT_TIMEOUT;
          state_d = SEQ_ERROR;
        end
      end

      SEQ_RESET: begin
        if (timer_q == TIMEOUT_W'(DIV_RESET_CYCLES - 1)) begin
          state_d = SEQ_RCK_WAIT;
          timer_d = '0;
          edges_d = '0;
        end
      end

      // rck must toggle again after the divider's reset
      SEQ_RCK_WAIT: begin
        if (alive_i != alive_q) begin
          edges_d = edges_q + 1'b1;
        end
        if (edges_q == 3'(RCK_ALIVE_EDGES)) begin
          timer_d = '0;
          if (cal_en_i) begin
            state_d    = SEQ_CAL;
            zq_start_d = 1'b1;
          end else begin
            state_d       = after_cal(dly_en_i, vref_en_i, align_en_i);
            train_start_d = dly_en_i || vref_en_i;
            train_vref_d  = !dly_en_i;
          end
        end else if (timer_q == TIMEOUT_W'(RCK_TIMEOUT_CYCLES)) begin
          err_d   = ERR_RCK_TIMEOUT;
          state_d = SEQ_ERROR;
        end
      end

      SEQ_CAL: begin
        if (!first_cycle && zq_done_i && !zq_busy_i) begin
          timer_d = '0;
          if (zq_err_i != ERR_NONE) begin
            err_d   = err_e'(zq_err_i);
            state_d = SEQ_ERROR;
          end else begin
            state_d       = after_cal(dly_en_i, vref_en_i, align_en_i);
            train_start_d = dly_en_i || vref_en_i;
            train_vref_d  = !dly_en_i;
          end
        end else if (timer_q == TIMEOUT_W'(CAL_TIMEOUT_CYCLES)) begin
          abort_d = 1'b1;
          err_d   = ERR_CAL_TIMEOUT;
          state_d = SEQ_ERROR;
        end
      end

      SEQ_DLY_TRAIN: begin
        if (!first_cycle && train_done_i) begin
          timer_d = '0;
          if (train_err_i != ERR_NONE) begin
            err_d   = err_e'(train_err_i);
            state_d = SEQ_ERROR;
          end else if (vref_en_i) begin
            state_d       = SEQ_VREF_TRAIN;
            train_start_d = 1'b1;
            train_vref_d  = 1'b1;
          end else begin
            state_d = SEQ_MISSION;
            if (align_en_i) state_d = SEQ_ALIGN;
          end
        end else if (timer_q == TIMEOUT_W'(DLY_TIMEOUT_CYCLES)) begin
          abort_d = 1'b1;
          err_d   = ERR_DLY_TIMEOUT;
          state_d = SEQ_ERROR;
        end
      end

      SEQ_VREF_TRAIN: begin
        if (!first_cycle && train_done_i) begin
          timer_d = '0;
          if (train_err_i != ERR_NONE) begin
            err_d   = err_e'(train_err_i);
            state_d = SEQ_ERROR;
          end else begin
            state_d = SEQ_MISSION;
            if (align_en_i) state_d = SEQ_ALIGN;
          end
        end else if (timer_q == TIMEOUT_W'(VREF_TIMEOUT_CYCLES)) begin
          abort_d = 1'b1;
          err_d   = ERR_VREF_TIMEOUT;
          state_d = SEQ_ERROR;
        end
      end

      // The marker is sent while the shift steps from 0; it must fill every word compared.
      SEQ_ALIGN: begin
        if (!settled_q) begin
          settle_d = settle_q + 1'b1;
          if (settle_q == TRAIN_SETTLE_W'(TRAIN_SETTLE_CYCLES - 1)) begin
            settled_d = 1'b1;
          end
        end else if (meas_done_i) begin
          settle_d  = '0;
          settled_d = 1'b0;
          if (meas_marker_i) begin
            state_d = SEQ_MISSION;
            timer_d = '0;
          end else if (shift_q == '1) begin
            err_d   = ERR_ALIGN_MARKER;
            state_d = SEQ_ERROR;
          end else begin
            shift_d = shift_q + 1'b1;
          end
        end
        if (state_d == SEQ_ALIGN && timer_q == TIMEOUT_W'(ALIGN_TIMEOUT_CYCLES)) begin
          err_d   = ERR_ALIGN_TIMEOUT;
          state_d = SEQ_ERROR;
        end
      end

      // Words in flight when the marker stops are let pass before the first count. That count
      // reseeds the checker; from the next on the counts run through every word.
      SEQ_MISSION: begin
        if (!settled_q) begin
          settle_d = settle_q + 1'b1;
          timer_d  = '0;
          if (settle_q == TRAIN_SETTLE_W'(TRAIN_SETTLE_CYCLES - 1)) begin
            settled_d = 1'b1;
          end
        end else if (meas_done_i) begin
          timer_d     = '0;
          keep_d      = 1'b1;
          settle_d    = '0;
          settled_d   = keep_q;
          lock_d      = &meas_locked_i;
          err_words_d = err_sum[WORD_W] ? '1 : err_sum[WORD_W-1:0];
          err_bits_d  = err_bits_q | meas_err_bits_i;
        end else if (timer_q == TIMEOUT_W'(MISSION_TIMEOUT_CYCLES)) begin
          lock_d  = 1'b0;
          err_d   = ERR_MISSION_TIMEOUT;
          state_d = SEQ_ERROR;
        end
      end

      default: state_d = SEQ_ERROR;
    endcase

    if (state_d != state_q) begin
      settle_d  = '0;
      settled_d = 1'b0;
      keep_d    = 1'b0;
      if (state_d != SEQ_MISSION) begin
        lock_d = 1'b0;
      end
    end

    if (clear_i) begin
      err_words_d = '0;
      err_bits_d  = '0;
    end

    // a new start aborts whatever runs
    if (start_i) begin
      state_d     = SEQ_ABORT;
      timer_d     = '0;
      abort_d     = 1'b1;
      shift_d     = '0;
      lock_d      = 1'b0;
      err_d       = ERR_NONE;
      err_words_d = '0;
      err_bits_d  = '0;
      settle_d    = '0;
      settled_d   = 1'b0;
      keep_d      = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= SEQ_IDLE;
      timer_q       <= '0;
      settle_q      <= '0;
      settled_q     <= 1'b0;
      keep_q        <= 1'b0;
      edges_q       <= '0;
      alive_q       <= 1'b0;
      shift_q       <= '0;
      zq_start_q    <= 1'b0;
      train_start_q <= 1'b0;
      train_vref_q  <= 1'b0;
      abort_q       <= 1'b0;
      lock_q        <= 1'b0;
      err_q         <= ERR_NONE;
      err_words_q   <= '0;
      err_bits_q    <= '0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      settle_q      <= settle_d;
      settled_q     <= settled_d;
      keep_q        <= keep_d;
      edges_q       <= edges_d;
      alive_q       <= alive_i;
      shift_q       <= shift_d;
      zq_start_q    <= zq_start_d;
      train_start_q <= train_start_d;
      train_vref_q  <= train_vref_d;
      abort_q       <= abort_d;
      lock_q        <= lock_d;
      err_q         <= err_d;
      err_words_q   <= err_words_d;
      err_bits_q    <= err_bits_d;
    end
  end

  // ------------------------------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------------------------------
  assign div_rst_no        = (state_q != SEQ_RESET);
  assign zq_start_o        = zq_start_q;
  assign zq_abort_o        = abort_q;
  assign train_start_o     = train_start_q;
  assign train_vref_mode_o = train_vref_q;
  assign train_abort_o     = abort_q;
  assign meas_req_o        = settled_q && (state_q == SEQ_ALIGN || state_q == SEQ_MISSION);
  assign meas_keep_o       = keep_q;
  assign marker_o          = (state_q == SEQ_ALIGN);
  assign shift_o           = shift_q;
  assign state_o           = state_q;
  assign busy_o            = (state_q != SEQ_IDLE) && (state_q != SEQ_MISSION) &&
                             (state_q != SEQ_ERROR);
  assign lock_o            = lock_q;
  assign err_o             = err_q;
  assign err_words_o       = err_words_q;
  assign err_bits_o        = err_bits_q;

endmodule
