// ---------------------------------------------------------------------------------------------
// zq_cal.sv    Pull-up and pull-down impedance search
// ---------------------------------------------------------------------------------------------

module zq_cal
  import ambl_pkg::*;
(
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   start_i,
  input  logic                   abort_i,
  input  logic                   cmp_i,
  output logic                   cal_en_o,
  output logic                   sel_mid_o,
  output logic                   sel_pd_o,
  output logic [VREF_CODE_W-1:0] vref_code_o,
  output logic [ZQ_CODE_W-1:0]   pu_code_o,
  output logic [ZQ_CODE_W-1:0]   pd_code_o,
  output logic                   busy_o,
  output logic                   done_o,
  output logic [ERR_W-1:0]       err_o
);

  typedef enum logic [1:0] {
    IDLE,
    NULL_SEARCH,
    PU_SEARCH,
    PD_SEARCH
  } state_e;

  state_e                 state_q, state_d;
  logic [ZQ_SETTLE_W-1:0] settle_q, settle_d;
  logic [VREF_CODE_W-1:0] vref_q, vref_d;
  logic [ZQ_CODE_W-1:0]   pu_q, pu_d;
  logic [ZQ_CODE_W-1:0]   pd_q, pd_d;
  logic                   done_q, done_d;
  err_e                   err_q, err_d;
  logic                   settled;

  assign settled = (settle_q == ZQ_SETTLE_W'(ZQ_SETTLE_CYCLES - 1));

  // ------------------------------------------------------------------------------------------
  // Search
  // ------------------------------------------------------------------------------------------
  always_comb begin
    state_d  = state_q;
    settle_d = settle_q;
    vref_d   = vref_q;
    pu_d     = pu_q;
    pd_d     = pd_q;
    done_d   = done_q;
    err_d    = err_q;

    if (state_q != IDLE) begin
      settle_d = settled ? '0 : settle_q + 1'b1;
    end

    unique case (state_q)
      IDLE: ;

      // vref counts up until the comparator reads vmid below it
      NULL_SEARCH: begin
        if (settled) begin
          if (!cmp_i || vref_q == VREF_CODE_MAX) begin
            if (cmp_i || vref_q == '0 || vref_q == VREF_CODE_MAX) begin
              err_d   = ERR_ZQ_NULL;
              done_d  = 1'b1;
              state_d = IDLE;
            end else begin
              state_d = PU_SEARCH;
              pu_d    = ZQ_CODE_MAX;
            end
          end else begin
            vref_d = vref_q + 1'b1;
          end
        end
      end

      // Leg A against RZQ: the pull-up count falls from the top until zq is below vref. Counting
      // down ends this search on a 1 to 0 change, as the null does, so the comparator's
      // hysteresis is nulled with its offset.
      PU_SEARCH: begin
        if (settled) begin
          if (!cmp_i || pu_q == '0) begin
            if (cmp_i || pu_q == '0 || pu_q == ZQ_CODE_MAX) begin
              err_d   = ERR_ZQ_PULL_UP;
              done_d  = 1'b1;
              state_d = IDLE;
            end else begin
              state_d = PD_SEARCH;
            end
          end else begin
            pu_d = pu_q - 1'b1;
          end
        end
      end

      // leg B at the found pull-up: pull-down count rises until zq_int is below vref
      PD_SEARCH: begin
        if (settled) begin
          if (!cmp_i || pd_q == ZQ_CODE_MAX) begin
            if (cmp_i || pd_q == '0 || pd_q == ZQ_CODE_MAX) begin
              err_d = ERR_ZQ_PULL_DOWN;
            end
            done_d  = 1'b1;
            state_d = IDLE;
          end else begin
            pd_d = pd_q + 1'b1;
          end
        end
      end

      default: state_d = IDLE;
    endcase

    if (start_i) begin
      state_d  = NULL_SEARCH;
      settle_d = '0;
      vref_d   = '0;
      pu_d     = '0;
      pd_d     = '0;
      done_d   = 1'b0;
      err_d    = ERR_NONE;
    end else if (abort_i) begin
      state_d  = IDLE;
      settle_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= IDLE;
      settle_q <= '0;
      vref_q   <= '0;
      pu_q     <= '0;
      pd_q     <= '0;
      done_q   <= 1'b0;
      err_q    <= ERR_NONE;
    end else begin
      state_q  <= state_d;
      settle_q <= settle_d;
      vref_q   <= vref_d;
      pu_q     <= pu_d;
      pd_q     <= pd_d;
      done_q   <= done_d;
      err_q    <= err_d;
    end
  end

  // ------------------------------------------------------------------------------------------
  // Replica control
  // ------------------------------------------------------------------------------------------
  // The replica is on only while a search runs, so it is off in mission mode and after an error.
  assign cal_en_o    = (state_q != IDLE);
  assign sel_mid_o   = (state_q == NULL_SEARCH);
  assign sel_pd_o    = (state_q == PD_SEARCH);
  assign vref_code_o = vref_q;
  assign pu_code_o   = pu_q;
  assign pd_code_o   = pd_q;
  assign busy_o      = (state_q != IDLE);
  assign done_o      = done_q;
  assign err_o       = err_q;

endmodule
