.. ==========================================================================
.. failure_divider_trtol.rst   Divider false states under the default trtol
.. ==========================================================================

Divider took false states in transient analysis
===============================================

1 Failure
---------

The first admittance run at tt gave outputs whose phase jumped by tens of
degrees from one cycle to the next. Probing the clocks showed a clean CK4 of
25 us period, but LOI and LOQ toggled at half CK4 periods and LOI rose at the
release of RESET_N with no CK4 edge.

2 Cause
-------

With ngspice's default trtol of 7, the time step strides across a CK4 edge, and
both master-slave flip-flops of the Johnson counter settle within one step.
The counter then skips states that it never takes on silicon. A shorter
maximum step alone (2 ns) did not cure it.

3 Fix
-----

Every transient bench sets trtol = 1 (compression, offset and quadrature use
0.1). The same 900 us run then gives LOI and LOQ at exactly four CK4 periods,
in 65 s of one core against 107 s at trtol = 0.1.
