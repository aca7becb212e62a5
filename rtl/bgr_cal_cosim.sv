// d_cosim nodes, MSB first: [clk rst_n cmp] [cal done trim5 trim4 trim3 trim2 trim1 trim0]
module bgr_cal_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

  logic clock;

  // Every input of the compiled model starts at 0, and ngspice's shim passes only changes, so
  // an rst_n that is low from time zero has no falling edge and the asynchronous reset never
  // fires. We hold the core's clock high while rst_n is low. The first evaluation then sees a
  // rising clock edge in reset, as does any later fall of rst_n, and the core loads its reset
  // state on the level as silicon does.
  assign clock = inputs[2] | ~inputs[1];

  bgr_cal calibration (
      .clk  (clock),
      .rst_n(inputs[1]),
      .cmp  (inputs[0]),
      .cal  (outputs[7]),
      .done (outputs[6]),
      .trim (outputs[5:0])
  );

endmodule
