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

Run with ``make sweeps`` in the checkout of commit 3119845 (2026-12-25), the drawn op-amp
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
     - 1.23749
     - 12.36
     - 1.30
     - 0.151
     - 0.199
   * - tt, 1.8 V
     - 31
     - 1.23756
     - 12.36
     - 1.30
     - 0.146
     - 0.193
   * - tt, 1.89 V
     - 31
     - 1.23762
     - 12.26
     - 1.29
     - 0.141
     - 0.187
   * - ss, 1.71 V
     - 31
     - 1.23848
     - 12.92
     - 1.36
     - 0.166
     - 0.216
   * - ss, 1.8 V
     - 31
     - 1.23855
     - 12.82
     - 1.35
     - 0.160
     - 0.209
   * - ss, 1.89 V
     - 31
     - 1.23862
     - 12.82
     - 1.35
     - 0.154
     - 0.203
   * - ff, 1.71 V
     - 31
     - 1.23662
     - 12.65
     - 1.33
     - 0.139
     - 0.186
   * - ff, 1.8 V
     - 31
     - 1.23669
     - 12.65
     - 1.33
     - 0.133
     - 0.180
   * - ff, 1.89 V
     - 31
     - 1.23674
     - 12.75
     - 1.34
     - 0.128
     - 0.174

Every corner lands on code 31, and the box TC stays between 12.3 and 12.9 ppm/C. The supply
moves VREF by about 0.1 mV, the process by 1.9 mV (ss high, ff low). The short R2 segment
leaves VREF equal at 0 and 85 C, so the curves are the bow of Q1's VBE alone, with their
peak near 42 C. The trimmed offset stays under 0.22 mV at both ends.

.. image:: sweeps_vref.png
