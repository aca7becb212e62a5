Design notes
============

Each failure we met while bringing the first cut up, with its cause and fix. Figures are from
``signoff sim`` runs of the benches named, on schematic netlists. Where a figure came from a
scratch deck that the project does not keep, the note says so.

Core branch current
-------------------

The first core used a unit segment of res_high_po w=0.69 l=53.8 at 2 uA a branch, with R2/R1 =
10 of whole segments. Its box TC at tt was about 26 ppm/C in a scratch sweep of the core alone,
rising with temperature (the ln8 term a little too strong). A ratio of 9.9 would need about a
hundred segments, so we kept the ratio and lowered the branch current instead. With l=72 (34.4
kOhm a segment) each branch carries 1.6 uA at 27 C, VBE falls faster, and the core alone bows by
1.1 mV from 0 to 85 C at tt, 10.5 ppm/C (``core`` bench, VREF forced and swept for VA = VB). The
network then draws 3.2 uA, so the hold source and the replica sink were sized for 3.2 uA rather
than 4.

False operating points in the temperature sweep
-----------------------------------------------

The held-code temperature sweep of the ``calib`` bench first showed VREF steps of several
millivolts at single points (30 C and 31 C at tt) between smooth neighbours. Those points had
failed gmin and source stepping, and ngspice's transient fallback had accepted a state that breaks
KCL: the DAC's reference diode carried 25 pA against 249 nA from its bias source, and the inner
nodes of the start-up circuit's long nfet stacks sat at -0.4 V. Two changes removed them. gmin
and abstol are back at their defaults (``gmin=1e-15`` and ``abstol=1e-15`` had sent most
operating points through the fallback), with only reltol (1e-6) and vntol (1e-9) tightened, as a
sub-millivolt offset needs. And in the start-up circuit only the top device of each stack
switches while the lower ones stay on, so the inner nodes sit at vss once released instead of
floating. A held analysis now takes about 6 s instead of 60 s, and signoff notes no operating
point that needed the fallback. The sweep takes one operating point a temperature with
``option temp`` in a control loop.

Kit buffers missing from a command bench
----------------------------------------

The first ``calib`` run stopped at ``unknown subckt sky130_fd_sc_hd__buf_1``. For a command bench
signoff's netlist holds the listed cells and the kit cells they use, and ``bgr_top``, which holds
the logic buffers, is not a listed cell (it is included, so that a drawn leaf keeps its layout).
``calib.kit_cells`` copies the missing kit subcircuits from the PDK into the run folder at run
time.

A trim step that looked too small
---------------------------------

An early ``model`` run read a trim step of 0.12 mV a code at ss_cold, which would have left the
trim range at +-3.9 mV. Its code-step operating points were false solutions of the kind above
(very low gmin). With the tolerances fixed the step is 0.38 mV at ss_cold in both the ``model``
and ``dac_loop`` benches, and the range is +12.0 to -12.2 mV.

Mismatch differed between two runs of one seed
----------------------------------------------

The calib bench first ran the power-up with the logic in one deck and the held-code analyses in
a second deck with a smaller netlist. At ss_cold seed 1 the power-up ended at code 38 with VA -
VB = 0.11 mV, but the held deck gave 1.9 mV at the same code. ngspice draws the mismatch values
in netlist order, so two different netlists with one seed are two different parts. Both runs now
use the same netlist (``calib.circuit_lines``): the held code comes from DC sources through 1
kOhm while the logic's own path is parked behind 1 TOhm, and the other way round in the
power-up. With that, the residual at the found code matches the end of the power-up, and the
ss_cold residuals fell from up to 1.9 mV to at most 0.17 mV over five seeds.

The model bench takes its held analyses from the same netlist for the same reason.

Dead loop in DC sweeps of the trim code
---------------------------------------

Without the start-up circuit, the closed loop also has a stable solution with VREF near 10 mV,
and operating points at low codes fell into it at ff_hot. The closed-loop DAC bench now contains
the real bias generator and start-up circuit, and still retries an operating point from the
nearest solved code when VREF lands below 0.9 V. At ss_cold, operating points that followed
another one in the same circuit also settled on false states at codes 1 to 5 (VREF 1.19 V where
the neighbours gave 1.09 to 1.11 V), so each code is now solved in a freshly parsed circuit
(alterparam, then reset) from its neighbour's loop and bias nodes, starting at mid code
(``dac_loop`` bench).

DAC steps from a combined deck
------------------------------

One deck held both the DAC alone and the closed loop. Convergence trouble in the loop corrupted
the DAC-alone currents at a few codes (a step of 0.23 LSB next to one of 1.67 LSB at nominal
devices, ``dac`` bench as it was then). The DAC alone (``bench/dac.sp``) and the closed loop
(``bench/dac_loop.sp``) are now separate benches.

Output switch leakage
---------------------

pfet_01v8 at L = 0.15 leaks about 50 nA at ff_hot with VGS = 0, and the output switch pulled the
held VREF by 9 mV in cal mode (a scratch cal-mode transient of the op-amp). The switch is now L
= 0.25.

Half-unit
---------

In the ``dac`` bench, two stacked unit devices gave 0.54 of a unit current, not 0.5, because the
upper device does not see the full VDS. A single device of W=2, L=16.6 gives 0.497 to 0.505 of a
unit at all three corners.

Start-up released before the bias ran
-------------------------------------

In ``bench/startup_block.sp`` the first VREF detector released at about 0.5 V early in the
supply ramp, before the beta multiplier had started, so the hold source could not carry VREF on.
The detector's pull-down is now fed from a copy of the bias current, so release waits for the
bias.

Kit model bins
--------------

nfet_01v8 at W=0.42, L=20 gives NaN currents at the ss corner. The long devices of the start-up
filter use W=0.5.

vlnggen
-------

``ngspice vlnggen`` names its library after the first argument ending in ``.v``, so with
``.sv`` sources it wrote a hidden file called ``.so``. It also exits 0 when Verilator fails. The
make rule links the wrapper in under a ``.v`` name and copies the library last, so a failed build
stops there.

Loop gain read by voltage injection alone
-----------------------------------------

The first ``loop`` bench broke the loop at the op-amp's output with a series source and read
``-v(amp_out)/v(vref)``. That reading is the loop gain only where the impedance on the source's
op-amp side is far below the load side's, and on VREF it is the other way round at DC: the
op-amp's class-A output stage shows about 675 kOhm against about 180 kOhm for the network. The
bench read 62.7 dB of DC loop gain at tt where the loop has 49.4 dB, and with 100 pF more on
VREF it gave 96 degrees of phase margin where the loop has 52 degrees. The bench now calibrates
at its corner, holds that code, and combines a voltage and a current injection at the same
break (Middlebrook's double injection, ``measure.double_injection``), which is exact for any
impedance ratio. On the schematic op-amp at tt it gives 49.4 dB and 86.4 degrees with 2 pF, and
52.1 degrees with 100 pF added (``signoff sim signoff/bandgap.toml loop --corner tt``, with
``--at cextra=1e-10`` for the added load, commit 96fbd65).

Drawn fingers in another model bin
----------------------------------

The first extraction of the drawn op-amp drew 1.5 uA more supply current than the schematic
(first bandgap runs at tt with the extracted op-amp, on a build of the layout before commit
da2b76c whose logs were not kept),
which still gave XM1 to XM4 as single devices of w=20, XM6 as w=68 and XS5 as w=40. The layout
draws them as fingers (4 of w=5, 8 of w=8.5, 8 of w=5), and the kit's models pick their
parameters by finger width, so the drawn devices fall in other bins than the wide ones. The
schematic now writes each device as its drawn fingers (``w=5 ... m=4`` and so on), and the
output sink XM7 is drawn as 14 fingers of w=2 so that it keeps its exact ratio to XNO.

Open-loop gain below its sizing target
--------------------------------------

Measured at a gate, where a series source is exact, the op-amp's gain into the core's network
is 70.2 to 70.5 dB at the three corners (``opamp_block`` in ``signoff/opamp.toml``, extracted,
whole run on commit 62edc4d), on the schematic as well, against the 72 dB the sizing aimed at. The old ``opamp_ac`` bench had
printed 84 dB, because it formed v(amp)/(va - vb) while the output-side voltage injection
forced a load current that does not belong to v(amp), the same fault as the loop bench's. It
is consistent with the 49.4 dB loop gain from double injection and a feedback factor of 0.083.
Nothing binding depends on it (PSRR, offset and phase margin are met), so the target is kept as
the stretch row ``opamp_gain_target``, and ``opamp_gain`` guards the design at 69.5 dB.
``opamp_ac`` now injects at the inverting input as well and prints 71.1 dB at tt (extracted,
commit 5c66df9). We first also read the loop gain there, as -v(vb)/v(vb_amp), and got 9 dB: a
break at one input leaves the loop through VA closed as positive feedback, so that ratio is
about beta_b/beta_a and not the loop gain. ``opamp_ac`` now prints only the gain and GBW, and
the phase margin comes from the ``loop`` bench alone.

Tracks through the MIM
----------------------

In one build of the layout the compensation capacitor's region was not counted in the height of
its row, so the next row's met2 tracks and their vias ran through the MIM's bottom plate, and
the vref port lost Cc. LVS failed on the vref net. The row's height now includes Cc and Rz, and the script asserts that no row overlaps them.

Calibration on a slow supply ramp
---------------------------------

With a supply ramp of 500 us or more, the VREF detector released por_n while the supply was
still low, because its trip point rides on vdd - ``|Vtp|``, and the SAR decided on a rising supply.
On the old start-up circuit the ``ramps`` bench at ss_cold gave codes 37, 7, 15, 7 and 7 after a
1 ms ramp against 38, 31, 34, 32 and 28 after the 10 us ramp, with up to 9.2 mV of offset. por_n
now also waits for ``supply_ok``.

We first tried a divided vdd against VREF. It cannot work with cal high, because VREF is still
3 to 7 percent low at 1.55 V and VREF/vdd peaks at 0.75 to 0.79 near 1.45 V, so any ratio that
trips below 1.71 V at ss_cold also passes a supply near 1.3 V. The detector instead compares
the bias pfet's VSG (vdd - kick) with 12/17 of vdd, as currents, so it tracks the headroom that
the bias and the op-amp really need. With it por_n rises at a supply of 1.38 to 1.62 V and
falls at 1.10 to 1.35 V over the sign-off corners and the crossings (``startup_block``, ``signoff
sim`` on commit 491ef22), and all ramps of 1 us to 1 ms give the 10 us ramp's code at ss_cold
over five seeds (``ramps``, same commit, schematic op-amp). With the drawn op-amp (whole run
on commit 62edc4d) one of the five seeds ends one step away after the 1 ms ramp, with 0.14 mV
of residual offset. At hot corners the release comes early
enough that a 1 ms ramp can still move the code by one step (ss_hot_low, one seed of five), which
the residual offset absorbs.

Three things went wrong on the way. A quarter-current mirror made of one l=16 device was far
from a quarter, and the first detector tripped at 1.1 to 1.25 V; the quarter is now four XMNB
units in series and the tap moved from 4/16 to 5/17. The detector chattered at its trip (up to
six edges at ff_hot), because the inverter's Miller kick pushed the weak sense node back while
the divider took about 0.4 us to carry the hysteresis to its tap; a 20 fF MIM from supply_low to
the tap now moves the tap at once. And with a 1 us ramp the codes came out up to 7 steps off,
because por_n released before the bench clock's first edge at 5 us, and the RTL in d_cosim, which
starts with rst_n already low, only resets at a clock edge. The bench clock now starts halfway up
the ramp, as a system clock running through the ramp would.

DAC steps over mismatch
-----------------------

With nominal devices the closed-loop DAC's worst step error is 0.02 LSB. Over 10 mismatch seeds
at tt it is 0.04 to 0.28 LSB with the drawn op-amp (row ``dac_dnl_seeds``, whole run on commit
62edc4d), and 0.10 to 0.38 LSB on the schematic one (commit 483d35d), mostly at the 31 to 32
carry, in line with the sigma that the unit area was chosen for. The 0.5 LSB limit is met with
less margin than the nominal figure suggests.

Parts dropped by the vref window at mid code
--------------------------------------------

The calib and model benches refused every figure of a part whose VREF at mid code lay outside
1.15 to 1.29 V, the window of the calibrated output. A mismatch draw with 4.7 mV of untrimmed
offset sits about 57 mV from the trimmed VREF at mid code, calibrated cleanly, and was dropped
from the offset rows. The mid-code point is now judged against the window widened by what the
trim range can correct (0.96 to 1.48 V), while the calibrated state keeps the vref window and a
dead or stalled loop still fails (``tests/test_benches.py`` with the cases
``calib_held_high_mid.log`` and ``calib_held_dead_mid.log``, built from tt data).

A dead start that is not dead
-----------------------------

The plan's check against a dead loop was a copy of the calib bench started from VREF = VA =
VB = 0, whose figures must be refused. In ``calib_dead`` (tt, whole run on commit 62edc4d) the
held-code operating points from that start land on the live state, VREF 1.2347 V at code 31,
because the start-up circuit injects into VREF below about 0.8 V and leaves the held loop no
dead DC solution. The case's expectation fails, so it stays in as a listed miss on
``signoff/pending``, and the refusal itself is tested on constructed logs of a dead and a
stalled loop.

We then tried three times to reach a dead state, with ``bench/dead_start.toml`` (runs of
2026-12-25 on the tree of commit 349b8ba with the bench added, drawn op-amp extracted):

1. Held-code operating points from VREF = VA = VB = 0 at every sign-off corner,
   ``signoff sim bench/dead_start.toml dead_start --corner CORNER``. VREF came out at 1.2376,
   1.2374 and 1.2357 V at tt, ss_cold and ff_hot (code 31), so nothing was refused.
2. A transient from every node at zero (``uic``) with the code held and the supply up within
   1 ns, ``signoff sim bench/dead_start.toml dead_transient --corner CORNER``. VREF ends at
   1.2376, 1.2374 and 1.2357 V, because the injection starts the loop.
3. The held-code operating points from zero with the injection held off in a copy of the
   netlist (XMI's gate on vdd), ``signoff sim bench/dead_start.toml dead_no_injection
   --corner tt``. The sweep lands on the dead state at 10, 30 and 70 C (VREF about 20 uV),
   and the figures are refused (``dead_no_injection_refused = 1``).

So the dead state exists only without the start-up's injection, which the circuit always has.
The row ``calib_dead_start_refused`` stays on ``signoff/pending`` as a miss and carries these
three records as ``out_of_reach``.

Spread at the hot corner
------------------------

With R1 as one 0.69 x 72 um segment the model's calibrated spread was 0.56 to 0.79 % at 3
sigma (whole run on commit 62edc4d), worst at ff_hot. Taking the terms out one at a time in the
model at ff_hot (block runs of that corner, 4000 draws, a script we don't keep) gave 0.42 %
for quantisation, 0.27 % for the resistors, 0.36 % for the pnp IS and 0.13 % for the pnp BF.
The IS term is large at 85 C because the kit draws IS and XTI of a unit as one number, so an
IS error grows away from the model's 30 C, and Q1 was a single unit. Four times the resistor
area alone brought ff_hot to 0.62 % (model bench, ff_hot, commit 77dd21c). The core now has sixteen times the area (w=2.85 l=291
units) and Q1 as two units against sixteen, still 1:8, which halves the variance of the pnp
term. Q1's lower current density lowers VBE1 by VT ln 2 and steepens it, so R2 carries a short
segment (l=111, about 0.38 of a unit) that restores the balance of the linear terms. The model
reads the segment's share from its own block run. The quantisation term at ff_hot is left to
the flat trim reference, which holds the trim step near its tt value.

Curvature correction
--------------------

The plan couples a pnp Q3 of eight units, biased at a flat current, into Q2's emitter node
with R3 near zero. We tried it in a scratch deck of the core alone (VA = VB balance, tt, 0 to
85 C in 5 C steps, an ideal flat current for I3, the linear term re-balanced at each point by a
res_high_po segment added to R1), and it raised the box TC in every case:

- 1:8 core of w=1.41 units, R3 about 0, I3 of 0.25, 0.5 and 1 uA: 14.3, 13.5 and 16.6 ppm/C
  against 11.4 ppm/C without Q3, with VREF falling to 1.21, 1.19 and 1.14 V.
- The same with R3 = 10 kOhm and I3 of 1, 2 and 4 uA: 13.1, 15.9 and 38 ppm/C.
- The 2:16 core, R3 of 0, 3 and 10 kOhm and I3 of 0.4, 0.8 and 1.6 uA: 13.2 to 26.8 ppm/C
  against 12.4 ppm/C without Q3, VREF 1.04 to 1.20 V.

The hand analysis of the plan predicts the opposite sign. In these runs the correction comes
with a flat current drawn out of Q2's emitter node instead: 10.9, 8.4, 8.5 and 6.2 ppm/C for
0.3, 0.6, 0.9 and 1.2 uA, but VREF rises to 1.27, 1.32, 1.36 and 1.42 V, outside the locked
windows, and the plan's resistive tap raises VREF rather than lowering it. A series resistor of
zero TC in R1 also flattens the core (4.4 ppm/C at 1.21 V), which points at a mixed-material
R1, but that is a change of architecture that the review has not seen. After these three
attempts the correction is not built, and the fractional R2 stays.

Model offset sigma counted one finger
-------------------------------------

The model's op-amp offset sigma was 3.04 mV because it took the area of one 5 x 2 um finger of
the input pair instead of the side's four (``mult=4``). Summing w l mult over each side's
devices, found by their nets in the op-amp block run, gives 1.59 mV (model bench at tt, commit bb6ed7e). The
spread hardly moved, because the search removes that offset and leaves quantisation. The
extracted op-amp renames its devices, so the bench finds them by their nets, and ngspice's
``[id]`` and ``[gm]`` already include ``m``.

Model offset from the op-amp alone
----------------------------------

The model bench now runs the op-amp with its DAC and the bias block alone at the held code,
with VB servoed until the output sits at the model's VREF and the core's current drawn from
it. Its VA - VB matched the whole loop's to under 1 uV at every corner until the low-voltage
output was added to bgr_top. Its divider draws 1.2 uA from VREF, the block run did not carry
it, and the difference grew to 49 uV (model bench at tt on commit fe4b782, before the fix). The block run now places bgr_lvout as bgr_top does
(lv_en low), and row ``model_block_offset`` reads 0.65 to 0.80 uV (whole run on commit
3119845).

Low-voltage output buffer
-------------------------

Five cuts of bgr_lvout failed before the one that landed (``lvout`` and ``lvout_top`` benches
during the block's bring-up, commits bf274c8 to 75df5c2, the op-amp extracted in the whole
circuit, everything else schematic; the last figure is from the whole run on commit 3119845):

- A two-stage Miller amplifier with a pfet output left 1.2 % at the end of a 2 pF connection,
  because a pfet's gm/ID tops out near 18. An nfet follower in weak inversion, whose output
  conductance is near ID/VT, recovers most of the kick by itself.
- With only a capacitor at the follower's gate the OTA integrated each kick and left 0.4 to
  1 %. A series resistor puts a zero near 470 kHz; a larger one rings.
- At full pair current the mirror needed about 1.3 V of VSG, which put the cascodes in triode at
  ss_cold (45 to 52 dB of loop gain). Self-cascoded mirror devices at a third of the pair's
  current, with the rest bled into the cascode sources, give 66 dB.
- Bleed devices on ``kick`` that switched with lv_en moved every bias current of the IP, and
  VREF by 8.7 mV at tt. They have a local gate line now, and only one unit sits on ``kick``.
- The pair's gate charge pulled the divider's tap by 0.2 V and VREF by 2.9 mV when the buffer
  turned on. A 5 pF capacitor on the tap and a weak output pull-down bring it to 0.79 mV.

Flat current
------------

With equal VBE resistors the flat loop also balances with both pnps off, at any current. One
calib draw sat there at 50 C (a 55 ppm/C outlier, runs during the block's bring-up, commits
3d6f856 to d0f2e64) and a dac_loop draw had its mid code 0.7 LSB
off. Branch A's resistor is now 10 % above branch B's, so that state leaves fa - fb at 27 mV or
more, and ``flat_loop`` checks the margin (row ``flat_unbalance``). The first loop break of
that bench moved only the amplifier's nfet drain and read a gain of 0.95, because every device
with its drain on the gate line must sit on the driver's side of the break.

The flat current itself drifted by 36 ppm/C over 0 to 85 C (``flat`` bench, schematic, whole run
on commit 3119845), and by 35.4 ppm/C at tt, 36.1 at ss_cold and 36.0 at ff_hot with the 1:24
pnps of the next note (``flat`` bench, commit 49ce187), against the 20 ppm/C aimed at. The
drift is the bow alone (a relative curvature of -3.3e-6 per C squared with the linear part tuned
out), from the pnp's VBE and the resistor's second-order TC. A ΔVBE/R plus VBE/R sum with its
PTAT share tuned gave 35.6 ppm/C, a curvature leg VT ln(Iq/Ic)/Rc into a pnp on a flat copy made
the bow worse at a fixed PTAT share, and the same leg with the share retuned gave 35.1 to
36.5 ppm/C. With the 1:24 pnps, XRFP swept from l=280 to 340 gave 35.4 ppm/C at best (l=296).
The row stays on ``signoff/pending`` with these three attempts as its ``out_of_reach``. The trim step then follows the resistors
within 36 ppm/C, against the 3000 ppm/C of n VT, which is what the worst-seed TC needed
(37 ppm/C over 20 seeds in the whole run on commit 3119845, was 83 on 62edc4d).

Loop margin with the new core and output
----------------------------------------

The bandgap loop's phase margin fell from 85.6 to 77.2 degrees at tt and its gain margin from
31 to 20.5 dB (``loop`` bench, whole run on commit 3119845), with the 2:16 core, its larger
wire estimates and the low-voltage output's divider on VREF. The row's 55 degrees still holds
with 22 degrees to spare.

Sampled load at the hot crossings
---------------------------------

At two crossings the low-voltage output's error at the end of a 2 pF connection misses its
0.1 % row: 0.142 % with slow devices at 85 C and low resistors, 0.109 % with fast devices at
85 C and high resistors (``lvout`` bench, crossing runs on commit c091cd8). The waveform after
each kick overshoots by about 20 mV and then settles on a slow tail, the doublet of the zero
at the dominant node and the closed-loop pole near it, and the end of the connection falls on
that tail. We tried six cuts at the two crossings, the three corners and one or more other
crossings (scratch copies, not kept):

- follower sink at 6 uA instead of 4 uA: 0.103 % and 0.022 % at the two crossings, 0.058 % at
  tt;
- two resistor segments at the dominant node instead of three: 0.38 % and 0.28 %;
- 6 uA and 4.05 pF at the dominant node: 0.140 % and 0.068 %;
- 6 uA and 2.45 pF: 0.082 % or less at the three corners and all seven crossings, buffer phase
  margin 58.8 degrees or more;
- 2.45 pF at 4 uA: 0.19 % at ff_hot_reshigh and 0.186 % at ss_cold, phase margin down to 51.9
  degrees;
- 1.8 pF at 4 uA: 0.22 to 0.52 %.

Only the fourth meets the row everywhere, and it takes the buffer to 7.5 uA against its own
6 uA row (``lvout_on_current``), which we don't raise. The landed cut stays, and the two
crossings are on ``signoff/pending``.

Operating points of the op-amp block run
----------------------------------------

In the model bench's op-amp block run, the operating points after the first temperature only
converged with ngspice's true gmin stepping. In the logs read (CI run on commit b062d61, three
corners) none fell back to a transient; the bench itself does not check for it, and relies on
the servo's output landing on its target, which it does check. The ``bias`` bench (commit
19696e3, tt), at the configuration's reltol of 1e-4, reads idac 6 % higher with cal high than
with cal low, while a scratch run of the same deck at reltol 1e-6 gives the two within 1.4 %. No
row reads that figure, so the bench stays as it is, and its idac figure is good to a few percent
only.

A bench broken by the shared module
-----------------------------------

The flat loop bench was written against ``bench/calib.py``, whose environment and ngspice runner
moved into ``bench/circuit.py`` while it was being built. After the merge its three runs gave no
figure (whole run on commit 50b3e03, rows ``flat_phase_margin`` and
``flat_unbalance`` not measured), and signoff reported it as an error, not a pass. It now
imports ``bench/circuit.py``, as every bench does, and no bench imports another.

A planted fault that no longer applied
--------------------------------------

The Q2 fault patch removed one of eight Q2 units by its line in the old core and failed to
apply to the 2:16 core (whole run on commit 50b3e03), which signoff reports as an error of the
fault, not as a catch. It was
rebased to drop one of the sixteen units, and the model bench still misses ``model_agreement``
with it, as the fault expects (whole run on commit 3119845).

A late clock and the simulated reset
------------------------------------

``bgr_cal`` resets asynchronously, so in silicon the SAR holds mid code 32 for as long as por_n
is low, whenever the clock starts. In ngspice the logic runs in Verilator through d_cosim. The
compiled model starts with every input at 0, and ngspice's shim passes it only changes, so an
rst_n that is low from time zero never falls and the asynchronous reset never fires. The flops
keep Verilator's zeros until a clock edge arrives while por_n is still low. The power-up deck
hid this, because its clock starts halfway up the supply ramp. With the first clock edge after
release, the search started from trim = 0, never tried the top bit, and ended at 31 or below.
Icarus sees rst_n go from X to 0 as a falling edge, so the RTL bench could not show it.

The cosim wrapper ``rtl/bgr_cal_cosim.sv`` now holds the core's clock high while rst_n is low.
The model's first evaluation then sees a rising clock edge in reset and loads the reset state,
as the level does in silicon. The synthesised ``rtl/bgr_cal.sv`` is unchanged, and the power-up
deck's clock may start before or after release.

Two benches show it. ``cosim_reset`` holds rst_n low from time zero, releases it at 10 us,
starts the clock at 30 us and sets the comparator's threshold at code 41.5. With the old wrapper
it gave trim 0 after release and code 31. With the new one it gives 32 and 41 (tt, commit
0e66148, and the same at ss_cold and ff_hot). ``late_clock`` runs the 10 us power-up twice on one
mismatch draw, the second time with the clock's first edge 34 us after por_n rises. Over seeds 1
to 11 at tt, the four seeds whose code is 32 or more went wrong with the old wrapper (bench of
commit 310c8c2 with the wrapper of commit 349b8ba), and all eleven agree with the new one
(commit 310c8c2):

====  ==========  ==================  ==================  =================  =================
Seed  Usual code  Late code, before   Offset before (mV)  Late code, after   Offset after (mV)
====  ==========  ==================  ==================  =================  =================
7     33          31                  1.170               33                 0.259
8     32          31                  0.576               32                 0.157
9     32          31                  0.317               32                 0.183
11    37          31                  2.420               37                 0.105
====  ==========  ==================  ==================  =================  =================

The logic bench now starts with its clock stopped, releases rst_n, and only then starts the
clock for its first search, which must reach code 41.

Flat current over mismatch
--------------------------

Over mismatch seeds the flat current drifted far more than its nominal 36 ppm/C: 39 to
134 ppm/C over 10 seeds at tt (``signoff sim signoff/bandgap.toml flat --corner tt --samples 10``
on commit 349b8ba). The amplifier's imbalance fa - fb reached 3.3 mV on those seeds, but it
was not the cause. Its worst seed (3.3 mV) drifted 39 ppm/C, and the 134 ppm/C seed had 0.1 mV.
A Vth offset of the weak-inversion lvt pair barely changes with temperature, so it shifts the
flat current by a constant (about 1.2 % per mV with 1:8 pnps) and leaves its slope alone.

To find the cause we reran single seeds with one family of the kit's mismatch set to zero in a
copy of the model files. On the 134 ppm/C seed, the pfet draws alone made the difference (45
ppm/C without them); zeroing the pnps gave 119, the resistors 134 and the lvt devices 133. Among
the pfets, XMFD alone brought it to 59 ppm/C. A Vth step between the DAC copy and the branch
units changes the copy by gm/ID times the step, and gm/ID moves with temperature, so the step
becomes a slope. The amplifier's loads do the same through their gm over the pair's, and the
single XQFA adds its XTI draw.

The fix has three parts:

- Every unit on fg (branch units, XMFD, XMFW) is two w=8 l=16 devices in series, and the loads
  are two w=4 l=16. In strong inversion the copy error goes as 1/L at a fixed current, and l=16
  is the kit's longest pfet bin. At ss_cold, 0 C, fg sits 0.21 V above the amplifier's tail
  (0.34 V before).
- Branch B has 24 pnp units instead of 8, which raises delta-VBE from 56 to 85 mV at 27 C and
  shrinks the share of every remaining error. XRFP went from l=194 to l=296.
- The lvt pair is w=16 l=8, 0.7 mV sigma of Vth difference instead of 1.4 mV.

The worst of 10 seeds is now 47.2 ppm/C at tt (35.1 to 47.2), 48.0 at ss_cold and 47.3 at
ff_hot, and fa - fb stays under 1.2 mV (``flat`` bench with ``--samples 10`` at each corner,
commit 49ce187). Row ``flat_drift_seeds`` holds it under 60 ppm/C at tt. The flat loop keeps
69 to 71 degrees of phase margin at a 67 to 76 kHz crossover and 27 mV of unbalance margin at
the three corners (``flat_loop`` bench, commit 49ce187).

Two cuts on the way missed. The lvt pair at w=16 l=8 with the old w=4 l=4 units left the
power-up copy of the ``flat`` bench at 2.9 uA of idac at tt, and some seeds gave two por_n edges
(``signoff sim signoff/bandgap.toml flat --corner tt --samples 10`` on a copy with only XMFI1 and
XMFI2 changed). With the long units' gate capacitance on fg the same pair settles. Single w=4
l=16 units with 1:8 pnps gave 37.7 to 58.8 ppm/C over the 10 seeds, too close to the row (same
command, the six units on fg at w=4 l=16 and the loads at w=2 l=16, nothing else changed).

Trapezoidal integration also rings on the large gate capacitance in the ``flat`` bench's
power-up copy. At ss_cold its ``idac_end_ua`` reads 0.238 uA while the drain currents of XMFD and
the DAC diode at that instant are 0.227 uA, and the same deck with ``method=gear`` reads
0.227 uA (scratch rerun of the bench's run folder, commit 49ce187). No row reads that figure. The ``bias``
bench's cal-high idac is the same artifact: at ss_cold it reads 0.258 uA against 0.227 uA with
cal low, and 0.227 uA for both with ``method=gear`` (scratch rerun of the bench's run folder,
commit 49ce187), so the reltol explanation in the note on the op-amp block run covers only part
of it.

Hold source switch
------------------

The hold source's series switch XMS (w=1 l=1) dropped 0.22 V at tt and 0.20 V at ss, 85 C,
1.71 V, which left the hold source 0.27 V of VSD against the 0.26 V or so it needs there (``bias``
bench with its new drop and VSD figures on the netlist of commit 349b8ba, tt and the
``ss_hot_low`` crossing). At w=20 l=0.5 it drops 13 mV at tt,
17 mV at ss_cold, 9.8 mV at ff_hot and 7.8 mV at ``ss_hot_low``, and the hold source has
0.44 V there (``signoff sim bench/crossings.toml bias --corner ss_hot_low``, commit 49ce187).
The hold current rises with it, and so does VREF held during cal: from 1.2262 to 1.229 V at
tt and from 1.238 to 1.259 V at ``ss_hot_low``. The bias bench now prints the drop and the VSD.

Curvature correction as a current
---------------------------------

The core's bow of about 1.1 mV is partly cancelled by a current. A generator in bgr_bias makes
Ic from Rc across the difference between a pnp at a PTAT current and a pnp at the flat
current, and one sink unit on each of VA and VB in bgr_core copies it. With VA = VB both R2
halves carry the same extra current, so VREF = VBE1 + (R2/R1) VT ln 8 + R2 Is.

- Both pnp currents are copies of the flat loop's current. The PTAT side is a replica of the
  flat loop's branch A at twice its current (four copies into three pnp units and 2.3 segments
  of RFA), so its pnp carries the loop's PTAT part. The flat side is three copies into four
  pnp units. The pnp difference is about 3 mV at 0 C and 8.6 mV at 85 C (tt), so Ic never
  changes sign.
- Rc (five core units) runs from the PTAT emitter to cx. A loop holds cx at the flat emitter:
  an lvt pair of 2000 um2 a side, lvt cascodes, a self-cascoded pfet mirror degenerated by
  1 MOhm, the dominant pole at the sink gate line. Its reference sink takes Ic, and a second
  unit returns Ic into the PTAT emitter through a pfet mirror, so the pnp there keeps its
  PTAT current.
- The sinks are cascoded from the flat emitter's line as the reference is, so both ends of the
  mirror see the same drain voltage. R1 gets a w=2.85 l=20.6 segment, because R2 Is adds a
  PTAT part and R2/R1 falls from 10.38 to about 9.7.
- Every copy on fg is the flat loop's own branch unit, so that it follows the branches over
  supply, temperature and corner. On the branch these figures come from (commit 8153016) that
  unit was a single w=20 l=20 pfet. The flat current's mismatch work of the same day made it two
  w=8 l=16 in series, and the generator's seven copies took that unit when the two were merged
  (commit 8671e9b): ``corr`` at tt then gives a gain 0.28 % over R2/Rc and ``calib`` 9.36 ppm/C
  at VREF 1.2062 V, against 9.17 ppm/C before.

Why the correction is partial
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With four sink units a side, Rc of five units and an l=140 segment and Rp of 4.2 MOhm a side
(commit 47929a9) the full correction met every nominal row: box TC 2.21, 4.13 and 1.25 ppm/C
at tt, ss_cold and ff_hot (``calib``), gain within 0.56 % of 4 R2/Rc (``corr``), PSRR at 1 kHz
47.6, 44.4 and 50.7 dB (``psrr``). Over ten mismatch draws (``signoff sim
signoff/bandgap.toml corr --corner tt --samples 10``) R2 Is at 27 C spread with 2.6 mV sigma,
0.21 %, against the 0.8 mV that the calibrated spread leaves for all of the correction's
errors. The pnp difference itself varied with 0.29 mV sigma (1.1 % of Ip/If), from the
copies, the flat loop's offset and the pnp units, and the sinks differed by 0.6 nA sigma.
One sink unit a side and Rc of four units (commit 524ad57, ``corr`` at tt with ``--samples 10``) left 0.90 mV
sigma, so Rc went to five units, a gain R2/Rc of 2.1 against 7.6, which scales every error of
the generator by 0.26. VREF then stays in its window without Rp, which was dropped. The TC
figure below is what the spread allows.

The landed circuit (commit 8153016, ``signoff sim signoff/bandgap.toml BENCH --corner C
--samples 0``) gives these figures:

========================================  ======  =======  ======
Figure                                    tt      ss_cold  ff_hot
========================================  ======  =======  ======
box TC, calibrated at 27 C (ppm/C)        9.17    9.65     9.57
VREF after calibration at 27 C (V)        1.2062  1.2070   1.2054
correction gain, swing (design 2.077)     2.083   2.088    2.079
gain against design (%)                   +0.29   +0.53    +0.12
sink current, 0 to 85 C (nA)              18-50   16-44    21-59
PSRR at 1 kHz (dB)                        49.8    47.5     52.7
op-amp load, closed loop less cal (uA)    0.22    0.21     0.23
========================================  ======  =======  ======

Over ten mismatch draws at tt (``corr`` with ``--samples 10``) R2 Is at 27 C spreads with
0.64 mV sigma and the two sinks differ by 0.38 nA sigma, about 0.66 mV sigma at VREF
together, inside the 0.8 mV budget. The gain is the swing of R2 Is over the swing of the pnp
difference from 0 to 85 C, because the swing is what tilts VREF; a constant offset of the hold
loop only shifts VREF. The bench prints each temperature's sink currents as ``corr_point T
I_VA I_VB DRIVE R_UNIT R_SEGMENT`` lines for the model.

The calib bench also prints the op-amp's output current in the closed loop (core, sinks and
bgr_lvout's divider) against its replica during cal, taken as four ibias_out units, the
replica's design ratio, at the held code.

Attempts that missed
~~~~~~~~~~~~~~~~~~~~

Seven cuts missed a row before this one. Each was run with the command given, through ``signoff
sim signoff/bandgap.toml`` at the corner named, with ``--samples 0`` unless said.

- Two-stage hold loop (working tree before commit 2a15877). The lvt pair with a plain pfet
  mirror had a gain near 140 and left cx 0.4 to 0.7 mV off, so a second stage of two
  degenerated pfet units (w=10 l=20 on 1 MOhm each) with an nfet load on ng and a 1 pF Miller
  capacitor from the first stage's output to the sink gate line followed it. Its gm of 1.3 uS
  put the output pole at 64 kHz, below the crossover, and the Miller capacitor slewed at
  0.125 V/us. In the whole circuit the loop relaxed every 64 us with the sinks off between
  bursts, VREF sat at 1.121 V, ``calib`` at tt refused the part (VREF 1.1213 V outside the
  window) and ``startup`` at tt settled in 235.7 us. The loop is now one cascoded stage with
  its dominant pole at the sink gate line.
- Ic taken from the PTAT pnp (same working tree, before the return mirror XMGR1 and XMGR2).
  Ic of 20 to 60 nA came out of the PTAT pnp's 0.3 uA, so that current fell short of PTAT, and
  the correction took at most 45 % of the bow at any Rc: 0.64 to 0.84 mV left after the best
  linear fit for Rc of four to eight units, against 1.34 mV with the sinks grounded (a scratch
  deck of bgr_core and bgr_bias, not kept, with VA = VB found by a DC sweep of VREF as
  ``bench/core.sp`` does). ``calib`` at tt gave 82.7 ppm/C before R1 was re-balanced.
- Rp at w=0.35 and copies of w=20 l=20 on a loop of w=4 l=4 units (commits 2a15877, 44ce745
  and c80d51a). ``calib`` gave 4.94 ppm/C at tt and 8.68 at ss_cold on the first, 8.90 at
  ff_hot on the second and 6.43 at ff_hot on the third, all of it a tilt that changed sign
  between corners. The kit's corners move a w=0.35 resistor 3 % against the w=2.85 unit, which
  tilts the VBE1 R2/Rp term by 0.0056 mV/C, and the long copies carried 0.69 to 0.70 of a
  loop unit's current depending on the corner. Rp went to w=0.69.
- Commit 3239036 met the TC row at all three corners (0.20, 3.25 and 3.66 ppm/C) and missed
  the locked supply rejection: ``psrr`` gave 36.9, 34.1 and 38.5 dB at tt, ss_cold and ff_hot.
  The copies rose 4.9 % per volt of supply against the loop's units, and the hold offset moved
  0.6 mV per volt, both amplified by a gain of 10.4. The flat loop's units became the copies'
  w=20 l=20, which took the copies to 0.16 % per volt and let Ip carry the loop's exact PTAT
  part, so the gain fell to 7.6 for the same correction.
- Commit cab0a3f gave 1.54, 1.83 and 3.18 ppm/C and missed ``psrr`` at ss_cold with 39.0 dB.
  At 0 C and 1.71 V the cascode under the mirror's diode side had 40 mV left, and the hold
  offset moved 1.8 mV per volt. The self-cascoded load keeps the mirror's gate voltage and
  holds it to 0.55 mV per volt there.
- Commit 47929a9, the full correction, met the nominal rows and missed the spread budget, as
  above (``corr`` at tt with ``--samples 10``).
- Commit 524ad57, one sink unit a side and Rc of four units, left 0.90 mV sigma over the same
  ten draws (9.2 and 9.9 ppm/C at tt and ss_cold).

The fractional R2 stays in the core (its l=111 segment), and R1 has a segment of its own.

Trim DAC loop bench with the correction generator
-------------------------------------------------

Each code of ``dac_loop`` is a fresh operating point from the neighbour's loop nodes. With the
correction generator in bgr_bias, the gmin steps failed at four codes and code 0 landed on a
false solution at 0.879 V (``dac_loop`` at tt on commit 8153016), so the post refused the run.
The deck now sets the generator's nodes near their operating point as well, and code 0 solves
at 1.050 V with no retry (0.022 LSB worst step, same command; the deck change is commit
28a5886).

The correction in the model
---------------------------

The model takes the correction from a block run at the corner (``model_corr`` in the model
bench, ``bench/model.py``): bgr_bias and bgr_core as bgr_top wires them, VREF from a source at
the transistors' level, and the sink currents at every temperature of the sweep. The loop
equations carry the sinks (and Rp, where a core has it), so the 0.37 mV agreement at tt
(``signoff run signoff/bandgap.toml`` on commit b21d9e5) is of the corrected curve.

For the spread, every kit device of bgr_bias and every MOSFET of the core's sinks is stepped in
turn in the same run (Vth by 1 mV through ``delvto``, a pnp's area and a resistor's body by
1 %), and each step's change of the two sink currents, scaled to that device's mismatch sigma,
is drawn for every model part. The sinks therefore move together or apart as the circuit makes
them, and the flat loop's offset, the copies, the hold pair and the sink units all enter. At tt
the correction's errors add 0.52 mV sigma at VREF, and the calibrated spread is 0.42 % at 3
sigma against 0.39 % with those errors left out. The largest parts are the hold pair (0.25 mV
a side), the hold loop's load (0.16 mV), the PTAT copies (0.16 mV) and the VB sink (0.14 mV).
At full strength (gain 7.6) the same probes on the circuit of commit 47929a9 gave 2.9 mV sigma
and 0.83 %, most of it the flat loop's amplifier, whose small devices were replaced since.

Trim DAC loop bench over mismatch seeds
---------------------------------------

With the generator's nodes set to fixed typical values, ``dac_dnl_seeds`` gave no value on
three of ten seeds (``signoff sim signoff/bandgap.toml dac_loop --corner tt --samples 10`` on
commit 55b8ad4). At code 0 of sample 2 and code 1 of samples 7 and 8, gmin and source stepping
failed from the fixed values and the transient fallback returned a false point, VREF at 0.753,
0.859 and 0.885 V. In that point the op-amp's output is at ground, so its pfet switch to VREF
is off with its body at the supply, and the flat loop is off balance (fb 0.19 V above fa). The
hold loop's mirror is off (gd at 1.73 V) and corr_gate has fallen to 0.29 V. The same codes
solve directly once the generator starts from the neighbouring code's state.

The deck now carries every node it sets (core, op-amp, flat loop and generator, 25 in all) from
one code to the next, not only the core's. With the same command on this change, samples 2, 7
and 8 solve at every code with no fallback (0.083, 0.230 and 0.182 LSB worst step), and the
nominal run at tt is unchanged (0.0214 LSB, LSB 0.416 mV). The nominal runs at ss_cold and
ff_hot give 0.024 and 0.031 LSB with LSB 0.424 and 0.419 mV (``--corner ss_cold,ff_hot
--samples 0``). Sample 4, which solved before, then fell through at codes 1 and 0 and landed on
the same kind of point (VREF 0.769 and 0.761 V), so carrying more nodes moved the failure and
did not remove it.

The false point is no state of the circuit. A transient of the loop at code 0 of sample 2
started by ``.ic`` from that point (VREF 0.753 V, the op-amp output at ground, gd 1.73 V,
corr_gate 0.285 V, a scratch deck of the bench's netlist with the run's ``.spiceinit``) is back
at the live 1.0365 V within 40 us and stays there to 600 us, the same value that an operating
point of the same deck at reltol 1e-6 finds directly. A failed retry of the bench therefore
settles the loop in time, 150 us from every node at zero with the code held as the dead-start
runs do, and starts the next operating point from the end of that transient. With the same
command, all ten samples give a value (0.083 to 0.240 LSB worst step, sample 4 after three
retries at codes 1 and 0, VREF 1.029 and 1.024 V there), and the nominal run at tt is
unchanged (0.0214 LSB).

VREF glitch of the low-voltage output with the correction generator
-------------------------------------------------------------------

Since the curvature correction, ``lvout_top`` misses ``lvout_vref_glitch`` and
``lvout_vref_glitch_left`` (1.26 and 1.27 mV, and 0.16 and 1.21 mV, at tt and ff_hot on
commit 55b8ad4; ss_cold was not rerun unchanged). The edge of lv_en is not the main cause.
The falling edge, which comes long after everything has settled, gives 0.63 and 0.75 mV
peak and 0.05 and 0.10 mV left at tt and ff_hot. The rising edge at 120 us comes only 15 us after done rises
at 105 us, and the hold loop of the generator is still moving then, so the bench's reference
level before the edge and the level after it differ.

The waveforms of a copy of the deck that also saved kick, ng, fg, corr_gate, vcas, cx and
corr_casc show two slow modes of that loop, both at corr_gate:

- At ff_hot the end of calibration (the hold source switching off) moves kick by 51 mV for
  about 2 us, and the hold loop answers with a ringing of corr_gate of about 16 mV
  peak-to-peak with a period of 14 us, which moves VREF by up to 5 mV and lasts 40 us.
  Once settled with lv_en high, corr_gate is back at its level during calibration within
  0.01 mV, so the enable itself leaves no static shift.
- At tt corr_gate already drifts by 14 mV from 60 to 104 us, during calibration, and the
  same edge starts a slower ringing of 12 mV peak-to-peak with a period near 25 us. The loop
  is slower at the cold corners because the sink's gm follows Ic, which is smallest at 0 C.
  The ss_cold waveforms were saved only with XMGL1 and XMGL2 at w=3 l=3 and XCG at 2 pF,
  and there corr_gate creeps by 14 mV over the 40 us after done.

We tried these changes on the ``lvout_top`` bench, each on a scratch copy of commit 55b8ad4
(``signoff sim signoff/bandgap.toml lvout_top --corner CORNER --samples 0``). None of them
is kept.

============================================  ========  ============  ============
bgr_bias change                               corner    glitch (mV)   left (mV)
============================================  ========  ============  ============
none                                          tt        1.26          0.16
none                                          ff_hot    1.27          1.21
XCG 0.25 pF                                   ff_hot    2.63          1.73
XCG 0.06 pF                                   ff_hot    3.54          2.08
XMGL1, XMGL2 w=10 l=10                        ff_hot    0.83          0.61
XMGL1, XMGL2 w=5 l=5                          ff_hot    0.75          0.42
XMGL1, XMGL2 w=5 l=5, XCG 0.5 pF              ff_hot    0.75          0.51
XMGL1, XMGL2 w=5 l=5, XCG 2 pF                ff_hot    0.75          0.28
XMGL1, XMGL2 w=5 l=5, XCG 4 pF                ff_hot    0.75          0.13
XMGL1, XMGL2 w=5 l=5, XCG 4 pF                tt        1.62          1.62
XMGL1, XMGL2 w=5 l=5, XCG 4 pF                ss_cold   1.14          1.14
XMGL1, XMGL2 w=3 l=3, XCG 2 pF                ff_hot    0.75          0.25
XMGL1, XMGL2 w=3 l=3, XCG 2 pF                tt        0.63          0.33
XMGL1, XMGL2 w=3 l=3, XCG 2 pF                ss_cold   0.77          0.77
w=5 l=5, XRGL 250 kOhm, tail 1 uA, XCG 1 pF   ss_cold   0.86          0.67
w=5 l=5, XRGL 250 kOhm, tail 1 uA, XCG 1 pF   ff_hot    1.54          1.03
============================================  ========  ============  ============

A smaller XCG rings more, with the same period, so XCG is not what sets the ringing. The
mirror load's gate area is. At w=20 l=20 with 1 MOhm of degeneration its pole lies near the
loop's crossover at ff_hot, and shrinking it removes most of the ringing. A larger XCG then
damps ff_hot, and it slows the loop at tt and ss_cold, where the residue is the slow drift
that was already there. No single XCG meets the ``left`` row at all three corners with this
loop. A four times larger tail with the degeneration scaled down (the last two rows) helps
ss_cold a little and rings more at ff_hot, so a further pole, probably cx behind Rc with the
pair's 2000 um2 of gate, comes near the crossover as well. The loop needs more bandwidth at
0 C with its phase margin kept at 85 C, and a loop-gain bench of the hold loop alone would
show where its poles lie. The smaller load also raises its share of the hold offset, which
``corr`` with samples has not been run for. ``corr``, ``calib``, ``psrr``, ``loop``,
``startup``, ``flat`` and ``flat_loop`` were not run on any of these changes.

Two more cuts put a zero in the loop: XCG grown to 2 pF (w=31.6 l=31.6) in series with four or
two w=0.35 l=800 segments of res_high_po (about 3 and 1.5 MOhm) from corr_gate, on scratch
copies of commit 8943d89 with the same command. With 3 MOhm the glitch was 1.30 and 1.78 mV
and the residue 1.06 and 1.78 mV at ff_hot and tt; with 1.5 MOhm 0.83 and 1.52 mV, and 0.83
and 1.52 mV. The larger capacitor slows the loop at tt more than the zero helps at ff_hot. Two more
filtered the disturbance instead, with eight w=0.35 l=800 segments and a 2 pF MIM (about 12 us)
on the gate of XMGV, and on the gates of XMGT and XMGT1 as well (scratch copies of commit
3f39bb7, same command): the first gave 3.27 and 2.07 mV of glitch and 3.02 and 0.59 mV of
residue at ff_hot and tt, the second 1.07 and 1.41 mV, and 0.27 and 1.13 mV. Both rows stay on
``signoff/pending``, with a loop-gain bench of the hold loop listed beside them.

