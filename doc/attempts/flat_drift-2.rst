flat_drift, attempt 2: a curvature leg with the PTAT share held
===============================================================

Netlist change: a leg VT ln(Iq/Ic)/Rc into a pnp fed from a flat copy, added to the flat loop's
sum with 1:8 pnps, the PTAT share left as it was. The scratch netlist was not kept and no
command was recorded beyond the ``flat`` bench at tt (runs during the block's bring-up, before
commit 3119845).

Result: the bow grew above the 36 ppm/C that the loop had without the leg.
