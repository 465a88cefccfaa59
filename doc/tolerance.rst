.. ==========================================================================
.. tolerance.rst   Solver settings and bench plans of the transient benches
.. ==========================================================================

Solver settings and bench plans
===============================

1 Settings
----------

The smallest demodulated signal is the test mode's C_REF current at 10 kHz,
about 50 nA, so every bench whose figure depends on the LO phase runs with
reltol = 1e-4, abstol = 1e-13 A and vntol = 1e-7 V. The benches on the
divider's logic view (doc/divider.rst, section 6) run with trtol = 1 and
steps of at most a 100th of a period of f. These are testmode and the
model's channel deck. The benches on the routed divider keep trtol = 0.1 and steps of at most
a 400th of a period (a 500th in the quadrature bench), because its
flip-flops lose their states at looser settings
(failure_divider_trtol.rst). These are tester_sequence, band, quadrature,
supply_step, lo_drift and the model's clock deck. The admittance and retune
benches keep the same settings on the logic view, because their magnitude
error needs them (section 4). The start-up, power,
offset and compression benches run with ngspice's default reltol, abstol and
vntol and trtol = 0.1. startup_ramp runs with reltol = 1e-4 and trtol = 0.5
(failure_power_on_ramp.rst).

2 Rerun at ten times tighter
----------------------------

``make tolerance`` writes copies of the band, retune, power and startup
decks under build/tolerance with reltol, abstol, vntol and the largest step
ten times smaller (primereceiver/tighten.py, which refuses a deck where it
finds none of them), and runs both with ``signoff sim
tolerance/primereceiver.toml`` at tt. The netlists are tia, mirror and
mixer extracted from build/layout, the other blocks on the schematic and the
divider as written from the flow's routed netlist. No figure moved by more
than the allowed 0.2 % or 0.2 degree.

==================================  ===============  =================  ===========
Figure                              Bench settings   Ten times tighter  Change
==================================  ===============  =================  ===========
band magnitude error, 100 kHz       1.09641 %        1.09594 %          0.0005 %
band phase error, 100 kHz           1.54067 deg      1.54051 deg        0.0002 deg
band magnitude error, 100 Hz        0.047229 %       0.047238 %         0.00001 %
band phase error, 100 Hz            0.00088 deg      0.00097 deg        0.0001 deg
retune magnitude error              0.08830 %        0.08675 %          0.0016 %
retune phase error                  0.03737 deg      0.03790 deg        0.0005 deg
supply power                        66.1436 uW       66.1403 uW         0.005 %
start-up ready time                 577.06 us        577.09 us          0.03 us
==================================  ===============  =================  ===========

The bench settings' figures come from ``make profile`` at tt and the
tighter ones from ``signoff sim tolerance/primereceiver.toml band_tight
retune_tight power_tight startup_tight --corner tt --samples 0``, both on
the same commit. Power and start-up are in the set because their largest
steps were raised (25 ns to 100 ns, and 200 ns to 1 us); the other benches
whose settings are given in section 1 kept those of the earlier record, in
which the admittance, testmode, band and retune benches at these settings
moved by at most 0.002 degree and 0.002 % at ten times tighter.

3 Shorter plans
---------------

The calibrating benches now run 3.25 periods a transient in place of nine
(doc/failure_ci_time.rst, section 3). The figures at tt of the earlier
plans (commit 535972c) and of the present ones, each from ``make profile``
on one machine, are compared below. Only the plans changed for the benches
listed; the start-up figures are not compared, because the power-on circuit
changed with them.

==================================  ===============  ===============  ===========
Figure at tt                        Nine periods     Present plan     Change
==================================  ===============  ===============  ===========
admittance magnitude error          0.08881 %        0.08695 %        0.002 %
admittance phase error              0.02247 deg      0.02469 deg      0.002 deg
testmode C_REF minus R_REF          89.2887 deg      89.2913 deg      0.003 deg
quadrature error                    0.00731 deg      0.00729 deg      0.0000 deg
band magnitude error, 100 kHz       1.1475 %         1.0964 %         0.051 %
band phase error, 100 kHz           1.5298 deg       1.5407 deg       0.011 deg
retune phase error                  0.00966 deg      0.03737 deg      0.028 deg
supply_step magnitude error         0.0799 %         0.0215 %         0.058 %
supply_step phase error             0.2812 deg       0.3013 deg       0.020 deg
compression point                   7.0364 uA        7.0463 uA        0.14 %
model, raw electrode phase          -11.949 deg      -11.986 deg      0.037 deg
model, LO delay                     937.9 ns         926.6 ns         11.3 ns
==================================  ===============  ===============  ===========

The LO delay moved by 11 ns, 0.04 degree at 10 kHz, because the clock deck
now measures it 0.7 ms earlier after the start, while the squarer's input
bias still settles. The model's clock deck and its channel deck share the
plan, so the agreement row compares phases taken at the same time.

4 Logic view
------------

The benches on the divider's logic view were rerun with their settings
changed one at a time, from the testmode and admittance decks that
``signoff sim signoff/primereceiver.toml BENCH --corner tt --samples 0``
wrote (tia, mirror and mixer extracted, the other blocks on the schematic,
the divider as logic), each run with ngspice and measured by the bench's
post. The first row holds the settings of the routed divider. The results
are listed below.

===============================  ========  ===========  ===============  ===============
Settings (reltol, trtol, step)   Points    testmode     admittance       admittance
                                           (deg)        magnitude (%)    phase (deg)
===============================  ========  ===========  ===============  ===============
1e-4, 0.1, period/400            35842     89.27917     0.08532          0.03226
1e-4, 0.1, period/100            35187     89.27922     0.09701          0.03099
1e-4, 1, period/100              17455     89.27941     0.10487          0.03222
1e-4, 1, period/25               17350     89.28279
1e-3, 1, period/100              7956      89.29470     0.12456          0.00222
1e-5, 1, period/1000             44123     89.27901     0.08402          0.03235
===============================  ========  ===========  ===============  ===============

The points are those of the testmode transient. abstol and vntol moved
with reltol (1e-12 A and 1e-6 V at reltol = 1e-3, 1e-14 A and 1e-8 V at
1e-5). trtol = 1 is the largest that ngspice keeps with XSPICE devices in
the circuit, and it halves the points. The step cap costs no points at
trtol = 1, because the edges of CK4, the LO drivers and the mixers set the
steps, and a 100th of a period was kept. The last row is the tenfold
tighter rerun of the third (for admittance, ``signoff sim
tolerance/primereceiver.toml admittance_tight`` on the deck with trtol = 1).
It moved the testmode phase by 0.0004 degree, within the allowed 0.01
degree, but the admittance magnitude error by 0.021 %, over the allowed
0.01 %. With trtol = 0.1 and a 100th of a period the magnitude error still
stood 0.012 % from the first row and 0.013 % from the last. The admittance
and retune benches therefore keep the routed divider's settings, whose
figures lie within 0.0013 % and 0.0002 degree of the last row. The testmode
bench and the model's channel deck, whose figures are phases, run at
trtol = 1 with a 100th of a period.

The band bench was tried on the logic view as one transient and stays on
the routed divider (failure_band_logic_step.rst).

The testmode bench was profiled at ss before the other benches moved to
the logic view, each run by ``/usr/bin/time signoff sim
signoff/primereceiver.toml testmode --corner ss --samples 0`` on one shared
eight-core machine. The runs are listed below.

========================================  ==========  ========  ==========  ==========
Run at ss                                 CPU (s)     Points    Simulated   Phase (deg)
========================================  ==========  ========  ==========  ==========
routed, two transients, commit 8acf09b    161.5       18151     0.65 ms     89.113
logic, one transient, routed settings     209.3       35842     1.425 ms    89.092
logic, one transient, trtol = 1           233.7       16653     1.425 ms    89.092
========================================  ==========  ========  ==========  ==========

The logic view costs 5.8 ms of CPU a point against 8.9 ms for the routed
divider, where both ran under the same load, but the one-transient plan
must wait out the power-on hold (failure_power_on_windows.rst) and
simulates 2.2 times as long. The last run was made under a heavier load of
the machine, about twelve jobs on eight cores, and its CPU time a point
rose to 14 ms, so only runs made side by side compare.

The one-transient decks were then started from an operating point with the
power-on hold released (failure_power_on_windows.rst), which shortens them
to 7.25 periods (11.25 for tester_sequence). Their tenfold tighter copies
(``make tolerance`` decks from primereceiver/tighten.py, run by ``signoff
sim tolerance/primereceiver.toml BENCH_tight --corner tt --samples 0``
beside the committed decks, at commit 3596589's settings, tia, mirror and
mixer extracted, the rest on the schematic) are compared below. Every
figure moved by less than the allowed 0.01 % or 0.01 degree.

============================================  ==========  ==========  ==========
Figure at tt                                  Committed   Tenfold     Change
============================================  ==========  ==========  ==========
testmode C_REF minus R_REF (deg)              89.26193    89.25969    -0.0022
tester_sequence, C_REF first (deg)            89.27460    89.27382    -0.0008
tester_sequence, R_REF first (deg)            89.31996    89.32349    +0.0035
admittance magnitude error (%)                0.08506     0.08351     -0.0016
admittance phase error (deg)                  0.05532     0.05579     +0.0005
============================================  ==========  ==========  ==========

The retune bench and the model's channel deck were not rerun at ten times
tighter on the shorter plans; signoff/pending lists them. The committed
decks took 109, 155 and 171 CPU s at tt (testmode, tester_sequence,
admittance) and the tenfold copies 297, 462 and 604 CPU s, with up to
eight simulations on the eight-core machine.
