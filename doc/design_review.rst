Design review of the plan
=========================

Before design work the plan was read against the specification alone, working concrete cases by
hand with the kit's model parameters and simulating nothing. A second reading of the same kind
added two cases (S1, S2). Each finding below names the test or run that covers it. Where that run is
not built yet, the finding is also on ``signoff/pending``. Figures quoted in the table are from
``signoff run signoff/bandgap.toml`` on commit f3a5998, schematic netlists.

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
     - ``startup_loop`` bench (cal held low, mid code), rows ``startup_loop_settle`` and
       ``startup_loop_por_edges``; ``startup`` row ``startup_por_edges``.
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
       0.002 mV); ``calib``, ``loop`` and ``psrr`` refuse a VREF outside the window.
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
     - ``dac`` bench with mismatch seeds, row ``dac_dnl``.
   * - R8
     - The trim step tracks n VT while the Vth offset it cancels is flat, so a part trimmed
       by 4.5 mV drifts to 130 to 150 ppm/C.
     - misses the worst-seed TC (stretch)
     - A temperature-flat idac reference, once the binding rows hold.
     - ``calib`` over 20 seeds at tt, stretch row ``tc_worst_seed`` (worst seed 92 ppm/C,
       met); the fix is not built.
   * - R9
     - The plan's offset gain (11.6) and VREF would have put VREF near 1.265 V.
     - would fail the VREF rows
     - R2/R1 = 10 of whole unit segments, VREF 1.236 V at tt. The exact offset gain of the
       loop is (G + a)(1 + (1 + a)/G) with G = R2/R1 and a = 1/ln 8, 12.0 rather than the
       first-order 11, and the model and transistors agree on it (12.04 and 12.05 at tt).
     - ``startup`` bench, rows ``vref_typical`` and ``vref``.
   * - S1
     - A signed VA - VB of -3 mV passes a max-only 0.5 mV row while VREF moves by 33 mV.
     - false pass on the main figure
     - ``vos_residual_mv``, ``vos_untrimmed_mv`` (and the model error, when built) are
       magnitudes, and a worst is taken after the absolute value.
     - ``tests/test_measure.py::test_offset_is_a_magnitude`` and
       ``test_worst_magnitude_both_orders``.
   * - S2
     - Cc left uncharged in cal mode lets VREF dip to about 0.7 V for 0.2 us when the loop
       closes at ss_cold, below the 0.8 V engage level.
     - can reset the logic at close
     - Cc's bottom plate stays on VREF and its top plate sits on the mirror's diode node
       during cal, so it is charged near its closed-loop voltage. por_n ignores VREF dips
       shorter than about 1 us.
     - ``startup`` row ``startup_por_edges`` (exactly one por_n edge through the close);
       ``bench/startup_block.sp`` dip case.
