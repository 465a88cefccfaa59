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

4 Later finding: the product of reltol and trtol, and the step into an edge
---------------------------------------------------------------------------

The step control near a CK4 edge follows reltol times trtol, and a long
step that runs into an edge can still leave a flip-flop wrong. The testmode
deck that ``signoff sim signoff/primereceiver.toml testmode --corner C``
wrote (tia, mirror and mixer extracted) was rerun with ngspice with only
its .options line or its largest step changed, and measured by the
testmode post. The plans are the nine-period plan of the earlier benches
(windows of two periods) and the four-period plan (off over [1, 2),
excitation from 2, measured over [3, 4)).

======  =======  =======  ==========  ===============  ======================  ===========
Corner  reltol   trtol    Product     Largest step     mim_minus_resistor_deg  Counter
======  =======  =======  ==========  ===============  ======================  ===========
tt      1e-4     0.1      1e-5        250 ns, nine     89.2887                 right
tt      1e-4     1        1e-4        250 ns, nine     89.2883                 right
tt      1e-3     0.1      1e-4        250 ns, nine     89.2883                 right
tt      1e-3     0.1      1e-4        1 us, four       89.2868                 right
tt      1e-3     0.3      3e-4        1 us, four       -64.88                  states lost
tt      1e-3     0.5      5e-4        1 us, four       -150.58                 states lost
tt      1e-3     1        1e-3        250 ns, nine     -0.848                  states lost
ss      1e-3     0.1      1e-4        1 us, four       131.28                  states lost
ff      1e-3     0.1      1e-4        1 us, four       43.47                   states lost
ss      1e-3     0.1      1e-4        250 ns, four     87.518                  1.6 deg off
ff      1e-3     0.1      1e-4        250 ns, four     89.4485                 right
ss      1e-3     0.1      1e-4        100 ns, four     89.1076                 right
ff      1e-3     0.1      1e-4        100 ns, four     89.4486                 right
======  =======  =======  ==========  ===============  ======================  ===========

The ss and ff rows with a 1 us step come from a ``signoff run`` of the
channel with those settings, which also lost the counter's states in the
admittance bench at ss and ff. In a one-transient run of the tester's
sequence at ff with the same settings, LOQ fell on a falling edge of CK4,
12.8 us after the rising edge that had moved LOI, so the counter went from
LOI, LOQ = 1, 1 to 0, 0 in one period of CK4.

The benches at 10 kHz and 100 kHz therefore keep trtol = 0.1, use ngspice's
default reltol of 1e-3 (a product of 1e-4, which costs the same as
reltol = 1e-4 with trtol = 1: 26437 against 26444 time points for the
nine-period plan), and limit the step to 100 ns, one thousandth of a period
at 10 kHz and one hundredth at 100 kHz. At 100 Hz and 400 Hz of REFIN the
product must be 1e-5 (failure_divider_reltol.rst).
