`timescale 1ps/1fs

`ifndef COOT_PARAMS
`define COOT_PARAMS "model/params_tt.svh"
`endif

// Real-number model of the coot-pointer analog side: crystal, DTC, PFD, charge pump, loop filter,
// VCO, divider, post-divider and bias, with one corner's fitted block figures.
// Between events the pump current is constant, so the filter voltages and the VCO phase are solved in
// closed form and the time at which the phase reaches the divider's next count is found by Newton's
// method. Every change of pump current, band, modulus or bias wakes the solver, so each PFD edge is
// placed to the femtosecond without a time step.
module coot_model (
  input  logic       en,
  input  logic       preset,
  input  logic       rstb,
  input  logic [4:0] band,
  input  logic [4:0] icp,
  input  logic [4:0] trim,
  input  logic [7:0] gain,
  input  logic [8:0] code,
  input  logic [4:0] p,
  input  logic [2:0] sel,
  output logic       \ref ,
  output logic       div,
  output logic       ok,
  output logic       lead,
  output logic       wide,
  output logic       clk_out
);

  `include `COOT_PARAMS

  localparam real T_REF = 1.0 / F_REF;
  localparam real WIDE_WINDOW = 0.4e-9;
  localparam integer TRIM_ZERO = 16;
  localparam real VDD = 0.7;
  localparam real PS = 1e12;
  localparam real C_SUM = C1 + C2;
  localparam real TAU_POLE = R1 * C1 * C2 / (C1 + C2);

  // test hooks, set by plusarg or by hierarchical assignment
  real    arbiter_offset = ARBITER_OFFSET;
  integer gain_force = -1;
  real    ref_shift = 0.0;
  bit     clk_out_enable = 1;
  integer trace_file = 0;
  bit     trace_on = 1;

  // analog state at t_state
  real t_state = 0.0;
  real v_ctrl = 0.0;
  real v_c1 = 0.0;
  real phase = 0.0;
  real i_pump = 0.0;
  bit  up_on = 0;
  bit  dn_on = 0;
  bit  ok_s = 0;
  bit  preset_s = 0;
  integer band_s = 0;
  real t_up, t_dn;

  // divider and post-divider counts, in VCO cycles
  real count_start = 0.0;
  real out_last = 0.0;

  logic refd = 0;
  logic [8:0] code_q = 0;
  integer code_used = 0;
  integer gain_used = 0;
  integer en_count = 0;
  event wake;

  function real now_s();
    return $realtime / PS;
  endfunction

  // parameter sanity
  initial begin
    if (!(F_REF > 1e6 && F_REF < 1e9)) $fatal(1, "coot_model: F_REF %g Hz is out of range", F_REF);
    if (!(R1 > 0 && C1 > 0 && C2 > 0)) $fatal(1, "coot_model: R1, C1 and C2 must be positive");
    if (!(VCTRL_MAX > VCTRL_MIN)) $fatal(1, "coot_model: VCTRL_MAX must exceed VCTRL_MIN");
    if (!(PFD_RESET > 0 && DIV_DELAY >= 0 && BIAS_SETTLE > 0 && ICP_STEP > 0))
      $fatal(1, "coot_model: PFD_RESET, DIV_DELAY, BIAS_SETTLE and ICP_STEP must be positive");
    // The line is a tangent at the trim and may cross zero at low codes, which a run then must not
    // reach; only its top and its slope are checked here.
    if (!(DTC_CELL_SLOPE > 0 && DTC_CELL_AT_GAIN0 + 255 * DTC_CELL_SLOPE > 0 &&
          DTC_FINE_RATIO > 0.5 && DTC_FINE_RATIO < 2))
      $fatal(1, "coot_model: DTC cell line or fine ratio out of range");
    for (int b = 0; b < 32; b++)
      if (!(BAND_F0[b] > 1e8 && BAND_F0[b] < 2e9 && BAND_KV[b] >= 0))
        $fatal(1, "coot_model: band %0d has F0 %g Hz and KV %g Hz/V", b, BAND_F0[b], BAND_KV[b]);

    void'($value$plusargs("arbiter_offset=%f", arbiter_offset));
    void'($value$plusargs("gain_force=%d", gain_force));
    if ($test$plusargs("no_clk_out")) clk_out_enable = 0;
  end

  // trace file
  initial begin
    string path;
    if ($value$plusargs("trace=%s", path)) begin
      trace_file = $fopen(path, "w");
      if (trace_file == 0) $fatal(1, "coot_model: cannot open trace file %s", path);
      $fwrite(trace_file, "# time_s error_s code gain vctrl_v\n");
    end
  end

  // VCO frequency
  function real clamp_v(input real v);
    return v < VCTRL_MIN ? VCTRL_MIN : (v > VCTRL_MAX ? VCTRL_MAX : v);
  endfunction

  function real vco_freq(input real v);
    if (!ok_s) return 0.0;
    return BAND_F0[band_s] + BAND_KV[band_s] * (clamp_v(v) - VCTRL_REF);
  endfunction

  // filter voltages after dt at constant pump current, left in end_v2 and end_v1
  // With Q the total charge and d the voltage across R1, Q grows as i t and d relaxes to i tau / C2.
  // Under preset vctrl is tied to VPRE and C1 charges toward it through R1.
  real end_v2, end_v1;

  function real filter_at(input real dt);
    real tau, d0, d_end, d_inf, one_less, q0, c_sum;
    if (preset_s) begin
      tau = R1 * C1;
      end_v2 = VPRE;
      end_v1 = VPRE + (v_c1 - VPRE) * $exp(-dt / tau);
      return VPRE * dt;
    end
    c_sum = C_SUM;
    tau = TAU_POLE;
    d0 = v_ctrl - v_c1;
    d_inf = i_pump * tau / C2;
    if (dt < 1e-4 * tau) one_less = dt / tau - 0.5 * (dt / tau) ** 2 + (dt / tau) ** 3 / 6.0;
    else one_less = 1.0 - $exp(-dt / tau);
    d_end = d_inf + (d0 - d_inf) * (1.0 - one_less);
    q0 = C1 * v_c1 + C2 * v_ctrl;
    end_v2 = (q0 + i_pump * dt + C1 * d_end) / c_sum;
    end_v1 = end_v2 - d_end;
    return (q0 * dt + 0.5 * i_pump * dt * dt + C1 * (d_inf * dt + (d0 - d_inf) * tau * one_less)) / c_sum;
  endfunction

  // VCO cycles gained over dt, voltages left in end_v2 and end_v1
  // The closed form holds while vctrl stays inside the control range. Outside it the clamped
  // frequency is integrated by Simpson's rule over the exact voltage, on eight intervals because this
  // only happens while the loop acquires.
  function real phase_gain(input real dt);
    real v_integral, h, sum, v2, v1;
    integer n;
    v_integral = filter_at(dt);
    if (!ok_s || dt <= 0) return 0.0;
    v2 = end_v2;
    v1 = end_v1;
    if (v_ctrl >= VCTRL_MIN && v_ctrl <= VCTRL_MAX && v2 >= VCTRL_MIN && v2 <= VCTRL_MAX)
      return BAND_F0[band_s] * dt + BAND_KV[band_s] * (v_integral - VCTRL_REF * dt);
    n = 8;
    h = dt / n;
    sum = vco_freq(v_ctrl) + vco_freq(v2);
    for (int k = 1; k < n; k++) begin
      v_integral = filter_at(k * h);
      sum += (k % 2 ? 4.0 : 2.0) * vco_freq(end_v2);
    end
    end_v2 = v2;
    end_v1 = v1;
    return sum * h / 3.0;
  endfunction

  // bring the state up to time t (s), now by default
  function void advance_to(input real t);
    real dt, gained;
    dt = t - t_state;
    if (dt <= 0) return;
    gained = phase_gain(dt);
    phase += gained;
    v_ctrl = end_v2;
    v_c1 = end_v1;
    t_state = t;

    // The pump cannot drive vctrl past its supplies. The clamp acts at events only, which is enough
    // for acquisition, and a locked loop never comes near it.
    if (v_ctrl < 0.0) v_ctrl = 0.0;
    if (v_ctrl > VDD) v_ctrl = VDD;
  endfunction

  function void advance();
    advance_to(now_s());
  endfunction

  // time after t_state at which the phase reaches target, or -1 if it never will
  function real time_to(input real target);
    real dt, gap, f, gained, miss;
    if (!ok_s) return -1.0;
    gap = target - phase;
    if (gap <= 0) return 0.0;
    f = vco_freq(v_ctrl);
    if (f <= 0) return -1.0;
    dt = gap / f;
    // Newton's method on the phase. Once a miss is below 1e-5 cycles the step that follows leaves
    // under 1e-7 (0.15 fs at 700 MHz), so it is taken without a further check.
    for (int k = 0; k < 40; k++) begin
      gained = phase_gain(dt);
      miss = gained - gap;
      if (miss < 1e-7 && miss > -1e-7) break;
      f = vco_freq(end_v2);
      if (f <= 0) return -1.0;
      dt -= miss / f;
      if (dt < 0) dt = 0.0;
      if (miss < 1e-5 && miss > -1e-5) break;
    end
    return dt;
  endfunction

  // pump current
  function void set_pump();
    real icp_a, i_up, i_dn;
    icp_a = (icp + 1) * ICP_STEP;
    i_up = icp_a * (1.0 + 0.5 * CP_MISMATCH) + (int'(trim) - TRIM_ZERO) * TRIM_STEP;
    i_dn = icp_a * (1.0 - 0.5 * CP_MISMATCH);
    i_pump = (up_on ? i_up : 0.0) - (dn_on ? i_dn : 0.0);
  endfunction

  // changes that move the solution
  // The state is first brought up to now under the old settings, which the solver reads from its own
  // copies, and only then do the copies follow the inputs.
  always @(band or icp or trim or preset or ok) begin
    advance();
    if (!$isunknown(band)) band_s = band;
    ok_s = ok;
    if (preset !== preset_s && !$isunknown(preset)) begin
      preset_s = preset;
      if (preset_s) v_ctrl = VPRE;
    end
    set_pump();
    -> wake;
  end

  always @(p or sel) -> wake;

  // bias
  always @(en) bias_edge();

  task automatic bias_edge();
    integer mine;
    en_count++;
    mine = en_count;
    if (en !== 1'b1) ok = 0;
    else fork
      begin
        #(BIAS_SETTLE * PS);
        if (en === 1'b1 && en_count == mine) ok = 1;
      end
    join_none
  endtask

  initial ok = 0;

  // crystal
  initial begin
    real t_next;
    longint k;
    void'($value$plusargs("ref_shift=%f", ref_shift));
    \ref = 0;
    k = 1;
    forever begin
      t_next = k * T_REF + ref_shift;
      if (t_next > now_s()) #((t_next - now_s()) * PS);
      \ref = 1;
      #(0.5 * T_REF * PS);
      \ref = 0;
      k++;
      while (k * T_REF + ref_shift <= now_s()) k++;
    end
  end

  // phase step hook
  initial begin
    real step, at;
    if ($value$plusargs("phase_step=%f", step)) begin
      at = 0.0;
      void'($value$plusargs("phase_step_at=%f", at));
      #(at * PS);
      ref_shift += step;
    end
  end

  // DTC
  // A params file that defines COOT_DTC_CELL_TABLE gives the cell delay of every gain code in
  // DTC_CELL, and the straight line is then left unused.
  function real dtc_cell();
    gain_used = gain_force >= 0 ? gain_force : gain;
`ifdef COOT_DTC_CELL_TABLE
    return DTC_CELL[gain_used];
`else
    if (DTC_CELL_AT_GAIN0 + DTC_CELL_SLOPE * gain_used <= 0)
      $fatal(1, "coot_model: gain %0d lies below the fitted DTC cell line", gain_used);
    return DTC_CELL_AT_GAIN0 + DTC_CELL_SLOPE * gain_used;
`endif
  endfunction

  // mismatch of the cells ahead of each tap, summed once because loops are slow in Icarus
  real tap_mismatch [0:15];

  initial begin
    tap_mismatch[0] = 0.0;
    for (int k = 1; k < 16; k++) tap_mismatch[k] = tap_mismatch[k - 1] + DTC_TAP_ERR[k - 1];
  end

  function real dtc_delay(input logic [8:0] value);
    return DTC_OFFSET + dtc_cell() * (value[8:5] + value[4:0] / 32.0 * DTC_FINE_RATIO) + tap_mismatch[value[8:5]];
  endfunction

  always @(posedge \ref ) if (ok) begin
    code_used = code_q;
    refd <= #(dtc_delay(code_q) * PS) 1'b1;
  end

  // The retime flops load on the falling edge of tap 16, half a reference period after the edge
  // they delayed, so the code of divider edge j sets reference edge j+1.
  always @(negedge \ref ) if (ok) dtc_fall();

  task automatic dtc_fall();
    real delay, tap16;
    delay = dtc_delay(code_q);
    tap16 = DTC_OFFSET + 16.0 * dtc_cell();
    refd <= #(delay * PS) 1'b0;
    fork
      begin
        #(tap16 * PS);
        code_q = rstb ? code : 9'd0;
      end
    join_none
  endtask

  // PFD
  always @(posedge refd) if (rstb && !up_on) begin
    advance();
    up_on = 1;
    t_up = now_s();
    set_pump();
    -> wake;
    pfd_edge();
  end

  always @(posedge div) if (rstb && !dn_on) begin
    advance();
    dn_on = 1;
    t_dn = now_s();
    set_pump();
    -> wake;
    pfd_edge();
  end

  // one line of the per-cycle trace, with the time error taken as refd less div
  function void record_cycle();
    if (trace_file != 0 && trace_on)
      $fwrite(trace_file, "%.12e %.9e %0d %0d %.9f\n", t_up, t_up - t_dn, code_used, gain_used, v_ctrl);
  endfunction

  // Both edges in: the arbiter decides and the reset pulse starts. One edge in: the window opens.
  task automatic pfd_edge();
    if (up_on && dn_on) begin
      lead = (t_dn - t_up) > arbiter_offset;
      record_cycle();
      fork
        begin
          #(PFD_RESET * PS);
          pfd_reset();
        end
      join_none
    end else begin
      fork
        begin
          #(WIDE_WINDOW * PS);
          wide = up_on ^ dn_on;
        end
      join_none
    end
  endtask

  task automatic pfd_reset();
    advance();
    up_on = 0;
    dn_on = 0;
    set_pump();
    -> wake;
  endtask

  initial begin
    lead = 0;
    wide = 0;
  end

  // dividers
  initial begin
    div = 0;
    clk_out = 0;
  end

  always @(posedge rstb) begin
    advance();
    count_start = $ceil(phase);
    out_last = count_start;
    -> wake;
  end

  // rstb holds the dividers, the PFD and the retime flops
  always @(negedge rstb) begin
    code_q = 0;
    pfd_reset();
    div <= 1'b0;
    clk_out <= 1'b0;
  end

  // divider solver
  // The next count ends p cycles after the last one. The modulus is read again at every wake, since
  // the 2/3 cells sample it near the end of their cycle. The output falls about half a count later,
  // timed from the present frequency, since only its rising edge matters to the loop.
  initial begin
    real wait_count, wait_out, wait_next, half_out;
    integer due;
    bit timer_hit;
    forever begin
      advance();
      wait_next = -1.0;
      due = 0;
      if (rstb === 1'b1 && !$isunknown(p) && !$isunknown(sel)) begin
        wait_count = time_to(count_start + p);
        half_out = 0.5 * (1 << sel);
        wait_out = clk_out_enable ? time_to(out_last + half_out) : -1.0;
        if (wait_count >= 0) begin wait_next = wait_count; due = 1; end
        if (wait_out >= 0 && (wait_next < 0 || wait_out < wait_next)) begin wait_next = wait_out; due = 2; end
      end

      timer_hit = 0;
      if (wait_next < 0) @(wake);
      else begin
        fork
          begin
            #(wait_next * PS);
            timer_hit = 1;
          end
          @(wake);
        join_any
        disable fork;
      end

      // The delay lands within a femtosecond of the edge. The phase is left as integrated, not set to
      // the target, so that these roundings never add up from one edge to the next.
      if (timer_hit) begin
        advance();
        case (due)
          1: begin
            count_start = count_start + p;
            div <= #(DIV_DELAY * PS) 1'b1;
            div <= #((DIV_DELAY + (p >> 1) / vco_freq(v_ctrl)) * PS) 1'b0;
          end
          2: begin
            out_last = out_last + half_out;
            clk_out <= !clk_out;
          end
        endcase
      end
    end
  end

  final if (trace_file != 0) $fclose(trace_file);

endmodule
