Crossing runs
=============

Before the corners count as closed, each block's shortest bench and the whole-circuit power-up
were run once outside CI at the crossings that the ranges allow. The corners are in
``bench/crossings.toml`` and ``make crossings`` repeats the runs. Figures below are from those
``signoff sim`` runs with the drawn op-amp extracted and the other blocks as schematic
netlists, nominal devices, on commit c091cd8 (2026-12-25), 84 runs. Settling is counted from
the end of the 10 us supply ramp. Gain, GBW and tail VDS come from ``opamp_ac`` (gain into the
core's network, read at the inverting input), the phase margin from ``loop`` (double injection
at the calibrated code), the release, engage and supply levels from ``startup_block``, the flat
current's figures from ``flat`` and ``flat_loop``, and the low-voltage output's from ``lvout``
(block bench, the bias an ideal 0.25 uA a unit) and ``lvout_loop``.

.. list-table:: Whole circuit and op-amp
   :header-rows: 1

   * - Crossing
     - VREF (V)
     - code
     - settle (us)
     - IDD (uA)
     - close dip min (V)
     - cal-low settle (us)
     - PSRR 1 kHz (dB)
     - gain (dB)
     - GBW (MHz)
     - PM (deg)
     - tail VDS (V)
     - half shift (LSB)
   * - ss_hot_low (ss, 1.71 V, 85 C, R high)
     - 1.2373
     - 31
     - 95.91
     - 28.38
     - 1.138
     - 2.6
     - 48.0
     - 70.7
     - 3.14
     - 76.9
     - 0.122
     - 0.500
   * - ff_hot_low (ff, 1.71 V, 85 C, R low)
     - 1.2356
     - 31
     - 95.71
     - 37.23
     - 1.113
     - 0.96
     - 51.7
     - 68.9
     - 4.00
     - 77.5
     - 0.155
     - 0.497
   * - ff_cold_high (ff, 1.89 V, 0 C, R low)
     - 1.2356
     - 31
     - 95.72
     - 31.08
     - 1.120
     - 0.36
     - 52.2
     - 69.9
     - 4.89
     - 77.8
     - 0.240
     - 0.502
   * - ss_cold_reslow (ss, 1.71 V, 0 C, R low)
     - 1.2361
     - 31
     - 95.80
     - 31.37
     - 1.100
     - 2.3
     - 51.7
     - 69.3
     - 4.83
     - 77.8
     - 0.204
     - 0.505
   * - ss_hot_reslow (ss, 1.71 V, 85 C, R low)
     - 1.2414
     - 32
     - 95.50
     - 37.88
     - 1.199
     - 1.9
     - 51.5
     - 69.1
     - 3.89
     - 77.7
     - 0.121
     - 0.500
   * - ff_hot_reshigh (ff, 1.89 V, 85 C, R high)
     - 1.2370
     - 31
     - 95.21
     - 28.69
     - 1.175
     - 0.59
     - 48.7
     - 71.0
     - 3.22
     - 76.5
     - 0.157
     - 0.497
   * - ff_cold_reshigh (ff, 1.71 V, 0 C, R high)
     - 1.2367
     - 31
     - 96.24
     - 22.84
     - 1.117
     - 2.2
     - 48.1
     - 70.8
     - 3.94
     - 77.3
     - 0.239
     - 0.502

.. list-table:: Start-up, flat current and low-voltage output
   :header-rows: 1

   * - Crossing
     - release / engage (V)
     - por_n up / down (V of supply)
     - idle (uA)
     - 1 us dip, lowest por_n (V)
     - flat drift (ppm/C)
     - por_n edges, flat loop live / dead
     - flat PM (deg)
     - flat unbalance (mV)
     - vref_lv sample error (%)
     - vref_lv ratio error (%)
     - buffer PM (deg)
     - buffer gain (dB)
   * - ss_hot_low (ss, 1.71 V, 85 C, R high)
     - 0.90 / 0.76
     - 1.42 / 1.11
     - 0.28
     - 1.71
     - 36.2
     - 1 / 0
     - 62.7
     - 27.1
     - 0.041
     - -0.017
     - 74.4
     - 67.1
   * - ff_hot_low (ff, 1.71 V, 85 C, R low)
     - 0.87 / 0.75
     - 1.42 / 1.12
     - 0.36
     - 1.71
     - 36.2
     - 1 / 0
     - 62.6
     - 27.7
     - 0.092
     - -0.015
     - 64.5
     - 68.3
   * - ff_cold_high (ff, 1.89 V, 0 C, R low)
     - 0.94 / 0.79
     - 1.58 / 1.33
     - 0.35
     - 0.00
     - 36.1
     - 1 / 0
     - 60.0
     - 27.8
     - 0.006
     - -0.011
     - 67.9
     - 72.7
   * - ss_cold_reslow (ss, 1.71 V, 0 C, R low)
     - 0.90 / 0.68
     - 1.62 / 1.35
     - 0.35
     - 1.71
     - 36.4
     - 1 / 0
     - 61.0
     - 27.7
     - 0.007
     - -0.020
     - 66.5
     - 66.3
   * - ss_hot_reslow (ss, 1.71 V, 85 C, R low)
     - 0.89 / 0.76
     - 1.45 / 1.13
     - 0.38
     - 1.71
     - 36.4
     - 1 / 0
     - 63.3
     - 27.7
     - 0.142
     - -0.017
     - 63.0
     - 67.1
   * - ff_hot_reshigh (ff, 1.89 V, 85 C, R high)
     - 0.98 / 0.88
     - 1.38 / 1.10
     - 0.29
     - 0.00
     - 36.0
     - 1 / 0
     - 61.8
     - 27.2
     - 0.109
     - -0.008
     - 75.6
     - 71.6
   * - ff_cold_reshigh (ff, 1.71 V, 0 C, R high)
     - 0.87 / 0.67
     - 1.56 / 1.30
     - 0.25
     - 1.71
     - 37.2
     - 1 / 0
     - 59.5
     - 27.2
     - 0.052
     - -0.017
     - 78.1
     - 68.4

Every crossing powers up with one por_n edge, calibrates (code 31, and 32 at ss_hot_reslow)
and closes the loop, and with the flat loop's gate line pinned por_n never rises. Every row that
the crossings can be compared with holds there, except one:

- The low-voltage output's error at the end of a 2 pF connection is 0.142 % at ss_hot_reslow and
  0.109 % at ff_hot_reshigh, over the 0.1 % of its own row (0.087 % worst at the sign-off
  corners). The point at the end of the connection falls on a slow pole-zero doublet of the
  buffer's compensation. This case is on ``signoff/pending`` with the attempts to mend it (see
  the design notes).

Margins thinner than at the sign-off corners, recorded here rather than as rows:

- The op-amp tail has 0.121 V of VDS with slow devices at 85 C (0.122 V with high resistors),
  against the 0.15 V the plan asked for. VA is 0.565 V there, 20 mV lower than before Q1 became
  two units. Gain stays at 68.9 dB or more and GBW at 3.1 to 4.9 MHz, so nothing misses.
- The loop-close transient dips VREF to 1.100 V at the lowest (slow devices, 0 C, low
  resistors), still far above the 0.8 V engage level (row ``startup_close_dip`` at the
  sign-off corners).
- With fast devices at 0 C and 1.89 V, and at 85 C with high resistors, a 1 us dip of VREF to
  0.3 V pulls por_n to vss, because the reset filter ignores dips shorter than about 1 us and
  this one sits at that edge. The 0.3 us dips leave por_n at the rail (row
  ``startup_dip_immunity``).
- The flat loop's phase margin is 59.5 degrees at the lowest (fast devices, 0 C, high
  resistors), against 55.

The highest supply at which por_n releases is 1.62 V (slow devices, 0 C, low resistors), 90 mV
under the 1.71 V floor.
