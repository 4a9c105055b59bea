`timescale 1ps/1fs
// Sign-LMS calibration of the DTC gain: gain += step * sign(lead) * sign(code - 256) every reference
// cycle, in a 16-bit integrator whose 8 MSBs drive the bias DAC. The arbiter's decision at reference
// edge j+1 comes from the delay that code_j set, so code_j is taken on the falling reference edge,
// away from the divider edges in lock, and carried through the same two synchroniser stages as the
// decision. For near-integer words the sequencer stores the integrator's mean over the last cycles of
// one calibration and averages it with the same mean of the second.
module coot_lms (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       lead,
  input  logic [8:0] code,
  input  logic       load,
  input  logic [7:0] preset,
  input  logic       run,
  input  logic [3:0] step,
  input  logic       store,
  input  logic       average,
  input  logic       collect,
  output logic [7:0] gain,
  output logic       lead_sync,
  output logic       at_rail
);

  // code of the cycle
  logic [8:0] code_fall;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) code_fall <= 9'd511;
    else        code_fall <= code;
  end

  // lead and its code, stage for stage
  logic       lead_meta;
  logic [8:0] code_taken, code_meta, code_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lead_meta  <= 1'b0;
      lead_sync  <= 1'b0;
      code_taken <= 9'd511;
      code_meta  <= 9'd511;
      code_sync  <= 9'd511;
    end else begin
      lead_meta  <= lead;
      lead_sync  <= lead_meta;
      code_taken <= code_fall;
      code_meta  <= code_taken;
      code_sync  <= code_meta;
    end
  end

  // integrator
  logic [15:0] integrator, stored;
  logic [16:0] increment, sum;
  logic [17:0] total;
  logic        upward, still;

  assign still     = code_sync == 9'd256;
  assign upward    = lead_sync ~^ code_sync[8];
  assign increment = 17'd1 << step;
  assign sum       = upward ? {1'b0, integrator} + increment : {1'b0, integrator} - increment;

  // integrator mean over the 32 collected cycles
  logic [20:0] window;
  logic [15:0] window_mean;

  assign window_mean = window[20:5];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                        window <= '0;
    else if (load || store || average) window <= '0;
    else if (collect)                  window <= window + {5'd0, integrator};
  end

  // mean of the two calibrations, truncated to its DAC code
  // The DAC reads the integrator's integer part, so a calibrated integrator sits half a step above
  // the code it balances on average. Truncating the mean, not rounding it, gives the nearest code.
  logic [7:0] mean_code;

  assign total     = ({2'b0, window_mean} + {2'b0, stored}) >> 1;
  assign mean_code = total[15:8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= 16'h8000;
      stored     <= 16'h8000;
    end else if (load) begin
      integrator <= {preset, 8'h00};
    end else if (store) begin
      stored <= window_mean;
    end else if (average) begin
      integrator <= {mean_code, 8'h00};
    end else if (run && !still) begin
      if (sum[16]) integrator <= upward ? 16'hFFFF : 16'h0000;
      else         integrator <= sum[15:0];
    end
  end

  assign gain    = integrator[15:8];
  assign at_rail = gain == 8'd0 || gain == 8'd255;

endmodule
