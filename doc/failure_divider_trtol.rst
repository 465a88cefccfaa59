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

4 Later finding: the product of reltol and trtol
------------------------------------------------

The step control near a CK4 edge follows reltol times trtol, so both settings
together decide whether the counter keeps its states. The testmode deck
that ``signoff sim signoff/primereceiver.toml testmode --corner tt`` wrote
(tia, mirror and mixer extracted) was rerun with ngspice with only its
.options line changed, and measured by the testmode post.

=========  =======  ==============  ============================  ===============
reltol     trtol    Product         mim_minus_resistor_deg        Counter
=========  =======  ==============  ============================  ===============
1e-4       0.1      1e-5            89.2887 (nine-period plan)    right
1e-4       1        1e-4            89.2883 (nine-period plan)    right
1e-3       0.1      1e-4            89.2883 (nine-period plan)    right
1e-3       0.1      1e-4            89.2868 (four-period plan)    right
1e-3       0.3      3e-4            -64.88 (four-period plan)     states lost
1e-3       0.5      5e-4            -150.58 (four-period plan)    states lost
1e-3       1        1e-3            -0.848 (nine-period plan)     states lost
=========  =======  ==============  ============================  ===============

The benches at 10 kHz and 100 kHz therefore keep trtol = 0.1 and use
ngspice's default reltol of 1e-3, a product of 1e-4, which costs the same as
reltol = 1e-4 with trtol = 1 (26437 against 26444 time points for the
nine-period plan) and leaves the divider right. At 100 Hz and 400 Hz of
REFIN the product must be 1e-5 (failure_divider_reltol.rst).
