`timescale 1ps/1fs

// Loop closed with fixed band, gain and pump codes and the accumulator alone
module tb_fixed;

  logic       en = 0, preset = 0, rstb;
  logic [4:0] band, icp, trim, n_int;
  logic [7:0] gain;
  logic [19:0] fraction;
  logic [2:0] sel = 3'd0;
  logic [8:0] code;
  logic [4:0] p;
  logic       \ref , div, ok, lead, wide, clk_out;

  coot_model model (
    .en, .preset, .rstb, .band, .icp, .trim, .gain, .code, .p, .sel,
    .\ref (\ref ), .div, .ok, .lead, .wide, .clk_out
  );

  coot_accum accum (.clk(div), .rstb, .N(n_int), .F(fraction), .p, .code);

  real    stop_s, release_s, lock_s, trace_from, phase_start;
  integer quiet, cycles, settings;

  // lock monitor: 64 reference cycles in a row with wide low
  always @(posedge \ref ) if (rstb) begin
    cycles++;
    if (wide) quiet = 0;
    else quiet++;
    if (quiet == 64 && lock_s < 0) begin
      lock_s = $realtime * 1e-12 - 64.0 / model.F_REF;
      $display("lock_us = %.3f", lock_s * 1e6);
    end
  end

  initial begin
    settings = 22;
    void'($value$plusargs("band=%d", settings)); band = settings;
    settings = 150;
    void'($value$plusargs("gain=%d", settings)); gain = settings;
    settings = 10;
    void'($value$plusargs("icp=%d", settings)); icp = settings;
    settings = 16;
    void'($value$plusargs("trim=%d", settings)); trim = settings;
    settings = 28;
    void'($value$plusargs("n=%d", settings)); n_int = settings;
    settings = 374261;
    void'($value$plusargs("f=%d", settings)); fraction = settings;
    stop_s = 60e-6;
    void'($value$plusargs("stop=%f", stop_s));
    release_s = 4e-6;
    void'($value$plusargs("release=%f", release_s));
    trace_from = 0.0;
    void'($value$plusargs("trace_from=%f", trace_from));
    model.trace_on = trace_from <= 0.0;
    if (trace_from > 0.0) fork
      begin
        #(trace_from * 1e12);
        model.trace_on = 1;
      end
    join_none
    lock_s = -1.0;
    quiet = 0;
    cycles = 0;

    // enable, preset, release
    rstb = 0;
    #1000;
    en = 1;
    preset = 1;
    wait (ok === 1'b1);
    #((release_s - $realtime * 1e-12) * 1e12);
    preset = 0;
    rstb = 1;

    // mean VCO frequency over the last 2 us
    #((stop_s - 2e-6 - $realtime * 1e-12) * 1e12);
    model.advance();
    phase_start = model.phase;
    #(2e-6 * 1e12);
    model.advance();
    $display("vctrl_v = %.6f", model.v_ctrl);
    $display("vco_mhz = %.6f", (model.phase - phase_start) / 2e-6 * 1e-6);
    $display("cycles = %0d", cycles);
    if (lock_s < 0) $display("lock_us = none");
    $finish;
  end

endmodule
