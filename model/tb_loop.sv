`timescale 1ps/1fs

// coot_model closed around coot_logic from enable: lock time, then an optional trace window
module tb_loop;

  localparam logic [3:0]  CTRL = 4'h0, N = 4'h1, F = 4'h2, STATUS = 4'hC, LIVE = 4'hD;
  localparam logic [31:0] RUN = 32'h1B;

  logic        rst_n = 1'b1;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [31:0] reg_wdata = 32'd0;
  logic [31:0] reg_rdata;
  logic        ref_clock, div, ok, lead, wide, clk_out;
  logic        en, preset, bypass, rstb, buf_en, lock, cal_done, cal_fail;
  logic [4:0]  band, icp, trim, p;
  logic [7:0]  gain;
  logic [8:0]  code;
  logic [2:0]  sel;

  coot_logic logic_top (
    .\ref (ref_clock), .div, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .ok, .lead, .wide,
    .en, .preset, .bypass, .rstb, .band, .icp, .trim, .gain, .code, .p, .sel, .buf_en, .lock,
    .cal_done, .cal_fail
  );

  coot_model model (
    .en, .preset, .rstb, .band, .icp, .trim, .gain, .code, .p, .sel,
    .\ref (ref_clock), .div, .ok, .lead, .wide, .clk_out
  );

  task automatic write(input logic [3:0] address, input logic [31:0] data);
    @(negedge ref_clock);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clock);
    reg_we = 1'b0;
  endtask

  function automatic real now_us();
    return $realtime * 1e-6;
  endfunction

  integer n_int, fraction, window, settings;
  real    limit_us, settle_us, start_us, en_us, lock_us;

  // per-cycle trace with the trim
  // The model's own trace has no trim column, so the bench writes this one itself. Both PFD edges
  // set their flags and record in one step of the model, so a row taken here sees that same cycle.
  integer trace_file = 0;
  string  trace_path;

  initial begin
    if ($value$plusargs("record=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "tb_loop: cannot open trace file %s", trace_path);
      $fwrite(trace_file, "# time_s error_s code gain vctrl_v trim\n");
    end
  end

  always @(posedge model.up_on or posedge model.dn_on)
    if (trace_file != 0 && model.trace_on && model.up_on && model.dn_on)
      $fwrite(trace_file, "%.12e %.9e %0d %0d %.9f %0d\n", model.t_up, model.t_up - model.t_dn, model.code_used,
              model.gain_used, model.v_ctrl, trim);

  final if (trace_file != 0) $fclose(trace_file);

  initial begin
    n_int = 28;
    fraction = 374261;
    limit_us = 120.0;
    settle_us = 0.0;
    window = 0;
    void'($value$plusargs("n=%d", n_int));
    void'($value$plusargs("f=%d", fraction));
    void'($value$plusargs("limit_us=%f", limit_us));
    void'($value$plusargs("settle_us=%f", settle_us));
    void'($value$plusargs("window=%d", window));
    model.trace_on = 0;

    // reset, word, enable
    #1000 rst_n = 1'b0;
    repeat (4) @(posedge ref_clock);
    rst_n = 1'b1;
    write(N, n_int);
    write(F, fraction);
    start_us = now_us();
    write(CTRL, RUN);
    $display("enable_us = %.4f", start_us);
    fork
      begin
        @(posedge en);
        en_us = now_us();
      end
    join_none

    // lock, with a limit
    fork : wait_lock
      begin
        @(posedge lock);
        disable wait_lock;
      end
      begin
        #(limit_us * 1e6);
        disable wait_lock;
      end
    join
    if (lock !== 1'b1) begin
      $display("lock_us = none");
      report();
      $finish;
    end
    lock_us = now_us() - start_us;
    $display("lock_us = %.4f", lock_us);
    $display("en_to_lock_us = %.4f", now_us() - en_us);
    report();

    // trace window after lock
    if (window > 0) begin
      #(settle_us * 1e6);
      report();
      // Open and close on falling edges, half a cycle from the PFD, to take exactly one record a cycle.
      @(negedge ref_clock);
      model.trace_on = 1;
      repeat (window) @(negedge ref_clock);
      model.trace_on = 0;
      $display("window_cycles = %0d", window);
      report();
    end
    $display("done");
    $finish;
  end

  task automatic report();
    $display("at_us = %.4f band = %0d icp = %0d trim = %0d gain = %0d cal_done = %0d cal_fail = %0d lock = %0d vctrl_v = %.6f",
             now_us(), band, icp, trim, gain, cal_done, cal_fail, lock, model.v_ctrl);
  endtask

endmodule
