.. ==========================================================================
.. failure_power_on_rearm.rst   Power-on that never re-armed after a dip
.. ==========================================================================

Power-on that never re-armed after a supply dip
===============================================

1 Failure
---------

Design review findings DR-27, DR-28, DR-30, DR-34, DR-35 and DR-36. The
power-on circuit of failure_power_on_ramp.rst switched its supply detector
off with PON, so after a brown-out nothing fired PON again and the tia's
bias filters recovered through 6 MOhm. A dip to 1.2 V for 100 us at tt left
DR 6.08 mV and the supply current 1.07 % off 1000 us after the return. At ff
the detector fires at 1.16 V, below the supply that the front end needs, so
a supply stalled at 1.3 V released PON early (DR 2.25 mV off 1000 us after
the ramp) and a dip to 1.2 V stayed above the detector (DR 2.36 mV off). The
ramp records judged "within 1 mV of final" against values taken 75 to
175 us after PON fell, shorter than the filters' 180 and 240 us time
constants.

2 Cause
-------

The detector was the only input of the timer, its level lies 0.29 V apart
over the corners, and it was disarmed once PON fell. A longer stack would
arm it at tens of nA but lifts its trip level by about 0.2 V at ss and 0 C,
past the 1.62 V supply.

The front end's own state is the better test. With the bypass closed, DR
(the replica gate) follows the replica's current, and a starved supply
shows plainly in it. A DC sweep of the channel with PON held high (the
schematic bias, tia, mirror and mixer extracted) gives the values below.

======  ==============  ==============  ==========================
Corner  DR at 1.3 V     DR at supply    Supply current at 1.3 V
======  ==============  ==============  ==========================
tt      0.784 V         0.989 V         15.8 uA (36.9 uA at 1.8 V)
ss      0.790 V         0.991 V         14.6 uA
ff      0.776 V         0.992 V         17.1 uA
======  ==============  ==============  ==========================

3 Fix
-----

3.1 Circuit
~~~~~~~~~~~

``bias`` gains the port DR, wired to the tia's DR in ``receiver``.

The detector stack is no longer switched. Its current is limited by a 19 nA
copy of NB (four 0.42 by 19 um units) and the DET sink stays on, so DET
falls whenever the supply drops below the detector's level and the timer is
reset. The limit lifts the trip level on a 1 ms ramp by about 40 mV, less
than a longer stack would. Bias alone on a 1 ms ramp (supply and IBIAS
ramped together) gives the levels below.

=======================  ========  ========  ========
Detector                 tt        ss        ff
=======================  ========  ========  ========
Switched off with PON    1.327 V   1.451 V   1.157 V
Limit of six NB units    1.394 V   1.518 V   1.226 V
Limit of four NB units   1.368 V   1.492 V   1.199 V
=======================  ========  ========  ========

A readiness sense compares a copy of the DR gate (twelve 0.42 by 19 um
units) with a 24 nA copy of PB. READY rises when DR is within 45 to 130 mV
of its working level, which a supply stalled at 1.3 V does not reach at any
corner. Once READY is high two units of the copy are shorted, so READY falls
some 30 mV further down. The timer is held at VDD while DET or READY is
low, and a 13 nA copy of NB discharges it once both are high. PON falls when
TIMER lies a pfet threshold below VDD, a level that does not follow the
supply. Two MIM units of 28 um make the hold about 230 us at tt, 300 us at
ss and 170 us at ff.

Released, the circuit draws the current of the stack, the DET copies, the
PB copy of the sense and the timer's level sense. The power bench prints it
from the device currents of bias's schematic (``signoff sim
signoff/primereceiver.toml power``, commit 230aad3, tia, mirror and mixer
extracted, the rest on the schematic).

===================================  ========  ========  ========
Figure                               tt        ss        ff
===================================  ========  ========  ========
Supply power, 100 kHz                66.28 uW  58.40 uW  74.79 uW
Power-on circuit, released           75.3 nA   66.2 nA   81.6 nA
===================================  ========  ========  ========

3.2 Records
~~~~~~~~~~~

The startup_ramp testbench keeps the 1 us and 1 ms ramps and adds a stall
(1.3 V for 1 ms, then to the corner's supply) and two dips (1.2 V for
100 us, returns of 1 us and 10 us). The 10 us ramp, which the startup
testbench already covers, is dropped. The dip records start from the
operating point at the corner's supply with the clocks running. That
operating point gives the final PBF, DR and pad of every record, and the
first whole period of f with the clocks running gives the final supply
current, which the operating point alone lacks. The dip records also
compare LOI's rising edges with REFIN's rising crossings of its mean before
the dip, after the return and after a RESET_N pulse released midway between
two rising CK4 edges at the phase of the first release.

The figures below come from ``signoff sim signoff/primereceiver.toml
startup_ramp --corner ss`` at commit 09da49c (a limit of six NB units, a
250 us settled window, RESET_N pulsed 550 us after the return). Times are
from the end of the ramp or of the return.

===================================  ==========
Figure, ss                           Value
===================================  ==========
Ready, 1 us ramp                     199.0 us
Ready, 1 ms ramp                     147.8 us
Ready, stall                         197.8 us
Ready, dip with 1 us return          199.1 us
Ready, dip with 10 us return         190.1 us
PON release, 1 us ramp               410.8 us
PON release, dips                    344.2 us, 337.9 us
Detector margin, 1 ms ramp           0.102 V
LOI phase shift, dips                0.66 deg, 0.67 deg
LOI phase after RESET_N, dips        0.51 deg, 0.47 deg
===================================  ==========

At ss the squarer's own POR did not fire in either dip, CK4 ran through
them and every LO period held four CK4 periods. The LO phase moved by under
a degree and was still settling with the squarer's input bias.

3.3 Open failure
~~~~~~~~~~~~~~~~

The 1 ms ramp record does not finish at tt and ff. While the supply passes
0.1 to 0.3 V, DR is near 0 V, the readiness copy is off and its internal
nodes float; with the testbench's tolerances (reltol = 1e-4, abstol =
1e-13, vntol = 1e-7) the solver rings on them (hundreds of sign changes of
the nodes at the foot of the copy within 60 us) and takes tiny steps. The
same deck with the former bias crosses the first 0.6 ms of the ramp in
14 CPU s. The attempts below were each run on the channel without clocks
(REFIN held at its mean) for the first 0.2 to 0.6 ms of the ramp, with the
testbench's tolerances.

===============================================  ===========================
Change                                           Result
===============================================  ===========================
Limit of six NB units (whole bench)              ss finished; tt stalled
Limit of four NB units                           tt stalled
Limit of three NB units                          tt, ss finished; ff stalled
Hysteresis across the top two units              ff finished; tt stalled
rshunt = 1e12, or itl4 = 100                     tt, ff stalled
method = gear                                    tt finished; ff stalled
Copy gates held at VSS (no sense)                tt finished
===============================================  ===========================

None of these holds at every corner, and the fix must remove the floating
nodes of the readiness copy at a low supply rather than tune the solver.
