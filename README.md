# rasa-bandgap

rasa-bandgap is a 1.2 V bandgap reference for SKY130 that trims its own error amplifier at every
power-up. It is IP for the ADC of a wearable biopotential monitor, which needs a reference that
holds from part to part without a production trim step. At power-up the op-amp runs open loop
as a comparator with both inputs on the loop's common mode, a 6-bit successive-approximation
search sets a current trim DAC in its first-stage loads, and then the loop closes and the code
is held. The residual offset after that search sets the part-to-part spread of VREF.

Supply 1.71 to 1.89 V, 0 to 85 C, a 100 kHz clock and a 10 us supply ramp from the system.

```
              kick          ibias, idac, hold
 ┌───────────┐───►┌──────────┐────────────────►┌────────────────────────┐
 │bgr_startup│    │ bgr_bias │  ihold (cal=1)  │ bgr_opamp              │
 │senses vref│    │ beta mult├───────┐         │  two-stage Miller      │
 └─┬────┬────┘    └──────────┘       │         │  trim DAC, 6 bit       │
   │    │ inject                     ▼         │  cal switches          │
   │    └──────────────────────► VREF ◄────────┤  out (cal = 0)         │
   │                   (2 pF)     │            │  comparator stage ─────┼── cmp ──┐
   │                        ┌─────┴──────┐     └──▲──────▲──────────────┘         │
   │                        │ bgr_core   │ va, vb │      │ cal, trim[5:0]         │
   │                        │ R2a R2b R1 ├────────┘      │                        │
   │                        │ Q1:Q2 = 1:8│         ┌─────┴─────────────┐          │
   │                        └────────────┘  clk ──►│ bgr_cal (SV)      │◄─────────┘
   └──────── por_n ─────────────────── rst_n ─────►│ sequencer and SAR ├──► done
                                                   └───────────────────┘
```

| Block | File | What it is |
|---|---|---|
| bgr_core | `ip/bgr_core.spice` | Kuijk core, pnp_05v5 1:8 in a 3x3 common-centroid array with dummies, res_high_po unit segments, R2/R1 = 10 |
| bgr_opamp | `ip/bgr_opamp.spice`, `ip/bgr_trimdac.spice` | two-stage Miller op-amp (nfet_01v8_lvt pair), 6-bit trim DAC with the rounding half-unit, calibration switches, comparator stage |
| bgr_bias | `ip/bgr_bias.spice` | weak-inversion beta multiplier with its own start-up leg, mirrored bias currents and the hold source |
| bgr_startup | `ip/bgr_startup.spice` | VREF detector with hysteresis, injection, kick, filtered por_n |
| bgr_top | `ip/bgr_top.spice` | wires the blocks, with kit buffers on the logic pins |
| bgr_cal | `rtl/bgr_cal.sv` | calibration sequencer and SAR, simulated in ngspice through d_cosim and Verilator |

## Results

RESULTS_TABLE

## Use

The main job, a power-up at the typical corner that prints VREF, the trim code, the settling
time and the supply current:

    make typical

The tests, as CI runs them (build, `signoff run` on every configuration in `signoff/`, the
open items, the unit tests):

    bash .ci/run

While designing, one bench at one corner is `signoff sim signoff/bandgap.toml BENCH --corner tt`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is
on `signoff/pending`, which CI prints. It also needs ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts ($FLOW_HOME) and the SKY130 PDK
($PDK_ROOT). Python 3 with numpy and pytest runs the measurement code and the tests.

| Folder | Holds |
|---|---|
| `ip/` | one subcircuit a file, and `bgr_top.spice` that wires them |
| `rtl/` | the calibration logic, its self-checking testbench and the reset test |
| `bench/` | ngspice decks, command benches and the measurement code they share |
| `model/` | gm/ID tables with their generator, the behavioural model |
| `flow/` | the stock OpenROAD flow on the logic |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest cases; `cases/` written here, `faults/` planted patches |
| `doc/` | design review table and design notes |
