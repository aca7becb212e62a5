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

Run with ``make draws`` in a fresh clone of commit fb32331 (2026-12-25), the drawn op-amp
extracted. These are model figures for mismatch only, and no transistor run stands behind the
individual parts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - calibrated VREF at 27 C, mean
     - 1.2359 V
   * - calibrated VREF, 3-sigma
     - 0.605 % (the stretch row asks for 0.5 %, missed)
   * - codes found
     - 18 to 46
   * - residual offset, sigma
     - 0.119 mV
   * - box TC with the code held, median
     - 33 ppm/C
   * - box TC, worst part
     - 169 ppm/C
   * - parts above 100 ppm/C
     - 31 of 1000
   * - parts with more than 0.5 mV of trimmed offset at 0 or 85 C
     - 98 of 1000

The spread row is missed, as in the model bench itself (``vref_spread``, 0.605 % at tt). Two
terms set most of it. Drawn alone from the same parameters, the threshold offset gives 0.35 %
(the quantisation of the 0.42 mV step, since the search removes the rest) and the resistor
segments give 0.47 %.

The mean sits 1.2 mV above the nominal transistor part (1.2347 V). The nominal part ends at
code 31 with +0.1 mV of residual offset, which lowers its VREF by about 12 times that, whereas
the residuals of the draws centre on zero.

The fan of held-code curves widens with the distance from 27 C. Parts trimmed by several
millivolts carry a step that drifts with n VT while their threshold offset does not, so about
one part in ten leaves more than 0.5 mV of offset at a temperature end.

.. image:: draws_histogram.png
