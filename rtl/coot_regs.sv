`timescale 1ps/1fs
// Register port of coot-pointer, written on the reference clock and read combinationally.
// A field written out of its range takes the nearest legal value and raises its status bit, which
// stays set until the next in-range write to that field. N stops at 30, because the modulus N + 1
// must fit the five bits of p, and the carry of the word before a change can still be pending.
//
// | addr | name   | bits  | reset  | access | function                                                  |
// |------|--------|-------|--------|--------|-----------------------------------------------------------|
// | 0x0  | CTRL   | 0     | 0      | rw     | enable: starts the sequence, 0 powers down                |
// |      |        | 1     | 1      | rw     | out_en: output buffer on once locked                      |
// |      |        | 2     | 0      | rw     | band_manual: skip the band search and use BAND            |
// |      |        | 3     | 1      | rw     | lms_on: DTC gain calibration, else GAIN drives the DAC    |
// |      |        | 4     | 1      | rw     | offset_on: offset loop, else TRIM drives the trim         |
// | 0x1  | N      | 4:0   | 28     | rw     | integer part, 16 to 30, clamped                           |
// | 0x2  | F      | 19:0  | 374261 | rw     | fraction in units of 2^-20                                |
// | 0x3  | SEL    | 2:0   | 0      | rw     | post-divider /1, /2, /4, /8, /16 (0 to 4)                 |
// | 0x4  | BAND   | 4:0   | 16     | rw     | VCO band when band_manual is set                          |
// | 0x5  | ICP    | 4:0   | 5      | rw     | charge-pump current, (ICP + 1) x 10 uA                    |
// | 0x6  | GAIN   | 7:0   | 150    | rw     | DTC gain preset, loaded at each calibration start         |
// | 0x7  | MU     | 3:0   | 4      | rw     | LMS tracking step, 2^MU / 256 of a DAC step               |
// | 0x8  | TRIM   | 4:0   | 16     | rw     | charge-pump trim when offset_on is clear                  |
// | 0xC  | STATUS | 0     | 0      | ro     | lock                                                      |
// |      |        | 1     | 0      | ro     | cal_done                                                  |
// |      |        | 2     | 0      | ro     | cal_fail: DAC at either end when calibration closed       |
// |      |        | 3     | 0      | ro     | trim_rail: trim at 0 or 31                                |
// |      |        | 4     | 0      | ro     | near_integer: min(F, 2^20 - F) < 2^16                     |
// |      |        | 5     | 0      | ro     | n_clamped: last N write outside 16 to 30                  |
// |      |        | 6     | 0      | ro     | f_clamped: last F write above 2^20 - 1                    |
// |      |        | 7     | 0      | ro     | band_clamped: last BAND write above 31                    |
// |      |        | 8     | 0      | ro     | sel_clamped: last SEL write above 4                       |
// |      |        | 9     | 0      | ro     | field_clamped: last ICP, GAIN, MU or TRIM write too large |
// |      |        | 10    | 0      | ro     | bias_slow: ok took over 8 us, cleared by a restart        |
// |      |        | 11    | 0      | ro     | lock_lost: lock dropped since the last start              |
// |      |        | 15:12 | 0      | ro     | sequencer state                                           |
// |      |        | 16    | 0      | ro     | out_of_range: N + F asks for a VCO outside 450 to 800 MHz |
// | 0xD  | LIVE   | 4:0   | 16     | ro     | band in use                                               |
// |      |        | 12:8  | 16     | ro     | trim in use                                               |
// |      |        | 23:16 | 128    | ro     | DTC gain in use                                           |
//
// The state field counts 0 off, 1 bias, 2 band search, 3 release, 4 coarse calibration, 5 offset
// search, 6 fine calibration, 7 shift, 8 second calibration, 9 restore and 10 run.
// Unlisted addresses read 0 and ignore writes. A write to N or F, or to BAND and CTRL.band_manual in
// manual band mode, while enabled restarts the sequence at the band search. While out_of_range is set
// the sequencer stays off, whatever CTRL.enable says, and it starts from the bias once the word is
// back in range. A change of channel that passes through such a word therefore restarts the bias.
module coot_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  output logic [31:0] rdata,

  output logic        enable,
  output logic        out_en,
  output logic        band_manual,
  output logic        lms_on,
  output logic        offset_on,
  output logic [24:0] word,
  output logic        out_of_range,
  output logic [2:0]  sel,
  output logic [4:0]  band_set,
  output logic [4:0]  icp,
  output logic [7:0]  gain_preset,
  output logic [3:0]  mu,
  output logic [4:0]  trim_set,
  output logic        retune,

  input  logic        lock,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        trim_rail,
  input  logic        near_integer,
  input  logic        bias_slow,
  input  logic        lock_lost,
  input  logic [3:0]  state,
  input  logic [4:0]  band,
  input  logic [4:0]  trim,
  input  logic [7:0]  gain
);

  localparam logic [3:0] CTRL = 4'h0, N = 4'h1, F = 4'h2, SEL = 4'h3, BAND = 4'h4, ICP = 4'h5,
                         GAIN = 4'h6, MU = 4'h7, TRIM = 4'h8, STATUS = 4'hC, LIVE = 4'hD;

  // 450 and 800 MHz at the 26 MHz reference, in units of 2^-20
  localparam logic [24:0] WORD_LOW = 25'd18148431, WORD_HIGH = 25'd32263876;

  logic [4:0]  n;
  logic [19:0] f;
  logic        n_clamped, f_clamped, band_clamped, sel_clamped, field_clamped;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      out_en        <= 1'b1;
      band_manual   <= 1'b0;
      lms_on        <= 1'b1;
      offset_on     <= 1'b1;
      n             <= 5'd28;
      f             <= 20'd374261;
      sel           <= 3'd0;
      band_set      <= 5'd16;
      icp           <= 5'd5;
      gain_preset   <= 8'd150;
      mu            <= 4'd4;
      trim_set      <= 5'd16;
      n_clamped     <= 1'b0;
      f_clamped     <= 1'b0;
      band_clamped  <= 1'b0;
      sel_clamped   <= 1'b0;
      field_clamped <= 1'b0;
      retune        <= 1'b0;
    end else begin
      retune <= 1'b0;
      if (we) begin
        case (addr)
          CTRL: begin
            enable      <= wdata[0];
            out_en      <= wdata[1];
            band_manual <= wdata[2];
            lms_on      <= wdata[3];
            offset_on   <= wdata[4];
            retune      <= enable && wdata[0] && wdata[2] != band_manual;
          end
          N: begin
            n         <= wdata < 32'd16 ? 5'd16 : wdata > 32'd30 ? 5'd30 : wdata[4:0];
            n_clamped <= wdata < 32'd16 || wdata > 32'd30;
            retune    <= enable;
          end
          F: begin
            f         <= wdata > 32'hFFFFF ? 20'hFFFFF : wdata[19:0];
            f_clamped <= wdata > 32'hFFFFF;
            retune    <= enable;
          end
          SEL: begin
            sel         <= wdata > 32'd4 ? 3'd4 : wdata[2:0];
            sel_clamped <= wdata > 32'd4;
          end
          BAND: begin
            band_set     <= wdata > 32'd31 ? 5'd31 : wdata[4:0];
            band_clamped <= wdata > 32'd31;
            retune       <= enable && band_manual;
          end
          ICP: begin
            icp           <= wdata > 32'd31 ? 5'd31 : wdata[4:0];
            field_clamped <= wdata > 32'd31;
          end
          GAIN: begin
            gain_preset   <= wdata > 32'd255 ? 8'd255 : wdata[7:0];
            field_clamped <= wdata > 32'd255;
          end
          MU: begin
            mu            <= wdata > 32'd15 ? 4'd15 : wdata[3:0];
            field_clamped <= wdata > 32'd15;
          end
          TRIM: begin
            trim_set      <= wdata > 32'd31 ? 5'd31 : wdata[4:0];
            field_clamped <= wdata > 32'd31;
          end
          default: ;
        endcase
      end
    end
  end

  assign word         = {n, f};
  assign out_of_range = word < WORD_LOW || word > WORD_HIGH;

  // reads
  always_comb begin
    case (addr)
      CTRL:    rdata = {27'd0, offset_on, lms_on, band_manual, out_en, enable};
      N:       rdata = {27'd0, n};
      F:       rdata = {12'd0, f};
      SEL:     rdata = {29'd0, sel};
      BAND:    rdata = {27'd0, band_set};
      ICP:     rdata = {27'd0, icp};
      GAIN:    rdata = {24'd0, gain_preset};
      MU:      rdata = {28'd0, mu};
      TRIM:    rdata = {27'd0, trim_set};
      STATUS:  rdata = {15'd0, out_of_range, state, lock_lost, bias_slow, field_clamped, sel_clamped,
                        band_clamped, f_clamped, n_clamped, near_integer, trim_rail, cal_fail, cal_done,
                        lock};
      LIVE:    rdata = {8'd0, gain, 3'd0, trim, 3'd0, band};
      default: rdata = 32'd0;
    endcase
  end

endmodule
