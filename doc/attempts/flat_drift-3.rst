flat_drift, attempt 3: the same leg with the PTAT share retuned
===============================================================

Netlist change: the leg of attempt 2 with the PTAT share retuned for the least drift. The
scratch netlist was not kept and no command was recorded beyond the ``flat`` bench at tt (runs
during the block's bring-up, before commit 3119845).

Result: 35.1 to 36.5 ppm/C, at most 6 % of the bow removed, so the leg was not kept.
