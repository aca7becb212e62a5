// Behavioural view of bgr_top for a system's digital simulation. VREF and
// VREF_LV are reals, por_n rises a fixed delay after the supply passes its
// release level, and cmp gives the sign of the op-amp's input offset at the
// code on the trim pins, as the comparator sees it during calibration. The
// parameters are figures of the transistor benches at tt (see the datasheet).
`timescale 1ns / 1ps
module bgr_top #(
    parameter real OFFSET_MV = 0.0,        // untrimmed input offset, at mid code
    parameter real LSB_MV = 0.414,         // trim step at the input
    parameter real OFFSET_GAIN = 11.70,    // -dVREF/dVos, closed loop
    parameter real VREF_ZERO = 1.2078,     // VREF with no offset left
    parameter real LV_RATIO = 2.0 / 3.0,
    parameter real SUPPLY_RELEASE = 1.53,  // V, rising
    parameter real SUPPLY_RESET = 1.26,    // V, falling
    parameter real POR_DELAY_NS = 2400.0
) (
    input  real  vdd,
    input  real  vss,
    output real  vref,
    input  logic cal,
    input  logic trim5,
    input  logic trim4,
    input  logic trim3,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0,
    output logic cmp,
    output logic por_n,
    input  logic lv_en,
    output real  vref_lv
);

  logic [5:0] code;
  logic supply_ok = 1'b0;
  real offset_mv;

  assign code = {trim5, trim4, trim3, trim2, trim1, trim0};

  // supply detector with hysteresis
  always @(vdd, vss) begin
    if (vdd - vss >= SUPPLY_RELEASE) supply_ok = 1'b1;
    else if (vdd - vss < SUPPLY_RESET) supply_ok = 1'b0;
  end

  // por_n waits for the core and bias to settle, and falls at once
  initial por_n = 1'b0;
  always @(negedge supply_ok) por_n = 1'b0;
  always @(posedge supply_ok) begin
    #(POR_DELAY_NS);
    if (supply_ok) por_n = 1'b1;
  end

  // Offset left at a code; an unknown pin leaves it unknown, so cmp goes X.
  // During calibration the half-unit on the diode side adds LSB/2.
  always @* begin
    offset_mv = OFFSET_MV - LSB_MV * ($itor(code) - 32.0);
    if ($isunknown(code) || $isunknown(cal)) cmp = 1'bx;
    else if (!cal || !supply_ok) cmp = 1'b0;
    else cmp = offset_mv + LSB_MV / 2.0 < 0.0;
  end

  // While cal is high the hold source keeps VREF near its closed-loop level
  always @* begin
    if (!supply_ok) vref = 0.0;
    else if (cal === 1'b1) vref = VREF_ZERO;
    else vref = VREF_ZERO - OFFSET_GAIN * offset_mv * 1.0e-3;
    vref_lv = (lv_en === 1'b1 && supply_ok) ? LV_RATIO * vref : 0.0;
  end

endmodule
