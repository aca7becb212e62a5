// While cal is high the op-amp runs as a comparator, and this block searches
// its 6-bit offset trim by successive approximation from mid code 32. After
// four settling cycles it decides one bit per clock from the MSB down, clearing
// the trial bit when cmp reports the code too high. Once bit 0 is decided it
// drops cal, raises done and holds the code until the next reset.
module bgr_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done
);

  localparam logic [3:0] SettleCycles = 4'd4;
  localparam logic [3:0] LastStep = SettleCycles + 4'd5;

  logic [3:0] step;
  logic [5:0] trial;

  // Trial bit of the current step
  assign trial = (step >= SettleCycles && step <= LastStep)
                 ? 6'b100000 >> (step - SettleCycles) : '0;

  // The first edge after por_n rises only moves step from 0 to 1, so a
  // release close to a clock edge costs at most one settling cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= '0;
      trim <= 6'b100000;
      done <= 1'b0;
    end else if (!done) begin
      step <= step + 4'd1;
      trim <= (cmp ? trim & ~trial : trim) | (trial >> 1);
      done <= step == LastStep;
    end
  end

  assign cal = ~done;

endmodule
