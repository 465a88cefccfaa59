.. ==========================================================================
.. tester_procedure.rst   Production test of the test mode
.. ==========================================================================

Production test of the test mode
================================

1 Principle
-----------

The test mode checks the whole channel on a tester with no liquid on the
die. TEST = 1 opens the pad switches and connects an on-chip reference
between the test pin VTEST and the channel's input: R_REF (200 kOhm of
res_high_po) with TESTCAP = 0, or C_REF (40 pF of cap_mim_m3_1 in series
with 5 kOhm of res_high_po) with TESTCAP = 1. The tester drives VTEST with
the excitation, demodulates each reference's current through the channel,
and computes the phase of the C_REF current against the R_REF current. Both
currents pass through the same input stage, mirrors, mixers and clocks, so
the channel's own phase cancels, and the result is the phase of C_REF
against R_REF:

    phi = 90 deg - atan(2 pi f R_CS C_REF) - (residual errors)

With R_CS = 5 kOhm and C_REF = 40 pF the second term is 0.72 degrees at
10 kHz, so a good die reads about 89.3 degrees. The limit is 90 +/- 2
degrees at 10 kHz.

2 Pin settings
--------------

The tester sets the pins as listed below. The pad ELEC is left open, with
only the probe card's capacitance on it.

==========  ===================================================  ==========================
Pin         Setting                                              Note
==========  ===================================================  ==========================
VDD         1.80 V (also 1.62 V and 1.98 V where screened)       supply current logged
IBIAS       1.0 uA sourced from VDD into the pin                 precision source
VCM         1.25 V through at most 10 kOhm                       no current flows at DC
TEST        VDD                                                  reference selected
TESTCAP     0 for R_REF, VDD for C_REF                           static during each window
VTEST       1.25 V plus 20 mV peak at f = 10 kHz, below 100 Ohm  DC level equal to VCM
REFIN       sinusoid at 4f = 40 kHz, 100 mV peak or more,         phase locked to VTEST
            through at most 10 kOhm, any DC level
RESET_N     low at power-up, released as in section 3
ELEC        open
OUTIP ..    to the digitizer, at most 2 pF each                   differential pairs
OUTQN
==========  ===================================================  ==========================

VTEST and REFIN must come from one time base, so that the excitation keeps
its phase against the clocks for the whole test. A VTEST source resistance
of 100 Ohm adds 0.007 degrees to the C_REF phase at 10 kHz.

3 Sequence
----------

The sequence below is given in periods T of the excitation (T = 100 us at
10 kHz).

=====================  ==========================================================
Time                   Step
=====================  ==========================================================
0                      Supply ramp, RESET_N low, TEST = 1, TESTCAP selecting the
                       first reference, REFIN running, VTEST at 1.25 V with no
                       excitation
ramp end + 2 ms        Channel ready, 2 ms after the supply reaches its level
                       (section 3.2)
ready + 0.125 T        RESET_N released, one eighth of a period after a rising
                       zero crossing of the (not yet applied) excitation, midway
                       between two rising edges of CK4
ready + 0.75 T to      First reference, excitation off: average the outputs
1.75 T                 (V_off,R or V_off,C)
ready + 2 T            Excitation on, starting at a rising zero crossing
ready + 2.25 T to      First reference, excitation on: average the outputs
3.25 T                 (V_on,R or V_on,C)
ready + 4 T            Excitation off at a rising zero crossing, TESTCAP changed
                       to select the other reference
ready + 4.75 T to      Second reference, excitation off: average the outputs
5.75 T                 (V_off,C or V_off,R)
ready + 6 T            Excitation on, starting at a rising zero crossing
ready + 6.25 T to      Second reference, excitation on: average the outputs
7.25 T                 (V_on,C or V_on,R)
=====================  ==========================================================

RESET_N is released once and not pulsed between the two references, so both
are demodulated with the same LO phase. The test time at 10 kHz is the
supply ramp, 2 ms of start-up and 0.73 ms of measurement, plus the tester's
own settling.

Each measured period starts a quarter period after its excitation. That
wait must cover the source's own switch-on transient, seven of its time
constants for 0.1 %: C_REF with its 5 kOhm gives 0.2 us and R_REF none, so
a quarter period is ample at 10 kHz. An electrode on the patch needs seven
times C_DL with R_S and R_CT in parallel (datasheet, section 2.3).

If the supply dips during the sequence, the divider can turn the LO by a
multiple of 90 degrees, as a dip to 1.2 V for 100 us did at tt in the
startup_ramp bench. RESET_N must then be pulsed and the sequence started
again from the RESET_N release, no earlier than 2 ms after the supply has
returned, so both references are measured with one LO phase (datasheet,
section 5).

The references can be measured in either order, and either can be measured
again later in the same run, at a second supply, or after TEST has been
raised at any time after power-up. A deselected reference stores no charge.
R_REF's inner node is held at VTEST through the resistor, and while C_REF is
deselected a pfet in input_select (xpark) holds C_REF's inner node CM at
VTEST, so both plates of C_REF sit at 1.25 V. Selecting either reference
then moves the input by no more than its signal, and a quarter period of
settling after each TESTCAP change suffices. Without the park switch CM
floated to 0.81 to 0.95 V, and C_REF selected after R_REF read 85.90 degrees
at tt (doc/failure_testcap_order.rst).

3.1 Simulation of the sequence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testmode bench (benches/testmode.sp) simulates each reference as its own
transient from the same reset plan: reset released at 0.125 T, excitation
off over [0.75 T, 1.75 T), on from 2 T, measured over [2.25 T, 3.25 T). The
tester_sequence bench (benches/tester_sequence.sp) runs the sequence above
as one transient with a third slot, R_REF, then C_REF, then R_REF again,
four periods each. RESET_N is released once, TESTCAP rises at 4 T and falls
at 8 T through 1 kOhm with 10 ns edges, and the excitation stops and
restarts at rising zero crossings. Its post
(primereceiver/posts/tester_sequence.py) demodulates the six windows with
the testmode bench's code and checks the booster's input offset between the
three slots. C_REF against the R_REF slot after it is the C_REF-first order
(row testmode_sequence_phase), and against the R_REF slot before it the
R_REF-first order (row testmode_sequence_phase_rref_first). Both rows hold
the phase to 88 to 92 degrees at every corner. One transient of three slots
took 299.5 CPU seconds at tt (user plus system time of ``signoff sim``, one
thread, commit d5e5841 with input_select of 8acf09b), against about 376 for
two transients of two slots, twice the 187.8 seconds of the two-slot bench
of commit 8acf09b timed beside it on the same machine.

Both benches are compared below at each corner (``signoff sim
signoff/primereceiver.toml BENCH --corner CORNER --samples 0`` at commit
d5e5841, tia, mirror and mixer extracted, the other blocks on the
schematic, the divider as written from the flow's routed netlist).

======  ===================  ===================  ===================
Corner  testmode, phi (deg)  C_REF first (deg)    R_REF first (deg)
======  ===================  ===================  ===================
tt      89.291               89.273               89.323
ss      89.113               89.084               89.155
ff      89.449               89.442               89.465
======  ===================  ===================  ===================

The booster's input offset agrees between the three slots within
0.01 uV at every corner, so the TESTCAP changes leave no DC change at the
input, and the excitation-off outputs agree within 0.1 uV.

3.2 Start-up before the sequence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ready time is set by the squarer's input bias and not by the start-up
row (running clocks, settled bias and pad within 1 ms of the end of the
ramp), which the channel meets (datasheet, section 6). The squarer's
power-on release stores REFIN's instantaneous value on the coupling
capacitor, and the transconductor brings the mean of IN back to VB with a
time constant of 0.4 ms at ff to 0.8 ms at ss (doc/clock_path.rst, section
1.2). Until it has, CK4 moves against REFIN, and the LO turns between the
two references' windows, which lie 0.4 ms apart at 10 kHz. A step of the
supply after the release, at the end of a stall or on the return from a
dip, moves the mean of IN as well, by less.

The power-up bench (power_up/primereceiver.toml, run by ``make power-up``)
runs the sequence above from 0 V after five supply histories: ramps of
1 us and 1 ms, a stall at 1.3 V for 1 ms (10 us edges), and a dip to 1.2 V
for 100 us with a 1 us or a 10 us return, 3 ms after a 1 us ramp. The ready
time is counted from where the supply last reaches its level, and RESET_N
is held low from power-up until the sequence releases it. The pin settings
are those of section 2 (VTEST through 50 Ohm, ELEC open with 2 pF, 2 pF on
each output), and every tester source rises with the supply's first edge.
The squarer and the divider's root clock buffer first run alone, with the
time base placed so that the power-on release falls at four phases of REFIN
a quarter cycle apart, and CK4's edges give the LO turn between the two
windows of each order at each phase. The whole channel then runs each order
at the phase whose turn lowers its reading most, because the low limit is
the near one (section 5). Its rows hold both orders after every history to
88 to 92 degrees. The dips do not fire the squarer's power-on circuit again
at any corner (its POR stays below 10 mV), so their release is that of the
ramp before them.

The readings are given below (``make power-up``, which runs ``signoff sim
power_up/primereceiver.toml power_up --corner tt,ss,ff --samples 0``, at
commit 966c78e, tia, mirror and mixer extracted, input_select, ref_squarer
and bias on the schematic, the divider on its logic view). The release is
counted from time 0, and the turn is the LO turn between the windows, in
degrees of f, at the release phase that the channel ran, the worst of the
four for that order.

======  ==========  ============  ==============  =============  ==============  =============
Corner  History     Release (us)  C_REF first     Turn, C_REF    R_REF first     Turn, R_REF
                                  (deg)           first (deg)    (deg)           first (deg)
======  ==========  ============  ==============  =============  ==============  =============
tt      1 us ramp   92.5          89.172          +0.120         89.153          -0.128
tt      1 ms ramp   1065.0        89.193          +0.109         89.156          -0.126
tt      stall       455.8         89.259          +0.025         89.302          +0.021
tt      1 us dip    92.5          89.285          -0.003         89.274          -0.004
tt      10 us dip   92.5          89.284          -0.002         89.276          -0.005
ss      1 us ramp   313.7         88.767          +0.394         88.738          -0.320
ss      1 ms ramp   1285.2        88.777          +0.362         88.762          -0.311
ss      stall       1329.6        88.795          +0.303         88.781          -0.288
ss      1 us dip    313.7         89.115          -0.019         89.074          -0.065
ss      10 us dip   313.7         89.118          -0.019         89.080          -0.058
ff      1 us ramp   39.8          89.411          +0.021         89.428          -0.014
ff      1 ms ramp   906.9         89.391          +0.053         89.451          -0.009
ff      stall       164.7         89.438          +0.003         89.444          -0.021
ff      1 us dip    39.6          89.441          +0.003         89.442          -0.021
ff      10 us dip   39.6          89.441          +0.002         89.443          +0.001
======  ==========  ============  ==============  =============  ==============  =============

The C_REF-first order reads the settled phase less the turn, and the
R_REF-first order the settled phase plus the turn. The worst reading,
88.738 degrees at ss after a 1 us ramp, leaves 0.74 degree to the limit.
At tt and ff the stall's release comes while the supply is still at 1.3 V,
and the mean of IN is still 2.5 mV off 1 ms after the step to the full
supply at tt. The
booster's input offset agrees between the two references within 0.01 uV
in every run. The whole make target took 54.4 minutes of wall time and
381.1 CPU minutes (user plus system) on eight cores, nine runs at a time,
so it runs outside CI.

A calibration for the electrode measurement must wait longer than the test,
because its LO phase is carried into every later measurement. The LO lag
still to settle over one period of f, the largest over the four release
phases and positive where the LO lags its settled phase, is given below in
degrees of f from the same runs.

======  ==========  =========  =========  =========  =========
Corner  History     1 ms       2 ms       3 ms       5 ms
======  ==========  =========  =========  =========  =========
tt      1 us ramp   2.11       0.379      -0.068     -0.003
tt      1 ms ramp   2.07       0.372      0.066      -0.003
tt      stall       -0.380     -0.077     -0.017     -0.002
tt      1 us dip    0.080      0.015      0.002      -0.001
tt      10 us dip   0.079      0.014      0.003      0.002
ss      1 us ramp   -4.11      -1.20      -0.401     -0.047
ss      1 ms ramp   -4.01      -1.17      -0.335     -0.045
ss      stall       -4.11      -1.23      -0.348     0.046
ss      1 us dip    0.335      0.112      0.023      0.015
ss      10 us dip   0.330      0.096      0.028      -0.027
ff      1 us ramp   1.06       -0.106     -0.022     -0.028
ff      1 ms ramp   -1.71      -0.141     -0.044     0.008
ff      stall       -0.114     0.008      -0.031     -0.017
ff      1 us dip    -0.005     -0.019     0.005      0.007
ff      10 us dip   -0.025     -0.004     0.003      -0.032
======  ==========  =========  =========  =========  =========

The times are counted from where the supply last reaches its level. Figures
of about 0.03 degree and less are at the scatter that the squarer runs'
step of a hundredth of a REFIN period leaves on CK4's edges. Five
milliseconds after the supply reaches its level the lag left is at most
0.047 degree, the bench's row power_up_calibration_lag (at most 0.1
degree), so the datasheet (section 5) asks for the calibration no earlier
than 5 ms after it.

4 Measurement and computation
-----------------------------

Each window averages the two differential outputs over a whole number of
periods of f (one period, 100 us, in the simulated sequence), either by a digitizer sampling at 400 kS/s or more and
averaging whole periods, or by an integrating voltmeter with an aperture of
whole periods. A window that is not a whole number of periods leaves a part
of the ripple at 2f in the average.

    VI = OUTIP - OUTIN
    VQ = OUTQP - OUTQN
    V  = VI - j VQ           (LOQ lags LOI by 90 degrees)

    S_R = V_on,R - V_off,R
    S_C = V_on,C - V_off,C
    phi = arg(S_C / S_R)     in degrees

The die passes when 88 deg <= phi <= 92 deg. The magnitudes abs(S_R) and
abs(S_C)/abs(S_R) and the offsets abs(V_off) are logged for diagnosis and are not
judged, because no limit is set on them.

5 Limits and margins
--------------------

The simulated phase at each corner and under mismatch is given below, from
``signoff run signoff/primereceiver.toml`` in CI (commit a71e7f5), rows
testmode_phase_10k and testmode_phase_10k_mismatch, with tia, mirror and
mixer extracted, input_select, ref_squarer and bias on the schematic, and
the divider as written from the flow's routed netlist. The corners are tt (1.8 V,
27 C), ss (1.62 V, 0 C, passives high) and ff (1.98 V, 70 C, passives
low); the mismatch samples are at tt with fixed seeds.

===================  ==========  ================  ================
Case                 phi (deg)   Margin to 88 deg  Margin to 92 deg
===================  ==========  ================  ================
tt                   89.29       1.29              2.71
ss                   89.11       1.11              2.89
ff                   89.45       1.45              2.55
tt, 10 samples       89.26 to    1.26              2.69
                     89.31
===================  ==========  ================  ================

The logged quantities from the same runs, read from the testmode bench's
waveforms with the project's demodulation code, are listed below.

===================  ==============  ==================  =================
Case                 abs(S_R) (mV)   abs(S_C)/abs(S_R)   abs(V_off) (mV)
===================  ==============  ==================  =================
tt                   5.13            0.499               0.00
ss                   5.30            0.607               0.00
ff                   4.94            0.400               0.00
tt, 10 samples       5.11 to 5.16    0.497 to 0.502      0.21 to 1.93
===================  ==============  ==================  =================

The ratio abs(S_C)/abs(S_R) is 2 pi f R_REF C_REF and follows the passive corner
(res_high_po and MIM both high at ss, both low at ff). The phase limit is
tight on the low side, where the margin is 1.1 degrees at ss.

6 What a failure points to
--------------------------

A reading outside the window points to a part of the channel as listed
below. The table gives the faults that each symptom suggests.

===============================================  ==================================================
Symptom                                          Likely cause
===============================================  ==================================================
abs(S_R) or abs(S_C) near zero                   select decoding or force switch open, mixer or
                                                 mirror dead, no clocks (REFIN missing, RESET_N
                                                 held low)
phi below 88 deg                                 R_CS too high or C_REF leaking, booster loop gain
                                                 low (input impedance high), sense switch open so
                                                 the force switch sits outside the loop
phi above 92 deg                                 quadrature error between the I and Q clocks
                                                 (divider or LO drivers), R_REF's current lagging
                                                 (its distributed capacitance to the substrate)
phi near -90 deg                                 I or Q channel inverted (swapped LO or output
                                                 pair), so the result is conjugated
phi near 0 deg                                   TESTCAP stuck, so both windows measure the same
                                                 reference
phi below 88 deg with R_REF measured first only  C_REF's park switch open, so CM floats while
                                                 R_REF is selected and kicks the input when C_REF
                                                 follows
abs(V_off) above about 10 mV                     mixer load or mirror leg mismatch beyond the
                                                 simulated spread (0.49 mV sigma)
===============================================  ==================================================

The test mode does not exercise the pad's force and sense switches, the
electrode's DC hold at ELEC, or the channel above 10 kHz. Gain imbalance
between the I and Q channels is seen only weakly, because R_REF's current
lies near the Q axis and C_REF's near the I axis, and the phase of a signal
on an axis does not depend on that axis's gain.
