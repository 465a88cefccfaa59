.. ==========================================================================
.. failure_lo_settling_after_power_up.rst   LO phase still moving at ready
.. ==========================================================================

LO phase still moving at the ready time after power-up
======================================================

1 Failure
---------

The tester procedure put the supply ramp at time 0 and the channel ready at
1 ms, with RESET_N released 0.125 T later and R_REF and C_REF measured four
periods apart. The power-up bench ran that sequence on the whole channel
after a supply ramp from 0 V, each order at the squarer's worst release
phase (``make power-up`` at commit c033455, ready 1 ms after the start of
the ramp, tia, mirror and mixer extracted, input_select, ref_squarer and
bias on the schematic, the divider on its logic view). It read the C_REF
minus R_REF phase given below.

======  ======  ===================  ===================
Corner  Ramp    C_REF first (deg)    R_REF first (deg)
======  ======  ===================  ===================
tt      1 us    88.67                88.54
tt      1 ms    85.84                85.32
ss      1 us    87.94                87.81
ss      1 ms    84.06                93.17
ff      1 us    89.10                88.99
ff      1 ms    not measured         90.39
======  ======  ===================  ===================

The limit is 88 to 92 degrees, and the settled channel reads 89.1 degrees at
ss. After the 1 ms ramp at ff the squarer had not been released when the
first window began, so that window held no CK4 edge. The electrode
measurement was exposed as well, because neither the datasheet nor the
README gave a wait before the calibration, and a calibration made as soon
as the channel was ready carries the LO's remaining turn, 4.1 degrees of f
at 1 ms after a 1 us ramp at ss, into every later measurement.

2 Cause
-------

The squarer's power-on release stores REFIN's instantaneous value on the
1.6 pF coupling capacitor, and the 5 nS transconductor brings the mean of
IN back to VB with a time constant of about 0.8 ms at ss, 0.6 ms at tt and
0.4 ms at ff, up to twice 1.75 pF over 5 nS (the mean of IN 1, 2 and 3 ms
after a 1 us ramp, ``make power-up`` at commit 966c78e). The release itself
comes up to 1.29 ms after the start of a 1 ms ramp (ss). One millisecond from the
start of the ramp therefore falls before the release or within its first
time constant, and CK4 and the LO still move against REFIN. The benches of
the sequence (testmode, tester_sequence, admittance, retune) all start from
the settled operating point, and the start-up benches judge that the clocks
run and not their phase.

3 Fix
-----

The ready time is now counted from where the supply last reaches its
level and set to 2 ms, and the calibration waits 5 ms from the same point
(tester procedure, section 3, datasheet, section 5, README, section 2). With
that ready time the bench at commit d7cca16 read 88.737 degrees at worst
after the ramps (ss, 1 us ramp, R_REF first) and an LO lag left at 5 ms of
at most 0.052 degree (ss, 1 ms ramp). The bench then took a stall at 1.3 V
and dips to 1.2 V beside the ramps, and at commit 966c78e it reads 88.738
degrees at worst over the five histories and 0.047 degree of lag left at
5 ms (doc/tester_procedure.rst, section 3.2). The differences from d7cca16
in the ramps' figures, up to 0.03 degree of lag, are likely the supply's
added PWL corners shifting the time steps, which was not run apart.

The bench's first reading, at commit 4d0eb8e, also failed some 1 ms-ramp
windows for a reason of its own. While the squarer settles, CK4's rising
edges move across REFIN's crossings, and a window that started on a
crossing counted three or five edges. The windows now take the edges whose
REFIN crossing lies inside, and the LO check starts half a CK4 period early
(commit c033455).

A faster transconductor was not tried. A ready time 1 ms after the ramp
leaves 0.7 ms after the release at ss, against the 1.7 ms that give the
figures above, so the conductance would have to grow about two and a half
times. The transconductor and the coupling capacitor form a high-pass whose
corner lies near 450 Hz at 5 nS, and at f = 100 Hz REFIN is at 400 Hz. At
two and a half times the conductance the corner moves to about 1.1 kHz,
only a third of REFIN's swing reaches IN at 400 Hz, and the squarer would
decide on a slope a third as steep, where the trip point's offset and noise
turn into LO phase. This is an estimate from the first-order high-pass and
was not simulated.
