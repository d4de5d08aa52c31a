// ---------------------------------------------------------------------------------------------
// eye_train.sv    Delay and vref sweeps, guarded window, trim searches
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
  output logic [DLY_CODE_W-1:0]  dly_first_o,
  output logic [DLY_CODE_W-1:0]  dly_last_o,
  output logic [DLY_CODE_W-1:0]  coarse_first_o,
  output logic [DLY_CODE_W-1:0]  coarse_last_o,
  output logic [VREF_CODE_W-1:0] vref_first_o,
  output logic [VREF_CODE_W-1:0] vref_last_o,
  output logic [VREF_CODE_W-1:0] level_o,
  output logic [VREF_CODE_W-1:0] guard_o,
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

  typedef enum logic [3:0] {
    PH_DLY,
    PH_HEIGHT,
    PH_GUARD_FIRST,
    PH_GUARD_LAST,
    PH_CKO_FIRST,
    PH_CKO_LAST,
    PH_VREF,
    PH_OFS_FIRST,
    PH_OFS_LAST,
    PH_END
  } phase_e;

  // one offset trim a sampler, indexed as its checker's pass bit (CK_E, CK_O)
  typedef logic [1:0][TRIM_CODE_W-1:0] ofs_t;

  state_e                    state_q, state_d;
  phase_e                    phase_q, phase_d;
  logic                      measure_q, measure_d;
  logic [DLY_CODE_W-1:0]     dly_q, dly_d;
  logic [DLY_CODE_W-1:0]     dly_tgt_q, dly_tgt_d;
  logic [VREF_CODE_W-1:0]    vref_q, vref_d;
  logic [VREF_CODE_W-1:0]    vref_tgt_q, vref_tgt_d;
  logic [TRIM_CODE_W-1:0]    cko_q, cko_d;
  logic [TRIM_CODE_W-1:0]    cko_tgt_q, cko_tgt_d;
  logic [TRIM_CODE_W-1:0]    cko_first_q, cko_first_d;
  logic [TRIM_CODE_W-1:0]    cko_last_q, cko_last_d;
  ofs_t                      ofs_q, ofs_d;
  ofs_t                      ofs_tgt_q, ofs_tgt_d;
  ofs_t                      ofs_first_q, ofs_first_d;
  ofs_t                      ofs_last_q, ofs_last_d;
  logic [1:0]                ofs_started_q, ofs_started_d;
  logic [1:0]                ofs_pass0_q, ofs_pass0_d;
  logic [1:0]                ofs_found_q, ofs_found_d;
  logic                      started_q, started_d;
  logic                      pass0_q, pass0_d;
  logic                      second_q, second_d;
  logic                      both_seen_q, both_seen_d;
  logic [WALK_STEP_W-1:0]    step_q, step_d;
  logic [TRAIN_SETTLE_W-1:0] settle_q, settle_d;
  logic                      run_q, run_d;
  logic [DLY_CODE_W-1:0]     run_first_q, run_first_d;
  logic [DLY_CODE_W:0]       best_len_q, best_len_d;
  logic [DLY_CODE_W-1:0]     best_first_q, best_first_d;
  logic [DLY_CODE_W-1:0]     coarse_first_q, coarse_first_d;
  logic [DLY_CODE_W-1:0]     coarse_last_q, coarse_last_d;
  logic [DLY_CODE_W-1:0]     first_q, first_d;
  logic [DLY_CODE_W-1:0]     last_q, last_d;
  logic [VREF_CODE_W-1:0]    vref_first_q, vref_first_d;
  logic [VREF_CODE_W-1:0]    vref_last_q, vref_last_d;
  logic [VREF_CODE_W-1:0]    level_q, level_d;
  logic [VREF_CODE_W-1:0]    guard_q, guard_d;
  logic                      done_q, done_d;
  err_e                      err_q, err_d;

  logic                      on_vref;
  logic [DLY_CODE_W-1:0]     code;
  logic [DLY_CODE_W-1:0]     code_max;
  logic [DLY_CODE_W:0]       run_len;
  logic [DLY_CODE_W:0]       cur_len;
  logic [DLY_CODE_W-1:0]     sweep_first;
  logic [DLY_CODE_W-1:0]     sweep_last;
  logic [DLY_CODE_W-1:0]     sweep_centre;
  logic [VREF_CODE_W-1:0]    sweep_guard;
  logic                      sweep_pass;
  logic                      both_pass;
  logic                      fresh;
  logic                      on_trim;
  logic                      level_pass;
  logic [VREF_CODE_W-1:0]    level_hi;
  logic [VREF_CODE_W-1:0]    level_lo;
  logic                      at_target;
  logic                      step_now;
  logic                      last_edge;
  logic                      ref_pass;
  logic                      up;
  logic [TRIM_CODE_W-1:0]    cko_next;
  logic                      on_ofs;
  logic [1:0]                ofs_ref;
  logic [1:0]                ofs_up;
  logic [VREF_CODE_W-1:0]    vref_centre;
  logic [VREF_CODE_W-1:0]    vref_mirror;

  function automatic logic [DLY_CODE_W-1:0] centre_of(logic [DLY_CODE_W-1:0] first,
                                                      logic [DLY_CODE_W-1:0] last);
    return first + ((last - first) >> 1);
  endfunction

  function automatic logic [TRIM_CODE_W-1:0] step_to(logic [TRIM_CODE_W-1:0] now,
                                                     logic [TRIM_CODE_W-1:0] target);
    return (now < target) ? now + 1'b1 : now - 1'b1;
  endfunction

  function automatic logic [TRIM_CODE_W-1:0] midway(logic [TRIM_CODE_W-1:0] a,
                                                    logic [TRIM_CODE_W-1:0] b);
    return TRIM_CODE_W'(({1'b0, a} + {1'b0, b} + 1'b1) >> 1);
  endfunction

  // sweeps
  assign on_vref      = (phase_q == PH_HEIGHT || phase_q == PH_VREF);
  assign code         = on_vref ? DLY_CODE_W'(vref_q) : dly_q;
  assign code_max     = on_vref ? DLY_CODE_W'(VREF_CODE_MAX) : DLY_CODE_MAX;
  assign run_len      = {1'b0, code} - {1'b0, run_first_q} + 1'b1;
  assign cur_len      = (run_q && !fresh) ? run_len : (DLY_CODE_W+1)'(1);
  assign sweep_first  = best_first_q;
  assign sweep_last   = best_first_q + best_len_q[DLY_CODE_W-1:0] - 1'b1;
  assign sweep_centre = centre_of(sweep_first, sweep_last);
  assign sweep_guard  = VREF_CODE_W'((sweep_last - sweep_first) >> 2);
  assign both_pass    = &meas_pass_i;

  // The height sweep takes the codes where both checkers pass, because one vref serves both
  // samplers. Until the first such code it keeps ck_e's own window, which stands when ck_o is
  // so far off at the coarse centre that both never pass together; the trim search then
  // finds ck_o.
  always_comb begin
    sweep_pass = meas_pass_i[CK_E];
    fresh      = 1'b0;
    if (phase_q == PH_VREF) begin
      sweep_pass = both_pass;
    end else if (phase_q == PH_HEIGHT) begin
      sweep_pass = both_pass || (!both_seen_q && meas_pass_i[CK_E]);
      fresh      = both_pass && !both_seen_q;
    end
  end

  // Two guard levels, each inside the height sweep's window, so neither needs a clamp. The
  // guarded sweep judges ck_e's checker and the ck_o trim searches ck_o's.
  assign level_hi   = level_q + guard_q;
  assign level_lo   = level_q - guard_q;
  assign on_trim    = (phase_q == PH_CKO_FIRST || phase_q == PH_CKO_LAST);
  assign level_pass = on_trim ? meas_pass_i[CK_O] : meas_pass_i[CK_E];

  assign at_target = (dly_q == dly_tgt_q) && (vref_q == vref_tgt_q) && (cko_q == cko_tgt_q)
                     && (ofs_q == ofs_tgt_q);
  assign step_now  = (step_q == WALK_STEP_W'(WALK_STEP_CYCLES - 1));
  assign last_edge = (phase_q == PH_GUARD_LAST || phase_q == PH_CKO_LAST
                      || phase_q == PH_OFS_LAST);

  // the first result of a trim search sets its direction: toward the edge from either side
  assign ref_pass = started_q ? pass0_q : level_pass;
  assign up       = ~(ref_pass ^ last_edge);

  // Each offset trim is searched on its own checker, both at once. A higher code raises the
  // sampler's trip point, so the trims step like the ck_o trim, toward the edge from either
  // side.
  assign on_ofs  = (phase_q == PH_OFS_FIRST || phase_q == PH_OFS_LAST);
  assign ofs_ref = (ofs_started_q & ofs_pass0_q) | (~ofs_started_q & meas_pass_i);
  assign ofs_up  = ~(ofs_ref ^ {2{last_edge}});

  // The last edge is searched as far above the window's centre as the first lies below it,
  // one code inside the window's last code when the window holds an even number of codes. The
  // midway code then centres each trip point on the code vref returns to, not half a vref step
  // off it.
  assign vref_centre = vref_first_q + ((vref_last_q - vref_first_q) >> 1);
  assign vref_mirror = vref_centre + (vref_centre - vref_first_q);

  always_comb begin
    state_d        = state_q;
    phase_d        = phase_q;
    measure_d      = measure_q;
    dly_d          = dly_q;
    dly_tgt_d      = dly_tgt_q;
    vref_d         = vref_q;
    vref_tgt_d     = vref_tgt_q;
    cko_d          = cko_q;
    cko_tgt_d      = cko_tgt_q;
    cko_first_d    = cko_first_q;
    cko_last_d     = cko_last_q;
    ofs_d          = ofs_q;
    ofs_tgt_d      = ofs_tgt_q;
    ofs_first_d    = ofs_first_q;
    ofs_last_d     = ofs_last_q;
    ofs_started_d  = ofs_started_q;
    ofs_pass0_d    = ofs_pass0_q;
    ofs_found_d    = ofs_found_q;
    started_d      = started_q;
    pass0_d        = pass0_q;
    second_d       = second_q;
    both_seen_d    = both_seen_q;
    step_d         = step_q;
    settle_d       = settle_q;
    run_d          = run_q;
    run_first_d    = run_first_q;
    best_len_d     = best_len_q;
    best_first_d   = best_first_q;
    coarse_first_d = coarse_first_q;
    coarse_last_d  = coarse_last_q;
    first_d        = first_q;
    last_d         = last_q;
    vref_first_d   = vref_first_q;
    vref_last_d    = vref_last_q;
    level_d        = level_q;
    guard_d        = guard_q;
    done_d         = done_q;
    err_d          = err_q;
    cko_next       = cko_q;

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
          if (cko_q != cko_tgt_q) begin
            cko_d = step_to(cko_q, cko_tgt_q);
          end else if (ofs_q[CK_E] != ofs_tgt_q[CK_E]) begin
            ofs_d[CK_E] = step_to(ofs_q[CK_E], ofs_tgt_q[CK_E]);
          end else if (ofs_q[CK_O] != ofs_tgt_q[CK_O]) begin
            ofs_d[CK_O] = step_to(ofs_q[CK_O], ofs_tgt_q[CK_O]);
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

          // Sweeps: the longest run of passing codes is kept.
          if (phase_q == PH_DLY || on_vref) begin
            if (sweep_pass) begin
              run_d       = 1'b1;
              run_first_d = (run_q && !fresh) ? run_first_q : code;
              if (cur_len > best_len_q || fresh) begin
                best_len_d   = cur_len;
                best_first_d = (run_q && !fresh) ? run_first_q : code;
              end
            end else begin
              run_d = 1'b0;
            end
            if (fresh) both_seen_d = 1'b1;

            if (code == code_max) begin
              state_d = FINISH;
            end else if (on_vref) begin
              vref_tgt_d = vref_q + 1'b1;
            end else begin
              dly_tgt_d = dly_q + 1'b1;
            end

          // Offset trims at the vref window's first code, then at its mirror code. At the
          // first a passing code steps down until it fails and a failing one up until it
          // passes, at the mirror the other way, and the edge is the passing code of the two
          // where it turned. A trim whose edge is found waits there for the other.
          end else if (on_ofs) begin
            for (int s = 0; s < 2; s++) begin
              if (!ofs_found_q[s]) begin
                if (!ofs_started_q[s]) begin
                  ofs_started_d[s] = 1'b1;
                  ofs_pass0_d[s]   = meas_pass_i[s];
                end

                if (ofs_started_q[s] && meas_pass_i[s] != ofs_pass0_q[s]) begin
                  ofs_found_d[s] = 1'b1;
                  if (!meas_pass_i[s]) ofs_tgt_d[s] = ofs_up[s] ? ofs_q[s] - 1'b1
                                                                : ofs_q[s] + 1'b1;
                end else if (ofs_up[s] ? (ofs_q[s] == TRIM_CODE_MAX) : (ofs_q[s] == '0)) begin
                  err_d = ERR_OFS_RANGE;
                end else begin
                  ofs_tgt_d[s] = ofs_up[s] ? ofs_q[s] + 1'b1 : ofs_q[s] - 1'b1;
                end

                if (last_edge) ofs_last_d[s]  = ofs_tgt_d[s];
                else           ofs_first_d[s] = ofs_tgt_d[s];
              end
            end

            // A trim at an end of its range stops training. Both trims go back to nominal
            // and vref to the window's centre, so the link still runs on the shared vref.
            if (err_d == ERR_OFS_RANGE) begin
              phase_d    = PH_END;
              measure_d  = 1'b0;
              done_d     = 1'b1;
              ofs_tgt_d  = {2{TRIM_CODE_MID}};
              vref_tgt_d = vref_centre;
            end else if (&ofs_found_d) begin
              ofs_started_d = '0;
              ofs_found_d   = '0;
              if (last_edge) begin
                phase_d         = PH_END;
                measure_d       = 1'b0;
                done_d          = 1'b1;
                vref_tgt_d      = vref_centre;
                ofs_tgt_d[CK_E] = midway(ofs_first_q[CK_E], ofs_last_d[CK_E]);
                ofs_tgt_d[CK_O] = midway(ofs_first_q[CK_O], ofs_last_d[CK_O]);
              end else begin
                phase_d    = PH_OFS_LAST;
                vref_tgt_d = vref_mirror;
              end
            end

          // A delay code passes at both guard levels. The level vref stands at is measured
          // first, and the other only after a pass there, so vref crosses between them once a
          // code.
          end else if (level_pass && !second_q && guard_q != '0 && !on_trim) begin
            second_d   = 1'b1;
            vref_tgt_d = (vref_q == level_hi) ? level_lo : level_hi;

          end else begin
            if (!on_trim) second_d = 1'b0;
            unique case (phase_q)

              // guarded window, searched inward from each end of the coarse one
              PH_GUARD_FIRST: begin
                if (level_pass) begin
                  first_d   = dly_q;
                  phase_d   = PH_GUARD_LAST;
                  dly_tgt_d = coarse_last_q;
                end else if (dly_q == coarse_last_q) begin
                  err_d = ERR_GUARD_WINDOW;
                end else begin
                  dly_tgt_d = dly_q + 1'b1;
                end
              end

              PH_GUARD_LAST: begin
                if (level_pass) begin
                  last_d    = dly_q;
                  phase_d   = PH_CKO_FIRST;
                  dly_tgt_d = first_q;
                  started_d = 1'b0;
                end else if (dly_q == first_q) begin
                  err_d = ERR_GUARD_WINDOW;
                end else begin
                  dly_tgt_d = dly_q - 1'b1;
                end
              end

              // ck_o trim at each edge of the guarded window, first at the level vref stands
              // at. At the first edge a passing code steps down until it fails and a failing
              // one up until it passes; at the last edge the other way. The passing code of
              // the two where it turned is then measured at the other level and, while it
              // fails there, the search steps on inward. Each level's passing codes form a
              // run from the inner side, so this gives the code where both pass.
              default: begin
                if (!started_q) begin
                  started_d = 1'b1;
                  pass0_d   = level_pass;
                end

                if (started_q && level_pass != pass0_q) begin
                  if (!level_pass) cko_next = up ? cko_q - 1'b1 : cko_q + 1'b1;
                  if (!second_q && guard_q != '0) begin
                    second_d   = 1'b1;
                    pass0_d    = 1'b0;
                    cko_tgt_d  = cko_next;
                    vref_tgt_d = (vref_q == level_hi) ? level_lo : level_hi;
                  end else if (last_edge) begin
                    phase_d    = PH_END;
                    measure_d  = 1'b0;
                    done_d     = 1'b1;
                    dly_tgt_d  = centre_of(first_q, last_q);
                    vref_tgt_d = level_q;
                    cko_tgt_d  = midway(cko_first_q, cko_next);
                  end else begin
                    phase_d   = PH_CKO_LAST;
                    started_d = 1'b0;
                    second_d  = 1'b0;
                    dly_tgt_d = last_q;
                    cko_tgt_d = cko_next;
                  end
                end else if (up ? (cko_q == TRIM_CODE_MAX) : (cko_q == '0)) begin
                  err_d = ERR_CKO_RANGE;
                end else begin
                  cko_next  = up ? cko_q + 1'b1 : cko_q - 1'b1;
                  cko_tgt_d = cko_next;
                end

                if (last_edge) cko_last_d  = cko_next;
                else           cko_first_d = cko_next;
              end
            endcase

            // Range and window errors stop training. A closed guarded window walks the delay
            // code back to 0; a trim at an end of its range goes back to nominal with the
            // delay code on the guarded window's centre, so the link still runs on ck_e.
            if (err_d == ERR_GUARD_WINDOW) begin
              phase_d    = PH_END;
              measure_d  = 1'b0;
              done_d     = 1'b1;
              first_d    = '0;
              last_d     = '0;
              dly_tgt_d  = '0;
              vref_tgt_d = level_q;
            end else if (err_d == ERR_CKO_RANGE) begin
              phase_d    = PH_END;
              measure_d  = 1'b0;
              done_d     = 1'b1;
              cko_tgt_d  = TRIM_CODE_MID;
              dly_tgt_d  = centre_of(first_q, last_q);
              vref_tgt_d = level_q;
            end
          end
        end
      end

      // An empty window is an error: the delay code walks back to 0, vref to the middle.
      FINISH: begin
        step_d       = '0;
        state_d      = WALK;
        run_d        = 1'b0;
        best_len_d   = '0;
        best_first_d = '0;
        if (best_len_q == '0) begin
          phase_d   = PH_END;
          measure_d = 1'b0;
          done_d    = 1'b1;
          if (phase_q == PH_DLY) begin
            err_d     = ERR_DLY_WINDOW;
            dly_tgt_d = '0;
          end else begin
            err_d      = ERR_VREF_WINDOW;
            vref_tgt_d = VREF_CODE_MID;
          end
        end else begin
          unique case (phase_q)
            PH_DLY: begin
              coarse_first_d = sweep_first;
              coarse_last_d  = sweep_last;
              phase_d        = PH_HEIGHT;
              dly_tgt_d      = sweep_centre;
              vref_tgt_d     = '0;
            end

            // The guard is a quarter of the eye's height at the coarse centre, so the guarded
            // sweep judges the middle half of it, and both levels lie inside both samplers'
            // eyes there.
            PH_HEIGHT: begin
              level_d    = VREF_CODE_W'(sweep_centre);
              guard_d    = sweep_guard;
              phase_d    = PH_GUARD_FIRST;
              second_d   = 1'b0;
              vref_tgt_d = VREF_CODE_W'(sweep_centre) + sweep_guard;
              dly_tgt_d  = coarse_first_q;
            end

            // the offset trims are searched at the vref window's edges
            default: begin
              vref_first_d  = VREF_CODE_W'(sweep_first);
              vref_last_d   = VREF_CODE_W'(sweep_last);
              phase_d       = PH_OFS_FIRST;
              ofs_started_d = '0;
              ofs_found_d   = '0;
              vref_tgt_d    = VREF_CODE_W'(sweep_first);
            end
          endcase
        end
      end

      default: state_d = IDLE;
    endcase

    // A delay stage starts from delay code 0 with every trim nominal and the vref code in use,
    // a vref stage from vref code 0 at the trained delay code and ck_o trim with the offset
    // trims nominal.
    if (start_i) begin
      state_d      = WALK;
      measure_d    = 1'b1;
      step_d       = '0;
      run_d        = 1'b0;
      best_len_d   = '0;
      best_first_d = '0;
      started_d    = 1'b0;
      second_d     = 1'b0;
      both_seen_d  = 1'b0;
      done_d        = 1'b0;
      err_d         = ERR_NONE;
      ofs_tgt_d     = {2{TRIM_CODE_MID}};
      ofs_first_d   = '0;
      ofs_last_d    = '0;
      ofs_started_d = '0;
      ofs_found_d   = '0;
      if (vref_mode_i) begin
        phase_d      = PH_VREF;
        vref_tgt_d   = '0;
        vref_first_d = '0;
        vref_last_d  = '0;
      end else begin
        phase_d        = PH_DLY;
        dly_tgt_d      = '0;
        cko_tgt_d      = TRIM_CODE_MID;
        coarse_first_d = '0;
        coarse_last_d  = '0;
        first_d        = '0;
        last_d         = '0;
        level_d        = '0;
        guard_d        = '0;
        cko_first_d    = '0;
        cko_last_d     = '0;
      end
    end else if (abort_i && state_q != IDLE) begin
      state_d    = WALK;
      phase_d    = PH_END;
      measure_d  = 1'b0;
      step_d     = '0;
      done_d     = 1'b0;
      dly_tgt_d  = '0;
      vref_tgt_d = vref_q;
      cko_tgt_d  = TRIM_CODE_MID;
      ofs_tgt_d  = {2{TRIM_CODE_MID}};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= IDLE;
      phase_q        <= PH_END;
      measure_q      <= 1'b0;
      dly_q          <= '0;
      dly_tgt_q      <= '0;
      vref_q         <= VREF_CODE_MID;
      vref_tgt_q     <= VREF_CODE_MID;
      cko_q          <= TRIM_CODE_MID;
      cko_tgt_q      <= TRIM_CODE_MID;
      cko_first_q    <= '0;
      cko_last_q     <= '0;
      ofs_q          <= {2{TRIM_CODE_MID}};
      ofs_tgt_q      <= {2{TRIM_CODE_MID}};
      ofs_first_q    <= '0;
      ofs_last_q     <= '0;
      ofs_started_q  <= '0;
      ofs_pass0_q    <= '0;
      ofs_found_q    <= '0;
      started_q      <= 1'b0;
      pass0_q        <= 1'b0;
      second_q       <= 1'b0;
      both_seen_q    <= 1'b0;
      step_q         <= '0;
      settle_q       <= '0;
      run_q          <= 1'b0;
      run_first_q    <= '0;
      best_len_q     <= '0;
      best_first_q   <= '0;
      coarse_first_q <= '0;
      coarse_last_q  <= '0;
      first_q        <= '0;
      last_q         <= '0;
      vref_first_q   <= '0;
      vref_last_q    <= '0;
      level_q        <= '0;
      guard_q        <= '0;
      done_q         <= 1'b0;
      err_q          <= ERR_NONE;
    end else begin
      state_q        <= state_d;
      phase_q        <= phase_d;
      measure_q      <= measure_d;
      dly_q          <= dly_d;
      dly_tgt_q      <= dly_tgt_d;
      vref_q         <= vref_d;
      vref_tgt_q     <= vref_tgt_d;
      cko_q          <= cko_d;
      cko_tgt_q      <= cko_tgt_d;
      cko_first_q    <= cko_first_d;
      cko_last_q     <= cko_last_d;
      ofs_q          <= ofs_d;
      ofs_tgt_q      <= ofs_tgt_d;
      ofs_first_q    <= ofs_first_d;
      ofs_last_q     <= ofs_last_d;
      ofs_started_q  <= ofs_started_d;
      ofs_pass0_q    <= ofs_pass0_d;
      ofs_found_q    <= ofs_found_d;
      started_q      <= started_d;
      pass0_q        <= pass0_d;
      second_q       <= second_d;
      both_seen_q    <= both_seen_d;
      step_q         <= step_d;
      settle_q       <= settle_d;
      run_q          <= run_d;
      run_first_q    <= run_first_d;
      best_len_q     <= best_len_d;
      best_first_q   <= best_first_d;
      coarse_first_q <= coarse_first_d;
      coarse_last_q  <= coarse_last_d;
      first_q        <= first_d;
      last_q         <= last_d;
      vref_first_q   <= vref_first_d;
      vref_last_q    <= vref_last_d;
      level_q        <= level_d;
      guard_q        <= guard_d;
      done_q         <= done_d;
      err_q          <= err_d;
    end
  end

  assign meas_req_o     = (state_q == MEASURE);
  assign dly_code_o     = dly_q;
  assign vref_code_o    = vref_q;
  assign cko_trim_o     = cko_q;
  assign dly_first_o    = first_q;
  assign dly_last_o     = last_q;
  assign coarse_first_o = coarse_first_q;
  assign coarse_last_o  = coarse_last_q;
  assign vref_first_o   = vref_first_q;
  assign vref_last_o    = vref_last_q;
  assign level_o        = level_q;
  assign guard_o        = guard_q;
  assign cko_first_o    = cko_first_q;
  assign cko_last_o     = cko_last_q;
  assign ofs_e_o        = ofs_q[CK_E];
  assign ofs_o_o        = ofs_q[CK_O];
  assign ofs_e_first_o  = ofs_first_q[CK_E];
  assign ofs_e_last_o   = ofs_last_q[CK_E];
  assign ofs_o_first_o  = ofs_first_q[CK_O];
  assign ofs_o_last_o   = ofs_last_q[CK_O];
  assign busy_o         = (state_q != IDLE);
  assign done_o         = done_q && (state_q == IDLE);
  assign err_o          = err_q;

endmodule
