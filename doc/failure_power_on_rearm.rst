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

A readiness sense compares a copy of the DR gate (one 0.42 by 19 um nfet)
with a 220 nA copy of PB. READY rises when DR is within 60 to 125 mV of its
working level, which a supply stalled at 1.3 V does not reach at any
corner, and an 85 nA copy of PB switched in while READY is low makes READY
fall some 50 mV lower. The timer is held at VDD while DET or READY is low,
and a 13 nA copy of NB discharges it once both are high. PON falls when
TIMER lies a pfet threshold below VDD, a level that does not follow the
supply. Two MIM units of 28 um made the hold about 230 us at tt, 300 us at
ss and 170 us at ff in the first build, and four units in the final one
(section 3.3).

Released, the detector and timer draw the current of the stack, the DET
copies and the timer's level sense, and the readiness sense that of its PB
copy. The power bench prints both from the device currents of bias's
schematic (``signoff sim signoff/primereceiver.toml power`` at commit
e4ac5cc, tia, mirror and mixer extracted, the rest on the schematic).

===================================  ========  ========  ========
Figure                               tt        ss        ff
===================================  ========  ========  ========
Supply power, 100 kHz                66.64 uW  58.72 uW  75.20 uW
Detector and timer, released         51.2 nA   41.5 nA   57.8 nA
Readiness sense                      222 nA    218 nA    227 nA
===================================  ========  ========  ========

Before the change the power bench read 66.1 uW at tt, 58.3 uW at ss and
74.6 uW at ff.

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
startup_ramp --corner tt`` and ``--corner ff`` at commit e4ac5cc (tia,
mirror and mixer extracted, the rest on the schematic), with the posts of
the commit that follows it. Times are from the end of the ramp or of the
return.

=============================  =====================  ==================
Figure                         tt                     ff
=============================  =====================  ==================
Ready, 1 us ramp               299.7 us               229.6 us
Ready, 1 ms ramp               151.0 us               missed
Ready, stall                   230.8 us               201.0 us
Ready, dip with 1 us return    239.9 us               198.9 us
Ready, dip with 10 us return   234.4 us               189.9 us
PON release, 1 us ramp         299.6 us               229.2 us
PON release, dips              239.8 and 234.3 us     177.1 and 170.2 us
Detector level, 1 ms ramp      1.368 V                1.199 V
Detector margin                0.432 V                0.781 V
LOI phase shift, dips          -89.71 and -89.71 deg  0.16 and 0.16 deg
LOI phase after RESET_N, dips  0.22 and 0.19 deg      0.06 and 0.04 deg
=============================  =====================  ==================

The stall holds PON through the 1 ms at 1.3 V at both corners, and PON
falls 231 us (tt) and 167 us (ff) after the last ramp. In both dips at tt
the divider gained one count while the supply was at 1.2 V, and the LO came
back 90 degrees early, with every LO period after the return holding four
CK4 periods. The squarer's own POR did not fire in any dip. A RESET_N pulse
released at the phase of the first release restored the LO within 0.22
degrees, so a RESET_N pulse and a new calibration must follow any dip, as
the design review asks of the datasheet and the tester procedure.

At ff the 1 ms ramp is missed. READY rises at 1.14 V and DET at 1.20 V
while IBIAS, ramped with the supply, is still at 0.6 uA, and the 170 us
hold releases PON at 1.65 V, 165 us before the ramp ends. DR then lies
28.7 mV from its operating point 200 us after the ramp and still 10.9 mV
at the end of the record, because the replica current was short of its
final value at release and DR recovers through 6 MOhm. The hold of two MIM
units is too short for a slow ramp at ff; the former hold of four units
(510 us at ff) released after the end of the ramp. The hold was
therefore lengthened again (section 3.3).

The testbench took 907 CPU s at tt and 896 CPU s at ff (user plus system
from ``/usr/bin/time`` of each ``signoff sim``), on a machine that was
running other simulations on all of its cores, so they are not the times
of the testbench alone.

3.3 Hold of four timer units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The timer was then given four MIM units of 28 um, as the slope-set timer
had, which makes the hold about 460 us at tt, 690 us at ss and 400 us at ff
and releases PON after the end of a 1 ms ramp at ff. The ramp records were
lengthened to 0.8 ms after the ramp and the dips judged over 750 us after
the return, so every record holds the release of PON and settled record
after it. REFIN's sinusoid now starts at the end of the 1 ms ramp, as it
does after the stall, because the 1 us ramp already covers a reference
present through power-on. ``signoff sim signoff/primereceiver.toml
startup_ramp --corner tt``, ``ss`` and ``ff`` at commit e020513 (tia,
mirror and mixer extracted, the rest on the schematic) met every row.

=============================  ========  ========  ========
Figure                         tt        ss        ff
=============================  ========  ========  ========
Ready, 1 us ramp               169.0 us  199.0 us  396.6 us
Ready, 1 ms ramp               201.0 us  197.8 us  199.0 us
Ready, stall                   201.1 us  197.8 us  334.0 us
Ready, dip with 1 us return    199.0 us  199.1 us  344.4 us
Ready, dip with 10 us return   190.0 us  190.1 us  337.6 us
PON release, 1 us ramp         525.3 us  693.3 us  396.5 us
PON release, 1 ms ramp         243.8 us  517.7 us  17.6 us
Detector level, 1 ms ramp      1.368 V   1.492 V   1.199 V
Detector margin                0.432 V   0.128 V   0.781 V
LOI phase shift, dips          0.25 deg  -89.40    0.10 deg
                                         deg
LOI phase after RESET_N, dips  0.16 and  0.44 and  0.03 and
                               0.14 deg  0.41 deg  0.02 deg
=============================  ========  ========  ========

At tt and ss every node and the supply current meet their criteria while
PON still holds the filters shorted, and the release of PON moves none of
them out of them again; at ff the release sets the ready time. At ss both
dips turned the LO by 90 degrees, and the RESET_N pulse restored it within
0.44 degree. The testbench took 1521 to 1591 CPU s a corner on a machine
running eight simulations at once, so these are not times of the testbench
alone.

3.4 Solver stall at a low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first readiness sense was a copy of twelve 0.42 by 19 um nfets in
series against a 24 nA PB copy. With it the 1 ms ramp record did not finish
at tt and ff. While the supply passes 0.1 to 0.3 V, DR is near 0 V, the
copy is off and its eleven inner nodes float; with the testbench's
tolerances (reltol = 1e-4, abstol = 1e-13, vntol = 1e-7) the solver rang
on them (hundreds of sign changes of the nodes at the foot of the copy
within 60 us) and took tiny steps. The same deck with the former bias
crosses the first 0.6 ms of the ramp in 14 CPU s. The attempts below were
each run on the channel without clocks (REFIN held at its mean) for the
first 0.2 to 0.6 ms of the ramp, with the testbench's tolerances.

===============================================  ===========================
Change                                           Result
===============================================  ===========================
Limit of six NB units (whole testbench)          ss finished; tt stalled
Limit of four NB units                           tt stalled
Limit of three NB units                          tt, ss finished; ff stalled
Hysteresis across the top two units              ff finished; tt stalled
rshunt = 1e12, or itl4 = 100                     tt, ff stalled
method = gear                                    tt finished; ff stalled
Copy gates held at VSS (no sense)                tt finished
Copy and reference as single devices             tt, ss, ff finished
===============================================  ===========================

The sense was therefore rebuilt from single devices (one DR copy, one PB
copy of 220 nA, and the switched hysteresis copy below its switch), so no
node floats. It draws 222 nA once released, inside the power row. With the
twelve-unit sense and a limit of six NB units, the whole testbench at ss
(commit 09da49c) read ready times of 147.8 to 199.1 us, a detector margin
of 0.102 V and LO phase shifts under 0.7 degree.
