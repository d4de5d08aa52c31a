// ---------------------------------------------------------------------------------------------
// eye_train.sv    Strobe delay and vref sweeps, window centre
// ---------------------------------------------------------------------------------------------

module eye_train
  import ambl_pkg::*;
(
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   start_i,
  input  logic                   vref_mode_i,
  input  logic                   abort_i,
  output logic                   meas_req_o,
  input  logic                   meas_done_i,
  input  logic                   meas_pass_i,
  output logic [DLY_CODE_W-1:0]  dly_code_o,
  output logic [VREF_CODE_W-1:0] vref_code_o,
  output logic [DLY_CODE_W-1:0]  first_o,
  output logic [DLY_CODE_W-1:0]  last_o,
  output logic                   busy_o,
  output logic                   done_o,
  output logic [ERR_W-1:0]       err_o
);

  typedef enum logic [2:0] {
    IDLE,
    WALK,
    SETTLE,
    MEASURE,
    FINISH
  } state_e;

  // Codes are kept 7 bits wide in both modes; the vref code uses the low 6.
  state_e                    state_q, state_d;
  logic                      vref_mode_q, vref_mode_d;
  logic                      sweep_q, sweep_d;
  logic [DLY_CODE_W-1:0]     dly_q, dly_d;
  logic [DLY_CODE_W-1:0]     vref_q, vref_d;
  logic [DLY_CODE_W-1:0]     target_q, target_d;
  logic [WALK_STEP_W-1:0]    step_q, step_d;
  logic [TRAIN_SETTLE_W-1:0] settle_q, settle_d;
  logic                      run_q, run_d;
  logic [DLY_CODE_W-1:0]     run_first_q, run_first_d;
  logic [DLY_CODE_W:0]       best_len_q, best_len_d;
  logic [DLY_CODE_W-1:0]     best_first_q, best_first_d;
  logic [DLY_CODE_W-1:0]     first_q, first_d;
  logic [DLY_CODE_W-1:0]     last_q, last_d;
  logic                      done_q, done_d;
  err_e                      err_q, err_d;

  logic [DLY_CODE_W-1:0]     code;
  logic [DLY_CODE_W-1:0]     code_max;
  logic [DLY_CODE_W:0]       run_len;
  logic [DLY_CODE_W:0]       cur_len;
  logic [DLY_CODE_W-1:0]     centre;
  logic                      at_target;
  logic                      step_now;

  assign code      = vref_mode_q ? vref_q : dly_q;
  assign code_max  = vref_mode_q ? DLY_CODE_W'(VREF_CODE_MAX) : DLY_CODE_MAX;
  assign at_target = (code == target_q);
  assign step_now  = (step_q == WALK_STEP_W'(WALK_STEP_CYCLES - 1));
  assign run_len   = {1'b0, code} - {1'b0, run_first_q} + 1'b1;
  assign cur_len   = run_q ? run_len : (DLY_CODE_W+1)'(1);
  assign centre    = best_first_q + DLY_CODE_W'((best_len_q - 1'b1) >> 1);

  always_comb begin
    state_d      = state_q;
    vref_mode_d  = vref_mode_q;
    sweep_d      = sweep_q;
    dly_d        = dly_q;
    vref_d       = vref_q;
    target_d     = target_q;
    step_d       = step_q;
    settle_d     = settle_q;
    run_d        = run_q;
    run_first_d  = run_first_q;
    best_len_d   = best_len_q;
    best_first_d = best_first_q;
    first_d      = first_q;
    last_d       = last_q;
    done_d       = done_q;
    err_d        = err_q;

    unique case (state_q)
      IDLE: ;

      // One code a step, never a jump: a large delay step can give a runt strobe edge.
      WALK: begin
        if (at_target) begin
          step_d   = '0;
          settle_d = '0;
          state_d  = IDLE;
          if (sweep_q) state_d = SETTLE;
        end else if (step_now) begin
          step_d = '0;
          if (code < target_q) begin
            if (vref_mode_q) vref_d = vref_q + 1'b1;
            else             dly_d  = dly_q + 1'b1;
          end else begin
            if (vref_mode_q) vref_d = vref_q - 1'b1;
            else             dly_d  = dly_q - 1'b1;
          end
        end else begin
          step_d = step_q + 1'b1;
        end
      end

      SETTLE: begin
        settle_d = settle_q + 1'b1;
        if (settle_q == TRAIN_SETTLE_W'(TRAIN_SETTLE_CYCLES - 1)) begin
          state_d = MEASURE;
        end
      end

      // track the longest run of passing codes
      MEASURE: begin
        if (meas_done_i) begin
          if (meas_pass_i) begin
            run_d       = 1'b1;
            run_first_d = run_q ? run_first_q : code;
            if (cur_len > best_len_q) begin
              best_len_d   = cur_len;
              best_first_d = run_q ? run_first_q : code;
            end
          end else begin
            run_d = 1'b0;
          end

          if (code == code_max) begin
            state_d = FINISH;
          end else begin
            target_d = code + 1'b1;
            step_d   = '0;
            state_d  = WALK;
          end
        end
      end

      // An empty window is an error and the code walks back to 0; otherwise to the centre.
      FINISH: begin
        sweep_d = 1'b0;
        done_d  = 1'b1;
        state_d = WALK;
        step_d  = '0;
        if (best_len_q == '0) begin
          err_d    = ERR_DLY_WINDOW;
          if (vref_mode_q) err_d = ERR_VREF_WINDOW;
          target_d = vref_mode_q ? DLY_CODE_W'(VREF_CODE_MID) : '0;
          first_d  = '0;
          last_d   = '0;
        end else begin
          target_d = centre;
          first_d  = best_first_q;
          last_d   = best_first_q + best_len_q[DLY_CODE_W-1:0] - 1'b1;
        end
      end

      default: state_d = IDLE;
    endcase

    // a new sweep starts from code 0
    if (start_i) begin
      state_d      = WALK;
      vref_mode_d  = vref_mode_i;
      sweep_d      = 1'b1;
      target_d     = '0;
      step_d       = '0;
      run_d        = 1'b0;
      best_len_d   = '0;
      best_first_d = '0;
      done_d       = 1'b0;
      err_d        = ERR_NONE;
    end else if (abort_i && state_q != IDLE) begin
      state_d     = WALK;
      vref_mode_d = 1'b0;
      sweep_d     = 1'b0;
      target_d    = '0;
      step_d      = '0;
      done_d      = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= IDLE;
      vref_mode_q  <= 1'b0;
      sweep_q      <= 1'b0;
      dly_q        <= '0;
      vref_q       <= DLY_CODE_W'(VREF_CODE_MID);
      target_q     <= '0;
      step_q       <= '0;
      settle_q     <= '0;
      run_q        <= 1'b0;
      run_first_q  <= '0;
      best_len_q   <= '0;
      best_first_q <= '0;
      first_q      <= '0;
      last_q       <= '0;
      done_q       <= 1'b0;
      err_q        <= ERR_NONE;
    end else begin
      state_q      <= state_d;
      vref_mode_q  <= vref_mode_d;
      sweep_q      <= sweep_d;
      dly_q        <= dly_d;
      vref_q       <= vref_d;
      target_q     <= target_d;
      step_q       <= step_d;
      settle_q     <= settle_d;
      run_q        <= run_d;
      run_first_q  <= run_first_d;
      best_len_q   <= best_len_d;
      best_first_q <= best_first_d;
      first_q      <= first_d;
      last_q       <= last_d;
      done_q       <= done_d;
      err_q        <= err_d;
    end
  end

  assign meas_req_o  = (state_q == MEASURE);
  assign dly_code_o  = dly_q;
  assign vref_code_o = vref_q[VREF_CODE_W-1:0];
  assign first_o     = first_q;
  assign last_o      = last_q;
  assign busy_o      = (state_q != IDLE);
  assign done_o      = done_q && (state_q == IDLE);
  assign err_o       = err_q;

endmodule
