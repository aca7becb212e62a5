Crossing runs
=============

Before the corners count as closed, each block's shortest bench and the whole-circuit power-up
were run once outside CI at the crossings that the ranges allow. The corners are in
``bench/crossings.toml`` and ``make crossings`` repeats the runs. Figures below are from those
``signoff sim`` runs with the drawn op-amp extracted and the other blocks as schematic
netlists, nominal devices, on commit fab2fd6 (2026-12-25). Settling is counted from the end of
the 10 us supply ramp. Gain, GBW and tail VDS come from ``opamp_ac`` (gain into the core's
network, read at the inverting input), the phase margin from ``loop`` (double injection at the
calibrated code), and the release, engage and supply levels from ``startup_block``.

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
     - gain (dB)
     - GBW (MHz)
     - PM (deg)
     - tail VDS (V)
     - half shift (LSB)
     - release / engage (V)
     - por_n up / down (V of supply)
     - idle (uA)
   * - ss_hot_low (ss, 1.71 V, 85 C, R high)
     - 1.2344
     - 31
     - 96.10
     - 26.01
     - 1.112
     - 2.7
     - 48.2
     - 71.3
     - 3.21
     - 86.2
     - 0.139
     - 0.500
     - 0.90 / 0.76
     - 1.42 / 1.11
     - 0.28
   * - ff_hot_low (ff, 1.71 V, 85 C, R low)
     - 1.2322
     - 31
     - 95.66
     - 34.12
     - 1.104
     - 0.55
     - 51.6
     - 69.6
     - 4.07
     - 85.1
     - 0.172
     - 0.497
     - 0.87 / 0.75
     - 1.42 / 1.12
     - 0.36
   * - ff_cold_high (ff, 1.89 V, 0 C, R low)
     - 1.2328
     - 31
     - 95.27
     - 27.82
     - 1.139
     - 0.17
     - 52.2
     - 70.6
     - 4.95
     - 85.1
     - 0.253
     - 0.502
     - 0.94 / 0.79
     - 1.58 / 1.33
     - 0.35
   * - ss_cold_reslow (ss, 1.71 V, 0 C, R low)
     - 1.2339
     - 31
     - 95.58
     - 28.02
     - 1.120
     - 2.3
     - 51.6
     - 69.9
     - 4.89
     - 85.1
     - 0.218
     - 0.505
     - 0.90 / 0.68
     - 1.62 / 1.35
     - 0.35
   * - ss_hot_reslow (ss, 1.71 V, 85 C, R low)
     - 1.2334
     - 31
     - 95.80
     - 34.73
     - 1.085
     - 1.8
     - 51.5
     - 69.6
     - 3.98
     - 85.2
     - 0.138
     - 0.500
     - 0.89 / 0.76
     - 1.45 / 1.13
     - 0.38
   * - ff_hot_reshigh (ff, 1.89 V, 85 C, R high)
     - 1.2332
     - 31
     - 95.24
     - 26.34
     - 1.144
     - 0.76
     - 48.3
     - 71.8
     - 3.28
     - 86.0
     - 0.174
     - 0.497
     - 0.98 / 0.88
     - 1.38 / 1.10
     - 0.29
   * - ff_cold_reshigh (ff, 1.71 V, 0 C, R high)
     - 1.2337
     - 31
     - 95.69
     - 20.40
     - 1.140
     - 2.4
     - 48.3
     - 71.6
     - 3.99
     - 86.0
     - 0.252
     - 0.502
     - 0.87 / 0.67
     - 1.56 / 1.30
     - 0.25

Every crossing powers up with one por_n edge, calibrates to code 31, and closes the loop, and
every row that the crossings can be compared with holds there. Three margins are thinner than at
the three sign-off corners and are recorded here rather than as rows:

- The op-amp tail has 0.138 V of VDS with slow devices at 85 C and low resistors (0.139 V with
  high ones), against the 0.15 V the plan asked for. VA is 0.585 V there. Gain stays at 69.6 dB
  or more and GBW at 3.2 to 4.9 MHz, so nothing misses.
- The loop-close transient dips VREF to 1.085 V at the lowest (slow devices, 85 C, low
  resistors), about 40 mV lower than on the schematic op-amp, and still far above the 0.8 V
  engage level (row ``startup_close_dip`` at the sign-off corners).
- With fast devices at 0 C and 1.89 V, a 1 us dip of VREF to 0.3 V pulls por_n down to 0.89 V,
  about half the supply, because the reset filter is sized to ignore dips shorter than about
  1 us and this one sits at that edge. The 0.3 us dips leave por_n at the rail.

The highest supply at which por_n releases is 1.62 V (slow devices, 0 C, low resistors), 90 mV
under the 1.71 V floor.
