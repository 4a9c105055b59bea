`timescale 1ps/1fs

// Per-cycle run of coot_model for fractions whose pattern outlasts an event-driven run
module tb_cycles;

  logic       en = 0, preset = 0, rstb = 0;
  logic [4:0] band, icp, trim, n_int;
  logic [7:0] gain;
  logic [19:0] fraction;
  logic [2:0] sel = 3'd0;
  logic [8:0] code;
  logic [4:0] p;
  logic       \ref , div, ok, lead, wide, clk_out;
  logic       accum_clock = 0, accum_rstb = 1;

  coot_model model (
    .en, .preset, .rstb, .band, .icp, .trim, .gain, .code, .p, .sel,
    .\ref (\ref ), .div, .ok, .lead, .wide, .clk_out
  );

  coot_accum accum (.clk(accum_clock), .rstb(accum_rstb), .N(n_int), .F(fraction), .p, .code);

  integer settings, cycles, skip, trace_file;
  string  trace_path;
  real    vctrl, t_ref, t_refd, t_div, count_end, t_reset, t_period;
  logic [8:0] code_q;

  initial begin
    settings = 28;     void'($value$plusargs("n=%d", settings)); n_int = settings;
    settings = 1;      void'($value$plusargs("f=%d", settings)); fraction = settings;
    settings = 21;     void'($value$plusargs("band=%d", settings)); band = settings;
    settings = 10;     void'($value$plusargs("icp=%d", settings)); icp = settings;
    settings = 16;     void'($value$plusargs("trim=%d", settings)); trim = settings;
    settings = 150;    void'($value$plusargs("gain=%d", settings)); gain = settings;
    cycles = 1 << 20;  void'($value$plusargs("cycles=%d", cycles));
    skip = 2000;       void'($value$plusargs("skip=%d", skip));
    vctrl = 0.32;      void'($value$plusargs("vctrl=%f", vctrl));

    // trace with the trim, which the model's own trace leaves out
    trace_file = 0;
    if ($value$plusargs("record=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "tb_cycles: cannot open trace file %s", trace_path);
      $fwrite(trace_file, "# time_s error_s code gain vctrl_v trim\n");
    end

    // accumulator reset
    #1 accum_rstb = 0;
    #1 accum_rstb = 1;
    #1;

    // The event-driven loop costs about 0.7 ms of CPU a reference cycle, too much for the 2^20
    // cycles that F = 1 takes to repeat. Here we walk the model's own filter, VCO, DTC and PFD
    // functions edge by edge with fixed codes, at about 0.12 ms a cycle. The model's processes stay
    // idle with en and rstb low.
    model.ok_s = 1;
    model.band_s = band;
    model.preset_s = 0;
    model.v_ctrl = vctrl;
    model.v_c1 = vctrl;
    model.t_state = 0.0;
    model.up_on = 0;
    model.dn_on = 0;
    model.set_pump();
    model.trace_on = 0;
    t_period = 1.0 / model.F_REF;

    // first count ends on the first delayed reference edge
    code_q = 0;
    model.count_start = 0.0;
    model.phase = p - (t_period + model.dtc_delay(code_q) - model.DIV_DELAY) * model.vco_freq(vctrl);

    for (int k = 1; k <= skip + cycles; k++) begin
      t_ref = k * t_period;
      t_refd = t_ref + model.dtc_delay(code_q);
      model.code_used = code_q;
      count_end = model.t_state + model.time_to(model.count_start + p);
      t_div = count_end + model.DIV_DELAY;

      // first edge, then the count solved again under the pump it switched on, unless it had ended
      if (t_refd < t_div) begin
        model.advance_to(t_refd);
        model.up_on = 1;
        model.set_pump();
        if (count_end > t_refd) begin
          count_end = model.t_state + model.time_to(model.count_start + p);
          t_div = count_end + model.DIV_DELAY;
        end
        model.advance_to(t_div);
        model.dn_on = 1;
      end else begin
        model.advance_to(t_div);
        model.dn_on = 1;
        model.set_pump();
        model.advance_to(t_refd);
        model.up_on = 1;
      end
      model.set_pump();
      model.t_up = t_refd;
      model.t_dn = t_div;
      if (trace_file != 0 && k > skip)
        $fwrite(trace_file, "%.12e %.9e %0d %0d %.9f %0d\n", model.t_up, model.t_up - model.t_dn, model.code_used,
                model.gain_used, model.v_ctrl, trim);

      // reset pulse
      t_reset = (t_refd > t_div ? t_refd : t_div) + model.PFD_RESET;
      model.advance_to(t_reset);
      model.up_on = 0;
      model.dn_on = 0;
      model.set_pump();
      model.count_start = model.count_start + p;

      // divider edge clocks the accumulator, and the retime flops take its code for the next edge
      accum_clock = 1;
      #1 code_q = code;
      accum_clock = 0;
    end
    $display("cycles = %0d", cycles);
    $display("vctrl_v = %.6f", model.v_ctrl);
    if (trace_file != 0) $fclose(trace_file);
    $display("done");
    $finish;
  end

endmodule
