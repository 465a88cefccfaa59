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
ff      1e-3     0.1      1e-4        100 ns, 3.25     148.97                  states lost
ss      1e-4     1        1e-4        100 ns, 3.25     89.1127                 right
ff      1e-4     1        1e-4        100 ns, 3.25     89.4494                 right
ss      1e-4     1        1e-4        250 ns, 3.25     89.1130                 right
ff      1e-4     1        1e-4        250 ns, 3.25     179.45                  states lost
======  =======  =======  ==========  ===============  ======================  ===========

The ss and ff rows with a 1 us step come from a ``signoff run`` of the
channel with those settings, which also lost the counter's states in the
admittance bench at ss and ff. The 3.25-period plan is the one the benches
now use (off over [0.75, 1.75), excitation from 2, measured over
[2.25, 3.25)); its ff run with 100 ns steps passed before the power-on
change of bias and lost the states after it, in a ``signoff run``, so a
small change of the netlist moves the outcome at these settings. In a
one-transient run of the tester's sequence at ff with a 1 us step, LOQ fell
on a falling edge of CK4, 12.8 us after the rising edge that had moved LOI,
so the counter went from LOI, LOQ = 1, 1 to 0, 0 in one period of CK4.

The supply_step bench at reltol = 1e-3, trtol = 0.1 and 100 ns steps, in
``signoff sim signoff/primereceiver.toml supply_step --corner tt,ss,ff`` on
the working tree between commits 620a8ca and 35d6856, read a phase error of
90.02 degrees at ff after the 0.1 V supply step, where reltol = 1e-4 with
a 400th of a period read 0.44 degree at ss as its worst.

Settings with a product of 1e-4 kept the counter right in most runs but
not in every one, and a lost state turns a calibrated phase by 90 or 180
degrees, so the benches whose figures depend on the LO phase (admittance,
testmode, tester_sequence, band, quadrature, retune, supply_step, lo_drift
and the model's clock and channel decks) keep reltol = 1e-4 and
trtol = 0.1, with steps of at most a 400th of a period (a 500th at
100 kHz in quadrature). These settings have kept the counter right in
every sign-off run of the channel. The benches whose figures do not depend
on the counter's state (startup, power) and the offset and compression
benches keep reltol = 1e-3 with trtol = 0.1, as they have run since they
were written.
