.. ==========================================================================
.. failure_cosim_restart.rst   Icarus runs once in an ngspice process
.. ==========================================================================

The co-simulated divider ran in the first transient only
========================================================

1 Failure
---------

A scratch deck of the divider's logic view (the counter compiled by
rtl/cosim/build.sh, a pulse source on CK4 and RESET_N, the output bridges
into resistors) ran two transients with ``reset`` between them, under
ngspice-45 with d_cosim and Icarus (``simulation="ivlng"``). The LO outputs
divided CK4 by four in the first transient and never moved in the second,
where ngspice warned ``mismatched XSPICE/co-simulator input counts: 2/0``.
A second ``tran`` without ``reset`` gave the same.

2 Cause
-------

Icarus keeps its simulation in libvvp's global state, and libvvp cannot be
unloaded from the process, because it holds unique symbols. The second
set-up of d_cosim finds the simulation already run, its VPI start-up never
comes again, and the instance sees no ports. A renamed copy of libvvp for
the second transient, chosen by a ``.if`` on a parameter, stopped at an
assertion in libvvp's code space, because the copy's symbols bind to those
of the copy loaded first.

3 Fix
-----

Every deck on the logic view runs one transient. The admittance, testmode
and retune benches run their calibration and measurement in sequence in
one transient, with the reference switched by bench switches or by
TESTCAP and the excitation stopped and restarted at zero crossings, as the
tester_sequence bench does (doc/tester_procedure.rst, section 3.1). The
model's channel deck had one transient already. The windows now lie after
the power-on hold (doc/failure_power_on_windows.rst).
