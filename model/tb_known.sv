`timescale 1ps/1fs

// Open-loop figures of coot_model: divider period with vctrl preset, and DTC delay of one code
module tb_known;

  logic       en = 0, preset = 0, rstb;
  logic [4:0] band = 5'd3, icp = 5'd10, trim = 5'd16, p = 5'd16;
  logic [7:0] gain = 8'd50;
  logic [8:0] code = 9'b0101_01000;
  logic [2:0] sel = 3'd0;
  logic       \ref , div, ok, lead, wide, clk_out;
  integer     settings;
  real        t_first, t_ref, sum;

  coot_model model (
    .en, .preset, .rstb, .band, .icp, .trim, .gain, .code, .p, .sel,
    .\ref (\ref ), .div, .ok, .lead, .wide, .clk_out
  );

  initial begin
    if ($value$plusargs("band=%d", settings)) band = settings;
    if ($value$plusargs("code=%d", settings)) code = settings;
    if ($value$plusargs("gain=%d", settings)) gain = settings;
    rstb = 0;
    en = 1;
    preset = 1;
    wait (ok === 1'b1);
    @(negedge \ref );
    rstb = 1;

    // divider period over 64 counts
    @(posedge div);
    t_first = $realtime;
    repeat (64) @(posedge div);
    $display("div_period_s = %.15e", ($realtime - t_first) * 1e-12 / 64);

    // DTC delay, once the retime flops hold the code
    sum = 0;
    repeat (2) @(posedge \ref );
    repeat (4) begin
      @(posedge \ref );
      t_ref = $realtime;
      @(posedge model.refd);
      sum += $realtime - t_ref;
    end
    $display("dtc_delay_s = %.15e", sum * 1e-12 / 4);
    $finish;
  end

endmodule
