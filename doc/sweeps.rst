Long sweeps
===========

The long sweeps run the calib bench at every process and supply with nominal devices. Each
run calibrates the part with the SAR at 27 C, holds the code and then solves VREF at every
5 C from 0 to 85 C, one operating point a temperature. The corners are in
``bench/sweeps.toml``: tt, ss and ff at 1.71, 1.8 and 1.89 V. The slow corners take the high
resistor and capacitor models and the fast ones the low, as ss_cold and ff_hot do in the
locked corners.

``make sweeps`` runs the nine corners two at a time, each as

    signoff sim bench/sweeps.toml calib --corner NAME --out build/sweeps/NAME

and ``bench/sweeps.py`` then writes ``build/sweeps/summary.md`` and the plot
``build/sweeps/vref.png``. A corner whose run failed keeps its reason in the summary, and the
target then exits non-zero. From a fresh clone after ``make all`` the target takes about
1.5 minutes.

Results
-------

Run with ``make sweeps`` in a fresh clone of commit fb32331 (2026-12-25), the drawn op-amp
extracted and the other blocks as schematic netlists. All nine corners ran, and none failed.
The offsets are VA - VB in the closed loop with the code held, signed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - VREF at 27 C (V)
     - Box TC (ppm/C)
     - Span (mV)
     - VA - VB at 0 C (mV)
     - VA - VB at 85 C (mV)
   * - tt, 1.71 V
     - 31
     - 1.23466
     - 14.29
     - 1.50
     - 0.093
     - 0.141
   * - tt, 1.8 V
     - 31
     - 1.23471
     - 14.29
     - 1.50
     - 0.089
     - 0.137
   * - tt, 1.89 V
     - 31
     - 1.23475
     - 14.20
     - 1.49
     - 0.086
     - 0.132
   * - ss, 1.71 V
     - 31
     - 1.23583
     - 14.28
     - 1.50
     - 0.109
     - 0.157
   * - ss, 1.8 V
     - 31
     - 1.23588
     - 14.18
     - 1.49
     - 0.105
     - 0.152
   * - ss, 1.89 V
     - 31
     - 1.23593
     - 14.09
     - 1.48
     - 0.101
     - 0.148
   * - ff, 1.71 V
     - 31
     - 1.23363
     - 14.21
     - 1.49
     - 0.078
     - 0.127
   * - ff, 1.8 V
     - 31
     - 1.23367
     - 14.11
     - 1.48
     - 0.075
     - 0.123
   * - ff, 1.89 V
     - 31
     - 1.23371
     - 14.02
     - 1.47
     - 0.072
     - 0.119

Every corner lands on code 31, and the box TC stays between 14.0 and 14.3 ppm/C. The supply
moves VREF by less than 0.1 mV, while the process moves it by 2.3 mV (ss high, ff low). The
curves are the bow of Q1's VBE with their peak near 40 C. The trimmed offset stays under
0.16 mV at both ends, because a nominal part needs only one step of trim and the drift of that
step is small.

.. image:: sweeps_vref.png
