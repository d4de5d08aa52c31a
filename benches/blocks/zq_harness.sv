// ---------------------------------------------------------------------------------------------
// zq_harness.sv    zq_cal searching the replica's measured nodes
// ---------------------------------------------------------------------------------------------
`timescale 1ps / 1ps

module zq_harness;
  import ambl_pkg::*;

  localparam int unsigned NCODE         = 64;
  localparam int unsigned CLK_HALF_PS   = 625;
  localparam int unsigned LIMIT_CYCLES  = 3 * NCODE * ZQ_SETTLE_CYCLES + 64;

  // ------------------------------------------------------------------------------------------
  // Measured figures (nV), read from the file named by +tables=
  // ------------------------------------------------------------------------------------------
  longint vmid_nv, offset0_nv, offset1_nv;   // trip points after a 0 and after a 1
  longint vref_nv   [NCODE];
  longint zq_nv     [NCODE];
  longint zq_int_nv [NCODE][NCODE];   // [pull-up code][pull-down code]

  logic                   clk, rst_n, start, cmp_q, cmp_sync;
  logic                   cal_en, sel_mid, sel_pd, busy, done;
  logic [VREF_CODE_W-1:0] vref_code;
  logic [ZQ_CODE_W-1:0]   pu_code, pd_code;
  logic [ERR_W-1:0]       err;
  logic [VREF_CODE_W-1:0] null_code;
  logic                   null_seen;

  zq_cal u_cal (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .start_i    (start),
    .abort_i    (1'b0),
    .cmp_i      (cmp_sync),
    .cal_en_o   (cal_en),
    .sel_mid_o  (sel_mid),
    .sel_pd_o   (sel_pd),
    .vref_code_o(vref_code),
    .pu_code_o  (pu_code),
    .pd_code_o  (pd_code),
    .busy_o     (busy),
    .done_o     (done),
    .err_o      (err)
  );

  sync2 u_sync (
    .clk_i (clk),
    .rst_ni(rst_n),
    .d_i   (cmp_q),
    .q_o   (cmp_sync)
  );

  // ------------------------------------------------------------------------------------------
  // Comparator: samples on clk800 while cal_en gates its clock, holds its decision otherwise;
  // its trip point follows its last decision
  // ------------------------------------------------------------------------------------------
  function automatic longint node_nv();
    if (sel_mid) return vmid_nv;
    if (sel_pd) return zq_int_nv[pu_code][pd_code];
    return zq_nv[pu_code];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_q <= 1'b0;
    end else if (cal_en) begin
      cmp_q <= (node_nv() - vref_nv[vref_code] - (cmp_q ? offset1_nv : offset0_nv)) > 0;
    end
  end

  // null code: the vref code held when the null search hands over to the pull-up search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      null_code <= '0;
      null_seen <= 1'b0;
    end else if (cal_en && !sel_mid && !null_seen) begin
      null_code <= vref_code;
      null_seen <= 1'b1;
    end
  end

  // ------------------------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------------------------
  initial begin
    clk = 1'b0;
    forever #(CLK_HALF_PS) clk = ~clk;
  end

  initial begin
    string  path;
    int     fd, n, cycles;
    longint a, b, c;

    if (!$value$plusargs("tables=%s", path)) $fatal(1, "no +tables=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    n = $fscanf(fd, "%d %d %d", a, b, c);
    if (n != 3) $fatal(1, "%s: first line garbled", path);
    vmid_nv    = a;
    offset0_nv = b;
    offset1_nv = c;
    for (int c = 0; c < NCODE; c++) begin
      n = $fscanf(fd, "%d %d", a, b);
      if (n != 2) $fatal(1, "%s: vref and zq of code %0d garbled", path, c);
      vref_nv[c] = a;
      zq_nv[c]   = b;
    end
    for (int u = 0; u < NCODE; u++) begin
      for (int c = 0; c < NCODE; c++) begin
        n = $fscanf(fd, "%d", a);
        if (n != 1) $fatal(1, "%s: zq_int at %0d, %0d garbled", path, u, c);
        zq_int_nv[u][c] = a;
      end
    end
    $fclose(fd);

    rst_n = 1'b0;
    start = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    cycles = 0;
    while (!done && cycles < LIMIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (!done) $fatal(1, "zq_cal not done after %0d cycles", cycles);

    $display("null_code = %0d", null_code);
    $display("pu_code = %0d", pu_code);
    $display("pd_code = %0d", pd_code);
    $display("err = %0d", err);
    $display("cal_en_after = %0d", cal_en);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
