// bgr_cal against a table of comparator inputs, one row of 64 a part
`timescale 1ns / 1ps

module bgr_cal_table_tb;

  localparam int Codes = 64;
  localparam int MaxParts = 1024;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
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

  always #5000 clk = ~clk;

  // offset seen by the comparator at each code, nV, two's complement
  logic [31:0] table_nv[MaxParts * Codes];
  int part = 0;
  int parts;
  string path;

  // the bit is cleared when the offset seen is negative
  assign cmp = cal && $signed(table_nv[part * Codes + trim]) < 0;

  initial begin
    if (!$value$plusargs("table=%s", path) || !$value$plusargs("parts=%d", parts)) begin
      $display("FAIL: give +table=FILE and +parts=N");
      $finish;
    end
    if (parts < 1 || parts > MaxParts) begin
      $display("FAIL: %0d parts", parts);
      $finish;
    end
    $readmemh(path, table_nv, 0, parts * Codes - 1);

    for (part = 0; part < parts; part++) begin
      @(negedge clk);
      rst_n = 1'b0;
      @(negedge clk);
      rst_n = 1'b1;
      repeat (40) begin
        if (done !== 1'b1) @(posedge clk);
      end
      #1;
      if (done !== 1'b1) $display("FAIL: part %0d not done", part);
      else $display("part %0d code %0d", part, trim);
    end
    $finish;
  end

endmodule
