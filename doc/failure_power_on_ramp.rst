.. ==========================================================================
.. failure_power_on_ramp.rst   Power-on bypass missed by slow supply ramps
.. ==========================================================================

Power-on bypass missed by slow supply ramps
===========================================

1 Failure
---------

Design review finding DR-15. The power-on timer of
failure_startup_bias.rst closed the bypass gates across the tia's PB and
replica filter resistors only if the supply rose fast enough. After a 1 ms
ramp PON never switched, and PBF and DR were left to settle through 6 MOhm.

The figures below come from the former timer (cells/bias.spice at commit
535972c) in the startup_ramp testbench of the fix, cut to its 1 ms ramp
with a record of 2.5 ms after the end of the ramp, run as ``signoff sim
signoff/primereceiver.toml startup_ramp --corner tt`` and ``--corner ss``
(tia, mirror and mixer extracted, bias on the schematic). Offsets are taken
1 ms after the end of the ramp against the means over the last 100 us.

======  ==========================  ===========  ==========  ==============  ==========
Corner  PON peak                    PBF off      DR off      Supply current  Ready
======  ==========================  ===========  ==========  ==============  ==========
tt      0.98 V, 0.55 ms into ramp   3.4 mV       19.3 mV     4.1 % low       1864 us
ss      1.00 V, 0.62 ms into ramp   8.9 mV       47.1 mV     10.5 % low      2188 us
======  ==========================  ===========  ==========  ==============  ==========

PON followed the supply to about 1 V and then fell, so the bypass was open
for the rest of the ramp. The criteria are 1 mV and 1 %, and the ready
time, here set by DR, has a limit of 1000 us.

2 Cause
-------

The timer's 4.7 pF capacitor joined TIMER to VDD, and a 20 nA copy of the
NB reference discharged it from the start of the ramp. TIMER could follow
the supply only while the capacitor's current C dVDD/dt exceeded the sink,
8.5 nA at tt for a 1 ms ramp. Once the sink, which grows with IBIAS during
the ramp, passed it, TIMER fell below the first inverter's trip point and
PON fell, long before PB and DR had reached their final values. The release
was set by the slope of the supply and not by its level, and only ramps
faster than about 0.2 ms kept PON high to their end.

3 Fix
-----

3.1 Circuit
~~~~~~~~~~~

PON is now set by a supply detector and held by a timer that starts once
the detector fires. Both are in ``bias``, whose ports are unchanged.

The detector is a pfet diode and an nfet diode in series from VDD, both
0.42 um by 4 um. Three copies of the pfet drive DET against a 19 nA copy of
NB, so DET rises once the stack carries about 6 nA, at a supply of two
device thresholds. While DET is low a pfet holds TIMER at VDD. Once DET has
risen, a 13 nA copy of NB discharges the 6.3 pF timer capacitor (four MIM
units of 28 um), and PON falls when TIMER crosses the first inverter's trip
point. A latch then pulls TIMER to ground. With PON low the stack and the
DET sink are switched off and DET is held high, so the power-on circuit
draws only leakage once released. If the supply falls below the threshold
while PON is still high, DET falls and the timer starts again.

The supply current after release is unchanged. The power bench (``signoff
sim signoff/primereceiver.toml power --corner tt,ss,ff``, same netlists)
reads 66.1 uW at tt, 58.3 uW at ss and 74.6 uW at ff, the figures of the
README run at tt and ff.

The hold must cover the rest of the slowest ramp after the earliest
detection, which is at ff, 0.42 ms before a 1 ms ramp to 1.98 V ends, and
the settling of PB and DR after the ramp. The timer gives 510 us at ff and
625 us at ss after a fast ramp. The capacitor goes to VDD, so TIMER follows
a fast ramp before any device conducts.

3.2 Results
~~~~~~~~~~~

The startup_ramp testbench runs the channel from supply ramps of 1 us,
10 us and 1 ms, each in its own transient, with IBIAS as a current and every
bench source ramped with the supply. Ready is judged from the end of the
ramp by the start-up criteria of the startup bench: the four LO clocks
running, the pad, PBF and DR within 1 mV of their final values, and the
supply current within 1 % of its final value over whole periods of f. The
post also checks that every LO period holds exactly four CK4 periods.

The figures below come from ``signoff sim signoff/primereceiver.toml
startup_ramp --corner tt`` (and ss, ff) with tia, mirror and mixer
extracted and the other cells on the schematic. All times are from the end
of the ramp.

================================  ========  ========  ========
Figure                            tt        ss        ff
================================  ========  ========  ========
Ready, 1 us ramp                  567.7 us  625.4 us  589.0 us
Ready, 10 us ramp                 567.3 us  626.8 us  590.0 us
Ready, 1 ms ramp                  337.6 us  526.6 us  250.0 us
PON release, 1 us ramp            567.6 us  625.2 us  508.7 us
PON release, 10 us ramp           567.2 us  626.7 us  507.5 us
PON release, 1 ms ramp            337.5 us  526.5 us  174.9 us
Detector level, 1 ms ramp         1.327 V   1.451 V   1.157 V
LO clocks running, 1 ms ramp      151.0 us  147.8 us  150.5 us
DR within 1 mV, 1 ms ramp         7.1 us    12.0 us   6.2 us
Squarer POR release, 1 ms ramp    65.1 us   285.3 us  -92.9 us
================================  ========  ========  ========

The ready time follows the release of PON at every corner. At tt the pad
moves by 2.4 mV for under 3 us as PON falls, and the pad criterion lands on
the release at tt and ss. At ff the stack draws about 1 uA at 1.98 V, 2.6 %
of the supply current, until PON falls, so the supply current settles one
period of f later. PBF and DR settle within 130 us of a fast ramp through
the bypass, and the step that each bypass gate leaves at release is under
0.1 mV. The detector level is the supply at which DET crosses half the
supply during the 1 ms ramp, where IBIAS is still ramping too. It lies
0.17 V below the lowest supply at ss, and after a faster ramp DET rises
later than this level because of its nA currents.

The squarer's own power-on release, which holds its timer while the supply
still rises, releases after the end of a 1 ms ramp at tt and ss but 93 us
before it at ff. The decision level VB does not follow VDD, so the level
stored at that release still holds, the clocks run within 151 us of the end
of the ramp at every corner and the divider counts right. The squarer was
left as it is.

3.3 Testbench cost
~~~~~~~~~~~~~~~~~~

Each record runs 0.8 ms past the end of its ramp, so that the release of
PON and the final 100 us window lie inside it. The testbench took 450 s at
tt, 459 s at ss and 428 s at ff (user plus system from ``/usr/bin/time`` of
each corner's own ``signoff sim`` on one core), with about 330 time points
in each CK4 period once the clocks run.

The tolerances were set by short runs of the bench's own netlist (run.sp
of the runs above with the options changed and one transient after a 1 us
ramp) and by the first runs of the whole bench, listed below. A miscount
means that the divider toggled on a falling CK4 edge, so that some LO
periods held two or three CK4 periods.

=========================================================  ======  ==================  ========  =====
Options                                                    Corner  Run                 Divider   CPU
=========================================================  ======  ==================  ========  =====
trtol = 1                                                  tt      300 us              miscount  57 s
trtol = 1, reltol = 1e-4                                   tt      300 us              right     58 s
trtol = 1, reltol = 1e-4                                   ss, ff  whole bench         miscount
trtol = 0.1                                                ff      600 us              miscount  120 s
trtol = 1, reltol = 1e-4, abstol = 1e-13, vntol = 1e-7     ff      600 us              right     111 s
trtol = 1, reltol = 1e-4, abstol = 1e-13, vntol = 1e-7     ss      600 us              miscount  111 s
trtol = 0.5, reltol = 1e-4, abstol = 1e-13, vntol = 1e-7   ss      600 us              right     146 s
trtol = 0.5, reltol = 1e-4, abstol = 1e-13, vntol = 1e-7   ff      600 us              right     157 s
trtol = 0.1, reltol = 1e-4, abstol = 1e-13, vntol = 1e-7   ss      600 us              right     224 s
=========================================================  ======  ==================  ========  =====

Options not named are ngspice's defaults. The bench uses trtol = 0.5 with
the admittance bench's reltol, abstol and vntol, the cheapest set that
counted right at every corner. The 1 us ramp at tt, rerun with every
tolerance ten times tighter (trtol = 0.05, reltol = 1e-5, abstol = 1e-14,
vntol = 1e-8, 565 s for that record alone), gave the same ready time of
567.7 us, and no criterion moved by more than 0.4 us.
