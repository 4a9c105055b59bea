`timescale 1ps/1fs

`ifndef COOT_PARAMS
`define COOT_PARAMS "model/params_tt.svh"
`endif

// Logic bench: coot_logic with its loops closed around coot_model, one case a run (+case=NAME)
module tb_logic;

  `include `COOT_PARAMS

  localparam real US = 1e6;
  localparam int  WORD = 1 << 20;
  localparam int  TRIM_ZERO = 16;
  localparam int  CAL_SHIFT = 1 << 17;

  // register addresses
  localparam logic [3:0] CTRL = 4'h0, N = 4'h1, F = 4'h2, SEL = 4'h3, BAND = 4'h4, ICP = 4'h5,
                         GAIN = 4'h6, MU = 4'h7, TRIM = 4'h8, STATUS = 4'hC, LIVE = 4'hD;

  // CTRL words
  localparam logic [31:0] RUN = 32'h1B, RUN_MANUAL_TRIM = 32'h0B;

  // sequencer states
  localparam logic [3:0] OFF_STATE = 4'd0, BIAS_STATE = 4'd1, BAND_STATE = 4'd2, RELEASE = 4'd3, COARSE = 4'd4, OFFSET = 4'd5, CAL_A = 4'd6, CAL_B = 4'd8,
                         RESTORE = 4'd9, RUN_STATE = 4'd10;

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

  coot_logic dut (
    .\ref (ref_clock), .div, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .ok, .lead, .wide,
    .en, .preset, .bypass, .rstb, .band, .icp, .trim, .gain, .code, .p, .sel, .buf_en, .lock,
    .cal_done, .cal_fail
  );

  coot_model model (
    .en, .preset, .rstb, .band, .icp, .trim, .gain, .code, .p, .sel,
    .\ref (ref_clock), .div, .ok, .lead, .wide, .clk_out
  );

  // Each check prints "check CASE ITEM pass|fail DETAIL" and each run ends with "done CASE ...",
  // in the form the driver parses.
  string name;
  int    checks = 0;
  int    failures = 0;

  task automatic check(input string item, input bit good, input string detail);
    checks++;
    if (!good) failures++;
    $display("check %s %s %s %s", name, item, good ? "pass" : "fail", detail);
  endtask

  // register port, driven away from the sampling edge
  task automatic write(input logic [3:0] address, input logic [31:0] data);
    @(negedge ref_clock);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clock);
    reg_we    = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [31:0] data);
    @(negedge ref_clock);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clock);
  endtask

  // expectations from the block figures
  function automatic real vco_target(input int n, input int f);
    return (n + f / real'(WORD)) * F_REF;
  endfunction

  // the gain at which 512 codes span one VCO period
  // A fitted params file gives the cell of every gain code, read here between neighbouring codes and
  // beyond the ends along the last pair.
  function automatic real ideal_gain(input int n, input int f);
    real cell_delay;
    int  low;
    cell_delay = 1.0 / vco_target(n, f) / 16.0;
`ifdef COOT_DTC_CELL_TABLE
    low = 0;
    while (low < 254 && DTC_CELL[low + 1] < cell_delay) low++;
    return low + (cell_delay - DTC_CELL[low]) / (DTC_CELL[low + 1] - DTC_CELL[low]);
`else
    return (cell_delay - DTC_CELL_AT_GAIN0) / DTC_CELL_SLOPE;
`endif
  endfunction

  // the trim that balances the pump's charge where the arbiter decides
  function automatic real ideal_trim(input int icp_code, input real offset);
    real icp_a, up, down;
    icp_a = (icp_code + 1) * ICP_STEP;
    up    = icp_a * (1.0 + 0.5 * CP_MISMATCH);
    down  = icp_a * (1.0 - 0.5 * CP_MISMATCH);
    return TRIM_ZERO + (down * PFD_RESET / (PFD_RESET + offset) - up) / TRIM_STEP;
  endfunction

  // the arbiter offset whose balance lies at a given trim, the inverse of ideal_trim
  function automatic real offset_at_trim(input int icp_code, input real at_trim);
    real icp_a, up, down;
    icp_a = (icp_code + 1) * ICP_STEP;
    up    = icp_a * (1.0 + 0.5 * CP_MISMATCH);
    down  = icp_a * (1.0 - 0.5 * CP_MISMATCH);
    return down * PFD_RESET / (up + (at_trim - TRIM_ZERO) * TRIM_STEP) - PFD_RESET;
  endfunction

  function automatic real band_vctrl(input int b, input int n, input int f);
    return VCTRL_REF + (vco_target(n, f) - BAND_F0[b]) / BAND_KV[b];
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // VCO frequency from the moduli of a run of divider cycles and the time they took
  // The modulus of the cycle that ends at divider edge j+1 is read at the falling edge after edge j.
  task automatic measure_vco(input int span, output real frequency);
    realtime first;
    longint  total;
    total = 0;
    @(posedge div);
    first = $realtime;
    repeat (span) begin
      @(negedge div);
      total += p;
      @(posedge div);
    end
    frequency = total / (($realtime - first) / 1e12);
  endtask

  task automatic check_frequency(input string item, input int n, input int f, input int span = 512,
                                 input real limit_ppm = 100.0);
    real measured, expected, error_ppm;
    measure_vco(span, measured);
    expected  = vco_target(n, f);
    error_ppm = (measured - expected) / expected * 1e6;
    check(item, magnitude(error_ppm) <= limit_ppm,
          $sformatf("VCO at %.4f MHz over %0d divider cycles, target %.4f MHz (%.1f ppm)",
                    measured / 1e6, span, expected / 1e6, error_ppm));
  endtask

  // wait for lock, and return the time from start in us, or -1
  task automatic wait_lock(input realtime start, input real limit_us, output real taken);
    if (!lock && limit_us > 0.0) begin
      fork
        @(posedge lock);
        #(limit_us * 1e6);
      join_any
      disable fork;
    end
    taken = lock ? ($realtime - start) / US : -1.0;
  endtask

  // lock must stay high for a span, counted in reference cycles
  // The DAC code and the trim are summed over the span, since both dither in lock.
  int  held_gain_low, held_gain_high, held_trim_low, held_trim_high;
  real held_gain_mean, held_trim_mean;

  task automatic check_held(input string item, input int span, output int highs);
    int drops, gain_sum, trim_sum;
    drops = 0;
    highs = 0;
    gain_sum = 0;
    trim_sum = 0;
    held_gain_low = 255;
    held_gain_high = 0;
    held_trim_low = 31;
    held_trim_high = 0;
    repeat (span) begin
      @(posedge ref_clock);
      if (!lock) drops++;
      if (lead) highs++;
      gain_sum += gain;
      trim_sum += trim;
      if (gain < held_gain_low) held_gain_low = gain;
      if (gain > held_gain_high) held_gain_high = gain;
      if (trim < held_trim_low) held_trim_low = trim;
      if (trim > held_trim_high) held_trim_high = trim;
    end
    held_gain_mean = gain_sum / real'(span);
    held_trim_mean = trim_sum / real'(span);
    check(item, drops == 0, $sformatf("lock low in %0d of %0d cycles", drops, span));
  endtask

  // lock may rise only while the accumulator runs the programmed word
  int shifted_locks = 0;
  always @(posedge ref_clock) if (lock && dut.accum_word !== dut.word) shifted_locks++;

  // Both loops hold through the wait after release, the trim holds while LMS calibrates and after
  // F is restored until the offset loop tracks again, and the gain holds during the offset search.
  int         hold_breaks = 0;
  logic [4:0] trim_before;
  logic [7:0] gain_before;
  logic [3:0] state_before;

  always @(posedge ref_clock) begin
    if (state_before == dut.state && rst_n) begin
      if ((dut.state == RELEASE || dut.state == COARSE || dut.state == CAL_A || dut.state == CAL_B ||
           (dut.state == RESTORE && dut.seq.timer < 11'(dut.seq.RESTORE_OFFSET))) && trim !== trim_before)
        hold_breaks++;
      if ((dut.state == RELEASE || dut.state == OFFSET) && gain !== gain_before)
        hold_breaks++;
    end
    state_before = dut.state;
    trim_before  = trim;
    gain_before  = gain;
  end

  task automatic setup_channel(input int n, input int f, input int divider, input int preset_gain);
    write(N, n);
    write(F, f);
    write(SEL, divider);
    write(GAIN, preset_gain);
  endtask

  task automatic restart_logic();
    rst_n = 1'b0;
    #200000 rst_n = 1'b1;
    cycles(4);
  endtask

  // start-up from enable, and the state at lock
  // The lock time runs from the enable write, or from the given start when control is 0.
  task automatic check_startup(input string label, input int n, input int f, input real offset,
                               input logic [31:0] control, input realtime since = 0);
    realtime start;
    real     taken, want_gain, want_trim, vctrl;
    int      highs;
    logic [31:0] status, live;

    start = since;
    if (control != 0) begin
      start = $realtime;
      write(CTRL, control);
    end
    wait_lock(start, 60.0 - ($realtime - start) / US, taken);
    check({label, "_lock_time"}, taken > 0.0, $sformatf("lock %.2f us after enable, limit 60 us", taken));
    if (taken < 0.0) return;

    read(STATUS, status);
    check({label, "_status"}, status[2:0] == 3'b011 && !status[3],
          $sformatf("lock, cal_done, cal_fail, trim_rail = %b %b %b %b",
                    status[0], status[1], status[2], status[3]));

    vctrl = band_vctrl(band, n, f);
    check({label, "_band"}, vctrl >= VCTRL_MIN && vctrl <= VCTRL_MAX,
          $sformatf("band %0d needs %.3f V for %.2f MHz", band, vctrl, vco_target(n, f) / 1e6));

    read(LIVE, live);
    check({label, "_live"}, live == {8'd0, gain, 3'd0, trim, 3'd0, band},
          $sformatf("LIVE reads %h against band %0d, trim %0d, gain %0d", live, band, trim, gain));

    check_frequency({label, "_frequency"}, n, f);
    check({label, "_buffer"}, buf_en === 1'b1, $sformatf("buf_en %b", buf_en));
    check_held({label, "_held"}, 512, highs);

    // The gain is judged on its mean in lock, within one DAC step. LMS keeps tracking at fractional
    // words, 1/16 step a cycle, and the sign of code - 256 holds for at most 8 cycles at words 1/16 or
    // more from an integer, so the integrator stays within about a step of its balance and the DAC,
    // its integer part, reads at most three adjacent codes.
    want_gain = ideal_gain(n, f);
    check({label, "_gain"}, magnitude(held_gain_mean - want_gain) <= 1.0,
          $sformatf("gain %.2f mean over 512 cycles in lock, ideal %.2f", held_gain_mean, want_gain));
    check({label, "_gain_spread"}, held_gain_high - held_gain_low <= 2,
          $sformatf("gain %0d to %0d over 512 cycles in lock", held_gain_low, held_gain_high));

    // the offset loop is judged once its tracking has settled
    want_trim = ideal_trim(icp, offset);
    check({label, "_trim"}, magnitude(trim - want_trim) <= 3.0,
          $sformatf("trim %0d after 512 cycles in lock, balance %.1f", trim, want_trim));
    check({label, "_trim_spread"}, held_trim_high - held_trim_low <= 2,
          $sformatf("trim %0d to %0d over 512 cycles in lock", held_trim_low, held_trim_high));

    // Where the code moves less than one step over the span (an integer word), nothing but the trim
    // moves lead, so tracking settles into a cycle over the codes next to the balance, 32 cycles on
    // each. Lead is then high for about a quarter or three quarters of the time, as the balance lies
    // below or above the middle code, and the trim's mean is the measure of the loop.
    if ((f < WORD - f ? f : WORD - f) * 512.0 * 512.0 < WORD) begin
      check({label, "_lead_duty"}, highs >= 128 && highs <= 384,
            $sformatf("lead high in %0d of the 512 cycles in lock at a constant code", highs));
      check({label, "_trim_mean"}, magnitude(held_trim_mean - want_trim) <= 0.5,
            $sformatf("trim %.2f mean over 512 cycles in lock, balance %.2f", held_trim_mean, want_trim));
    end else
      check({label, "_lead_duty"}, highs >= 179 && highs <= 333,
            $sformatf("lead high in %0d of the 512 cycles in lock", highs));
  endtask

  // cases
  task automatic startup_case(input int n, input int f, input int preset_gain);
    restart_logic();
    setup_channel(n, f, 3, preset_gain);
    check_startup("startup", n, f, ARBITER_OFFSET, RUN);
  endtask

  // Near-integer words: calibration at F + CAL_SHIFT and F - CAL_SHIFT, lock only once F is back
  task automatic near_integer_case(input int n, input int f, input int preset_gain);
    logic [31:0] status;
    int          frozen;
    realtime     start;

    restart_logic();
    setup_channel(n, f, 3, preset_gain);
    start = $realtime;
    write(CTRL, RUN);

    wait (dut.state == COARSE);
    cycles(16);
    check_frequency("shifted_up", n, f + CAL_SHIFT, 96, 500.0);

    wait (dut.state == CAL_B);
    cycles(16);
    check_frequency("shifted_down", n, f - CAL_SHIFT, 96, 500.0);

    wait (dut.state == RUN_STATE);
    check_startup("restored", n, f, ARBITER_OFFSET, 32'd0, start);
    read(STATUS, status);
    check("near_integer_flag", status[4] === 1'b1, $sformatf("status %h", status));

    frozen = gain;
    repeat (512) begin
      @(posedge ref_clock);
      if (gain != frozen) frozen = -1;
    end
    check("frozen", frozen >= 0, $sformatf("gain %0d after 512 more cycles", gain));
  endtask

  // The DTC gain forced where the line spans 1.2 ns against a 1.356 ns period, where wide stays low
  // and only cal_fail can hold lock off, or forced to the bottom rail.
  task automatic gain_rail_case(input int forced, input bit quiet);
    logic [31:0] status;
    realtime     start;
    int          lock_cycles;

    restart_logic();
    model.gain_force = forced;
    setup_channel(28, 4096, 3, 150);
    start = $realtime;
    write(CTRL, RUN);

    fork
      wait (cal_done === 1'b1);
      #60us;
    join_any
    disable fork;
    check("cal_done", cal_done === 1'b1,
          $sformatf("cal_done %b %.2f us after enable", cal_done, ($realtime - start) / US));
    check("cal_fail", cal_fail === 1'b1,
          $sformatf("cal_fail %b with the integrator at gain %0d", cal_fail, gain));

    wait (dut.state == RUN_STATE);
    cycles(300);
    read(STATUS, status);
    check("restored", dut.accum_word === dut.word,
          $sformatf("accumulator word %h, programmed %h", dut.accum_word, dut.word));
    check_frequency("restored_frequency", 28, 4096);
    if (quiet) check("detector_locked", dut.locked === 1'b1, $sformatf("lock detector %b", dut.locked));

    lock_cycles = 0;
    repeat (1024) begin
      @(posedge ref_clock);
      if (lock !== 1'b0) lock_cycles++;
    end
    check("lock_low", lock_cycles == 0 && status[0] == 1'b0 && status[2] == 1'b1,
          $sformatf("lock high in %0d of 1024 cycles, status %h", lock_cycles, status));
  endtask

  // the offset loop off and the trim pinned at its top code, at a near-integer word
  task automatic trim_pinned_case();
    logic [31:0] status;
    int          lock_cycles;

    restart_logic();
    setup_channel(28, 4096, 3, 150);
    write(TRIM, 31);
    write(CTRL, RUN_MANUAL_TRIM);
    wait (dut.state == RUN_STATE);
    cycles(300);
    check("restored", dut.accum_word === dut.word,
          $sformatf("accumulator word %h, programmed %h", dut.accum_word, dut.word));
    check_frequency("restored_frequency", 28, 4096);

    lock_cycles = 0;
    repeat (1024) begin
      @(posedge ref_clock);
      if (lock !== 1'b0) lock_cycles++;
    end
    read(STATUS, status);
    check("cal_done", status[1] == 1'b1 && status[2] == 1'b0, $sformatf("status %h", status));
    check("trim_rail", status[3] == 1'b1 && trim == 5'd31, $sformatf("trim %0d, status %h", trim, status));
    check("detector_locked", dut.locked === 1'b1, $sformatf("lock detector %b", dut.locked));
    check("lock_low", lock_cycles == 0, $sformatf("lock high in %0d of 1024 cycles", lock_cycles));
  endtask

  // lock at 737.28 MHz, then a move to 614.4 MHz
  task automatic channel_change_case();
    int  low_after;
    real taken;

    restart_logic();
    setup_channel(28, 374261, 3, 142);
    check_startup("first", 28, 374261, ARBITER_OFFSET, RUN);

    write(GAIN, 198);
    write(N, 23);
    cycles(2);
    low_after = lock;
    write(F, 661409);
    check("lock_dropped", low_after == 0, $sformatf("lock %0d two cycles after the new N", low_after));
    check_startup("second", 23, 661409, ARBITER_OFFSET, RUN);
  endtask

  // VCO filter bypass, sampled on the falling edge against preset and the sequencer state
  int   edge_count = 0;
  int   bypass_rose = -1, bypass_fell = -1, preset_rose = -1, preset_fell = -1;
  int   bypass_misplaced = 0, search_cycles = 0, search_bypass_low = 0;
  int   event_edge, event_search, event_search_low;
  logic bypass_before = 1'b1, preset_before = 1'b1;

  always @(negedge ref_clock) begin
    edge_count++;
    if (bypass === 1'b1 && bypass_before !== 1'b1) bypass_rose = edge_count;
    if (bypass === 1'b0 && bypass_before !== 1'b0) bypass_fell = edge_count;
    if (preset === 1'b1 && preset_before !== 1'b1) preset_rose = edge_count;
    if (preset === 1'b0 && preset_before !== 1'b0) preset_fell = edge_count;
    if (bypass !== (dut.state == OFF_STATE || dut.state == BIAS_STATE || dut.state == BAND_STATE))
      bypass_misplaced++;
    if (dut.state == BIAS_STATE || dut.state == BAND_STATE) begin
      search_cycles++;
      if (bypass !== 1'b1) search_bypass_low++;
    end
    bypass_before = bypass;
    preset_before = preset;
  end

  function automatic string after_event(input int edge_number);
    string text;
    text = "not after the event";
    if (edge_number > event_edge) text = $sformatf("%0d cycles after the event", edge_number - event_edge);
    return text;
  endfunction

  function automatic void mark_bypass_event();
    event_edge       = edge_count;
    event_search     = search_cycles;
    event_search_low = search_bypass_low;
  endfunction

  // From the marked event to the end of the band search that follows it: the bypass must rise with
  // preset (unless it was already high), stay high through bias and band search, fall with preset
  // and then stay low through the release wait.
  task automatic check_bypass_search(input string label, input bit rises);
    int high_after;

    fork
      wait (dut.state == RELEASE);
      #40us;
    join_any
    disable fork;
    @(negedge ref_clock);

    if (rises)
      check({label, "_raised"}, bypass_rose > event_edge && bypass_rose == preset_rose,
            $sformatf("bypass rose %s, preset %s", after_event(bypass_rose), after_event(preset_rose)));
    check({label, "_held"}, search_cycles > event_search && search_bypass_low == event_search_low,
          $sformatf("bypass low in %0d of %0d cycles of bias and band search",
                    search_bypass_low - event_search_low, search_cycles - event_search));
    check({label, "_released"}, dut.state == RELEASE && bypass === 1'b0 && bypass_fell > event_edge &&
          bypass_fell == preset_fell,
          $sformatf("state %0d, bypass fell %s, preset %s", dut.state, after_event(bypass_fell),
                    after_event(preset_fell)));

    high_after = 0;
    repeat (150) begin
      @(negedge ref_clock);
      if (bypass !== 1'b0) high_after++;
    end
    check({label, "_low"}, high_after == 0,
          $sformatf("bypass high in %0d of 150 cycles after band search", high_after));
  endtask

  // reset, enable and lock at 737.28 MHz, a move to 614.4 MHz, then a drop of ok in lock
  task automatic bypass_case();
    realtime start;
    real     taken;

    rst_n = 1'b0;
    #100000;
    check("in_reset", bypass === 1'b1 && preset === 1'b1,
          $sformatf("bypass %b preset %b in reset", bypass, preset));
    rst_n = 1'b1;
    cycles(4);
    check("off", bypass === 1'b1 && en === 1'b0, $sformatf("bypass %b en %b before enable", bypass, en));

    setup_channel(28, 374261, 3, 142);
    mark_bypass_event();
    start = $realtime;
    write(CTRL, RUN);
    check_bypass_search("start", 1'b0);
    wait_lock(start, 60.0 - ($realtime - start) / US, taken);
    check("first_lock", taken > 0.0, $sformatf("lock %.2f us after enable", taken));

    write(GAIN, 198);
    mark_bypass_event();
    start = $realtime;
    write(N, 23);
    write(F, 661409);
    check_bypass_search("channel_change", 1'b1);
    wait_lock(start, 60.0 - ($realtime - start) / US, taken);
    check("second_lock", taken > 0.0, $sformatf("lock %.2f us after the new N", taken));

    // The drop is forced on the logic's input alone, so the model's bias stays up.
    @(negedge ref_clock);
    mark_bypass_event();
    start = $realtime;
    force dut.ok = 1'b0;
    fork
      wait (dut.state == BIAS_STATE);
      cycles(8);
    join_any
    disable fork;
    check("ok_drop_bias", dut.state == BIAS_STATE,
          $sformatf("state %0d %0d cycles after ok fell", dut.state, edge_count - event_edge));
    cycles(16);
    release dut.ok;
    check_bypass_search("ok_drop", 1'b1);
    wait_lock(start, 60.0 - ($realtime - start) / US, taken);
    check("third_lock", taken > 0.0, $sformatf("lock %.2f us after ok fell", taken));

    check("states", bypass_misplaced == 0,
          $sformatf("bypass unlike OFF, BIAS or BAND in %0d of %0d cycles", bypass_misplaced, edge_count));
  endtask

  // a 5 ns step of the reference phase in lock: loss, then relock without a restart
  task automatic phase_step_case();
    logic [31:0] status;
    int          lost_after;
    realtime     start;
    real         taken;
    int          highs;

    restart_logic();
    setup_channel(28, 374261, 3, 150);
    check_startup("before", 28, 374261, ARBITER_OFFSET, RUN);

    model.ref_shift = model.ref_shift + 5e-9;
    start = $realtime;
    lost_after = -1;
    for (int k = 0; k < 64 && lost_after < 0; k++) begin
      @(posedge ref_clock);
      if (!lock) lost_after = k;
    end
    read(STATUS, status);
    check("lock_dropped", lost_after >= 0 && status[11],
          $sformatf("lock low %0d cycles after the step, status %h", lost_after, status));

    wait_lock(start, 60.0, taken);
    check("relock_time", taken > 0.0, $sformatf("lock again %.2f us after the step", taken));
    check("no_restart", dut.state == RUN_STATE && dut.seq.timer < 11'd1024,
          $sformatf("state %0d", dut.state));
    if (taken > 0.0) begin
      check_frequency("relock_frequency", 28, 374261);
      check_held("relock_held", 512, highs);
      check("relock_gain", magnitude(held_gain_mean - ideal_gain(28, 374261)) <= 1.0,
            $sformatf("gain %.2f mean over 512 cycles in lock, ideal %.2f", held_gain_mean,
                      ideal_gain(28, 374261)));
      check("relock_gain_spread", held_gain_high - held_gain_low <= 2,
            $sformatf("gain %0d to %0d over 512 cycles in lock", held_gain_low, held_gain_high));
    end
  endtask

  // Two reference phase steps, each past the wide window, late in the lock count at a near-integer
  // word, where a restart costs the most. Each must clear the count, and lock must still come within 60 us of enable
  // and never within 64 cycles of a wide cycle.
  int since_wide = 0;
  int early_locks = 0;

  always @(posedge ref_clock) since_wide = wide === 1'b0 ? since_wide + 1 : 0;
  always @(posedge lock) if (since_wide < 64) early_locks++;

  task automatic wide_restart_case(input int n, input int f, input int preset_gain, input real step);
    realtime start;
    int      restarts;

    restart_logic();
    setup_channel(n, f, 3, preset_gain);
    start = $realtime;
    write(CTRL, RUN);

    // A count that a wide cycle fails to clear never comes back to 56, so each wait is limited.
    restarts = 0;
    for (int k = 0; k == restarts && k < 2; k++) begin
      fork
        wait (dut.state == RUN_STATE && dut.lock_detect.clean == 6'd56);
        #60us;
      join_any
      disable fork;
      if (dut.lock_detect.clean == 6'd56 && !lock) begin
        @(negedge ref_clock);
        model.ref_shift = model.ref_shift + step;
        fork
          wait (dut.lock_detect.clean == 6'd0);
          #2us;
        join_any
        disable fork;
        if (dut.lock_detect.clean == 6'd0 && !lock) restarts++;
      end
    end
    check("count_restarts", restarts == 2,
          $sformatf("lock count cleared after %0d of 2 steps of %.1f ns", restarts, step * 1e9));
    check_startup("restarted", n, f, ARBITER_OFFSET, 32'd0, start);
    check("no_early_lock", early_locks == 0,
          $sformatf("lock rose %0d times less than 64 cycles after a wide cycle", early_locks));
  endtask

  // a planted arbiter offset that the offset loop must take out
  // An arbiter offset that no trim code can balance: the offset loop ends on a rail, which must
  // raise cal_fail and hold lock low, with the sequencer still running the loop. The offset is
  // planted where the balance needs trim 39, 8 codes past the top rail, from the corner's own pump
  // figures. A fixed offset is not enough, because the step of one trim code moves with the corner
  // and the trim wanders about 3 codes around its balance in lock.
  task automatic trim_beyond_case(input real past_rail);
    logic [31:0] status;
    int          lock_cycles;
    real         offset;

    restart_logic();
    offset = offset_at_trim(icp, 31.0 + past_rail);
    model.arbiter_offset = offset;
    check("planted", ideal_trim(icp, offset) >= 31.0 + past_rail - 0.01,
          $sformatf("arbiter offset %.2f ps needs trim %.1f", offset * 1e12, ideal_trim(icp, offset)));
    setup_channel(23, 661409, 3, 178);
    write(CTRL, RUN);
    wait (dut.state == RUN_STATE);
    cycles(300);

    lock_cycles = 0;
    repeat (1024) begin
      @(posedge ref_clock);
      if (lock !== 1'b0) lock_cycles++;
    end
    read(STATUS, status);
    check("trim_rail", status[3] == 1'b1 && (trim == 5'd31 || trim == 5'd0),
          $sformatf("trim %0d, status %h", trim, status));
    check("cal_fail", status[2] == 1'b1, $sformatf("status %h", status));
    check("lock_low", lock_cycles == 0, $sformatf("lock high in %0d of 1024 cycles", lock_cycles));
    check("running", dut.state == RUN_STATE, $sformatf("sequencer state %0d", dut.state));
  endtask

  task automatic arbiter_offset_case(input real offset);
    restart_logic();
    model.arbiter_offset = offset;
    setup_channel(23, 661409, 3, 178);
    check_startup("planted", 23, 661409, offset, RUN);
  endtask

  // reset in lock, then a start at another channel
  task automatic reset_case();
    logic [31:0] value;

    restart_logic();
    setup_channel(28, 374261, 3, 155);
    check_startup("before", 28, 374261, ARBITER_OFFSET, RUN);
    cycles(100);

    rst_n = 1'b0;
    #100000;
    check("outputs_in_reset", {en, preset, rstb, buf_en, lock, cal_done, cal_fail} === 7'b0100000,
          $sformatf("en preset rstb buf_en lock cal_done cal_fail = %b",
                    {en, preset, rstb, buf_en, lock, cal_done, cal_fail}));
    #100000 rst_n = 1'b1;
    read(N, value);
    check("registers_reset", value == 28, $sformatf("N reads %0d", value));
    cycles(40);
    check("stays_off", en === 1'b0 && lock === 1'b0, $sformatf("en %b lock %b", en, lock));

    setup_channel(18, 948558, 3, 240);
    check_startup("after", 18, 948558, ARBITER_OFFSET, RUN);
  endtask

  // words out of range, then N = 31 and F = 0, which runs integer-N at N = 30
  task automatic bad_words_case();
    logic [31:0] value, status;

    restart_logic();
    write(N, 40);
    read(N, value);
    read(STATUS, status);
    check("n_high", value == 30 && status[5], $sformatf("N reads %0d, status %h", value, status));
    write(N, 5);
    read(N, value);
    read(STATUS, status);
    check("n_low", value == 16 && status[5], $sformatf("N reads %0d, status %h", value, status));
    write(F, 32'h0020_0000);
    read(F, value);
    read(STATUS, status);
    check("f_high", value == 32'hFFFFF && status[6], $sformatf("F reads %h, status %h", value, status));
    write(SEL, 7);
    read(SEL, value);
    read(STATUS, status);
    check("sel_high", value == 4 && status[8], $sformatf("SEL reads %0d, status %h", value, status));
    write(BAND, 99);
    read(BAND, value);
    read(STATUS, status);
    check("band_high", value == 31 && status[7], $sformatf("BAND reads %0d, status %h", value, status));
    write(GAIN, 300);
    read(GAIN, value);
    read(STATUS, status);
    check("gain_high", value == 255 && status[9], $sformatf("GAIN reads %0d, status %h", value, status));
    write(N, 20);
    write(F, 5);
    write(SEL, 3);
    write(BAND, 16);
    write(GAIN, 150);
    read(STATUS, status);
    check("flags_cleared", status[9:5] == 5'b0, $sformatf("status %h", status));

    write(N, 31);
    write(F, 0);
    read(N, value);
    read(STATUS, status);
    check("integer_word", value == 30 && status[5] && status[4],
          $sformatf("N reads %0d, status %h", value, status));
    write(GAIN, 140);
    check_startup("integer", 30, 0, ARBITER_OFFSET, RUN);
  endtask

  // Words for a VCO above 800 or below 450 MHz: the status bit, and no start while enabled. The
  // edges of the range sit between 18148430 and 18148431 and between 32263876 and 32263877 in units
  // of 2^-20. A word back in range then starts the sequence and locks.
  task automatic out_of_range_case();
    logic [31:0] status;
    int          started;
    realtime     start;

    restart_logic();
    setup_channel(30, WORD - 4096, 3, 150);
    write(CTRL, RUN);
    started = 0;
    repeat (520) begin
      @(posedge ref_clock);
      if (en !== 1'b0 || lock !== 1'b0 || dut.state != 4'd0) started++;
    end
    read(STATUS, status);
    check("above_800", status[16] === 1'b1 && started == 0,
          $sformatf("status %h, enabled or not off in %0d of 520 cycles at 805.9 MHz", status, started));

    write(N, 17);
    write(F, 322638);
    read(STATUS, status);
    check("below_450", status[16] === 1'b1 && en === 1'b0, $sformatf("status %h, en %b", status, en));

    write(F, 322639);
    read(STATUS, status);
    check("low_edge", status[16] === 1'b0, $sformatf("status %h at 450.000006 MHz", status));
    cycles(8);
    check("started", en === 1'b1, $sformatf("en %b in range", en));

    write(N, 30);
    write(F, 806597);
    read(STATUS, status);
    cycles(4);
    check("stopped", status[16] === 1'b1 && en === 1'b0 && dut.state == 4'd0,
          $sformatf("status %h, en %b, state %0d at 800.000002 MHz", status, en, dut.state));

    write(F, 806596);
    read(STATUS, status);
    check("high_edge", status[16] === 1'b0, $sformatf("status %h at 799.999977 MHz", status));

    start = $realtime;
    write(N, 28);
    write(F, 374261);
    check_startup("in_range", 28, 374261, ARBITER_OFFSET, 32'd0, start);
  endtask

  // stimulus
  initial begin
    // The post-divider output costs most of the model's events, and no check reads it.
    model.clk_out_enable = 0;

    if (!$value$plusargs("case=%s", name)) $fatal(1, "tb_logic: no +case=NAME");
    $display("case %s", name);
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;

    if (name == "lock_491")            startup_case(18, 948558, 232);
    else if (name == "lock_614")       startup_case(23, 661409, 200);
    else if (name == "lock_737")       startup_case(28, 374261, 139);
    else if (name == "near_integer")   near_integer_case(28, 4096, 142);
    // words just inside the near-integer threshold, with the gain preset 20 steps low
    else if (name == "near_integer_low")  near_integer_case(28, 63488, $rtoi(ideal_gain(28, 63488)) - 20);
    else if (name == "near_integer_high") near_integer_case(28, 985088, $rtoi(ideal_gain(28, 985088)) - 20);
    else if (name == "gain_rail")      gain_rail_case(127, 1);
    else if (name == "gain_rail_low")  gain_rail_case(0, 0);
    else if (name == "trim_pinned")    trim_pinned_case();
    else if (name == "channel_change") channel_change_case();
    else if (name == "bypass")         bypass_case();
    else if (name == "phase_step")     phase_step_case();
    else if (name == "wide_restart")   wide_restart_case(28, 4096, 142, 0.8e-9);
    else if (name == "out_of_range")   out_of_range_case();
    else if (name == "arbiter_offset") arbiter_offset_case(3e-12);
    else if (name == "trim_beyond")    trim_beyond_case(8.0);
    else if (name == "reset")          reset_case();
    else if (name == "bad_words")      bad_words_case();
    else $fatal(1, "tb_logic: unknown case %s", name);

    check("no_lock_while_shifted", shifted_locks == 0,
          $sformatf("lock high in %0d cycles with a shifted word", shifted_locks));
    check("holds", hold_breaks == 0,
          $sformatf("trim or gain moved in %0d cycles where it must hold", hold_breaks));
    $display("done %s checks %0d failed %0d", name, checks, failures);
    $finish;
  end

  // no case runs this long
  initial begin
    #400us;
    check("time_limit", 1'b0, "case still running at 400 us");
    $display("done %s checks %0d failed %0d", name, checks, failures);
    $finish;
  end

endmodule
