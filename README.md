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
| bgr_opamp | `ip/bgr_opamp.spice`, `ip/bgr_trimdac.spice`, layout `layout/bgr_opamp.py` | two-stage Miller op-amp (nfet_01v8_lvt pair), 6-bit trim DAC with the rounding half-unit, calibration switches, comparator stage; drawn and extracted |
| bgr_bias | `ip/bgr_bias.spice` | weak-inversion beta multiplier with its own start-up leg, mirrored bias currents and the hold source |
| bgr_startup | `ip/bgr_startup.spice` | VREF detector with hysteresis, supply detector, injection, kick, filtered por_n |
| bgr_top | `ip/bgr_top.spice` | wires the blocks, with kit buffers on the logic pins |
| bgr_cal | `rtl/bgr_cal.sv` | calibration sequencer and SAR, simulated in ngspice through d_cosim and Verilator |

## Results

Figures from `signoff run signoff/bandgap.toml` and `signoff run signoff/opamp.toml` (the
commands CI runs) on commit 62edc4d, 2026-12-25. The op-amp with its trim DAC is drawn
(`layout/bgr_opamp.py`), and every bench that contains it simulates its extracted netlist; the
core, the bias generator and the start-up circuit are schematic netlists with estimated wire
loads. The column "From" says which: "extracted op-amp" means the whole circuit with the drawn
op-amp, "schematic" a bench without the op-amp (or, for the half-unit row, the DAC's own
schematic), "model" the behavioural model. Stretch rows are printed and gate nothing. Offsets are
magnitudes of VA - VB in the closed loop; the noise figure is an estimate integrated from
`.noise`.

`signoff/bandgap.toml` ends in SIGNOFF OPEN, not signed off: every binding row is met, and the
one item that fails is a case listed on `signoff/pending` (the calib bench started from
VREF = VA = VB = 0 lands on the live state, so the refusal that the case expects has nothing
to refuse). `signoff/opamp.toml` ends in SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status |
|---|---|---|---|---|---|---|---|---|
| VREF after calibration, the 1.2 V bandgap voltage | at least 1.17, at most 1.27 | 1.2347 | V | tt | 1.2347 | 1.2347 | extracted op-amp | met |
| VREF after calibration, the 1.2 V bandgap voltage | at least 1.15, at most 1.29 | 1.2349 | V | ss_cold | 1.2323 | 1.2349 | extracted op-amp | met |
| op-amp input offset after calibration, 20 mismatch seeds | at most 0.5 | 0.263 | mV | tt sample 9 | 0.01 | 0.263 | extracted op-amp | met |
| op-amp input offset after calibration, 5 seeds at slow and fast | at most 0.5 | 0.324 | mV | ff_hot sample 5 | 0.008 | 0.324 | extracted op-amp | met |
| op-amp input offset before trim, 20 mismatch seeds | no limit |  | mV |  | 0.074 | 2.65 | extracted op-amp | measured (stretch) |
| op-amp input offset before trim, 5 seeds at slow and fast | no limit |  | mV |  | 0.008 | 2.735 | extracted op-amp | measured (stretch) |
| VREF box-method TC over 0 to 85 C, nominal devices | at most 60 | 14.293 | ppm/C | tt temp=27 | 14.018 | 14.293 | extracted op-amp | met |
| VREF box-method TC over 0 to 85 C, worst of 20 mismatch seeds | at most 100 | 83.345 | ppm/C | tt sample 5 | 12.826 | 83.345 | extracted op-amp | met (stretch) |
| bandgap loop phase margin, 2 pF on VREF | at least 55 | 85.08 | deg | ff_hot | 85.08 | 85.99 | extracted op-amp | met |
| VREF supply rejection at 1 kHz | at least 40 | 48.241 | dB | ss_cold | 48.241 | 51.894 | extracted op-amp | met |
| calibration done and VREF within 1 percent, time after the supply ramp | at most 200 | 95.879 | us | ss_cold | 95.337 | 95.879 | extracted op-amp | met |
| supply current after calibration, 1.8 V and 27 C | at most 40 | 25.668 | uA | tt | 25.668 | 25.668 | extracted op-amp | met |
| model against transistors, worst VREF difference over 0 to 85 C | at most 1.5 | 0.21505 | mV | ff_hot | 0.13973 | 0.21505 | model and extracted op-amp | met |
| calibrated VREF 3-sigma from the model, mismatch only, 1000 draws | at most 0.5 | 0.7924 | % | ff_hot | 0.55734 | 0.7924 | model | missed (stretch) |
| VREF noise from 0.1 to 10 Hz, an estimate integrated from .noise | no limit |  | uV |  | 136.34 | 146.99 | estimate, extracted op-amp | measured (stretch) |
| self-checking calibration bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| worst setup slack, slow and fast corners, 5 percent derate | at least 0 | 4998.9 | ns | tt | 4998.9 | 4998.9 | stock flow | met |
| worst hold slack, slow and fast corners, 5 percent derate | at least 0 | 0.3107 | ns | tt | 0.3107 | 0.3107 | stock flow | met |
| routing, DRC and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | stock flow | met |
| cal held low, codes 31 and 32: VREF within 1 percent after the ramp, through bgr_startup alone | at most 200 | 3.2771 | us | ss_cold code=32 | 0.53049 | 3.2771 | extracted op-amp | met |
| cal held low, codes 31 and 32: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt code=31 | 1 | 1 | extracted op-amp | met |
| power-up with the logic: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | extracted op-amp | met |
| lowest VREF in the 10 us after the loop closes, above the start-up release level | at least 0.9 | 1.1232 | V | ff_hot | 1.1232 | 1.1335 | extracted op-amp | met |
| start-up with bias and core, cal high: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | schematic | met |
| start-up circuit current once released, VREF at 1.235 V | at most 0.5 | 0.38702 | uA | ff_hot | 0.25844 | 0.38702 | schematic | met |
| lowest por_n during a 0.3 us VREF dip to 0.7 V, above half the supply | at least 0.9 | 1.71 | V | ss_cold | 1.71 | 1.89 | schematic | met |
| trim DAC: decision shift of the half-unit when cal falls | at least 0.45, at most 0.55 | 0.50516 | LSB | ss_cold | 0.49738 | 0.50516 | schematic | met |
| trim DAC: worst step error, closed loop at the input | at most 0.5 | 0.032702 | LSB | ff_hot | 0.01964 | 0.032702 | extracted op-amp | met |
| trim DAC: worst step error, closed loop at the input, 10 mismatch seeds | at most 0.5 | 0.27834 | LSB | tt sample 3 | 0.039795 | 0.27834 | extracted op-amp | met |
| calib bench's held-code analyses started from VREF = VA = VB = 0: figures refused | at least 1, at most 1 | 0 |  | tt | 0 | 0 | extracted op-amp | missed |
| trim code after a 1 us supply ramp, distance from the 10 us ramp's code | at most 1 | 0 | LSB | ss_cold sample 1 | 0 | 0 | extracted op-amp | met |
| trim code after a 100 us supply ramp, distance from the 10 us ramp's code | at most 1 | 0 | LSB | ss_cold sample 1 | 0 | 0 | extracted op-amp | met |
| trim code after a 1 ms supply ramp, distance from the 10 us ramp's code | at most 1 | 1 | LSB | ss_cold sample 5 | 0 | 1 | extracted op-amp | met |
| op-amp input offset after calibration, 1 us supply ramp | at most 0.5 | 0.18492 | mV | ss_cold sample 5 | 0.0076591 | 0.18492 | extracted op-amp | met |
| op-amp input offset after calibration, 10 us supply ramp | at most 0.5 | 0.18491 | mV | ss_cold sample 5 | 0.0076604 | 0.18491 | extracted op-amp | met |
| op-amp input offset after calibration, 100 us supply ramp | at most 0.5 | 0.18491 | mV | ss_cold sample 5 | 0.0076618 | 0.18491 | extracted op-amp | met |
| op-amp input offset after calibration, 1 ms supply ramp | at most 0.5 | 0.14023 | mV | ss_cold sample 5 | 0.0076751 | 0.14023 | extracted op-amp | met |
| VREF after calibration, 1 us supply ramp | at least 1.15, at most 1.29 | 1.237 | V | ss_cold sample 3 | 1.2335 | 1.237 | extracted op-amp | met |
| VREF after calibration, 10 us supply ramp | at least 1.15, at most 1.29 | 1.237 | V | ss_cold sample 3 | 1.2335 | 1.237 | extracted op-amp | met |
| VREF after calibration, 100 us supply ramp | at least 1.15, at most 1.29 | 1.237 | V | ss_cold sample 3 | 1.2335 | 1.237 | extracted op-amp | met |
| VREF after calibration, 1 ms supply ramp | at least 1.15, at most 1.29 | 1.2397 | V | ss_cold sample 5 | 1.2335 | 1.2397 | extracted op-amp | met |
| rising edges of por_n with a 1 us supply ramp, exactly one | at least 1, at most 1 | 1 |  | ss_cold sample 1 | 1 | 1 | extracted op-amp | met |
| rising edges of por_n with a 100 us supply ramp, exactly one | at least 1, at most 1 | 1 |  | ss_cold sample 1 | 1 | 1 | extracted op-amp | met |
| rising edges of por_n with a 1 ms supply ramp, exactly one | at least 1, at most 1 | 1 |  | ss_cold sample 1 | 1 | 1 | extracted op-amp | met |
| rising supply, VREF held at 1.235 V: vdd where por_n is released | at most 1.65 | 1.591 | V | ss_cold | 1.416 | 1.591 | schematic | met |
| falling supply, VREF held at 1.235 V: vdd where por_n falls | at least 1 | 1.1221 | V | ff_hot | 1.1221 | 1.319 | schematic | met |
| rising supply: rising edges of the supply detector, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | schematic | met |

The drawn op-amp, `signoff run signoff/opamp.toml` on the same commit: zero DRC errors in
KLayout and in Magic's full rules, LVS match, 164 x 154 um (25,229 um2), and its own rows on
the extracted block alone (`bench/opamp_block.sp`, gain into 138 kOhm and 2 pF, measured at
the inverting input):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain into 138 kOhm and 2 pF, mid code, cal low | at least 69.5 | 70.18 | dB | ff_hot | 70.18 | 70.49 | met |
| open-loop DC gain, the sizing target | at least 72 | 70.18 | dB | ff_hot | 70.18 | 70.49 | missed (stretch) |
| gain-bandwidth product from the gain at 100 kHz | at least 2.8 | 3.24 | MHz | ss_cold | 3.24 | 5.06 | met |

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
($PDK_ROOT), Magic, Netgen and KLayout for the drawn op-amp. Python 3 with numpy and pytest
runs the measurement code and the tests, and gdstk draws the layout (`make layout` writes
`build/layout/bgr_opamp.gds`). The plots in `doc/` need matplotlib.

| Folder | Holds |
|---|---|
| `ip/` | one subcircuit a file, and `bgr_top.spice` that wires them |
| `rtl/` | the calibration logic, its self-checking testbench and the reset test |
| `bench/` | ngspice decks, command benches and the measurement code they share |
| `model/` | gm/ID tables with their generator, the behavioural model |
| `layout/` | the gdstk script of the drawn op-amp and its picture |
| `flow/` | the stock OpenROAD flow on the logic |
| `signoff/` | the configurations (`bandgap.toml` for the whole circuit, `opamp.toml` for the drawn op-amp), the locked limits and the pending list |
| `tests/` | pytest cases; `cases/` written here, `faults/` planted patches |
| `doc/` | datasheet, design review table, design notes, crossing runs, plots |
