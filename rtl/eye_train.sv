// ---------------------------------------------------------------------------------------------
// eye_train.sv    Delay and vref sweeps, ck_o and offset trim searches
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
  input  logic [1:0]             meas_pass_i,
  output logic [DLY_CODE_W-1:0]  dly_code_o,
  output logic [VREF_CODE_W-1:0] vref_code_o,
  output logic [TRIM_CODE_W-1:0] cko_trim_o,
  output logic [TRIM_CODE_W-1:0] ofs_e_o,
  output logic [TRIM_CODE_W-1:0] ofs_o_o,
  output logic [DLY_CODE_W-1:0]  first_o,
  output logic [DLY_CODE_W-1:0]  last_o,
  output logic [TRIM_CODE_W-1:0] cko_first_o,
  output logic [TRIM_CODE_W-1:0] cko_last_o,
  output logic [TRIM_CODE_W-1:0] ofs_e_first_o,
  output logic [TRIM_CODE_W-1:0] ofs_e_last_o,
  output logic [TRIM_CODE_W-1:0] ofs_o_first_o,
  output logic [TRIM_CODE_W-1:0] ofs_o_last_o,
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

  typedef enum logic [2:0] {
    PH_DLY,
    PH_CKO_FIRST,
    PH_CKO_LAST,
    PH_VREF,
    PH_OFS_FIRST,
    PH_OFS_LAST,
    PH_END
  } phase_e;

  // trims, and the checker that judges each
  localparam int unsigned TRIMS     = 3;
  localparam int unsigned TRIM_CKO  = 0;
  localparam int unsigned TRIM_OFSE = 1;
  localparam int unsigned TRIM_OFSO = 2;
  localparam logic [TRIMS-1:0] CKO_TRIMS = 3'b001;
  localparam logic [TRIMS-1:0] OFS_TRIMS = 3'b110;

  typedef logic [TRIMS-1:0][TRIM_CODE_W-1:0] trims_t;

  state_e                    state_q, state_d;
  phase_e                    phase_q, phase_d;
  logic                      measure_q, measure_d;
  logic [DLY_CODE_W-1:0]     dly_q, dly_d;
  logic [DLY_CODE_W-1:0]     dly_tgt_q, dly_tgt_d;
  logic [VREF_CODE_W-1:0]    vref_q, vref_d;
  logic [VREF_CODE_W-1:0]    vref_tgt_q, vref_tgt_d;
  trims_t                    trim_q, trim_d;
  trims_t                    trim_tgt_q, trim_tgt_d;
  trims_t                    edge_first_q, edge_first_d;
  trims_t                    edge_last_q, edge_last_d;
  logic [TRIMS-1:0]          started_q, started_d;
  logic [TRIMS-1:0]          pass0_q, pass0_d;
  logic [TRIMS-1:0]          found_q, found_d;
  logic [WALK_STEP_W-1:0]    step_q, step_d;
  logic [TRAIN_SETTLE_W-1:0] settle_q, settle_d;
  logic                      run_q, run_d;
  logic [DLY_CODE_W-1:0]     run_first_q, run_first_d;
  logic [DLY_CODE_W:0]       best_len_q, best_len_d;
  logic [DLY_CODE_W-1:0]     best_first_q, best_first_d;
  logic [DLY_CODE_W-1:0]     first_q, first_d;
  logic [DLY_CODE_W-1:0]     last_q, last_d;
  logic [DLY_CODE_W-1:0]     centre_q, centre_d;
  logic                      done_q, done_d;
  err_e                      err_q, err_d;

  logic                      vref_mode;
  logic [DLY_CODE_W-1:0]     code;
  logic [DLY_CODE_W-1:0]     code_max;
  logic [DLY_CODE_W:0]       run_len;
  logic [DLY_CODE_W:0]       cur_len;
  logic [DLY_CODE_W-1:0]     centre;
  logic                      at_target;
  logic                      step_now;
  logic [TRIMS-1:0]          searched;
  logic [TRIMS-1:0]          trim_pass;
  logic [TRIMS-1:0]          ref_pass;
  logic [TRIMS-1:0]          up;
  logic                      last_edge;

  assign vref_mode = (phase_q == PH_VREF);
  assign code      = vref_mode ? DLY_CODE_W'(vref_q) : dly_q;
  assign code_max  = vref_mode ? DLY_CODE_W'(VREF_CODE_MAX) : DLY_CODE_MAX;
  assign at_target = (dly_q == dly_tgt_q) && (vref_q == vref_tgt_q) && (trim_q == trim_tgt_q);
  assign step_now  = (step_q == WALK_STEP_W'(WALK_STEP_CYCLES - 1));
  assign run_len   = {1'b0, code} - {1'b0, run_first_q} + 1'b1;
  assign cur_len   = run_q ? run_len : (DLY_CODE_W+1)'(1);
  assign centre    = best_first_q + DLY_CODE_W'((best_len_q - 1'b1) >> 1);

  assign searched = (phase_q == PH_CKO_FIRST || phase_q == PH_CKO_LAST) ? CKO_TRIMS : OFS_TRIMS;
  assign last_edge = (phase_q == PH_CKO_LAST || phase_q == PH_OFS_LAST);

  assign trim_pass[TRIM_CKO]  = meas_pass_i[CK_O];
  assign trim_pass[TRIM_OFSE] = meas_pass_i[CK_E];
  assign trim_pass[TRIM_OFSO] = meas_pass_i[CK_O];

  // the first result of a search sets its direction: toward the edge from either side
  assign ref_pass = (started_q & pass0_q) | (~started_q & trim_pass);
  assign up       = ~(ref_pass ^ {TRIMS{last_edge}});

  function automatic logic [TRIM_CODE_W-1:0] midway(logic [TRIM_CODE_W-1:0] a,
                                                    logic [TRIM_CODE_W-1:0] b);
    return TRIM_CODE_W'(({1'b0, a} + {1'b0, b} + 1'b1) >> 1);
  endfunction

  always_comb begin
    state_d      = state_q;
    phase_d      = phase_q;
    measure_d    = measure_q;
    dly_d        = dly_q;
    dly_tgt_d    = dly_tgt_q;
    vref_d       = vref_q;
    vref_tgt_d   = vref_tgt_q;
    trim_d       = trim_q;
    trim_tgt_d   = trim_tgt_q;
    edge_first_d = edge_first_q;
    edge_last_d  = edge_last_q;
    started_d    = started_q;
    pass0_d      = pass0_q;
    found_d      = found_q;
    step_d       = step_q;
    settle_d     = settle_q;
    run_d        = run_q;
    run_first_d  = run_first_q;
    best_len_d   = best_len_q;
    best_first_d = best_first_q;
    first_d      = first_q;
    last_d       = last_q;
    centre_d     = centre_q;
    done_d       = done_q;
    err_d        = err_q;

    unique case (state_q)
      IDLE: ;

      // One step of one code at a time, never a jump: a large delay step can give a runt
      // strobe edge, and a trim or vref step is measured like a delay step.
      WALK: begin
        if (at_target) begin
          step_d   = '0;
          settle_d = '0;
          state_d  = IDLE;
          if (measure_q) state_d = SETTLE;
        end else if (step_now) begin
          step_d = '0;
          if (trim_q[TRIM_CKO] != trim_tgt_q[TRIM_CKO]) begin
            trim_d[TRIM_CKO] = (trim_q[TRIM_CKO] < trim_tgt_q[TRIM_CKO]) ?
                               trim_q[TRIM_CKO] + 1'b1 : trim_q[TRIM_CKO] - 1'b1;
          end else if (trim_q[TRIM_OFSE] != trim_tgt_q[TRIM_OFSE]) begin
            trim_d[TRIM_OFSE] = (trim_q[TRIM_OFSE] < trim_tgt_q[TRIM_OFSE]) ?
                                trim_q[TRIM_OFSE] + 1'b1 : trim_q[TRIM_OFSE] - 1'b1;
          end else if (trim_q[TRIM_OFSO] != trim_tgt_q[TRIM_OFSO]) begin
            trim_d[TRIM_OFSO] = (trim_q[TRIM_OFSO] < trim_tgt_q[TRIM_OFSO]) ?
                                trim_q[TRIM_OFSO] + 1'b1 : trim_q[TRIM_OFSO] - 1'b1;
          end else if (vref_q != vref_tgt_q) begin
            vref_d = (vref_q < vref_tgt_q) ? vref_q + 1'b1 : vref_q - 1'b1;
          end else begin
            dly_d = (dly_q < dly_tgt_q) ? dly_q + 1'b1 : dly_q - 1'b1;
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

      MEASURE: begin
        if (meas_done_i) begin
          step_d  = '0;
          state_d = WALK;

          // Sweeps: the delay sweep judges ck_e's checker, the vref sweep both. The longest
          // run of passing codes is kept.
          if (phase_q == PH_DLY || phase_q == PH_VREF) begin
            if (vref_mode ? &meas_pass_i : meas_pass_i[CK_E]) begin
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
            end else if (vref_mode) begin
              vref_tgt_d = vref_q + 1'b1;
            end else begin
              dly_tgt_d = dly_q + 1'b1;
            end

          // Trim searches, one trim or both offsets at once, each on its own checker. At the
          // window's first edge a passing code steps down until it fails and a failing one up
          // until it passes; at the last edge the other way. The edge is the passing code of
          // the two where the result turned.
          end else begin
            for (int t = 0; t < TRIMS; t++) begin
              if (searched[t] && !found_q[t]) begin
                if (!started_q[t]) begin
                  started_d[t] = 1'b1;
                  pass0_d[t]   = trim_pass[t];
                end

                if (started_q[t] && trim_pass[t] != pass0_q[t]) begin
                  found_d[t]    = 1'b1;
                  trim_tgt_d[t] = trim_pass[t] ? trim_q[t] :
                                  up[t] ? trim_q[t] - 1'b1 : trim_q[t] + 1'b1;
                end else if (up[t] ? (trim_q[t] == TRIM_CODE_MAX) : (trim_q[t] == '0)) begin
                  err_d = (t == TRIM_CKO) ? ERR_CKO_RANGE : ERR_OFS_RANGE;
                end else begin
                  trim_tgt_d[t] = up[t] ? trim_q[t] + 1'b1 : trim_q[t] - 1'b1;
                end

                if (last_edge) edge_last_d[t]  = trim_tgt_d[t];
                else           edge_first_d[t] = trim_tgt_d[t];
              end
            end

            // A search at an end of its range stops training: its trims go back to nominal and
            // the swept code to the centre of its window, so the link still runs on ck_e.
            if (err_d != ERR_NONE) begin
              phase_d   = PH_END;
              measure_d = 1'b0;
              done_d    = 1'b1;
              for (int t = 0; t < TRIMS; t++) begin
                if (searched[t]) trim_tgt_d[t] = TRIM_CODE_MID;
              end
              if (searched == CKO_TRIMS) dly_tgt_d  = centre_q;
              else                       vref_tgt_d = VREF_CODE_W'(centre_q);
            end else if ((found_d & searched) == searched) begin
              started_d = '0;
              found_d   = '0;
              unique case (phase_q)
                PH_CKO_FIRST: begin
                  phase_d   = PH_CKO_LAST;
                  dly_tgt_d = last_q;
                end
                PH_CKO_LAST: begin
                  phase_d                = PH_END;
                  measure_d              = 1'b0;
                  done_d                 = 1'b1;
                  dly_tgt_d              = centre_q;
                  trim_tgt_d[TRIM_CKO]   = midway(edge_first_q[TRIM_CKO],
                                                  edge_last_d[TRIM_CKO]);
                end
                PH_OFS_FIRST: begin
                  phase_d    = PH_OFS_LAST;
                  vref_tgt_d = VREF_CODE_W'(last_q);
                end
                default: begin
                  phase_d               = PH_END;
                  measure_d             = 1'b0;
                  done_d                = 1'b1;
                  vref_tgt_d            = VREF_CODE_W'(centre_q);
                  trim_tgt_d[TRIM_OFSE] = midway(edge_first_q[TRIM_OFSE],
                                                 edge_last_d[TRIM_OFSE]);
                  trim_tgt_d[TRIM_OFSO] = midway(edge_first_q[TRIM_OFSO],
                                                 edge_last_d[TRIM_OFSO]);
                end
              endcase
            end
          end
        end
      end

      // An empty window is an error and the code walks back (delay to 0, vref to the middle).
      // Otherwise the searches of the trims start at the window's first edge.
      FINISH: begin
        step_d  = '0;
        state_d = WALK;
        if (best_len_q == '0) begin
          phase_d   = PH_END;
          measure_d = 1'b0;
          done_d    = 1'b1;
          first_d   = '0;
          last_d    = '0;
          if (vref_mode) begin
            err_d      = ERR_VREF_WINDOW;
            vref_tgt_d = VREF_CODE_MID;
          end else begin
            err_d     = ERR_DLY_WINDOW;
            dly_tgt_d = '0;
          end
        end else begin
          first_d   = best_first_q;
          last_d    = best_first_q + best_len_q[DLY_CODE_W-1:0] - 1'b1;
          centre_d  = centre;
          started_d = '0;
          found_d   = '0;
          if (vref_mode) begin
            phase_d    = PH_OFS_FIRST;
            vref_tgt_d = VREF_CODE_W'(best_first_q);
          end else begin
            phase_d   = PH_CKO_FIRST;
            dly_tgt_d = best_first_q;
          end
        end
      end

      default: state_d = IDLE;
    endcase

    // A delay sweep starts from delay code 0 with every trim nominal, a vref sweep from vref
    // code 0 with the offset trims nominal.
    if (start_i) begin
      state_d      = WALK;
      measure_d    = 1'b1;
      step_d       = '0;
      run_d        = 1'b0;
      best_len_d   = '0;
      best_first_d = '0;
      started_d    = '0;
      found_d      = '0;
      done_d       = 1'b0;
      err_d        = ERR_NONE;
      for (int t = 0; t < TRIMS; t++) begin
        if (!vref_mode_i || OFS_TRIMS[t]) begin
          trim_tgt_d[t]   = TRIM_CODE_MID;
          edge_first_d[t] = '0;
          edge_last_d[t]  = '0;
        end
      end
      if (vref_mode_i) begin
        phase_d    = PH_VREF;
        vref_tgt_d = '0;
      end else begin
        phase_d   = PH_DLY;
        dly_tgt_d = '0;
      end
    end else if (abort_i && state_q != IDLE) begin
      state_d    = WALK;
      phase_d    = PH_END;
      measure_d  = 1'b0;
      step_d     = '0;
      done_d     = 1'b0;
      dly_tgt_d  = '0;
      vref_tgt_d = vref_q;
      for (int t = 0; t < TRIMS; t++) begin
        trim_tgt_d[t] = TRIM_CODE_MID;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= IDLE;
      phase_q      <= PH_END;
      measure_q    <= 1'b0;
      dly_q        <= '0;
      dly_tgt_q    <= '0;
      vref_q       <= VREF_CODE_MID;
      vref_tgt_q   <= VREF_CODE_MID;
      trim_q       <= {TRIMS{TRIM_CODE_MID}};
      trim_tgt_q   <= {TRIMS{TRIM_CODE_MID}};
      edge_first_q <= '0;
      edge_last_q  <= '0;
      started_q    <= '0;
      pass0_q      <= '0;
      found_q      <= '0;
      step_q       <= '0;
      settle_q     <= '0;
      run_q        <= 1'b0;
      run_first_q  <= '0;
      best_len_q   <= '0;
      best_first_q <= '0;
      first_q      <= '0;
      last_q       <= '0;
      centre_q     <= '0;
      done_q       <= 1'b0;
      err_q        <= ERR_NONE;
    end else begin
      state_q      <= state_d;
      phase_q      <= phase_d;
      measure_q    <= measure_d;
      dly_q        <= dly_d;
      dly_tgt_q    <= dly_tgt_d;
      vref_q       <= vref_d;
      vref_tgt_q   <= vref_tgt_d;
      trim_q       <= trim_d;
      trim_tgt_q   <= trim_tgt_d;
      edge_first_q <= edge_first_d;
      edge_last_q  <= edge_last_d;
      started_q    <= started_d;
      pass0_q      <= pass0_d;
      found_q      <= found_d;
      step_q       <= step_d;
      settle_q     <= settle_d;
      run_q        <= run_d;
      run_first_q  <= run_first_d;
      best_len_q   <= best_len_d;
      best_first_q <= best_first_d;
      first_q      <= first_d;
      last_q       <= last_d;
      centre_q     <= centre_d;
      done_q       <= done_d;
      err_q        <= err_d;
    end
  end

  assign meas_req_o    = (state_q == MEASURE);
  assign dly_code_o    = dly_q;
  assign vref_code_o   = vref_q;
  assign cko_trim_o    = trim_q[TRIM_CKO];
  assign ofs_e_o       = trim_q[TRIM_OFSE];
  assign ofs_o_o       = trim_q[TRIM_OFSO];
  assign first_o       = first_q;
  assign last_o        = last_q;
  assign cko_first_o   = edge_first_q[TRIM_CKO];
  assign cko_last_o    = edge_last_q[TRIM_CKO];
  assign ofs_e_first_o = edge_first_q[TRIM_OFSE];
  assign ofs_e_last_o  = edge_last_q[TRIM_OFSE];
  assign ofs_o_first_o = edge_first_q[TRIM_OFSO];
  assign ofs_o_last_o  = edge_last_q[TRIM_OFSO];
  assign busy_o        = (state_q != IDLE);
  assign done_o        = done_q && (state_q == IDLE);
  assign err_o         = err_q;

endmodule
