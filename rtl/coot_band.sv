`timescale 1ps/1fs
// Binary search of the VCO band with vctrl preset, from the top bit down.
// Each step tries the next bit, lets the band settle and counts divider edges over 64 reference cycles
// at modulus N. A count above 64*W/(N*2^20), with W the word N + F in units of 2^-20, means the VCO
// runs fast and the bit is cleared. The divider edges are counted in a Gray counter clocked by div,
// which the reference domain reads through two flops at both ends of the window.
module coot_band (
  input  logic        clk,
  input  logic        div,
  input  logic        rst_n,
  input  logic        start,
  input  logic [24:0] word,
  output logic [4:0]  band,
  output logic        done
);

  localparam int SETTLE = 8;
  localparam int WINDOW = 64;

  // divider edge counter
  logic [8:0] div_count, div_gray;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 9'd1;
      div_gray  <= (div_count + 9'd1) ^ ((div_count + 9'd1) >> 1);
    end
  end

  // Gray crossing into the reference domain
  logic [8:0] gray_meta, gray_sync, edges_now;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end
  end

  for (genvar i = 0; i < 9; i++) begin : gray_to_binary
    assign edges_now[i] = ^(gray_sync >> i);
  end

  // search
  logic [2:0] bit_index;
  logic [6:0] timer;
  logic [8:0] edges_start, edges;
  logic       busy, counting;
  logic       fast;

  assign edges = edges_now - edges_start;
  assign fast  = {edges, 14'd0} * word[24:20] > {23'd0, word};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band        <= 5'd16;
      done        <= 1'b0;
      busy        <= 1'b0;
      counting    <= 1'b0;
      bit_index   <= 3'd4;
      timer       <= '0;
      edges_start <= '0;
    end else if (start) begin
      band      <= 5'd16;
      done      <= 1'b0;
      busy      <= 1'b1;
      counting  <= 1'b0;
      bit_index <= 3'd4;
      timer     <= '0;
    end else if (busy) begin
      timer <= timer + 7'd1;
      if (!counting && timer == 7'(SETTLE - 1)) begin
        counting    <= 1'b1;
        timer       <= '0;
        edges_start <= edges_now;
      end else if (counting && timer == 7'(WINDOW - 1)) begin
        counting <= 1'b0;
        timer    <= '0;
        if (fast) band[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          band[bit_index - 3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end
    end
  end

endmodule
