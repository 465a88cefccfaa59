.. ==========================================================================
.. failure_testcap_order.rst   C_REF's stored charge after a TESTCAP change
.. ==========================================================================

C_REF's stored charge after a TESTCAP change
============================================

1 Failure
---------

The tester procedure first measured R_REF and then raised TESTCAP to
measure C_REF within the same run. Simulated as one transient by the
tester_sequence bench (``signoff sim signoff/primereceiver.toml
tester_sequence --corner tt`` at commit 1d7179b, tia, mirror and mixer
extracted, the other blocks on the schematic), with the C_REF windows two
periods after the change, the phase read 95.6 degrees at tt and at ss
against 89.3 and 89.1 degrees from the testmode bench, whose references
each have their own transient.

The procedure then measured C_REF first, with TESTCAP high from power-up.
That passed the one-transient row but only avoided the charge, because a
tester that repeats a reference, screens at a second supply or raises TEST
after power-up still selects C_REF after a time deselected. The
tester_sequence bench now runs R_REF, C_REF and R_REF again in one
transient, with the procedure's windows, and reads the phase in both
orders. With input_select of commit 8acf09b, where C_REF's node still
floated, it gave the figures below (``signoff sim
signoff/primereceiver.toml tester_sequence --corner CORNER --samples 0``,
bench of commit d5e5841, tia, mirror and mixer extracted, the other blocks
on the schematic, the divider as written from the flow's routed netlist).

======  ===================  ===================  ==================
Corner  C_REF first (deg)    R_REF first (deg)    off drift (uV)
======  ===================  ===================  ==================
tt      87.642               85.901               737.5
ss      89.042               86.114               882.4
ff      86.951               86.169               531.3
======  ===================  ===================  ==================

Both orders pair the same C_REF windows, which follow R_REF here, so C_REF
first fails as well at tt and ff. The off drift is the largest change of
the excitation-off outputs between the three windows.

2 Cause
-------

While R_REF is selected, both switches of C_REF are off and its inner node
CM floats to the level that the switches' leakage sets, 0.81 to 0.95 V over
the corners against the 1.25 V of VTEST (0.900 V at tt and 0.953 V at ff in
the operating point of the tester_sequence deck with TESTCAP low). When
TESTCAP rises, that charge (11 to 18 pC) pulls the sense node down by 0.3
to 0.4 V for about 10 us, and the outputs return to their excitation-off
level with a time constant of 2.1 periods of f at tt, 2.5 at ss and 1.7 at
ff, so the C_REF off and on windows see different parts of the tail.

3 Fix
-----

A pfet (xpark in input_select, 0.42 um by 0.15 um) joins CM to VTEST with
its gate on REF_C, so it conducts whenever C_REF is deselected and holds
both plates of C_REF at VTEST. C_REF then stores no charge between
selections, and CM sits at 1.250 V in the same operating point at tt and
ff. A pfet is used because an nfet_01v8 barely conducts at 1.25 V. While
C_REF is selected the switch's gate is at VDD, its junction and overlap
capacitances sit on CM, which follows X within the 0.25 mV drop of the
5 kOhm, and its drain-source capacitance lies across 40 pF.

With the switch, the same bench at commit d5e5841 gave the figures below,
beside the testmode bench's figure from the same commit.

======  ===================  ===================  ==================  =================
Corner  C_REF first (deg)    R_REF first (deg)    testmode (deg)      off drift (uV)
======  ===================  ===================  ==================  =================
tt      89.273               89.323               89.291              0.06
ss      89.084               89.155               89.113              0.09
ff      89.442               89.465               89.449              0.08
======  ===================  ===================  ==================  =================

The selected paths were rerun before and after the switch (``signoff sim``
of booster_loop, input_impedance, noise and testmode at tt, ss and ff,
commits 8acf09b and d5e5841, netlists as above). No figure moved by more
than 0.0001 degree, 0.01 Ohm or 0.0001 pA/rtHz, so the switch leaves X's
load and the selected reference's path as they were. The figures, the same
for both commits at the digits given, are listed below.

==========================================  ========  ========  ========
Figure                                      tt        ss        ff
==========================================  ========  ========  ========
Phase margin, electrode (deg)               86.037    87.518    82.847
Phase margin, 50 kOhm (deg)                 69.101    76.668    59.817
Phase margin, R_REF (deg)                   73.421    77.911    63.693
Phase margin, C_REF (deg)                   71.308    80.315    60.703
Phase margin, open pad (deg)                58.708    64.958    48.723
Input impedance at 100 kHz (Ohm)            371.09    373.19    396.15
Input noise at 10 kHz (pA/rtHz)             2.3692    2.2594    2.503
testmode, C_REF minus R_REF (deg)           89.291    89.113    89.449
==========================================  ========  ========  ========

The procedure names no order of the references
(doc/tester_procedure.rst, section 3), and rows testmode_sequence_phase (C_REF
first) and testmode_sequence_phase_rref_first (R_REF first) hold both
orders to 88 to 92 degrees at every corner.
