// bgr_top's behavioural view with the calibration logic: supply ramp, search, closed loop
`timescale 1ns / 1ps
module bgr_top_view_tb;

  parameter real OFFSET_MV = 0.0;

  real vdd = 0.0;
  real vref, vref_lv;
  logic clk = 1'b0, lv_en = 1'b0;
  logic cal, done, cmp, por_n;
  logic [5:0] trim;
  integer unknowns = 0;

  bgr_top #(.OFFSET_MV(OFFSET_MV)) dut (
      .vdd(vdd), .vss(0.0), .vref(vref), .cal(cal),
      .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]),
      .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
      .cmp(cmp), .por_n(por_n), .lv_en(lv_en), .vref_lv(vref_lv));

  bgr_cal calibration (.clk(clk), .rst_n(por_n), .cmp(cmp), .cal(cal), .trim(trim), .done(done));

  // 100 kHz clock
  always #5000 clk = ~clk;

  // outputs known once por_n has been low
  always @(posedge clk) if (por_n === 1'b1 && $isunknown({cal, done, trim, cmp})) unknowns++;

  integer step;
  initial begin
    // 10 us supply ramp
    for (step = 1; step <= 100; step++) begin
      #100 vdd = 1.8 * step / 100.0;
    end
    wait (done === 1'b1);
    #1000 lv_en = 1'b1;
    #1000;
    $display("code = %0d", trim);
    $display("vref = %.6f", vref);
    $display("vref_lv = %.6f", vref_lv);
    $display("done_us = %.3f", $realtime / 1000.0);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  // a search that never ends is a failure
  initial begin
    #1000000 $display("timeout");
    $finish;
  end

endmodule
