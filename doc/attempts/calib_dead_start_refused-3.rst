calib_dead_start_refused, attempt 3: the injection held off in a copy
=====================================================================

Netlist change, in a copy of the run's netlist only (``bench/calib.py dead_no_injection``):
bgr_startup's injection pfet ``XMI vref engage_n vdd vdd`` becomes ``XMI vref vdd vdd vdd``,
so it never conducts. The held-code operating points then start from VREF = VA = VB = 0 as in
attempt 1.

Command::

    signoff sim bench/dead_start.toml dead_no_injection --corner tt

Result (tree of commit 349b8ba with the bench added): the temperature sweep of the held code
lands on the dead state at 10, 30 and 70 C (VREF about 20 uV, VA - VB about 0.1 nV), and the
figures are refused (``dead_no_injection_refused = 1``). The dead state exists only without the
injection, which the circuit always has, so the case's expectation cannot be met by the circuit
as it is.
