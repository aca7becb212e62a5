// Reset test for bgr_cal in four-state simulation (Icarus)
`timescale 1ns / 1ps

module bgr_cal_reset_tb;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic cmp = 1'bx;
  logic cal;
  logic done;
  logic [5:0] trim;

  bgr_cal dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .cal  (cal),
      .trim (trim),
      .done (done)
  );

  int unknowns = 0;
  bit watching = 1'b0;

  task automatic count_unknowns(input string phase);
    if ($isunknown(cal)) begin
      unknowns++;
      $display("UNKNOWN at %0t, %s: cal=%b", $time, phase, cal);
    end
    if ($isunknown(done)) begin
      unknowns++;
      $display("UNKNOWN at %0t, %s: done=%b", $time, phase, done);
    end
    if ($isunknown(trim)) begin
      unknowns++;
      $display("UNKNOWN at %0t, %s: trim=%b", $time, phase, trim);
    end
  endtask

  // Catch X or Z between samples too, once the time step has settled
  always @(cal or done or trim)
    if (watching) begin
      #0.001;
      count_unknowns("output change");
    end

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Every input unknown, then reset with clock and cmp still unknown
    #1000;
    rst_n = 1'b0;
    watching = 1'b1;
    #1000;
    count_unknowns("reset, clk and cmp unknown");

    // Inputs defined, clock running in reset
    clk = 1'b0;
    cmp = 1'b0;
    #1000;
    count_unknowns("reset, inputs defined");
    repeat (3) begin
      #5000 clk = 1'b1;
      #1;
      count_unknowns("reset, clock running");
      #4999 clk = 1'b0;
    end

    // Release and run past done with cmp toggling
    #5000 clk = 1'b1;
    rst_n = #1 1'b1;
    repeat (16) begin
      #4999 clk = 1'b0;
      cmp = ~cmp;
      #5000 clk = 1'b1;
      #1;
      count_unknowns("after release");
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
