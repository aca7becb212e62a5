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

Figures from `signoff run signoff/bandgap.toml` (the command CI runs) on commit f3a5998,
2026-12-25, verdict SIGNOFF PASS. Every analog block is a schematic netlist with estimated wire
loads. Nothing is drawn or extracted yet, so each row is met on the schematic only, although the
specification asks for the phase margin with the extracted op-amp. The drawn op-amp stays on
`signoff/pending`. Stretch rows are printed and gate nothing.
Offsets are magnitudes of VA - VB in the closed loop; the noise figure is an estimate integrated
from `.noise`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after calibration, the 1.2 V bandgap voltage | at least 1.17, at most 1.27 | 1.2355 | V | tt | 1.2355 | 1.2355 | met on the schematic |
| VREF after calibration, the 1.2 V bandgap voltage | at least 1.15, at most 1.29 | 1.2358 | V | ss_cold | 1.2331 | 1.2358 | met on the schematic |
| op-amp input offset after calibration, 20 mismatch seeds | at most 0.5 | 0.2 | mV | tt sample 20 | 0.016 | 0.2 | met on the schematic |
| op-amp input offset after calibration, 5 seeds at slow and fast | at most 0.5 | 0.245 | mV | ff_hot sample 1 | 0.01 | 0.245 | met on the schematic |
| op-amp input offset before trim, 20 mismatch seeds | no limit | 2.395 | mV | tt sample 1 | 0.016 | 3.084 | measured on the schematic (stretch) |
| op-amp input offset before trim, 5 seeds at slow and fast | no limit | 2.491 | mV | ss_cold sample 1 | 0.01 | 2.491 | measured on the schematic (stretch) |
| VREF box-method TC over 0 to 85 C, nominal devices | at most 60 | 14.841 | ppm/C | ss_cold temp=27 | 14.581 | 14.841 | met on the schematic |
| VREF box-method TC over 0 to 85 C, worst of 20 mismatch seeds | at most 100 | 92.239 | ppm/C | tt sample 7 | 14.591 | 92.239 | met on the schematic (stretch) |
| bandgap loop phase margin, 2 pF on VREF | at least 55 | 88.9 | deg | ff_hot | 88.9 | 89.39 | met on the schematic |
| VREF supply rejection at 1 kHz | at least 40 | 49.2 | dB | ss_cold | 49.2 | 52.92 | met on the schematic |
| calibration done and VREF within 1 percent, time after the supply ramp | at most 200 | 95.151 | us | ss_cold | 95.104 | 95.151 | met on the schematic |
| supply current after calibration, 1.8 V and 27 C | at most 40 | 25.495 | uA | tt | 25.495 | 25.495 | met on the schematic |
| model against transistors, worst VREF difference over 0 to 85 C | at most 1.5 | 0.21129 | mV | ff_hot | 0.14214 | 0.21129 | met on the schematic |
| calibrated VREF 3-sigma from the model, mismatch only, 1000 draws | at most 0.5 | 0.79214 | % | ff_hot | 0.54053 | 0.79214 | missed on the schematic (stretch) |
| VREF noise from 0.1 to 10 Hz, an estimate integrated from .noise | no limit | 141.73 | uV | tt | 136.51 | 146.94 | measured on the schematic (stretch) |
| self-checking calibration bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5 percent derate | at least 0 | 4998.9 | ns | tt | 4998.9 | 4998.9 | met |
| worst hold slack, slow and fast corners, 5 percent derate | at least 0 | 0.3107 | ns | tt | 0.3107 | 0.3107 | met |
| routing, DRC and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| cal held low, mid code: VREF within 1 percent after the ramp, through bgr_startup alone | at most 200 | 3.0563 | us | ss_cold | 0.40641 | 3.0563 | met on the schematic |
| cal held low: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| power-up with the logic: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| lowest VREF in the 10 us after the loop closes, above the start-up release level | at least 0.9 | 1.1575 | V | ff_hot | 1.1575 | 1.1642 | met on the schematic |
| start-up with bias and core, cal high: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| start-up circuit current once released, VREF at 1.235 V | at most 0.5 | 0.17375 | uA | ff_hot | 0.10287 | 0.17375 | met on the schematic |
| lowest por_n during a 0.3 us VREF dip to 0.7 V, above half the supply | at least 0.9 | 1.71 | V | ss_cold | 1.71 | 1.89 | met on the schematic |
| trim DAC: decision shift of the half-unit when cal falls | at least 0.45, at most 0.55 | 0.50493 | LSB | ss_cold | 0.49722 | 0.50493 | met on the schematic |
| trim DAC: worst step error, closed loop at the input | at most 0.5 | 0.03021 | LSB | ff_hot | 0.0187 | 0.03021 | met on the schematic |

The datasheet is `doc/datasheet.rst`; the design review table, design notes and crossing runs
are in `doc/`.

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
