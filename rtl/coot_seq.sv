`timescale 1ps/1fs
// Start-up sequencer on the reference clock: bias, band search with vctrl preset, release, coarse DTC
// gain calibration, offset search, fine calibration and lock count. The offset search waits for the
// coarse calibration because an uncalibrated DTC spreads the PFD error over tens of picoseconds, and
// 16 lead decisions can't place its median to a trim step. Near-integer words (min(F, 1 - F) < 1/16)
// are calibrated at N + F + 1/8 from release on and then at N + F - 1/8, the integrator's means
// over the ends of the two calibrations are averaged, F is restored and LMS stays frozen. A shift of
// 1/8 keeps both calibration words at least 1/16 from an integer, where LMS still sees both signs of
// code - 256. The calibration windows are fixed, so the sequence always reaches the lock count, and
// lock needs calibration done, cal_fail low and the trim off both rails.
module coot_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ok,
  input  logic        enable,
  input  logic        out_en,
  input  logic        band_manual,
  input  logic        lms_on,
  input  logic        offset_on,
  input  logic [24:0] word,
  input  logic        out_of_range,
  input  logic        retune,

  input  logic        band_done,
  input  logic        offset_done,
  input  logic        gain_rail,
  input  logic        trim_rail,
  input  logic        locked,
  input  logic        lost,
  input  logic [3:0]  mu,

  output logic        en,
  output logic        preset,
  output logic        bypass,
  output logic        rstb,
  output logic        buf_en,
  output logic        lock,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        near_integer,
  output logic        bias_slow,
  output logic        lock_lost,
  output logic [3:0]  state,

  output logic [24:0] accum_word,
  output logic        band_start,
  output logic        band_hold,
  output logic        offset_search,
  output logic        offset_track,
  output logic        lms_load,
  output logic        lms_run,
  output logic [3:0]  lms_step,
  output logic        lms_store,
  output logic        lms_average,
  output logic        lms_collect,
  output logic        lock_run
);

  localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, BAND = 4'd2, RELEASE = 4'd3, COARSE = 4'd4,
                         OFFSET = 4'd5, CAL_A = 4'd6, SHIFT = 4'd7, CAL_B = 4'd8, RESTORE = 4'd9,
                         RUN = 4'd10;

  // durations in reference cycles (38.46 ns)
  // The loop's slow tail after release or a word step shrinks about fivefold a microsecond, so 6 us
  // after release the mean phase error is near 1 ps, and 3 us after F is restored it is a few ps. The
  // offset loop then resumes tracking, and the lock count starts at 3.5 us and ends about 6 us after
  // the step. The quarter-word step into the second calibration takes longer: at ss lead stays low for
  // about 6 us after it, and the gain there lies about 1.7 DAC steps from the first calibration's, so
  // the second calibration starts 3 us after the step, runs 6.8 us, and only its end does the work.
  // Lock from a cold start is near 49.6 us at near-integer words, so two restarts of the lock count
  // still fit in 60 us.
  localparam int BIAS_LIMIT     = 208;   // 8 us
  localparam int BAND_SETTLE    = 8;
  localparam int RESET_PULSE    = 2;
  localparam int RELEASE_WAIT   = 156;   // 6 us
  localparam int COARSE_CYCLES  = 96;
  localparam int COARSE_FAST    = 80;
  localparam int CAL_A_CYCLES   = 96;
  localparam int SHIFT_WAIT     = 78;    // 3 us
  localparam int CAL_B_CYCLES   = 176;
  localparam int RESTORE_WAIT   = 91;    // 3.5 us
  localparam int RESTORE_OFFSET = 78;    // 3 us
  localparam int RELOCK_LIMIT   = 1024;
  localparam int CAL_MEAN       = 32;

  // bias ok synchroniser
  logic ok_meta, ok_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ok_meta <= 1'b0;
      ok_sync <= 1'b0;
    end else begin
      ok_meta <= ok;
      ok_sync <= ok_meta;
    end
  end

  // calibration words
  // A shift that would take N out of 16 to 30 is replaced by the other one, so both calibrations
  // then run on the same side.
  logic [25:0] word_up, word_down;
  logic [24:0] first_word, second_word;
  logic        up_legal, down_legal, shifted;

  assign near_integer = word[19:0] < 20'h10000 || word[19:0] > 20'hF0000;
  assign shifted      = near_integer && lms_on;
  assign word_up      = {1'b0, word} + 26'h20000;
  assign word_down    = {1'b0, word} - 26'h20000;
  assign up_legal     = word_up < 26'(31 << 20);
  assign down_legal   = word_down >= 26'(16 << 20);
  assign first_word   = up_legal ? word_up[24:0] : word_down[24:0];
  assign second_word  = down_legal ? word_down[24:0] : word_up[24:0];

  // state machine
  logic [10:0] timer;
  logic [3:0]  next;
  logic        delivered;

  always_comb begin
    next = state;
    case (state)
      OFF:     if (enable && !out_of_range) next = BIAS;
      BIAS:    if (ok_sync) next = BAND;
      BAND:    if (band_manual ? timer == 11'(BAND_SETTLE) : band_done && timer > 11'd1) next = RELEASE;
      RELEASE: if (timer == 11'(RESET_PULSE + RELEASE_WAIT - 1)) next = lms_on ? COARSE : OFFSET;
      COARSE:  if (timer == 11'(COARSE_CYCLES - 1)) next = OFFSET;
      OFFSET:  if (!offset_on || (offset_done && timer > 11'd1)) next = lms_on ? CAL_A : RUN;
      CAL_A:   if (timer == 11'(CAL_A_CYCLES - 1)) next = shifted ? SHIFT : RUN;
      SHIFT:   if (timer == 11'(SHIFT_WAIT - 1)) next = CAL_B;
      CAL_B:   if (timer == 11'(CAL_B_CYCLES - 1)) next = RESTORE;
      RESTORE: if (timer == 11'(RESTORE_WAIT - 1)) next = RUN;
      RUN:     if (lock_lost && !locked && timer == 11'(RELOCK_LIMIT - 1)) next = BAND;
      default: next = OFF;
    endcase
    if (!enable || out_of_range)         next = OFF;
    else if (!ok_sync && state > BIAS)   next = BIAS;
    else if (retune && state > BIAS)     next = BAND;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= OFF;
      timer     <= '0;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
      bias_slow <= 1'b0;
      lock_lost <= 1'b0;
      delivered <= 1'b0;
      bypass    <= 1'b1;
    end else begin
      state <= next;

      // The bypass comes from a flop, not a state decode as preset does, because it drives the
      // switches across the VCO's bias filters and a decode glitch would kick the filtered lines.
      bypass <= next == OFF || next == BIAS || next == BAND;

      // state timer, held at zero in lock
      if (next != state || (state == RUN && locked)) timer <= '0;
      else if (timer != '1)                          timer <= timer + 11'd1;

      if (state == OFF && next == BIAS) begin
        bias_slow <= 1'b0;
        lock_lost <= 1'b0;
      end
      if (state == BIAS && timer == 11'(BIAS_LIMIT)) bias_slow <= 1'b1;

      // each start clears the calibration
      if (next == BAND && state != BAND) begin
        cal_done  <= 1'b0;
        cal_fail  <= 1'b0;
        delivered <= 1'b0;
        if (retune) lock_lost <= 1'b0;
      end

      // fixed calibration windows, whatever the outcome
      if (state == OFFSET && next == RUN) cal_done <= 1'b1;
      if (state == CAL_A && next != CAL_A) begin
        cal_fail <= gain_rail;
        if (!shifted) cal_done <= 1'b1;
      end
      if (state == CAL_B && next != CAL_B) begin
        cal_fail <= cal_fail || gain_rail;
        cal_done <= 1'b1;
      end

      // A trim that the offset loop leaves on a rail can't balance the pump, so it fails the
      // calibration as a DAC rail does. A trim set by hand is the user's and fails nothing.
      if ((state == RUN || state == RESTORE) && offset_on && trim_rail && cal_done) cal_fail <= 1'b1;

      if (state == RUN && lost) lock_lost <= 1'b1;
      if (lock && out_en)       delivered <= 1'b1;
      if (next == OFF || next == BIAS) delivered <= 1'b0;
    end
  end

  // outputs
  assign en       = state != OFF;
  assign preset   = state == OFF || state == BIAS || state == BAND;
  assign rstb     = !(state == OFF || state == BIAS || (state == RELEASE && timer < 11'(RESET_PULSE)));
  assign lock     = state == RUN && locked && cal_done && !cal_fail && !trim_rail;
  assign buf_en   = out_en && delivered;
  assign lock_run = state == RUN;

  assign accum_word = state == BAND                                         ? {word[24:20], 20'd0} :
                      state == SHIFT || state == CAL_B                      ? second_word :
                      (state == RELEASE || state == COARSE || state == OFFSET ||
                       state == CAL_A) && shifted                           ? first_word : word;

  assign band_start    = state == BAND && timer == 11'd0 && !band_manual;
  assign band_hold     = band_manual;
  assign offset_search = state == OFFSET && timer == 11'd0 && offset_on;
  assign offset_track  = (state == RUN || (state == RESTORE && timer >= 11'(RESTORE_OFFSET))) && offset_on;
  assign lms_load      = state == BAND && timer == 11'd0;
  assign lms_store     = state == CAL_A && timer == 11'(CAL_A_CYCLES - 1);
  assign lms_average   = state == CAL_B && timer == 11'(CAL_B_CYCLES - 1);
  assign lms_collect   = (state == CAL_A && timer >= 11'(CAL_A_CYCLES - CAL_MEAN - 1) &&
                          timer < 11'(CAL_A_CYCLES - 1)) ||
                         (state == CAL_B && timer >= 11'(CAL_B_CYCLES - CAL_MEAN - 1) &&
                          timer < 11'(CAL_B_CYCLES - 1));
  assign lms_run       = lms_on && (state == COARSE || state == CAL_A || state == CAL_B ||
                                    (state == RUN && !shifted));

  // gear shift: two DAC steps a cycle, so that a DAC that can't cancel reaches a rail within the
  // window, then half a step, then the register step
  // The 80 fast cycles can carry the gain 160 codes, and the trim at 491.52 MHz can lie about 120
  // codes above the reset preset. Near an integer the sign of code - 256 holds for up to 8 cycles, so
  // a gear leaves the gain up to 8 of its steps off, and each gear is given the cycles to take out the
  // last one's excursion: half a step for 16 cycles, an eighth for 32, then the register step. The
  // second calibration runs at an eighth of a step while the loop pulls in after the word shift.
  always_comb begin
    lms_step = mu;
    if (state == COARSE)     lms_step = timer < 11'(COARSE_FAST) ? 4'd9 : 4'd7;
    else if (state == CAL_A) lms_step = timer < 11'd16 ? 4'd7 : timer < 11'd48 ? 4'd5 : mu;
    else if (state == CAL_B) lms_step = timer < 11'(CAL_B_CYCLES - CAL_MEAN) ? 4'd5 : mu;
  end

endmodule
