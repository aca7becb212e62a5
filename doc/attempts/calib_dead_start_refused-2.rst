calib_dead_start_refused, attempt 2: transient from every node at zero
======================================================================

Netlist: as landed. ``bench/calib.py dead_transient`` calibrates the part, then holds its code
on the logic pins, sets the supply ramp to 1 ns and runs a 100 us transient with ``uic``, so
every node starts at zero with the supply up.

Command, once a corner::

    signoff sim bench/dead_start.toml dead_transient --corner tt
    signoff sim bench/dead_start.toml dead_transient --corner ss_cold
    signoff sim bench/dead_start.toml dead_transient --corner ff_hot

Result (tree of commit 349b8ba with the bench added): VREF ends at 1.2376, 1.2374 and 1.2357 V.
The start-up's injection brings the held loop up from zero at every corner.
