Model draws
===========

The behavioural model predicts the calibrated spread of VREF over mismatch, which the
transistor benches reach only by a few seeds. Its parameters come from the model bench's own
block runs at one corner: the pnp and resistor units alone, and the op-amp with its trim DAC
and bias block alone at the held code. The op-amp block run gives the mid-code offset and the
trim step at every temperature of the sweep, and the sigmas come from the kit's mismatch
coefficients, the device areas in the netlists and the gm/ID of that run. The model bench
writes all of them to ``model_parameters.json`` in its run folder.

``make draws`` runs the model bench at tt,

    signoff sim signoff/bandgap.toml model --corner tt --out build/draws/model

and ``bench/draws.py`` then draws 1000 parts with seed 1. Each part is calibrated at 27 C by
the model's search with its own DAC unit and half-unit errors, and then its code is held while
its loop is solved from 0 to 85 C. A part keeps its drawn threshold offset and DAC errors at
every temperature, while the trim step follows the block run's. A part with a large offset
therefore shows the drift of its trim (finding L4 of the design review). The target writes
``summary.txt``, ``draws.csv`` (code, VREF, residual offset and box TC of each part),
``histogram.png`` and ``fan.png`` into ``build/draws/``. From a fresh clone after
``make all`` it takes about 1 minute.

Results
-------

Run with ``make draws`` in the checkout of commit 3119845 (2026-12-25), the drawn op-amp
extracted. These are model figures for mismatch only, and no transistor run stands behind the
individual parts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - calibrated VREF at 27 C, mean
     - 1.2396 V
   * - calibrated VREF, 3-sigma
     - 0.403 % (the stretch row asks for 0.5 %, met)
   * - codes found
     - 18 to 46
   * - residual offset, sigma
     - 0.123 mV
   * - box TC with the code held, median
     - 16.4 ppm/C
   * - box TC, worst part
     - 33.8 ppm/C
   * - parts above 100 ppm/C
     - 0 of 1000
   * - parts with more than 0.5 mV of trimmed offset at 0 or 85 C
     - 0 of 1000

Quantisation sets most of the spread. Drawn alone from the same parameters (4000 parts, a
script we don't keep), the threshold offset gives 0.35 % (the 0.41 mV step, since the search
removes the rest), the resistor segments 0.11 %, the pnp IS 0.12 % and the pnp BF 0.09 %.
Before the core's resistors grew sixteen-fold and Q1 became two units, the resistors alone gave
0.47 %.

The mean sits 2 mV above the nominal transistor part (1.2376 V). The nominal part ends at code
31 with +0.15 mV of residual offset, which lowers its VREF by about 12 times that, whereas the
residuals of the draws centre on zero.

With the flat trim reference the step no longer drifts with n VT, so a part trimmed by several
millivolts keeps its trim over temperature. No part leaves more than 0.5 mV of offset at a
temperature end, where one part in ten did with the multiplier's current as the reference.

.. image:: draws_histogram.png
