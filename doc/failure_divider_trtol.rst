.. ==========================================================================
.. failure_divider_trtol.rst   Divider false states under the default trtol
.. ==========================================================================

Divider took false states in transient analysis
===============================================

1 Failure
---------

The first admittance run at tt (signoff sim signoff/primereceiver.toml
admittance --corner tt, schematic) gave outputs whose phase jumped by tens of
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

Every transient bench sets trtol = 0.1. At 10 kHz trtol = 1 was enough (LOI
and LOQ at exactly four CK4 periods in 65 s of one core for 900 us, against
107 s at 0.1), but at 100 Hz, where the step grows to 25 us between edges,
trtol = 1 still gave LO periods of 1.1 to 5 ms where 10 ms was due. With
trtol = 0.1 the 100 Hz run gives 10.01 ms periods, in 59 s for 60 ms.
