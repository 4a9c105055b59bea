`timescale 1ps/1fs
// Lock detect on the PFD wide-error flag.
// Lock is declared after 64 reference cycles in a row with wide low, and lost when wide is seen in 4
// cycles of a 16-cycle window. The count only runs while the sequencer allows it.
module coot_lock (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic wide,
  output logic locked,
  output logic lost
);

  logic       wide_meta, wide_sync;
  logic [5:0] clean;
  logic [3:0] window;
  logic [2:0] hits;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wide_meta <= 1'b0;
      wide_sync <= 1'b0;
    end else begin
      wide_meta <= wide;
      wide_sync <= wide_meta;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean  <= '0;
      window <= '0;
      hits   <= '0;
      locked <= 1'b0;
      lost   <= 1'b0;
    end else if (!run) begin
      clean  <= '0;
      window <= '0;
      hits   <= '0;
      locked <= 1'b0;
      lost   <= 1'b0;
    end else begin
      lost <= 1'b0;

      // acquisition
      if (wide_sync)          clean <= '0;
      else if (clean != 6'd63) clean <= clean + 6'd1;
      if (!locked && !wide_sync && clean == 6'd63) locked <= 1'b1;

      // loss
      window <= window + 4'd1;
      if (window == 4'd15)  hits <= '0;
      else if (wide_sync) hits <= hits + 3'd1;
      if (locked && wide_sync && hits == 3'd3) begin
        locked <= 1'b0;
        lost   <= 1'b1;
        clean  <= '0;
      end
    end
  end

endmodule
