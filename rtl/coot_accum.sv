`timescale 1ps/1fs
// First-order accumulator that swings the divider between N and N+1 and points the DTC.
// The register is clocked by the divider output, and each edge adds F to the 20-bit residue. The carry
// of the addition at edge j sets the modulus of the cycle that ends at edge j+1, which is early by the
// new residue r_j in VCO periods. The code delays the next reference edge by (511 - r_j[19:11])/512 of
// a VCO period, counting down so that a zero residue gives 511 and never wraps to 0.
module coot_accum (
  input  logic        clk,
  input  logic        rstb,
  input  logic [4:0]  N,
  input  logic [19:0] F,
  output logic [4:0]  p,
  output logic [8:0]  code
);

  logic [19:0] residue;
  logic        carry;

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) {carry, residue} <= '0;
    else       {carry, residue} <= {1'b0, residue} + {1'b0, F};
  end

  // N stays within 17..30, so N + 1 fits in five bits
  assign p = N + {4'b0, carry};

  assign code = ~residue[19:11];

endmodule
