// d_cosim nodes, MSB first: [clk rst_n cmp] [cal done trim5 trim4 trim3 trim2 trim1 trim0]
module bgr_cal_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

  bgr_cal calibration (
      .clk  (inputs[2]),
      .rst_n(inputs[1]),
      .cmp  (inputs[0]),
      .cal  (outputs[7]),
      .done (outputs[6]),
      .trim (outputs[5:0])
  );

endmodule
