`timescale 1ps/1fs
// Offset loop: trims the charge pump's UP current until lead is high half the time, so the arbiter
// decides at the loop's balance point. More UP current moves the balance point towards a later
// delayed reference, so lead high in more than half of the cycles calls for a higher trim. The search
// sets the five bits from the top, each after 8 cycles to settle and 16 to count, and stops early
// at a window with exactly half its leads high. Tracking then counts lead up for high and down for
// low, and moves the trim by one code when the count reaches 32 either way, then starts it again.
module coot_offset (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       lead_sync,
  input  logic       manual,
  input  logic [4:0] trim_set,
  input  logic       search,
  input  logic       track,
  output logic [4:0] trim,
  output logic       done,
  output logic       at_rail
);

  localparam int SETTLE = 8;
  localparam int WINDOW = 16;
  localparam int TRACK_LIMIT = 32;

  logic       busy, counting;
  logic [2:0] bit_index;
  logic [4:0] timer;
  logic [4:0] highs, highs_next;
  logic signed [7:0] score;

  assign highs_next = highs + {4'd0, lead_sync};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim      <= 5'd16;
      done      <= 1'b0;
      busy      <= 1'b0;
      counting  <= 1'b0;
      bit_index <= 3'd4;
      timer     <= '0;
      highs     <= '0;
      score     <= '0;
    end else if (manual) begin
      trim     <= trim_set;
      done     <= 1'b1;
      busy     <= 1'b0;
      counting <= 1'b0;
      timer    <= '0;
      highs    <= '0;
      score    <= '0;
    end else if (search) begin
      trim      <= 5'd16;
      done      <= 1'b0;
      busy      <= 1'b1;
      counting  <= 1'b0;
      bit_index <= 3'd4;
      timer     <= '0;
      highs     <= '0;
    end else if (busy) begin

      // binary search
      timer <= timer + 5'd1;
      if (!counting) begin
        if (timer == 5'(SETTLE - 1)) begin
          counting <= 1'b1;
          timer    <= '0;
          highs    <= '0;
        end
      end else begin
        highs <= highs_next;
        if (timer == 5'(WINDOW - 1)) begin
          counting <= 1'b0;
          timer    <= '0;
          // A tie puts the balance at the trial code, so the search ends there. Clearing the bit
          // on a tie pulled every tied window one way, and a lead that follows the code pattern
          // (a DTC gain still off) ties every window and drove the trim to 0.
          if (highs_next < 5'(WINDOW / 2)) trim[bit_index] <= 1'b0;
          if (bit_index == 3'd0 || highs_next == 5'(WINDOW / 2)) begin
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            trim[bit_index - 3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
          end
        end
      end

    end else if (track) begin

      // tracking
      // The count spans many cycles because the time error in lock (4 to 9 ps rms) dwarfs a trim
      // code (0.3 to 0.9 ps), and a vote over 16 cycles let the trim walk 3 codes about its balance.
      if (lead_sync && score == 8'(TRACK_LIMIT - 1)) begin
        score <= '0;
        if (trim != 5'd31) trim <= trim + 5'd1;
      end else if (!lead_sync && score == -8'(TRACK_LIMIT - 1)) begin
        score <= '0;
        if (trim != 5'd0) trim <= trim - 5'd1;
      end else
        score <= lead_sync ? score + 8'sd1 : score - 8'sd1;

    end else begin
      timer <= '0;
      highs <= '0;
      score <= '0;
    end
  end

  assign at_rail = trim == 5'd0 || trim == 5'd31;

endmodule
