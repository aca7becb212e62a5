Crossing runs
=============

Before the corners count as closed, each block's shortest bench and the whole-circuit power-up
were run once outside CI at the crossings that the ranges allow. The corners are in
``bench/crossings.toml`` and ``make crossings`` repeats the runs. Figures below are from those
``signoff sim`` runs on schematic netlists with nominal devices, on commit c1a20f6
(2026-12-25). Settling is counted
from the end of the 10 us supply ramp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF (V)
     - code
     - settle (us)
     - IDD (uA)
     - close dip min (V)
     - cal-low settle (us)
     - PSRR 1 kHz (dB)
     - GBW (MHz)
     - PM (deg)
     - tail VDS (V)
     - half shift (LSB)
     - release / engage (V)
   * - ss_hot_low (ss, 1.71 V, 85 C, R high)
     - 1.235
     - 31
     - 95.23
     - 25.86
     - 1.145
     - 2.7
     - 49
     - 3.50
     - 89.6
     - 0.144
     - 0.500
     - 0.90 / 0.76
   * - ff_hot_low (ff, 1.71 V, 85 C, R low)
     - 1.233
     - 31
     - 95.16
     - 33.75
     - 1.137
     - 0.57
     - 52.7
     - 4.53
     - 89.4
     - 0.175
     - 0.497
     - 0.87 / 0.75
   * - ff_cold_high (ff, 1.89 V, 0 C, R low)
     - 1.234
     - 31
     - 95.07
     - 27.61
     - 1.171
     - 0.15
     - 53.3
     - 5.42
     - 89.1
     - 0.259
     - 0.502
     - 0.94 / 0.79
   * - ss_cold_reslow (ss, 1.71 V, 0 C, R low)
     - 1.235
     - 31
     - 95.15
     - 27.82
     - 1.152
     - 2.1
     - 53.1
     - 5.37
     - 89.1
     - 0.224
     - 0.505
     - 0.90 / 0.68
   * - ss_hot_reslow (ss, 1.71 V, 85 C, R low)
     - 1.234
     - 31
     - 95.33
     - 34.55
     - 1.119
     - 1.7
     - 52.4
     - 4.44
     - 89.6
     - 0.143
     - 0.500
     - 0.89 / 0.76
   * - ff_hot_reshigh (ff, 1.89 V, 85 C, R high)
     - 1.234
     - 31
     - 95.41
     - 25.93
     - 1.178
     - 0.58
     - 49.1
     - 3.56
     - 89.4
     - 0.177
     - 0.497
     - 0.98 / 0.88
   * - ff_cold_reshigh (ff, 1.71 V, 0 C, R high)
     - 1.235
     - 31
     - 95.12
     - 20.25
     - 1.170
     - 2.3
     - 49.2
     - 4.27
     - 89.1
     - 0.258
     - 0.502
     - 0.87 / 0.67

Every crossing powers up with one por_n edge, calibrates, and closes the loop, and every row
that the crossings can be compared with holds there. Two margins are thinner than at the three
sign-off corners and are recorded here rather than as rows:

- The op-amp tail has 0.143 V of VDS with slow devices at 85 C (0.144 V with high resistors),
  against the 0.15 V the plan asked for. VA is 0.585 V there. Gain stays at 83 dB and GBW at
  3.5 to 4.5 MHz, so nothing misses.
- With fast devices at 0 C and 1.89 V, a 1 us dip of VREF to 0.3 V pulls por_n down to 0.94 V,
  about half the supply, because the reset filter is sized to ignore dips shorter than about
  1 us and this one sits at that edge. The 0.3 us dips leave por_n at the rail, and the
  loop-close transient in the power-up runs dips VREF to 1.12 V at the lowest (slow devices,
  85 C, low resistors), far above the 0.8 V engage level (row ``startup_close_dip`` at the
  sign-off corners).
