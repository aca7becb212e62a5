# rasa-bandgap

rasa-bandgap is a self-calibrating 1.2 V bandgap reference for SKY130, IP for the ADC of a
wearable biopotential monitor. At every power-up its error amplifier runs as a comparator, a
6-bit successive-approximation search trims the amplifier's offset through a current DAC, and
then the loop closes and the code is held, so parts agree without a production trim. A buffered
output at 2/3 of VREF (vref_lv, 0.82 V) drives the converter. Supply 1.71 to 1.89 V, 0 to
85 C, a 100 kHz clock and a 10 us supply ramp from the system.

```
              kick                  tail, out bias
 bgr_startup ──────► bgr_bias ─────────────────────────► bgr_opamp ─── cmp ───► bgr_cal (SV)
  │  ▲   ▲  flat_ok   │  │ idac, flat current ──────────► trim DAC ◄── cal, trim[5:0] ─┘
  │  │   └────────────┘  │ hold (cal = 1)                 │ out (cal = 0)       ▲ clk
  │  │ sense             ▼                                │                     │
  │  └─────────────────► VREF ◄─────────────────────────┘                     │
  │  inject ───────────►  │  ▲ va, vb                                          │ rst_n
  │                       ▼  │                                                 │
  │                    bgr_core: Q1:Q2 = 2:16, R2/R1 = 10.38                  │
  └─────────────────────────────── por_n ─────────────────────────────────────┘
               VREF ──► bgr_lvout: divider, OTA, follower, 20 pF ──► vref_lv (lv_en)
```

## Results

From `signoff run signoff/bandgap.toml` in CI on commit 2140414 (2026-12-25), with the drawn
op-amp extracted. The verdict is SIGNOFF OPEN: every binding row is met at every corner, and the two
failing items are listed on `signoff/pending` (a test case of the calib bench that expects a
dead start, and the flat current's drift). The pending list also holds the curvature
correction, which is not built, and the sampled-load error at two hot crossings. The full table
is below.

| Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| VREF after calibration (V) | 1.17 to 1.27 at tt, 1.15 to 1.29 | 1.2376 | 1.2374 | 1.2357 | extracted op-amp |
| residual offset, worst seed (mV) | 0.5 | 0.258 (20 seeds) | 0.185 (5 seeds) | 0.214 (5 seeds) | extracted op-amp |
| box TC 0 to 85 C, nominal (ppm/C) | 60 | 12.4 | 12.9 | 12.7 | extracted op-amp |
| box TC, worst of 20 seeds (ppm/C) | 100 (stretch) | 37.0 | | | extracted op-amp |
| loop phase margin, 2 pF (deg) | 55 | 77.2 | 77.2 | 77.4 | extracted op-amp |
| PSRR at 1 kHz (dB) | 40 | 50.1 | 48.1 | 52.3 | extracted op-amp |
| calibrated and settled after the ramp (us) | 200 | 95.8 | 96.2 | 95.3 | extracted op-amp |
| supply current at 1.8 V, 27 C (uA) | 40 | 28.5, 36.0 with vref_lv on and loaded | | | extracted op-amp |
| calibrated VREF 3-sigma, 1000 draws (%) | 0.5 (stretch) | 0.40 | 0.39 | 0.46 | model |
| model against transistors (mV) | 1.5 | 0.45 | 0.44 | 0.40 | model and extracted op-amp |
| vref_lv at the end of a 2 pF sample, 2 uA load (%) | 0.1 (own) | 0.021 | 0.054 | 0.090 | schematic |

## Use

Everything, as CI runs it: the build, `signoff run` on every configuration in `signoff/`, the
pending list and the unit tests.

    make check

One bench at one corner, here the typical power-up that prints VREF, the code, the settling
time and the supply current:

    signoff sim signoff/bandgap.toml startup --corner tt

The benches are plain ngspice decks and Python commands, and they run through `signoff`, which
supplies the kit's models and the corners. `make sweeps` and `make draws` run the long
temperature and supply sweeps and the 1000-draw model run (`doc/sweeps.rst`, `doc/draws.rst`).

## Blocks

| Block | File | What it is |
|---|---|---|
| bgr_core | `ip/bgr_core.spice` | Kuijk core, pnp_05v5 2:16 in a common-centroid array with a dummy ring, res_high_po units of w=2.85 l=291, R2/R1 = 10 units and a short segment |
| bgr_opamp | `ip/bgr_opamp.spice`, `ip/bgr_trimdac.spice`, layout `layout/bgr_opamp.py` | two-stage Miller op-amp (nfet_01v8_lvt pair), 6-bit trim DAC with the rounding half-unit, calibration switches, comparator stage; drawn and extracted |
| bgr_bias | `ip/bgr_bias.spice` | weak-inversion beta multiplier with its start-up leg, the flat current for the trim DAC (pnp ΔVBE/R plus VBE/R, with its watched copy flat_ok), mirrored bias currents and the hold source |
| bgr_startup | `ip/bgr_startup.spice` | VREF detector with hysteresis, supply detector, injection, kick, por_n released once VREF, the supply and the flat current are up |
| bgr_lvout | `ip/bgr_lvout.spice` | divider on VREF, OTA and nfet follower with a 20 pF reservoir, enable |
| bgr_top | `ip/bgr_top.spice` | wires the blocks, with kit buffers on the logic pins; `views/bgr_top.sv` is its behavioural view for a system's digital simulation |
| bgr_cal | `rtl/bgr_cal.sv` | calibration sequencer and SAR, simulated in ngspice through d_cosim and Verilator |

## All rows

The column "From" says what was simulated: "extracted op-amp" is a bench with the drawn op-amp's
extracted netlist, "schematic" a bench without the op-amp (or the DAC's own schematic), "model"
the behavioural model. Stretch rows are printed and gate nothing. Offsets are magnitudes of
VA - VB in the closed loop, and the noise figure is an estimate integrated from `.noise`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status |
|---|---|---|---|---|---|---|---|---|
| VREF after calibration, the 1.2 V bandgap voltage | at least 1.17, at most 1.27 | 1.2376 | V | tt | 1.2376 | 1.2376 | extracted op-amp | met |
| VREF after calibration, the 1.2 V bandgap voltage | at least 1.15, at most 1.29 | 1.2376 | V | tt | 1.2357 | 1.2376 | extracted op-amp | met |
| op-amp input offset after calibration, 20 mismatch seeds | at most 0.5 | 0.258 | mV | tt sample 7 | 0.006 | 0.258 | extracted op-amp | met |
| op-amp input offset after calibration, 5 seeds at slow and fast | at most 0.5 | 0.214 | mV | ff_hot sample 2 | 0.002 | 0.214 | extracted op-amp | met |
| op-amp input offset before trim, 20 mismatch seeds | no limit |  | mV |  | 0.157 | 3.553 | extracted op-amp | measured (stretch) |
| op-amp input offset before trim, 5 seeds at slow and fast | no limit |  | mV |  | 0.906 | 2.273 | extracted op-amp | measured (stretch) |
| VREF box-method TC over 0 to 85 C, nominal devices | at most 60 | 12.919 | ppm/C | ss_cold temp=27 | 12.358 | 12.919 | extracted op-amp | met |
| VREF box-method TC over 0 to 85 C, worst of 20 mismatch seeds | at most 100 | 37.001 | ppm/C | tt sample 11 | 10.514 | 37.001 | extracted op-amp | met (stretch) |
| bandgap loop phase margin, 2 pF on VREF | at least 55 | 77.15 | deg | ss_cold | 77.15 | 77.42 | extracted op-amp | met |
| VREF supply rejection at 1 kHz | at least 40 | 48.108 | dB | ss_cold | 48.108 | 52.261 | extracted op-amp | met |
| calibration done and VREF within 1 percent, time after the supply ramp | at most 200 | 96.194 | us | ss_cold | 95.299 | 96.194 | extracted op-amp | met |
| supply current after calibration, 1.8 V and 27 C | at most 40 | 28.46 | uA | tt | 28.46 | 28.46 | extracted op-amp | met |
| model against transistors, worst VREF difference over 0 to 85 C | at most 1.5 | 0.44785 | mV | tt | 0.40152 | 0.44785 | model and extracted op-amp | met |
| calibrated VREF 3-sigma from the model, mismatch only, 1000 draws | at most 0.5 | 0.46379 | % | ff_hot | 0.39166 | 0.46379 | model | met (stretch) |
| VREF noise from 0.1 to 10 Hz, an estimate integrated from .noise | no limit |  | uV |  | 135.43 | 144.13 | estimate, extracted op-amp | measured (stretch) |
| self-checking calibration bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| worst setup slack, slow and fast corners, 5 percent derate | at least 0 | 4998.9 | ns | tt | 4998.9 | 4998.9 | stock flow | met |
| worst hold slack, slow and fast corners, 5 percent derate | at least 0 | 0.3107 | ns | tt | 0.3107 | 0.3107 | stock flow | met |
| routing, DRC and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | stock flow | met |
| cal held low, codes 31 and 32: VREF within 1 percent after the ramp, through bgr_startup alone | at most 200 | 3.2281 | us | ss_cold code=31 | 0.4097 | 3.2281 | extracted op-amp | met |
| cal held low, codes 31 and 32: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt code=31 | 1 | 1 | extracted op-amp | met |
| power-up with the logic: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | extracted op-amp | met |
| lowest VREF in the 10 us after the loop closes, above the start-up release level | at least 0.9 | 1.1187 | V | ss_cold | 1.1187 | 1.152 | extracted op-amp | met |
| start-up with bias and core, cal high: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | schematic | met |
| start-up circuit current once released, VREF at 1.235 V | at most 0.5 | 0.38708 | uA | ff_hot | 0.25844 | 0.38708 | schematic | met |
| lowest por_n during a 0.3 us VREF dip to 0.7 V, above half the supply | at least 0.9 | 1.71 | V | ss_cold | 1.71 | 1.89 | schematic | met |
| trim DAC: decision shift of the half-unit when cal falls | at least 0.45, at most 0.55 | 0.50516 | LSB | ss_cold | 0.49738 | 0.50516 | schematic | met |
| trim DAC: worst step error, closed loop at the input | at most 0.5 | 0.030298 | LSB | ff_hot | 0.021167 | 0.030298 | extracted op-amp | met |
| trim DAC: worst step error, closed loop at the input, 10 mismatch seeds | at most 0.5 | 0.49159 | LSB | tt sample 8 | 0.037399 | 0.49159 | extracted op-amp | met |
| calib bench's held-code analyses started from VREF = VA = VB = 0: figures refused | at least 1, at most 1 | 0 |  | tt | 0 | 0 | extracted op-amp | missed |
| trim code after a 1 us supply ramp, distance from the 10 us ramp's code | at most 1 | 0 | LSB | ss_cold sample 1 | 0 | 0 | extracted op-amp | met |
| trim code after a 100 us supply ramp, distance from the 10 us ramp's code | at most 1 | 0 | LSB | ss_cold sample 1 | 0 | 0 | extracted op-amp | met |
| trim code after a 1 ms supply ramp, distance from the 10 us ramp's code | at most 1 | 1 | LSB | ss_cold sample 2 | 0 | 1 | extracted op-amp | met |
| op-amp input offset after calibration, 1 us supply ramp | at most 0.5 | 0.18542 | mV | ss_cold sample 3 | 0.035647 | 0.18542 | extracted op-amp | met |
| op-amp input offset after calibration, 10 us supply ramp | at most 0.5 | 0.18542 | mV | ss_cold sample 3 | 0.035648 | 0.18542 | extracted op-amp | met |
| op-amp input offset after calibration, 100 us supply ramp | at most 0.5 | 0.18543 | mV | ss_cold sample 3 | 0.03565 | 0.18543 | extracted op-amp | met |
| op-amp input offset after calibration, 1 ms supply ramp | at most 0.5 | 0.32279 | mV | ss_cold sample 5 | 0.035662 | 0.32279 | extracted op-amp | met |
| VREF after calibration, 1 us supply ramp | at least 1.15, at most 1.29 | 1.2414 | V | ss_cold sample 3 | 1.2366 | 1.2414 | extracted op-amp | met |
| VREF after calibration, 10 us supply ramp | at least 1.15, at most 1.29 | 1.2414 | V | ss_cold sample 3 | 1.2366 | 1.2414 | extracted op-amp | met |
| VREF after calibration, 100 us supply ramp | at least 1.15, at most 1.29 | 1.2414 | V | ss_cold sample 3 | 1.2366 | 1.2414 | extracted op-amp | met |
| VREF after calibration, 1 ms supply ramp | at least 1.15, at most 1.29 | 1.2442 | V | ss_cold sample 5 | 1.2378 | 1.2442 | extracted op-amp | met |
| rising edges of por_n with a 1 us supply ramp, exactly one | at least 1, at most 1 | 1 |  | ss_cold sample 1 | 1 | 1 | extracted op-amp | met |
| rising edges of por_n with a 100 us supply ramp, exactly one | at least 1, at most 1 | 1 |  | ss_cold sample 1 | 1 | 1 | extracted op-amp | met |
| rising edges of por_n with a 1 ms supply ramp, exactly one | at least 1, at most 1 | 1 |  | ss_cold sample 1 | 1 | 1 | extracted op-amp | met |
| rising supply, VREF held at 1.235 V: vdd where por_n is released | at most 1.65 | 1.591 | V | ss_cold | 1.416 | 1.591 | schematic | met |
| falling supply, VREF held at 1.235 V: vdd where por_n falls | at least 1 | 1.1227 | V | ff_hot | 1.1227 | 1.319 | schematic | met |
| rising supply: rising edges of the supply detector, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | schematic | met |
| op-amp block at the held code, closed-loop VA - VB against the whole circuit's, worst over 0 to 85 C | at most 10 | 0.797 | uV | ss_cold | 0.649 | 0.797 | extracted op-amp, block and whole | met |
| vref_lv, buffer on and unloaded, VREF at 1.235 V | at most 1 | 0.82318 | V | ff_hot | 0.8231 | 0.82318 | schematic | met |
| vref_lv against 2/3 of VREF, buffer on and unloaded, nominal devices | at least -0.5, at most 0.5 | -0.019564 | % | ss_cold | -0.019564 | -0.0083406 | schematic | met |
| whole circuit, calibrated: vref_lv against 2/3 of VREF with the 2 uA load, nominal devices | at least -0.5, at most 0.5 | -0.019854 | % | ss_cold | -0.019854 | -0.0095222 | extracted op-amp | met |
| vref_lv at the end of each 1 us connection of 2 pF (from vss, every 10 us), 2 uA load, against the unloaded level, worst of connections 4 to 10 | at most 0.1 | 0.090092 | % | ff_hot | 0.020722 | 0.090092 | schematic | met |
| whole circuit, calibrated: vref_lv 30 us after lv_en rises, against its settled level | at most 1 | 3.4331e-05 | % | tt | 3.2404e-05 | 3.4331e-05 | extracted op-amp | met |
| buffer loop phase margin with the 20 pF reservoir and 2 pF sampling capacitor, with and without the 2 uA load | at least 55 | 64.4 | deg | ff_hot | 64.4 | 77.19 | schematic | met |
| buffer DC loop gain, with and without the 2 uA load | at least 60 | 66.34 | dB | ss_cold | 66.34 | 71.6 | schematic | met |
| whole circuit, calibrated: peak VREF excursion when lv_en rises or falls, 0.1 percent of VREF | at most 1.2 | 0.78769 | mV | ff_hot | 0.56906 | 0.78769 | extracted op-amp | met |
| whole circuit, calibrated: VREF excursion left 10 to 20 us after lv_en rises or falls, 0.02 percent of VREF | at most 0.25 | 0.036522 | mV | ss_cold | 0.0074475 | 0.036522 | extracted op-amp | met |
| whole circuit, calibrated: supply current with lv_en high and the 2 uA load on vref_lv, 1.8 V and 27 C | at most 40 | 36.034 | uA | tt | 36.034 | 36.034 | extracted op-amp | met |
| bgr_lvout supply current with lv_en high and no load | at most 6 | 5.5338 | uA | ff_hot | 5.4839 | 5.5338 | schematic | met |
| bgr_lvout supply current with lv_en low, leakage only | at most 0.05 | 0.006403 | uA | ff_hot | 5.5673e-05 | 0.006403 | schematic | met |
| whole circuit, calibrated: vref_lv at the end of connections 2 to 5 of 2 pF (from vss, every 10 us), against its level before sampling with the 2 uA load | at most 0.1 | 0.0547 | % | ss_cold | 0.019731 | 0.0547 | extracted op-amp | met |
| flat-current loop phase margin, double injection at its gate line | at least 55 | 60.21 | deg | ss_cold | 60.21 | 62.49 | schematic | met |
| flat current into the trim DAC, box drift over 0 to 85 C | at most 20 | 36.422 | ppm/C | tt | 36.118 | 36.422 | schematic | missed |
| flat loop's gate line pinned to the supply: rising edges of por_n, none | at least 0, at most 0 | 0 |  | tt | 0 | 0 | schematic | met |
| flat loop live, same power-up: rising edges of por_n, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | schematic | met |
| flat loop opened at its gate line: least fa - fb between the start-up's release and the operating point | at least 10 | 27.14 | mV | ss_cold | 27.14 | 27.75 | schematic | met |
| op-amp input offset at 0 C, calibrated at 27 C with the code held, signed, 20 mismatch seeds | at least -0.5, at most 0.5 | 0.24885 | mV | tt sample 7 | -0.2313 | 0.24885 | extracted op-amp | met |
| op-amp input offset at 85 C, calibrated at 27 C with the code held, signed, 20 mismatch seeds | at least -0.5, at most 0.5 | 0.28441 | mV | tt sample 7 | -0.16593 | 0.28441 | extracted op-amp | met |
| op-amp input offset at 0 C, calibrated at 27 C with the code held, signed, 5 seeds at slow and fast | at least -0.5, at most 0.5 | -0.29284 | mV | ff_hot sample 1 | -0.29284 | 0.1659 | extracted op-amp | met |
| op-amp input offset at 85 C, calibrated at 27 C with the code held, signed, 5 seeds at slow and fast | at least -0.5, at most 0.5 | 0.29696 | mV | ss_cold sample 1 | -0.14992 | 0.29696 | extracted op-amp | met |

The drawn op-amp, `signoff run signoff/opamp.toml` on the same commit: SIGNOFF PASS, zero DRC
errors in KLayout and in Magic's full rules, LVS match, 164 x 154 um (25,229 um2), and its own
rows on the extracted block alone (`bench/opamp_block.sp`, gain into 138 kOhm and 2 pF, read at
the inverting input):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain into 138 kOhm and 2 pF, mid code, cal low | at least 69.5 | 70.18 | dB | ff_hot | 70.18 | 70.49 | met |
| open-loop DC gain, the sizing target | at least 72 | 70.18 | dB | ff_hot | 70.18 | 70.49 | missed (stretch) |
| gain-bandwidth product from the gain at 100 kHz | at least 2.8 | 3.24 | MHz | ss_cold | 3.24 | 5.06 | met |

The datasheet is `doc/datasheet.rst`. The design review table, the design notes, the crossing
runs and the long sweeps are in `doc/`.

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
