.. ==========================================================================
.. datasheet.rst   primereceiver channel datasheet
.. ==========================================================================

primereceiver
=============

Microwatt lock-in impedance receiver channel, SKY130

1 Description
-------------

primereceiver is one receiver channel for electrochemical impedance
spectroscopy on a wearable patch. It holds an electrode pad at a fixed
potential, takes the electrode current into a gain-boosted common-gate
transimpedance stage, copies the current through cascoded mirrors into two
double-balanced Gilbert mixers, and delivers the in-phase and quadrature
components of the current as differential DC outputs. Quadrature clocks come
from a 4f reference sinusoid through an AC-coupled squarer and a Johnson
divide-by-4 of sky130_fd_sc_hd cells. A test mode replaces the electrode by an
on-chip resistor or MIM capacitor driven from a test pin, so a production
tester can check the channel with no liquid on the die.

The main characteristics are listed below.

=================================  =================================================================
Characteristic                     Value
=================================  =================================================================
Process                            SKY130, 1.8 V devices, sky130_fd_sc_hd cells
Excitation frequency f             100 Hz to 100 kHz
Supply                             1.62 V to 1.98 V, 1.8 V nominal
Temperature                        0 C to 70 C
Supply power at 100 kHz            66.6 uW typical (90 uW limit)
Admittance accuracy at 10 kHz      0.094 % and 0.079 deg worst corner, after one-point calibration
Input impedance at 100 kHz         396 Ohm worst corner
Input noise at 10 kHz              2.50 pA/rtHz worst corner (.noise estimate, settled state)
Area of the drawn blocks           tia 46356 um^2, mirror 4746 um^2, mixer 2537 um^2 (two used)
=================================  =================================================================

2 Operation
-----------

2.1 Signal path
~~~~~~~~~~~~~~~

The far side of the electrode is driven at VCM plus a sinusoid at f. The
booster amplifier senses the selected source and drives the gate of the
common-gate PMOS M_CG, whose source is the input node X, so the pad stays at
VCM and the electrode current flows into M_CG. A PMOS current source of
I_B = 5 uA biases X, and M_CG carries I_B plus the signal into an NMOS
diode at D. A replica branch without input makes DR, whose gate voltage is
filtered below 1 kHz. Cascoded NMOS mirrors copy D into the signal legs and
DR into the replica legs of the two mixers, with a ratio of one. Each mixer
commutates its legs into two res_high_po loads of 82 kOhm, so its output
carries the product of the input current and a square wave at f.

2.2 Clock path
~~~~~~~~~~~~~~

REFIN, a 4f sinusoid, is AC coupled into a starved inverter that decides
against a replica level, and a Schmitt trigger makes CK4. The divider's two
flip-flops count CK4 in Johnson order, so LOI rises on the first rising CK4
edge after RESET_N is released and LOQ one CK4 period later. LOQ therefore
lags LOI by 90 degrees of f.

2.3 Admittance computation
~~~~~~~~~~~~~~~~~~~~~~~~~~

The admittance is computed off the IP. Both differential outputs are averaged
over whole periods of f, the result with the excitation off is subtracted,
and one calibration against a 50 kOhm resistor at the pad scales the result:

    V = (OUTIP - OUTIN) - j (OUTQP - OUTQN)
    Y = (V_el - V_off) / (V_cal - V_off) / 50 kOhm

The minus sign follows from LOQ lagging LOI. The calibration removes the
channel's gain and its phase at f, including the pole at D and the clock
path's delay.

The measured periods must start after the electrode's own switch-on
transient has decayed. Its time constant is C_DL times R_S in parallel with
R_CT, 2.04 us at 27 C and 4.07 us at 0 C for the electrode of section 4, and
a wait of seven time constants after the excitation starts leaves 0.1 % of
the transient. At 100 kHz that is 1.43 periods at 27 C and 2.85 periods at
0 C, and at 10 kHz and below it is under a quarter period. The measurement
code takes the wait in periods (primereceiver/demod.py, settled_start), and
the band bench's 100 kHz point waits seven time constants at its corner's
temperature. An electrode with a larger R_S C_DL needs a longer wait: a
quarter-period wait at 100 kHz leaves up to 1.5 degrees with published
fitted electrodes whose R_S C_DL reaches 13 us.

3 Pins
------

The pins of ``receiver`` are listed below.

==========================  =============  ===============================================
Pin                         Kind           Use
==========================  =============  ===============================================
VDD, VSS                    supply         1.62 V to 1.98 V
IBIAS                       bias input     1.0 uA sourced from VDD into the pin
VCM                         analog input   electrode DC potential, 1.25 V
ELEC                        analog input   electrode pad, held at VCM
VTEST                       analog input   test excitation, VCM plus the test signal
TEST                        static logic   1 selects an on-chip reference
TESTCAP                     static logic   1 selects C_REF (40 pF with 5 kOhm), 0 R_REF
                                           (200 kOhm)
REFIN                       analog input   4f sinusoid, 100 mV peak or more, AC coupled
RESET_N                     logic          divider reset, active low (section 5)
OUTIP, OUTIN, OUTQP, OUTQN  analog output  mixer outputs with DC content, 2 pF load each
==========================  =============  ===============================================

4 Operating conditions
----------------------

Every figure of this datasheet was simulated under the conditions below.

==============================  ==========================================================
Condition                       Value
==============================  ==========================================================
Supply                          1.62 V to 1.98 V
Temperature                     0 C to 70 C
Bias current                    1.0 uA
Excitation                      20 mV peak at f, 100 Hz to 100 kHz
Reference                       4f sinusoid, 100 mV peak through 10 kOhm
VCM source                      1.25 V through 10 kOhm
Output load                     2 pF on each output
Electrode                       Randles cell of a 40 um square electrode in 100 mM
                                1:1 salt: C_DL 250 pF, R_CT 517 kOhm, R_S 8.3 kOhm at 27 C
==============================  ==========================================================

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and
capacitors high) and ff (1.98 V, 70 C, resistors and capacitors low).

5 Reset and calibration sequence
--------------------------------

After power-up, and after any stall or dip of the supply, the channel is
ready for the test mode's sequence 2 ms after the supply last reaches its
level, and a calibration must start no earlier than 5 ms after it. The
squarer's power-on release and a later step of the supply leave the mean of
its input off its trip point, and the LO phase settles with it, with a time
constant of up to 0.8 ms at ss. Five milliseconds after the supply reaches
its level the LO lag left is at most 0.047 degree of f at any corner, after
ramps of 1 us and 1 ms, a stall at 1.3 V and dips to 1.2 V
(doc/tester_procedure.rst, section 3.2).

The divider starts in a fixed state only when RESET_N is released. RESET_N
must be pulsed low after every start or retune of the reference and released
one eighth of a period of f after a rising zero crossing of the excitation,
midway between two rising CK4 edges. Calibration and measurement must use
the same release phase. Without the pulse the divider keeps the state of its
last count, and a calibrated phase can turn by a multiple of 90 degrees.

The same holds after any dip of the supply. The power-on circuit fires again
on the return and restores the bias within 1000 us, but the divider can
gain or lose counts while the supply is low, and a dip to 1.2 V for 100 us
turned LOI by 90 degrees at tt in the startup_ramp bench. After any supply
dip RESET_N must be pulsed as above and the channel calibrated again, no
earlier than 5 ms after the supply returns; the
bench shows that the pulse brings LOI back to within 1 degree of its phase
before the dip at every corner.

6 Electrical characteristics
----------------------------

Every figure of this section comes from one ``signoff run
signoff/primereceiver.toml`` (and, for the drawn blocks, ``signoff run
signoff/BLOCK.toml``), run by ``.ci/run`` in a clean clone on eight cores at
commit 47d7472, unless a row names another run. (1) The start-up records of the
startup_ramp bench, which that run stopped at signoff's 30-minute limit,
come from ``signoff sim`` at tt, ss and ff at commit e020513 (README,
section 3), and the clean-clone run of commit c982da2 met them with the
same figures. (2) In that run the noise bench's operating point fell back to
a transient one, and ss and ff read 0.58 and 0.75 pA/rtHz in another bias
state; the settled channel reads 2.26 and 2.50 pA/rtHz there
(signoff/pending, noise_operating_point). signoff's report words
these rows "on the schematic" because the benches still hold cells with no
layout (input_select, ref_squarer, bias and the divider); the source column
names the netlists.

The source column names the netlist of each figure, as listed below. Each
figure is the worst over the corners or samples named.

==============  ==============================================================
Source          Netlist
==============  ==============================================================
extracted       the whole channel with tia, mirror and mixer extracted from
                their layouts (capacitance only), input_select, ref_squarer
                and bias on the schematic, and the divider as written from the
                flow's routed netlist; the channel is signed off so
schematic       ref_squarer on the schematic and the divider as above, with
                no drawn block in the bench
model           the Python model, with its parameters from block simulations
                of the same netlists at the same corner
Icarus          the divider's testbench or reset test in Icarus Verilog, on
                the RTL or on the flow's routed netlist
flow            the divider through the kit's stock OpenROAD flow, timed at
                the kit's slow and fast Liberty corners with a 5 % derate
==============  ==============================================================

6.1 Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows of the specification are listed below.

======================================================================  =================  ====================  ==============  ===================
Parameter                                                               Limit              Result                Worst at        Source
======================================================================  =================  ====================  ==============  ===================
Admittance magnitude error, 10 kHz, every corner                        at most 3 %        0.094 %               ff              extracted
Admittance phase error, 10 kHz, every corner                            at most 3 deg      0.079 deg             ss              extracted
Admittance magnitude error, 10 kHz, 10 mismatch samples                 at most 3 %        0.26 %                tt, sample 2    extracted
Admittance phase error, 10 kHz, 10 mismatch samples                     at most 3 deg      0.21 deg              tt, sample 10   extracted
Admittance magnitude error, 100 Hz and 100 kHz, typical                 at most 3 %        1.15 %                tt              extracted
Admittance phase error, 100 Hz and 100 kHz, typical                     at most 3 deg      1.54 deg              tt              extracted
Test mode, C_REF minus R_REF phase, 10 kHz, every corner                88 to 92 deg       89.07 deg             ss              extracted
Test mode, 10 mismatch samples                                          88 to 92 deg       89.15 deg             tt, sample 7    extracted
Input impedance, 100 kHz, every corner                                  at most 1000 Ohm   396 Ohm               ff              extracted
Input impedance, 100 kHz, stretch                                       at most 300 Ohm    396 Ohm, missed       ff              extracted
Booster loop phase margin, electrode at the input                       at least 45 deg    82.9 deg              ff              extracted
Input noise, 10 kHz, electrode as source (.noise, mixers in one phase)  at most 4 pA/rtHz  2.37 pA/rtHz (2)      tt              extracted
Input noise, 10 kHz, stretch                                            at most 2 pA/rtHz  2.37 pA/rtHz, missed  tt              extracted
Input amplitude at 1 dB output compression, 100 kHz                     at least 2.5 uA    6.89 uA               ff              extracted
I/Q quadrature error, 100 kHz, every corner                             at most 1 deg      0.025 deg             tt              extracted
I/Q quadrature error, 10 mismatch samples                               at most 1 deg      0.043 deg             tt, sample 3    extracted
Supply power, 100 kHz, typical                                          at most 90 uW      66.6 uW               tt              extracted
Start-up to running clocks, settled bias and pad                        at most 1000 us    401 us                ff              extracted
Mixer output offset, one sigma, before calibration                      reported           0.598 mV              tt, 20 samples  extracted
Model against transistors, raw electrode phase, 10 kHz                  at most 1 deg      0.061 deg             ss              model and extracted
Divider testbench failures                                              at most 0          0                     no corner       Icarus, RTL
Divider outputs unknown after reset                                     at most 0          0                     no corner       Icarus, RTL
Divider setup slack, slow and fast, 5 % derate                          at least 0 ns      1250.1 ns             slow Liberty    flow
Divider hold slack, slow and fast, 5 % derate                           at least 0 ns      0.242 ns              fast Liberty    flow
Divider detailed-route violations                                       at most 0          0                     no corner       flow
======================================================================  =================  ====================  ==============  ===================

6.2 Rows of the design review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project's own rows, which cover the design review's findings, are
listed below from the same run.

=======================================================================  =================  ===============  ============  ====================
Parameter                                                                Limit              Result           Worst at      Source
=======================================================================  =================  ===============  ============  ====================
Booster phase margin, 50 kOhm at the pad                                 at least 45 deg    59.8 deg         ff            extracted
Booster phase margin, R_REF selected                                     at least 45 deg    63.7 deg         ff            extracted
Booster phase margin, C_REF selected                                     at least 45 deg    60.7 deg         ff            extracted
Booster phase margin, pad open                                           at least 45 deg    48.7 deg         ff            extracted
Pad DC potential from VCM                                                at most 5 mV       0.20 mV          ff            extracted
Pad DC potential from VCM, 10 mismatch samples (reported)                at most 5 mV       8.37 mV, missed  tt, sample 3  extracted
Admittance magnitude error, 100 Hz and 100 kHz, every corner (reported)  at most 3 %        2.38 %           ff            extracted
Admittance phase error, 100 Hz and 100 kHz, every corner (reported)      at most 3 deg      1.69 deg         ff            extracted
Supply power, 100 kHz, every corner (reported)                           at most 90 uW      75.2 uW          ff            extracted
Current-source headroom above V_DS,sat                                   at least 0.05 V    0.17 V           ss            extracted
M_CG gate level above the booster's floor                                at least 0.3 V     0.75 V           ss            extracted
Front-end input noise, 10 kHz, tia and mirror alone (reported)           at most 4 pA/rtHz  2.39 pA/rtHz     ff            extracted
Electrode phase after a retune and a RESET_N pulse                       at most 3 deg      0.046 deg        tt            extracted
Test mode in one transient, C_REF measured first                         88 to 92 deg       89.09 deg        ss            extracted
Test mode in one transient, R_REF measured first                         88 to 92 deg       89.15 deg        ss            extracted
Magnitude error 0.5 ms after a 0.1 V supply step                         at most 3 %        0.161 %          ss            extracted
Phase error 0.5 ms after a 0.1 V supply step                             at most 3 deg      0.24 deg         ss            extracted
LOI phase drift over 200 ms after power-up, 100 Hz                       at most 1 deg      0.10 deg         ss            schematic
Ready after a 1 us supply ramp, from the end of the ramp                 at most 1000 us    397 us           ff            extracted (1)
Ready after a 1 ms supply ramp, from the end of the ramp                 at most 1000 us    201 us           tt            extracted (1)
Ready after 1 ms stalled at 1.3 V, from the end of the ramp              at most 1000 us    334 us           ff            extracted (1)
Ready after a dip to 1.2 V for 100 us, 1 us return                       at most 1000 us    344 us           ff            extracted (1)
Ready after a dip to 1.2 V for 100 us, 10 us return                      at most 1000 us    338 us           ff            extracted (1)
LOI phase after a dip and a RESET_N pulse, both returns                  at most 1 deg      0.44 deg         ss            extracted (1)
Supply less the power-on detector's level, 1 ms ramp                     at least 0.1 V     0.128 V          ss            extracted (1)
Power-on detector and timer current, released                            at most 100 nA     57.8 nA          ff            extracted
Divider testbench failures, routed netlist                               at most 0          0                no corner     Icarus, flow netlist
Divider outputs unknown after reset, routed netlist                      at most 0          0                no corner     Icarus, flow netlist
Model's worst calibrated magnitude error, 100 Hz to 100 kHz              at most 3 %        2.20 %           ff            model
Model's worst calibrated phase error, 100 Hz to 100 kHz                  at most 3 deg      1.80 deg         ff            model
=======================================================================  =================  ===============  ============  ====================

6.3 Drawn blocks
~~~~~~~~~~~~~~~~

Each drawn block is signed off alone in a configuration of kind analog, in
the same CI run. The figures are listed below.

======  ==========  =================================  ====  ====  ====
Block   Area        Row                                tt    ss    ff
======  ==========  =================================  ====  ====  ====
tia     46356 um^2  Zin at 100 kHz, at most 1000 Ohm   355   354   381
mirror  4746 um^2   1 dB compression, at least 2.5 uA  6.79  7.01  6.58
mixer   2537 um^2   1 dB compression, at least 2.5 uA  6.69  6.87  6.52
======  ==========  =================================  ====  ====  ====

7 Model figures
---------------

The Python model (primereceiver/model.py, doc/model.rst) describes the
channel by the input impedance of the boosted common-gate stage, the current
path's poles at D and in the mirror, the mixers' conversion gain, the LO
delay and quadrature error, and the noise sources referred to the input. The
model bench of the same CI run takes its parameters at each corner from
block simulations of the drawn blocks extracted and the other blocks on the
schematic, and runs the whole channel once to compare the raw electrode phase
at 10 kHz. Its figures are listed below. Every row comes from the model
except the second, which comes from the channel's transistors (extracted).

=======================================================  ======  ======  =====
Figure                                                   tt      ss      ff
=======================================================  ======  ======  =====
Raw electrode phase at 10 kHz, model (deg)               -11.99  -19.50  -8.39
Raw electrode phase at 10 kHz, transistors (deg)         -11.99  -19.48  -8.38
Model against transistors (deg)                          0.008   0.023   0.008
Input impedance at 100 kHz (Ohm)                         372.3   374.3   397.7
LO delay after the reference edge (ns)                   926.6   920.7   856.9
Worst calibrated magnitude error, 100 Hz to 100 kHz (%)  1.34    0.52    2.17
Worst calibrated phase error, 100 Hz to 100 kHz (deg)    1.51    0.89    1.80
Input noise at 10 kHz, one phase (pA/rtHz)               2.32    2.21    2.48
Input noise at 10 kHz, switching channel (pA/rtHz)       2.50    2.38    2.66
Minimum detectable admittance, 10 kHz, 1 s (nS)          0.125   0.119   0.133
Minimum detectable admittance, 10 kHz, 10 ms (nS)        1.25    1.19    1.33
Compression limit at the pad (uA)                        7.42    7.25    7.61
Dynamic range, 10 kHz, 1 s (dB)                          129.4   129.7   129.1
=======================================================  ======  ======  =====

The minimum detectable admittance is the noise-equivalent admittance at
20 mV of excitation after averaging over the time given, and the dynamic
range is the compression limit over the noise in 1 s. Records too long for
CI (the band at 301 frequencies, linearity, noise spectra and calibration)
come from the model with ``make model`` and are given in
doc/model_records.rst.

8 Typical curves
----------------

The first three curves below are transistor simulations of the whole channel
with tia, mirror and mixer extracted, at tt, ss and ff, from ``make curves``
(doc/curves.rst names each run and its commit, which still had the earlier
hand netlist of the divider). The last is the model's. Each plot is drawn by
the script of the same name in doc/plots.

.. figure:: plots/input_impedance.png

   Input impedance at the pad against frequency, electrode attached
   (doc/plots/input_impedance.py).

.. figure:: plots/input_noise.png

   Input-referred current noise against frequency, electrode as the source,
   mixers held in one phase (.noise estimate, doc/plots/input_noise.py).

.. figure:: plots/compression.png

   Demodulated output against pad current amplitude at 100 kHz, with the
   1 dB compression points (doc/plots/compression.py).

.. figure:: plots/admittance_error.png

   Calibrated admittance error against frequency, model at tt, ss and ff
   with the band bench's transistor points (doc/plots/admittance_error.py,
   from ``make model``).

9 Test mode
-----------

With TEST = 1 the pad switches open and R_REF or C_REF connects VTEST to the
input. The production test measures the phase of the C_REF current against
the R_REF current at 10 kHz, which must lie within 90 +/- 2 degrees.
doc/tester_procedure.rst gives the pin settings, the sequence, the
computation, the margins at each corner and under mismatch, the test time
and the diagnosis of a failure.

10 Layout
---------

tia, mirror and mixer are drawn by Magic scripts (layout/) from the kit's
device generators, with DRC clean in the kit's KLayout and Magic decks and
LVS matched. The mixer's loads are in common centroid, eight segments each,
interleaved with dummies at the ends. The mirror legs, the booster pair and
the current sources are interdigitated or in ABBA order with dummies.
doc/layout_tia.rst, doc/layout_mirror.rst and doc/layout_mixer.rst describe
each block. The divider is placed and routed by the kit's stock OpenROAD
flow on a 50 um by 50 um die (doc/divider.rst). input_select, ref_squarer
and bias are not drawn.

.. figure:: plots/layout_tia.png

   tia, 212.5 um by 218.2 um (doc/plots/layout_png.py).

.. figure:: plots/layout_mirror.png

   mirror, 135.1 um by 35.1 um.

.. figure:: plots/layout_mixer.png

   mixer, one of two.

11 Open items
-------------

The items below are not met, or are held open, and each stands in
signoff/pending, which CI prints. None is a binding row of the
specification at the sign-off corners.

=====================================  ===================  ==================  ==============================================
Item                                   Target               Best figure         Note
=====================================  ===================  ==================  ==============================================
Input impedance at 100 kHz, stretch    300 Ohm              396 Ohm at ff       more booster bandwidth cuts the open-pad
                                                                                phase margin (48.7 deg at ff)
Input noise at 10 kHz, stretch         2 pA/rtHz            2.50 pA/rtHz at ff  booster pair and the bias filter resistors
                                                                                dominate (doc/noise.rst)
Pad DC from VCM under mismatch         5 mV (reported row)  6.15 mV             four recorded attempts
                                                                                (doc/failure_dc_hold_mismatch.rst)
Band at ss, 1.62 V, 70 C (a crossing   3 % and 3 deg        4.55 %, 2.20 deg    design review DR-14, doc/crossings.rst
outside the sign-off corners)                               at 100 kHz
Open-pad booster margin at ss,         45 deg               44.98 deg           design review DR-26, tia extracted; 48.6 deg
1.62 V, 0 C, low passives (a                                                    with the tia on the schematic
crossing)
CPU time of a clean-clone .ci/run      200 minutes          325 minutes         commit 0cea4b2, doc/failure_ci_time.rst
=====================================  ===================  ==================  ==============================================

A further row records a fault of the sign-off tool: Magic's extraction
adds about 4.5 % of each MIM unit's capacitance again between its plates,
which every row passes with.
