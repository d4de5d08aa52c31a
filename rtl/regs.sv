// ---------------------------------------------------------------------------------------------
// regs.sv    Register block
// ---------------------------------------------------------------------------------------------

module regs
  import ambl_pkg::*;
(
  input  logic                   clk_i,
  input  logic                   rst_ni,

  // register port
  input  logic [REG_ADDR_W-1:0]  addr_i,
  input  logic [REG_DATA_W-1:0]  wdata_i,
  input  logic                   write_i,
  input  logic                   read_i,
  output logic [REG_DATA_W-1:0]  rdata_o,
  output logic [1:0]             error_o,

  // control
  output logic                   start_o,
  output logic                   clear_o,
  output logic                   cal_en_o,
  output logic                   dly_en_o,
  output logic                   vref_en_o,
  output logic                   align_en_o,
  output logic [BST_W-1:0]       bst_o,
  output logic [BDLY_W-1:0]      bdly_o,

  // status
  input  logic [3:0]             state_i,
  input  logic                   busy_i,
  input  logic                   lock_i,
  input  logic [ERR_W-1:0]       err_i,
  input  logic [ZQ_CODE_W-1:0]   pu_code_i,
  input  logic [ZQ_CODE_W-1:0]   pd_code_i,
  input  logic [VREF_CODE_W-1:0] vref_null_i,
  input  logic [VREF_CODE_W-1:0] vref_code_i,
  input  logic [DLY_CODE_W-1:0]  dly_code_i,
  input  logic [TRIM_CODE_W-1:0] cko_trim_i,
  input  logic [TRIM_CODE_W-1:0] ofs_e_i,
  input  logic [TRIM_CODE_W-1:0] ofs_o_i,
  input  logic [SHIFT_W-1:0]     shift_i,
  input  logic [DLY_CODE_W-1:0]  dly_first_i,
  input  logic [DLY_CODE_W-1:0]  dly_last_i,
  input  logic [DLY_CODE_W-1:0]  coarse_first_i,
  input  logic [DLY_CODE_W-1:0]  coarse_last_i,
  input  logic [VREF_CODE_W-1:0] vref_first_i,
  input  logic [VREF_CODE_W-1:0] vref_last_i,
  input  logic [VREF_CODE_W-1:0] level_i,
  input  logic [VREF_CODE_W-1:0] guard_i,
  input  logic [TRIM_CODE_W-1:0] cko_first_i,
  input  logic [TRIM_CODE_W-1:0] cko_last_i,
  input  logic [TRIM_CODE_W-1:0] ofs_e_first_i,
  input  logic [TRIM_CODE_W-1:0] ofs_e_last_i,
  input  logic [TRIM_CODE_W-1:0] ofs_o_first_i,
  input  logic [TRIM_CODE_W-1:0] ofs_o_last_i,
  input  logic [WORD_W-1:0]      err_words_i,
  input  logic [WORD_W-1:0]      err_bits_i
);

  logic [REG_DATA_W-1:0] ctrl_q, ctrl_d;
  logic [REG_DATA_W-1:0] boost_q, boost_d;
  logic [REG_DATA_W-1:0] rdata_q, rdata_d;
  reg_err_e              error_q, error_d;
  logic                  start_q, start_d;
  logic                  clear_q, clear_d;
  logic [REG_DATA_W-1:0] value;
  logic                  found;
  logic                  writable;

  // ------------------------------------------------------------------------------------------
  // Read map
  // ------------------------------------------------------------------------------------------
  always_comb begin
    value    = '0;
    found    = 1'b1;
    writable = 1'b0;
    unique case (addr_i)
      REG_CTRL: begin
        value    = ctrl_q;
        writable = 1'b1;
      end
      REG_STATUS:      value = REG_DATA_W'({err_i != '0, lock_i, busy_i, state_i});
      REG_ERR_CODE:    value = REG_DATA_W'(err_i);
      REG_PU_CODE:     value = REG_DATA_W'(pu_code_i);
      REG_PD_CODE:     value = REG_DATA_W'(pd_code_i);
      REG_VREF_NULL:   value = REG_DATA_W'(vref_null_i);
      REG_VREF_CODE:   value = REG_DATA_W'(vref_code_i);
      REG_DLY_CODE:    value = REG_DATA_W'(dly_code_i);
      REG_SHIFT:       value = REG_DATA_W'(shift_i);
      REG_BOOST: begin
        value    = boost_q;
        writable = 1'b1;
      end
      REG_DLY_WINDOW:  value = {1'b0, dly_last_i, 1'b0, dly_first_i};
      REG_VREF_WINDOW: value = {2'b0, vref_last_i, 2'b0, vref_first_i};
      REG_ERR_WORDS:   value = err_words_i;
      REG_ERR_BITS:    value = err_bits_i;
      REG_CKO_TRIM:    value = REG_DATA_W'(cko_trim_i);
      REG_CKO_EDGES:   value = {2'b0, cko_last_i, 2'b0, cko_first_i};
      REG_DLY_COARSE:  value = {1'b0, coarse_last_i, 1'b0, coarse_first_i};
      REG_GUARD:       value = {2'b0, level_i, 2'b0, guard_i};
      REG_OFS_E_TRIM:  value = REG_DATA_W'(ofs_e_i);
      REG_OFS_O_TRIM:  value = REG_DATA_W'(ofs_o_i);
      REG_OFS_E_EDGES: value = {2'b0, ofs_e_last_i, 2'b0, ofs_e_first_i};
      REG_OFS_O_EDGES: value = {2'b0, ofs_o_last_i, 2'b0, ofs_o_first_i};
      default:         found = 1'b0;
    endcase
  end

  // ------------------------------------------------------------------------------------------
  // Access
  // ------------------------------------------------------------------------------------------
  always_comb begin
    ctrl_d  = ctrl_q;
    boost_d = boost_q;
    rdata_d = rdata_q;
    error_d = error_q;
    start_d = 1'b0;
    clear_d = 1'b0;

    if (write_i) begin
      if (!found) begin
        error_d = REG_NO_ADDR;
      end else if (!writable) begin
        error_d = REG_READ_ONLY;
      end else begin
        error_d = REG_OK;
        if (addr_i == REG_CTRL) begin
          ctrl_d  = wdata_i & CTRL_STORED;
          start_d = wdata_i[CTRL_START];
          clear_d = wdata_i[CTRL_CLEAR];
        end else begin
          boost_d = wdata_i & BOOST_STORED;
        end
      end
    end else if (read_i) begin
      error_d = REG_OK;
      if (!found) error_d = REG_NO_ADDR;
      rdata_d = value;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q  <= CTRL_RESET;
      boost_q <= BOOST_RESET;
      rdata_q <= '0;
      error_q <= REG_OK;
      start_q <= 1'b0;
      clear_q <= 1'b0;
    end else begin
      ctrl_q  <= ctrl_d;
      boost_q <= boost_d;
      rdata_q <= rdata_d;
      error_q <= error_d;
      start_q <= start_d;
      clear_q <= clear_d;
    end
  end

  assign rdata_o    = rdata_q;
  assign error_o    = error_q;
  assign start_o    = start_q;
  assign clear_o    = clear_q;
  assign cal_en_o   = ctrl_q[CTRL_CAL_EN];
  assign dly_en_o   = ctrl_q[CTRL_DLY_EN];
  assign vref_en_o  = ctrl_q[CTRL_VREF_EN];
  assign align_en_o = ctrl_q[CTRL_ALIGN_EN];
  assign bst_o      = boost_q[BST_W-1:0];
  assign bdly_o     = boost_q[8 +: BDLY_W];

endmodule
