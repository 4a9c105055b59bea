// coot_accum behind d_cosim for the transistor cycles run, clocked by the transistor divider.
`timescale 1ps/1fs
module cycles_logic (
  input  logic [1:0]  in,    // rstb, div
  output logic [13:0] out    // p[4:0], code[8:0]
);

  parameter int N = 28;
  parameter int F = 374261;
  parameter int SKIP = 0;

  logic       power_on;
  logic       skip_clock;
  logic [4:0] p;
  logic [8:0] code;

  // d_cosim starts every input at 0 without an edge, so a pulse at 1 ps gives the register its reset
  initial begin
    power_on = 1'b1;
    skip_clock = 1'b0;
    #1 power_on = 1'b0;
  end

  // SKIP additions of 10 ps each right after the reset, well before the first divider edge, so that
  // a run can start at the residue where an earlier run of the same word stopped
  always @(posedge in[1])
    repeat (SKIP) begin
      #5 skip_clock = 1'b1;
      #5 skip_clock = 1'b0;
    end

  coot_accum accum (
    .clk(in[0] | skip_clock), .rstb(in[1] | power_on), .N(5'(N)), .F(20'(F)), .p(p), .code(code)
  );

  assign out = {p, code};

endmodule
