.. ==========================================================================
.. tolerance.rst   Solver tolerance check of the calibrating benches
.. ==========================================================================

Solver tolerances
=================

1 Settings
----------

The smallest demodulated signal is the test mode's C_REF current at 10 kHz,
about 50 nA, so the admittance, band, testmode and retune benches run with
reltol = 1e-4, abstol = 1e-13 A and vntol = 1e-7 V, and every transient bench
with trtol = 0.1 (failure_divider_trtol.rst).

2 Rerun at ten times tighter
----------------------------

The typical-corner decks of the sign-off run were rerun once with reltol,
abstol and vntol ten times tighter (1e-5, 1e-14 A, 1e-8 V), on the same
schematic netlists, and measured by the same posts. No figure moved by more
than the allowed 0.2 degrees or 0.2 %.

===========================  ===============  =================  ===========
Figure                       Bench settings   Ten times tighter  Change
===========================  ===============  =================  ===========
admittance magnitude error   0.08586 %        0.08550 %          0.0004 %
admittance phase error       0.02145 deg      0.02151 deg        0.0001 deg
testmode phase difference    89.28888 deg     89.28886 deg       0.00002 deg
===========================  ===============  =================  ===========

The band and retune benches were not rerun. The compression and offset
benches were rerun once with reltol ten times tighter and the
step four times shorter (current_path.rst).
