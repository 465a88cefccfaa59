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

The band and retune benches were rerun at the typical corner with the same
three tolerances and with the largest time step also ten times shorter
(period/4000 of the excitation in place of period/400). ``make tolerance``
writes the tightened copies of both decks under build/tolerance, stops if a
copy still holds a committed setting, and runs
``signoff sim tolerance/primereceiver.toml band retune band_tight retune_tight
--corner tt --samples 0 -j 2``. The netlists are the schematics with the
mirror and mixer extracted from build/layout. No figure moved by more than
0.002 degrees or 0.002 %.

==================================  ===============  =================  ===========
Figure                              Bench settings   Ten times tighter  Change
==================================  ===============  =================  ===========
band magnitude error, 100 kHz       1.03633 %        1.03569 %          0.0006 %
band phase error, 100 kHz           1.49615 deg      1.49597 deg        0.0002 deg
band magnitude error, 100 Hz        0.06003 %        0.06006 %          0.00003 %
band phase error, 100 Hz            0.00143 deg      0.00139 deg        0.00004 deg
retune magnitude error              0.08576 %        0.08415 %          0.0016 %
retune phase error                  0.03132 deg      0.03293 deg        0.0016 deg
==================================  ===============  =================  ===========

The tighter settings cost about three times the run time. One run took the
following wall-clock time on one core of a shared machine.

=======  ===============  =================
Bench    Bench settings   Ten times tighter
=======  ===============  =================
band     5.0 min          13.8 min
retune   3.1 min          8.5 min
=======  ===============  =================

The compression and offset benches were rerun once with reltol ten times
tighter and the step four times shorter (current_path.rst).
