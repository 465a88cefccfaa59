.. ==========================================================================
.. failure_squarer_supply.rst   LO phase following the supply and power-up
.. ==========================================================================

LO phase followed the supply and drifted after power-up
=======================================================

1 Failure
---------

Design review finding DR-11. With the first squarer, a 0.1 V supply step
after calibration turned the measured electrode phase, and the LO phase
left by a power-on release drifted for hundreds of milliseconds. Both were
reproduced on the schematic by the two benches that now hold the fix.

The figures below come from the first squarer (cells/ref_squarer.spice at
commit 3de7211) with the benches as committed with the fix.

===========  ======  ==========================  ======================================================================
Bench        Corner  Figure                      Command
===========  ======  ==========================  ======================================================================
supply_step  tt      phase error 5.21 deg        ``signoff sim signoff/primereceiver.toml supply_step --corner tt``
lo_drift     tt      LOI drift 21.4 deg of f     ``signoff sim signoff/primereceiver.toml lo_drift --corner tt``
===========  ======  ==========================  ======================================================================

The limits are 3 degrees and 1 degree. In the lo_drift run LOI led its
ideal phase by 17.6 degrees of f just after start-up and lagged by 3.7
degrees 200 ms later.

2 Cause
-------

The squarer decided at the trip point of a self-biased inverter, which moved
by about 0.35 V for each volt of supply, while the mean of IN was held on the
1.6 pF coupling capacitor. The pseudo-resistor that fed the inverter's output
back to IN carried at most 1 pA at tt and 45 pA at ff, so it restored the
mean over hundreds of milliseconds. A supply step therefore moved every CK4
edge, and a power-on release, which shorted IN to the inverter's output at
an arbitrary instant, stored REFIN's instantaneous value on the capacitor.
Released on a peak of REFIN, the stored offset equals the amplitude at IN.

3 Fix
-----

The decision level no longer follows the supply, and the mean of IN now
follows the decision level within about 2 ms. A beta multiplier starves
the signal inverter and a diode-connected replica through equal headers, so
both trip points are the V_GS of the same nfet at a current that is nearly
free of VDD. The replica's output VB is the decision level. A transconductor
of about 5 nS holds the mean of IN on VB in place of the pseudo-resistor,
and the power-on switch shorts IN to VB. Two anti-parallel nfet diodes from
IN to VB clip a large REFIN symmetrically, so the same holds at 0.9 V peak.
The offset stored by a release on a peak then settles before the first LO
edge, and a supply step moves VB and the trip point together by about 1 mV.
The design is described in clock_path.rst.

The figures of the new squarer are listed below, on the same schematic
netlists with the same commands.

===========  ======  =========================
Bench        Corner  Figure
===========  ======  =========================
supply_step  tt      phase error 0.27 deg
lo_drift     tt      LOI drift 0.019 deg of f
===========  ======  =========================

The other corners are given in clock_path.rst, section 3. The 0.1 to 0.4
degree that remains after a step comes mostly from the delays of the
inverter stages, which change with VDD.

The high-pass that the transconductor forms with the coupling capacitor
leads CK4 by 35 to 60 degrees at 400 Hz of REFIN. This phase is fixed for a
given corner and temperature, so calibration removes it, but at 100 Hz the
LO phase now depends on the transconductor's conductance, by about 0.07
degree of f for each percent.
