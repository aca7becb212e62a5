flat_drift, attempt 1: the PTAT share swept
===========================================

Netlist change: XRFP in ``ip/bgr_bias.spice`` (the delta-VBE resistor of the flat loop, 1:24
pnps) from l=280 to l=340, one copy of the tree a length.

Command, on each copy::

    signoff sim signoff/bandgap.toml flat --corner tt

Result (commit 49ce187 and copies of it): 35.4 ppm/C at best, at l=296. The linear part is
tuned out there, and what is left is the bow (relative curvature -3.3e-6 per C squared) of the
pnp's VBE and the resistor's second-order TC.
