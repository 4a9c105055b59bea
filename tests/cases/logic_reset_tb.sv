`timescale 1ps/1fs
// Reset test of coot_logic: every output bit must be 0 or 1 in reset and after it.
module logic_reset_tb;

  logic        ref_clock = 1'b0, div = 1'b0, rst_n = 1'b1;
  logic        reg_we = 1'b0, ok = 1'b0, lead = 1'b0, wide = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [31:0] reg_wdata = 32'd0;

  logic [31:0] reg_rdata;
  logic        en, preset, bypass, rstb, buf_en, lock, cal_done, cal_fail;
  logic [4:0]  band, icp, trim, p;
  logic [7:0]  gain;
  logic [8:0]  code;
  logic [2:0]  sel;

  coot_logic dut (
    .\ref (ref_clock), .div, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .ok, .lead, .wide,
    .en, .preset, .bypass, .rstb, .band, .icp, .trim, .gain, .code, .p, .sel, .buf_en, .lock,
    .cal_done, .cal_fail
  );

  always #19231 ref_clock = ~ref_clock;
  always #12000 div = ~div;

  // unknown outputs, each port counted once
  localparam int PORTS = 17;
  logic [PORTS-1:0] unknown = '0;
  string names [PORTS] = '{"reg_rdata", "en", "preset", "bypass", "rstb", "band", "icp", "trim", "gain",
                           "code", "p", "sel", "buf_en", "lock", "cal_done", "cal_fail", "reg_rdata_scan"};

  task automatic look(input string moment);
    logic [PORTS-1:0] now;
    now = {1'b0, $isunknown(cal_fail), $isunknown(cal_done), $isunknown(lock), $isunknown(buf_en),
           $isunknown(sel), $isunknown(p), $isunknown(code), $isunknown(gain), $isunknown(trim),
           $isunknown(icp), $isunknown(band), $isunknown(rstb), $isunknown(bypass), $isunknown(preset),
           $isunknown(en), $isunknown(reg_rdata)};
    for (int i = 0; i < 16; i++) begin
      reg_addr = 4'(i);
      #1;
      if ($isunknown(reg_rdata)) now[PORTS-1] = 1'b1;
    end
    reg_addr = 4'h0;
    for (int i = 0; i < PORTS; i++)
      if (now[i]) $display("unknown %s %s", moment, names[i]);
    unknown |= now;
  endtask

  initial begin
    #5000 rst_n = 1'b0;
    #100000 look("in_reset");
    rst_n = 1'b1;
    repeat (20) @(posedge ref_clock);
    #1000 look("after_reset");
    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
