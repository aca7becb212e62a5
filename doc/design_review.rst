Design review of the plan
=========================

Before design work the plan was read against the specification alone, working concrete cases by
hand with the kit's model parameters and simulating nothing. A second reading of the same kind
added two cases (S1, S2). Each finding below names the test or run that covers it. Where that run is
not built yet, the finding is also on ``signoff/pending``. The landed circuit was then read the
same way, with runs of its benches (L1 to L5 and the smaller findings Ls1 to Ls6), and D1 is the
planted layout fault. The later-work plan had a reading of its own (R10 to R14). Figures of L3
to L5, R8 and R10 to R14 are from ``signoff run signoff/bandgap.toml`` on commit 3119845, the
rest from the run on commit 62edc4d, with the drawn op-amp extracted in both, unless a row names
another run. A third reading of the landed circuit (L6 to L10 and the smaller findings Lt1 to
Lt5) and a reading of the curvature routes and the next-work plan (R15 to R20) follow; their
figures name their own runs, and the current figures of every row are in ``doc/results.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A half-unit switched on only in cal shifts the decision by LSB/4, so the residual
       spans -LSB/4 to +3LSB/4 and reaches 0.36 mV at ff_hot from quantisation alone.
     - eats the offset margin
     - The half-unit is always on and changes loads when cal falls, a shift of one unit
       current (LSB/2).
     - ``rtl/bgr_cal_tb.sv`` offset sweep in 0.01 LSB steps and at +-0.3, +-0.7 LSB;
       ``dac`` bench, row ``dac_half_shift``; ``calib`` rows at ff_hot.
   * - R2
     - Start-up released on VA = 0.3 V leaves the lvt pair off at ss_cold, so VREF falls
       and por_n toggles.
     - blocks the start-up proof
     - ``bgr_startup`` senses VREF with hysteresis (release about 0.9 V, engage about
       0.8 V) and injects more than the sink and network draw.
     - ``startup_loop`` bench (cal held low) at codes 31 and 32, rows ``startup_loop_settle``
       and ``startup_loop_por_edges``; ``startup`` row ``startup_por_edges``. The review's
       extra condition (ss, 1.71 V, 85 C) is a crossing run, not a sign-off corner.
   * - R3
     - A model that re-decides the trim code picks the neighbouring code in 25 to 50 % of
       corners, about 4.5 mV at VREF against a 1.5 mV row.
     - blocks a row
     - The model bench calibrates the transistors first and holds that code in both, and
       its offset term is the closed-loop VA - VB at that code over temperature.
     - ``model`` bench, row ``model_agreement``; it prints the model's own code beside the
       transistors' code. ``tests/test_model.py`` forces the model one code off and expects an
       error of about one step at VREF. The planted fault ``q2_unit_dropped`` must fail
       ``model_agreement``.
   * - R4
     - A dead core (VREF = VA = VB = 0) or a stall near 0.3 V gives VA - VB near zero and
       passes the offset rows.
     - false pass on both offset rows
     - Every operating point starts from a ``.nodeset`` of the calibrated state, and every
       figure taken there is refused unless VREF lies in 1.15 to 1.29 V.
     - ``tests/test_measure.py::test_dead_loop_log_fails`` (VREF 0.30 V, VA - VB =
       0.002 mV); ``calib``, ``loop`` and ``psrr`` refuse a VREF outside the window. The
       planned copy of the calib bench started from VREF = VA = VB = 0 is the ``calib_dead``
       bench, row ``calib_dead_start_refused``. It is a listed miss on ``signoff/pending``:
       from that start the operating points land on the live state, because the start-up
       injection leaves the held loop no dead solution, so there is nothing to refuse. Three
       recorded attempts (``bench/dead_start.toml``: operating points from zero at every corner,
       a transient from zero, and a copy with the injection held off, which alone reaches the
       dead state and is refused) are the row's ``out_of_reach``.
   * - R5
     - A logic-gate comparator trips near VDD/2, 0.4 V from the closed-loop output, a
       one-sided 0.2 mV error at the input.
     - eats the offset margin
     - The comparator stage compares the op-amp output with the held VREF, and the replica
       sink tracks the network current.
     - ``calib`` bench at every corner (residual offset at the found code).
   * - R6
     - PSRR at 1 kHz is about beta times GBW over 1 kHz, 44 dB at ss_cold with GBW 2 MHz.
     - eats the PSRR margin
     - GBW about 4 MHz at ss_cold.
     - ``psrr`` bench at every corner, with ``loop`` printing the loop gain at 1 kHz.
   * - R7
     - 4 um^2 DAC units give sigma_DNL of 0.38 LSB at the 31 to 32 carry.
     - eats the offset margin
     - Units of at least 16 um^2, one instance a unit.
     - ``dac_loop`` bench, row ``dac_dnl`` with nominal devices and row ``dac_dnl_seeds``
       over 10 mismatch seeds at tt.
   * - R8
     - The trim step tracks n VT while the Vth offset it cancels is flat, so a part trimmed
       by 4.5 mV drifts to 130 to 150 ppm/C.
     - misses the worst-seed TC (stretch)
     - A temperature-flat idac reference from a pnp ΔVBE/R and VBE/R loop in bgr_bias
       (see L4).
     - ``calib`` over 20 seeds at tt, stretch row ``tc_worst_seed`` (37.0 ppm/C, was 83.3),
       and the plot of TC against the code's distance from mid range (``doc/tc_code.png``).
   * - R9
     - The plan's offset gain (11.6) and VREF would have put VREF near 1.265 V.
     - would fail the VREF rows
     - R2/R1 = 10 of whole unit segments, VREF 1.235 V at tt. The exact offset gain of the
       loop is (G + a)(1 + (1 + a)/G) with G = R2/R1 and a = 1/ln 8, 12.0 rather than the
       first-order 11, and the model and transistors agree on it (12.04 and 12.05 at tt).
     - ``startup`` bench, rows ``vref_typical`` and ``vref``.
   * - S1
     - A signed VA - VB of -3 mV passes a max-only 0.5 mV row while VREF moves by 33 mV.
     - false pass on the main figure
     - ``vos_residual_mv``, ``vos_untrimmed_mv`` and the model bench's ``error_mv`` are
       magnitudes, and a worst is taken after the absolute value
       (``measure.worst_magnitude``, used by the model bench and ``measure.dac_figures``).
     - ``tests/test_measure.py::test_offset_is_a_magnitude`` and
       ``test_worst_magnitude_both_orders``;
       ``tests/test_model.py::test_error_is_a_magnitude_and_worst_after_abs``.
   * - S2
     - Cc left uncharged in cal mode lets VREF dip to about 0.7 V for 0.2 us when the loop
       closes at ss_cold, below the 0.8 V engage level.
     - can reset the logic at close
     - Cc's bottom plate stays on VREF and its top plate sits on the mirror's diode node
       during cal, so it is charged near its closed-loop voltage. por_n ignores VREF dips
       shorter than about 1 us.
     - ``startup`` row ``startup_por_edges`` (exactly one por_n edge through the close);
       ``bench/startup_block.sp`` dip case.
   * - L1
     - The loop bench injected a voltage at the op-amp output, whose DC impedance (about
       675 kOhm) is above the network's (about 180 kOhm). It read 62.7 dB of loop gain where
       the loop has 49.4 dB, and 96 degrees with 100 pF more on VREF where the loop has 52 (the
       review's runs, schematic op-amp).
     - false pass on the phase margin row
     - The ``loop`` bench calibrates at its corner, holds the code and combines a voltage and
       a current injection at one break (Middlebrook). ``opamp_ac`` reads the open-loop gain
       at a gate, where a series source is exact.
     - ``loop`` bench, row ``phase_margin`` (extracted op-amp);
       ``tests/test_loop.py`` (a three-pole loop behind known impedances through the bench's
       own code, with known phase and gain margins).
   * - L2
     - With a supply ramp of 500 us or slower the VREF detector released por_n while the
       supply was low, and at ss_cold a 1 ms ramp gave a wrong code on every draw tried (the
       review's runs, schematic).
     - wrong calibration in the field
     - ``bgr_startup`` holds por_n low until the supply is also in range (a supply detector
       with hysteresis).
     - ``ramps`` bench (1 us, 10 us, 100 us and 1 ms ramps, one netlist a draw) at ss_cold
       over 5 seeds, rows ``ramp_code_*`` and ``ramp_offset_*``; ``startup_block`` prints the
       detector's trip points.
   * - Ls1
     - The power-up bench took steps of up to 170 ns through the 70 ns dip of VREF at the
       close, so ``startup_close_dip`` was not resolved.
     - row not measured
     - 20 ns steps through the close.
     - ``startup`` row ``startup_close_dip``.
   * - Ls2
     - The calib bench applied the vref window to the mid-code point too, so a part whose
       untrimmed offset moved VREF past 1.29 V gave no figures.
     - part dropped from the offset rows
     - The mid-code point is judged against the window widened by what the trim range can
       correct; the calibrated state keeps the vref window. The model bench does the same.
     - ``tests/test_benches.py`` with ``tests/cases/calib_held_high_mid.log`` and
       ``calib_held_dead_mid.log``.
   * - Ls3
     - The half-unit fault patch said the half-unit never changes sides, while with it both
       switches follow cal.
     - misleading fault
     - The patch's first lines say what it does.
     - ``tests/faults/half_unit_gate.patch``, which must fail ``dac_half_shift``.
   * - Ls4
     - This table claimed DAC mismatch runs that did not exist, and a DNL test could not
       tell max(dnl) from max(abs(dnl)).
     - coverage claimed and absent
     - Row ``dac_dnl_seeds``; a DNL case with unequal positive and negative steps in both
       orders.
     - ``dac_loop`` over 10 seeds; ``tests/test_measure.py``.
   * - Ls5
     - The bias generator's comment gave the mirror pfets as near weak inversion, where they
       sit at VSG 1.205 V against 0.97 V (gm/ID 7.5, the review's reading at tt).
     - wrong sizing reason
     - Comment corrected.
     - ``ip/bgr_bias.spice``, read against the ``bias`` bench.
   * - Ls6
     - Measured and not acted on: 0.1 to 10 Hz noise of about 142 uV rms at VREF, and an
       op-amp tail with 68 mV of VDS margin at ff_hot (the review's runs, schematic).
     - no row missed
     - None yet. Noise has no limit and is printed; gain and GBW hold at the corners and
       crossings.
     - stretch row ``noise``; ``opamp_ac`` prints the tail VDS at each crossing.
   * - D1
     - Planted layout fault: the lvtn marker left off the input pair, which then extracts as
       nfet_01v8.
     - a slip in drawing
     - Caught by LVS.
     - ``tests/faults/pair_without_lvtn.patch`` in ``signoff/opamp.toml``, which must fail
       ``lvs``.
   * - L3
     - A 1 pF sampled load at 1 MHz leaves VREF 2.5 mV high at the sampling instant, and a DC
       load moves the trimmed offset by about 35 uV per uA (the review's runs).
     - VREF cannot serve the converter
     - VREF stays for high-impedance inputs. bgr_lvout buffers 2/3 of it for the converter.
     - ``lvout``, ``lvout_loop`` and ``lvout_top`` rows: error at the end of each 2 pF
       connection with 2 uA (0.087 % worst, limit 0.1 %), ratio, loop gain and phase margin
       with the reservoir, VREF glitch on lv_en, supply current with the output on.
   * - L4
     - On draws outside CI's seeds the worst-seed TC reaches 126 ppm/C and the trimmed
       offset passes 0.5 mV at a temperature end in 8 of 60 draws (R8).
     - part-to-part TC
     - The trim DAC's reference is the flat current, so the trim step follows the resistors
       (LSB 0.414 to 0.422 mV at the three corners, was 0.38 to 0.50).
     - ``calib`` prints ``vos_trimmed_0c_mv`` and ``vos_trimmed_85c_mv`` beside the TC, rows
       ``offset_trimmed_cold``, ``offset_trimmed_hot`` and their ``_corners`` rows (0.30 mV
       worst over the 30 seeds); ``tc_worst_seed`` over 20 seeds; ``make draws`` over 1000
       model parts.
   * - L5
     - The model bench passed the transistors' own VA - VB into the model, so agreement
       tested only the core equations, and the device currents were typed constants.
     - the model's agreement proves little
     - The offset against temperature, the trim step and the device currents and gm come from
       an op-amp block run at the held code with the bias block and the low-voltage output.
     - rows ``model_agreement`` and ``model_block_offset`` (block against whole loop, under
       1 uV); ``tests/test_sar_rtl.py`` runs the RTL search and the model's on one table.
   * - R10
     - The curvature coupling was sized without the emitter resistances: with R3 = R1 and
       one Q3 unit the gain is 0.9 against the 4.9 needed.
     - correction without effect
     - Q3 of eight units with R3 near zero, as planned, was tried in a scratch deck of the
       core. It raised the box TC in every case (see the design notes), so the correction is
       not built.
     - ``signoff/pending`` row ``curvature_correction`` with the attempts' figures.
   * - R11
     - Removing the bow moves the zero-TC VREF towards EG, out of the locked windows.
     - VREF row missed
     - No correction is built. The attempts showed VREF falling to 1.04 to 1.20 V with the
       planned coupling, and rising to 1.27 to 1.42 V with a current drawn out of Q2's node.
     - ``signoff/pending`` row ``curvature_correction``.
   * - R12
     - An I3/I error of one percent moves VREF by about 1.3 mV.
     - spread
     - Not built, so no term. The model has the hook for more core terms (the short R2
       segment is read from its own block run).
     - ``signoff/pending`` row ``curvature_correction``.
   * - R13
     - A single-stage buffer has 1/gm of output resistance, the kick was judged at the wrong
       instant, the enable slewed 20 pF from a 1 uA tail, and the budget left out the load.
     - vref_lv misses 0.1 %
     - OTA with a cascoded 400 um2 pair driving an nfet follower, a series RC at the
       dominant node, 66 dB of loop gain at ss_cold, the error judged at the end of each
       connection, 2 uA DC load, and the supply budget with every term (36.0 uA at tt).
     - ``lvout`` and ``lvout_top`` rows at every corner; ``lvout_supply_current``.
   * - R14
     - If the flat-current loop stays dead, idac is zero, the SAR trims nothing, and VREF moves
       too little for the VREF detector to notice.
     - wrong calibration in the field
     - A copy of the flat current is compared with 0.12 uA from the multiplier, and
       bgr_startup releases por_n only once it passes (flat_ok). The loop's start-up runs
       from kick, and its amplifier is an nfet_lvt pair.
     - ``flat`` rows ``flat_watch_dead`` (gate line pinned, no por_n edge) and
       ``flat_watch_live`` (one edge); ``flat_loop`` rows ``flat_phase_margin`` and
       ``flat_unbalance``.
   * - L6
     - In d_cosim an rst_n that is low from time zero gave Verilator no falling edge, so a
       clock that first ticked after por_n rose left the search unreset at code 0, and parts
       whose code is 32 or more ended up to 2.4 mV off (late_clock at tt, seed 11, wrapper of
       commit 349b8ba).
     - the whole-circuit benches judged a part that silicon is not
     - The cosim wrapper (simulation only) holds the core's clock high while rst_n is low, so
       the first evaluation sees a clock edge in reset. ``rtl/bgr_cal.sv`` is unchanged.
     - ``cosim_reset`` rows (rst_n low from time zero, clock after release: code 32, then 41);
       ``rtl/bgr_cal_tb.sv`` search with the clock started 20 us after release; ``late_clock``
       rows ``late_clock_code`` and ``late_clock_offset`` over 11 seeds at tt, of which seeds 7,
       8, 9 and 11 have codes of 32 or more.
   * - L10
     - Over seeds the flat current drifted 36 to 173 ppm/C instead of 36.
     - part-to-part trim drift
     - The finding blamed the amplifier's offset, but runs with one kind of device's mismatch
       switched off showed the pfet copies on fg as the cause (134 ppm/C on one seed, 45 with
       pfet mismatch off, 133 with the lvt pair's off; flat bench at tt on commit 349b8ba). The
       copies and loads became two l=16 devices in series, the pair w=16 l=8 and the pnps 1:24.
     - row ``flat_drift_seeds`` (47.2 ppm/C worst of 10 seeds at tt, limit 60); the nominal
       ``flat_drift`` row stays missed at 35.4 ppm/C with ``out_of_reach``.
   * - Lt1
     - ``.ci/run`` did not install matplotlib, which three tests import, and the README's
       one-bench command found no layout in a fresh clone.
     - CI fails on a clean machine
     - ``.ci/run`` makes a Python environment of its own from ``requirements.txt``, and
       ``make typical`` builds the logic and the layout before the bench.
     - ``.ci/run`` in a fresh clone with an empty HOME and nothing beside it.
   * - Lt2
     - The ramp rows ran at ss_cold alone, while por_n releases at the lowest supply at ff_hot.
     - a corner unjudged
     - Every ramp row runs at tt, ss_cold and ff_hot.
     - ``ramps`` rows at the three corners, 5 seeds each.
   * - Lt3
     - The hold source's series switch dropped 0.20 to 0.23 V and left the hold source 10 mV
       from triode at ss, 85 C, 1.71 V.
     - VREF low during cal at a crossing
     - XMS is w=20 l=0.5 (8 to 17 mV at the corners, 7.8 mV at that crossing, where the hold
       source keeps 0.44 V of VSD).
     - ``bias`` bench prints ``hold_switch_drop_mv`` and ``hold_vsd_v``.
   * - Lt4
     - Stale or mixed figures: the pending list, crossing notes and datasheet quoted 0.087 %
       where the run gave 0.090 %, comments called VREF = VA = VB = 0 a DC solution, figures
       were given twice from different runs, and the datasheet's Layout heading was lost.
     - documents wrong
     - ``doc/results.py`` writes ``doc/results.rst`` and the README's table from one run's
       report; the comments in ``bench/calib.py`` and ``bench/measure.py`` say what the runs
       show; the heading is restored.
     - ``tests/test_results.py``; the results page names its commit.
   * - Lt5
     - Comments whose figures the runs did not bear out: XMFR, XMNB, XMT and the bias XM1.
     - misleading comments
     - Each now gives the measured figure (XMFR 51 to 69 % of the live copy, XM1 gm/ID 23 in
       weak inversion, the start-up's idle current 0.26 to 0.39 uA, VA at ff_hot).
     - ``flat``, ``bias``, ``startup_block`` and ``calib`` benches.
   * - R15
     - With Q3 at Q2's emitter the correction's own curvature goes as (R3 - r)/(R3 + r)^2, so
       it adds to the bow while R3 is below the emitter resistances in its path.
     - correction without effect
     - No emitter resistance is in series with Rc: Ic is returned into the PTAT emitter by a
       mirror, and a loop holds Rc's other end at the flat pnp's VBE.
     - ``corr`` bench, row ``corr_gain_deviation`` (the gain against R2/Rc over 0 to 85 C at
       each corner); the attempts in the design notes.
   * - R16
     - A second resistor material in R2 trades the bow for the two sheets' skew, about
       7 ppm/C per 1 % between them.
     - part-to-part TC
     - Not taken. Rc is the core's own unit, so the correction's gain is a ratio of one
       material.
     - ``corr_gain_deviation`` at tt, ss_cold and ff_hot.
   * - R17
     - Voltage taps at VA and VB collapse the loop's feedback factor and raise the offset gain
       about threefold.
     - spread
     - The correction enters as a current through cascoded sinks at VA and VB.
     - row ``offset_gain`` (model bench, at most 12.65, 2 % over the uncorrected core's
       12.4).
   * - R18
     - The correction's gain and ratio errors are not calibrated: R2 Ic = k VT [ln(T/T0) +
       ln(Ip0/If0)], so a percent of Ip/If moves VREF by about k times 0.26 mV.
     - spread
     - Spread first. At full strength (gain 7.6) the correction met 2.2 to 4.1 ppm/C but
       spread VREF by 2.6 mV sigma over ten draws, against the 0.8 mV it may take. The gain was
       cut to R2/Rc = 2.1, which leaves a partial correction.
     - model bench: every device of bgr_bias and the sinks is probed for its change of the
       sink currents and drawn in the 1000 parts (row ``vref_spread``, and
       ``vref_3sigma_uncorrected_errors_pct`` beside it); row ``tc_nominal`` (5 ppm/C) stays
       on ``signoff/pending`` with its figure.
   * - R19
     - The pnp's collector is the substrate, so no drain carries the current in Rc, and at unity
       gain the generator would cost 5.5 uA.
     - generator cannot be built as described
     - A loop of a 2000 um2 lvt pair with cascodes holds Rc's end at the flat VBE and drives the
       reference sink, whose gate line feeds one sink unit at VA and one at VB. With the gain
       cut to R2/Rc the generator and sinks add about 2 uA at tt.
     - ``corr`` bench; row ``supply_current``; the hold pair's share of the spread in the
       model's probes.
   * - R20
     - A sink difference also adds half of it in R2, so 2.5 nA in the VB sink moves VREF by
       1.34 mV and in the VA sink by -0.48 mV.
     - spread
     - The model applies each sink's own current to its node, and every probed device moves
       the two sinks separately.
     - ``tests/test_model.py::test_rp_scales_vbe_and_sinks_add_r2_times_current``; the model's
       draws (row ``vref_spread``).
