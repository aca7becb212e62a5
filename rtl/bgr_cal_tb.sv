// Self-checking testbench for bgr_cal against a behavioural op-amp and trim DAC
`timescale 1ns / 1ps

module bgr_cal_tb;

  localparam real HalfPeriod = 5000.0;
  localparam real ComparatorDelay = 1000.0;
  localparam int DecisionEdge = 10;
  localparam int HoldCycles = 20;
  localparam real ClockWait = 20000.0;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp;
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

  // The clock stays low until the first case starts it
  logic clock_running = 1'b0;
  always #(HalfPeriod) clk = clock_running & ~clk;

  int errors = 0;
  int checks = 0;

  task automatic check(input bit pass, input string message);
    checks++;
    if (!pass) begin
      errors++;
      $display("FAIL at %0t: %s", $time, message);
    end
  endtask

  // Analog side, in units of half an LSB
  real offset = 0.0;
  logic comparator = 1'b0;
  logic comparator_settled = 1'b0;
  logic scramble = 1'b0;
  int seed = 7;

  function automatic real correction(input logic [5:0] code, input logic cal_mode);
    return 2.0 * code - 63.0 + (cal_mode ? -0.5 : 0.5);
  endfunction

  always @* comparator = cal && (correction(trim, 1'b1) > offset);
  always @(comparator) comparator_settled <= #(ComparatorDelay) comparator;

  // The closed-loop op-amp gives the comparator stage no meaning, so after
  // done we drive cmp with noise to prove the code is held.
  always @(negedge clk) scramble <= $random(seed) & 1;
  assign cmp = cal ? comparator_settled : scramble;

  // Edge bookkeeping
  realtime done_rise_time;
  realtime cal_fall_time;
  int done_rises = 0;
  int cal_falls = 0;

  always @(posedge done) begin
    done_rises++;
    done_rise_time = $realtime;
  end

  always @(negedge cal) begin
    cal_falls++;
    cal_fall_time = $realtime;
  end

  task automatic check_reset_state(input string when_checked);
    check(cal === 1'b1 && done === 1'b0 && trim === 6'd32,
          $sformatf("%s: cal=%b done=%b trim=%0d, expected 1, 0, 32", when_checked, cal, done, trim));
  endtask

  // Reset is asserted between clock edges and released at a rising edge,
  // after the flops have sampled it, so done is due exactly ten edges later
  task automatic calibrate(input real offset_lsb, output logic [5:0] code);
    string label;
    label = $sformatf("offset %0.2f LSB", offset_lsb);
    offset = 2.0 * offset_lsb;

    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check_reset_state({label, ", in reset"});
    @(posedge clk);
    rst_n <= 1'b1;
    search(label, code);
  endtask

  // Search from release: done at the tenth rising edge, then the code held
  task automatic search(input string label, output logic [5:0] code);
    realtime decision_time;
    done_rises = 0;
    cal_falls = 0;

    for (int edge_count = 1; edge_count <= DecisionEdge; edge_count++) begin
      @(posedge clk);
      decision_time = $realtime;
      #1;
      if (edge_count < DecisionEdge)
        check(cal === 1'b1 && done === 1'b0,
              $sformatf("%s: cal=%b done=%b after edge %0d, expected calibration", label, cal,
                        done, edge_count));
      else
        check(cal === 1'b0 && done === 1'b1,
              $sformatf("%s: cal=%b done=%b after edge %0d, expected done", label, cal, done,
                        edge_count));
    end

    check(done_rises == 1 && done_rise_time == decision_time,
          $sformatf("%s: done rose %0d times, at %0t, expected once at edge %0d (%0t)", label,
                    done_rises, done_rise_time, DecisionEdge, decision_time));
    check(cal_falls == 1 && cal_fall_time == done_rise_time,
          $sformatf("%s: cal fell %0d times, at %0t, done rose at %0t", label, cal_falls,
                    cal_fall_time, done_rise_time));

    code = trim;
    repeat (HoldCycles) begin
      @(posedge clk);
      #1;
      check(trim === code && cal === 1'b0 && done === 1'b1,
            $sformatf("%s: code moved from %0d to %0d (cal=%b done=%b) after done", label, code,
                      trim, cal, done));
    end
  endtask

  // In range the loop must close within half an LSB
  task automatic check_residual(input real offset_lsb);
    logic [5:0] code;
    real residual_lsb;
    calibrate(offset_lsb, code);
    residual_lsb = (correction(code, 1'b0) - offset) / 2.0;
    check(residual_lsb <= 0.5 + 1e-9 && residual_lsb >= -0.5 - 1e-9,
          $sformatf("offset %0.2f LSB: code %0d leaves %0.4f LSB", offset_lsb, code,
                    residual_lsb));
  endtask

  // rst_n low from time zero and released with the clock stopped, as a system whose clock
  // comes up late gives it. The search must still start from mid code and reach the top half.
  task automatic check_late_clock(input real offset_lsb, input logic [5:0] expected);
    logic [5:0] code;
    real residual_lsb;
    string label;
    label = $sformatf("clock after release, offset %0.2f LSB", offset_lsb);
    offset = 2.0 * offset_lsb;

    #(ClockWait);
    rst_n = 1'b1;
    #(ClockWait);
    check_reset_state({label, ", released, clock stopped"});
    clock_running = 1'b1;
    search(label, code);
    residual_lsb = (correction(code, 1'b0) - offset) / 2.0;
    check(code === expected && residual_lsb <= 0.5 + 1e-9 && residual_lsb >= -0.5 - 1e-9,
          $sformatf("%s: code %0d leaves %0.4f LSB, expected %0d", label, code, residual_lsb,
                    expected));
  endtask

  task automatic check_saturation(input real offset_lsb, input logic [5:0] expected);
    logic [5:0] code;
    calibrate(offset_lsb, code);
    check(code === expected,
          $sformatf("offset %0.2f LSB: code %0d, expected %0d", offset_lsb, code, expected));
  endtask

  initial begin
    logic [5:0] code;

    $timeformat(-6, 3, " us", 0);

    // Reset state before any clock, then the first search with the clock started late
    rst_n = 1'b0;
    #1;
    check_reset_state("power-up reset");
    check_late_clock(9.6, 6'd41);

    // Offset sweep
    for (int hundredths = -3100; hundredths <= 3100; hundredths++)
      check_residual(hundredths / 100.0);
    check_residual(0.3);
    check_residual(-0.3);
    check_residual(0.7);
    check_residual(-0.7);

    // Out of range
    check_saturation(32.5, 6'd63);
    check_saturation(40.0, 6'd63);
    check_saturation(100.0, 6'd63);
    check_saturation(-32.0, 6'd0);
    check_saturation(-40.0, 6'd0);
    check_saturation(-100.0, 6'd0);

    // Asynchronous reset in mid-search and after done
    offset = 2.0 * 5.3;
    @(negedge clk);
    rst_n = 1'b0;
    @(posedge clk);
    rst_n <= 1'b1;
    repeat (7) @(posedge clk);
    #2000;
    rst_n = 1'b0;
    #1;
    check_reset_state("reset in mid-search");
    calibrate(5.3, code);
    #2000;
    rst_n = 1'b0;
    #1;
    check_reset_state("reset after done");
    check_residual(-12.4);

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
