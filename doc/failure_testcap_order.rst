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
periods after the
change, the phase read 95.6 degrees at tt and at ss against 89.3 and 89.1
degrees from the testmode bench, whose references each have their own
transient.

2 Cause
-------

While R_REF is selected, both switches of C_REF are off and its inner node
floats to the level that the switches' leakage sets, 0.81 to 0.95 V over
the corners against the 1.25 V of VTEST. When TESTCAP rises, that charge
(11 to 18 pC) pulls the sense node down by 0.3 to 0.4 V for about 10 us,
and the outputs return to their excitation-off level with a time constant
of 2.1 periods of f at tt, 2.5 at ss and 1.7 at ff, so the C_REF off and on
windows saw different parts of the tail.

3 Fix
-----

The procedure measures C_REF first, with TESTCAP high from power-up, and
then lowers TESTCAP for R_REF. R_REF's inner node is held at VTEST through
the resistor, so it stores no charge, and a quarter period of settling
after the change suffices. The one-transient figure then lies within
0.05 degree of the two-transient figure at every corner (README, section 3;
doc/tester_procedure.rst, section 3.1). Waiting out the tail in the first
order instead took 13 periods after the change and 2.8 ms of measurement in
place of 0.73 ms.
