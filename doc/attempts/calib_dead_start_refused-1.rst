calib_dead_start_refused, attempt 1: operating points from zero at every corner
================================================================================

Netlist: as landed. ``bench/calib.py dead_start`` calibrates the part with the logic, then runs
the held-code operating points of the calib bench with ``.nodeset v(vref)=0 v(xdut.va)=0
v(xdut.vb)=0`` in place of the calibrated state.

Command, once a corner::

    signoff sim bench/dead_start.toml dead_start --corner tt
    signoff sim bench/dead_start.toml dead_start --corner ss_cold
    signoff sim bench/dead_start.toml dead_start --corner ff_hot

Result (tree of commit 349b8ba with the bench added, drawn op-amp extracted): VREF 1.2376,
1.2374 and 1.2357 V at code 31, mid-code VREF 1.2427, 1.2425 and 1.2408 V, and
``dead_start_refused = 0`` at all three. The operating points land on the live state, so there
is nothing to refuse.
