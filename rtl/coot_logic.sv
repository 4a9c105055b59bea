`timescale 1ps/1fs
// Logic of coot-pointer: register port, sequencer, band search, lock detect, accumulator, sign-LMS
// and offset loop. Everything but the accumulator and the band counter runs on the reference clock.
module coot_logic (
  input  logic        \ref ,
  input  logic        div,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  input  logic        ok,
  input  logic        lead,
  input  logic        wide,
  output logic        en,
  output logic        preset,
  output logic        bypass,
  output logic        rstb,
  output logic [4:0]  band,
  output logic [4:0]  icp,
  output logic [4:0]  trim,
  output logic [7:0]  gain,
  output logic [8:0]  code,
  output logic [4:0]  p,
  output logic [2:0]  sel,
  output logic        buf_en,
  output logic        lock,
  output logic        cal_done,
  output logic        cal_fail
);

  logic        enable, out_en, band_manual, lms_on, offset_on, retune;
  logic [24:0] word, accum_word;
  logic        out_of_range;
  logic [4:0]  band_set, trim_set, band_found;
  logic [7:0]  gain_preset;
  logic [3:0]  mu, state, lms_step;
  logic        near_integer, bias_slow, lock_lost;
  logic        band_start, band_hold, band_done;
  logic        offset_search, offset_track, offset_done, trim_rail;
  logic        lms_load, lms_run, lms_store, lms_average, lms_collect, gain_rail, lead_sync;
  logic        lock_run, locked, lost;
  logic        accum_rstb;

  coot_regs regs (
    .clk(\ref ), .rst_n, .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .enable, .out_en, .band_manual, .lms_on, .offset_on, .word, .out_of_range, .sel, .band_set, .icp,
    .gain_preset, .mu, .trim_set, .retune,
    .lock, .cal_done, .cal_fail, .trim_rail, .near_integer, .bias_slow, .lock_lost, .state,
    .band, .trim, .gain
  );

  coot_seq seq (
    .clk(\ref ), .rst_n, .ok, .enable, .out_en, .band_manual, .lms_on, .offset_on, .word, .out_of_range,
    .retune,
    .band_done, .offset_done, .gain_rail, .trim_rail, .locked, .lost, .mu,
    .en, .preset, .bypass, .rstb, .buf_en, .lock, .cal_done, .cal_fail, .near_integer, .bias_slow,
    .lock_lost, .state, .accum_word, .band_start, .band_hold, .offset_search, .offset_track, .lms_load,
    .lms_run, .lms_step, .lms_store, .lms_average, .lms_collect, .lock_run
  );

  coot_band band_search (
    .clk(\ref ), .div, .rst_n, .start(band_start), .word, .band(band_found), .done(band_done)
  );

  assign band = band_hold ? band_set : band_found;

  coot_lock lock_detect (
    .clk(\ref ), .rst_n, .run(lock_run), .wide, .locked, .lost
  );

  coot_lms lms (
    .clk(\ref ), .rst_n, .lead, .code, .load(lms_load), .preset(gain_preset), .run(lms_run),
    .step(lms_step), .store(lms_store), .average(lms_average), .collect(lms_collect), .gain, .lead_sync,
    .at_rail(gain_rail)
  );

  coot_offset offset (
    .clk(\ref ), .rst_n, .lead_sync, .manual(!offset_on), .trim_set, .search(offset_search),
    .track(offset_track), .trim, .done(offset_done), .at_rail(trim_rail)
  );

  // The word reaches the accumulator without a synchroniser. It only changes at steps of the
  // sequence, and a change that meets a divider edge spoils one addition, a phase step under one VCO
  // period that the DTC code follows and the loop absorbs.
  assign accum_rstb = rstb && rst_n;

  coot_accum accum (
    .clk(div), .rstb(accum_rstb), .N(accum_word[24:20]), .F(accum_word[19:0]), .p, .code
  );

endmodule
