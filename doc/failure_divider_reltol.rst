.. ==========================================================================
.. failure_divider_reltol.rst   Divider false states at 400 Hz of REFIN
.. ==========================================================================

Divider took false states at 400 Hz of REFIN
============================================

1 Failure
---------

The first lo_drift runs at tt (squarer and divider alone, REFIN at 400 Hz,
schematic) set only trtol = 0.1 and a 5 us step limit. CK4 rose once per
REFIN period, 2.5 ms apart, but LOI rose at 4.149, 9.149, 16.649, 22.949 and
27.949 ms, where one rise every 10 ms was due, and it also changed state on
falling CK4 edges.

2 Cause
-------

The flip-flops again settled within steps that were too long, as in
failure_divider_trtol.rst. At 400 Hz the CK4 edges follow an input that
crosses the trip point slowly, and with ngspice's default reltol of 1e-3 the
step control does not resolve the counter's internal nodes. A run with
reltol = 1e-3 and the admittance bench's abstol and vntol still miscounted,
and one with reltol = 1e-4 and abstol and vntol ten times looser counted
right, so reltol is the setting that matters.

3 Fix
-----

The lo_drift deck uses the admittance bench's tolerances (reltol = 1e-4,
abstol = 1e-13, vntol = 1e-7, trtol = 0.1). The same run then gave LOI rises
at 4.149, 14.149 and 24.149 ms. A 200 ms lo_drift run takes 2 to 2.5 minutes
on one core (clock_path.rst, section 3.3).
