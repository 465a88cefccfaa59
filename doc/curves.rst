.. ==========================================================================
.. curves.rst   Datasheet curves of the channel at tt, ss and ff
.. ==========================================================================

Datasheet curves
================

1 Curves
--------

Three plots in doc/plots give the channel's main curves on transistors at
tt, ss and ff. Every curve comes from the whole channel (``receiver``) with
the tia, mirror and mixer extracted by Magic from build/layout (capacitance
only) and input_select, ref_squarer, divider and bias on the schematic. Each
plot is drawn by the script of the same name in doc/plots from the run
folders of its sweep.

===================  =======================================================  ============================  =====================
Plot                 Curve                                                    Deck                          Marked
===================  =======================================================  ============================  =====================
input_impedance.png  pad impedance magnitude and phase, 100 Hz to 1 MHz,      benches/plot_input_impedance  1 kOhm limit and
                     electrode at the pad, divider in reset                                                 300 Ohm stretch at
                                                                                                            100 kHz
input_noise.png      input-referred current noise, 100 Hz to 100 kHz,         benches/plot_noise            4 pA/rtHz limit and
                     electrode as the source, divider in reset                                              2 pA/rtHz stretch at
                                                                                                            10 kHz
compression.png      demodulated output magnitude against pad current         benches/plot_compression      2.5 uA limit, ideal
                     amplitude at 100 kHz, one transient an amplitude                                       line, 1 dB point
===================  =======================================================  ============================  =====================

The impedance and noise decks are the input_impedance and noise benches with
their one-point sweeps replaced by 20 points a decade, so 100 Hz, 10 kHz and
100 kHz are grid points. The input impedance is v(ELEC) over the pad current,
and the noise is the .noise output density at OUTIP - OUTIN divided by the
transimpedance from pad current to that output. ngspice has no periodic noise
analysis, and with the divider in reset the mixers stay in one phase, so the
noise curve is an estimate for the clocked channel and is labelled as such.
The compression deck is the compression bench with twelve amplitudes from
0.5 uA to 10 uA in place of six, closer together between 5.5 uA and 7.5 uA,
and is measured by the compression bench's own post. Each point of the curve
is the demodulated output \|VI - jVQ\| with the excitation-off result
subtracted, and the ideal line is the gain at 0.5 uA.

Up to about 1 kHz the pad impedance is under 10 Ohm. From 10 kHz to 300 kHz
it rises nearly in proportion to frequency at a phase of 80 to 87 degrees,
as the booster's loop gain falls, and it crosses 1 kOhm between 260 kHz (ff)
and 280 kHz (tt) on the sweep's grid. The noise has its minimum near 10 kHz
and rises toward both ends of the band (section 3). The noise sweep was not
broken down into device contributions, which doc/noise.rst gives at 10 kHz
alone.

2 Runs
------

``make curves`` draws the layout if needed, runs the three sweeps and draws
the three plots. Each sweep is one ``signoff sim`` of plots/primereceiver.toml,
which includes signoff/primereceiver.toml and adds the three plot benches,
so the cells, layout keys, models and corners are those of the sign-off. The
configuration is outside CI and holds no row. The commands of the target are
listed below, with the wall-clock time of one run of each on a shared
machine. The decks and the configuration of these runs are those of commit
9f0e697.

===================  ====================================================================  =========
Plot                 Command                                                               Wall time
===================  ====================================================================  =========
input_impedance.png  ``signoff sim plots/primereceiver.toml plot_input_impedance --corner    12 s
                     tt,ss,ff --samples 0 -j 2 --out build/plots/input_impedance``
input_noise.png      ``signoff sim plots/primereceiver.toml plot_noise --corner tt,ss,ff     13 s
                     --samples 0 -j 2 --out build/plots/input_noise``
compression.png      ``signoff sim plots/primereceiver.toml plot_compression --corner        11.2 min
                     tt,ss,ff --samples 0 -j 2 --out build/plots/compression``
===================  ====================================================================  =========

The whole ``make curves``, which drew the committed plots, took 12.8 min.

The corners are those of the sign-off, tt (1.8 V, 27 C), ss (1.62 V, 0 C,
resistors and capacitors high) and ff (1.98 V, 70 C, low), with no mismatch
sample. Each script reads OUT/spec/BENCH/CORNER for the three corners, takes
the corner's legend from the first line of the run's deck, and stops with a
message and a non-zero exit if a folder or data file is missing or garbled
or if the run's cells.spice does not hold the tia, mirror and mixer as
extracted. The scripts print the figures of section 3.

3 Results
---------

The figures read off the curves are listed below, one run at each corner.
Values between grid points are interpolated against log frequency, and the
1 dB point linearly in dB between the two amplitudes around it.

=============================================  ==========  ==========  ==========  ============================
Figure                                         tt          ss          ff          Limit (stretch)
=============================================  ==========  ==========  ==========  ============================
\|Zin\| at 10 kHz                              37.6 Ohm    37.7 Ohm    40.3 Ohm
\|Zin\| at 100 kHz                             371.1 Ohm   373.2 Ohm   396.1 Ohm   at most 1000 (300) Ohm
Zin phase at 100 kHz                           86.0 deg    85.8 deg    85.9 deg
Input noise at 100 Hz                          12.0        13.0        10.9        pA/rtHz
Input noise at 10 kHz                          2.37        2.26        2.50        at most 4 (2) pA/rtHz
Input noise at 100 kHz                         5.92        3.52        8.57        pA/rtHz
Input 1 dB compression at 100 kHz              7.04 uA     7.15 uA     6.90 uA     at least 2.5 uA
Small-signal gain, pad current to output       50.4 kOhm   56.7 kOhm   43.7 kOhm
=============================================  ==========  ==========  ==========  ============================

Each of the three limits is met at every corner. The stretch goals of 300 Ohm and
2 pA/rtHz are missed at every corner, as in the sign-off. The gain row is the
compression post's small_signal_gain_kohm of the same runs.

4 Agreement with the sign-off
-----------------------------

The sign-off figures of the README are the worst corner, ff, for all three
rows. The benches of those rows were also rerun at each corner from the same
tree, with ``signoff sim signoff/primereceiver.toml input_impedance noise
compression --corner tt,ss,ff --samples 0 -j 2 --out
build/plots/signoff_benches`` (3.9 min), so each corner has a sign-off figure
beside its curve. The table below gives both.

====================================  ===========================  ==========================  ======================
Figure                                Sign-off, ff (README)        Sign-off benches, tt/ss/ff  Curves, tt/ss/ff
====================================  ===========================  ==========================  ======================
\|Zin\| at 100 kHz, Ohm               396                          371.09 / 373.19 / 396.15    371.1 / 373.2 / 396.1
Input noise at 10 kHz, pA/rtHz        2.50                         2.369 / 2.259 / 2.503       2.369 / 2.259 / 2.503
Input 1 dB compression, uA            6.88                         7.036 / 7.149 / 6.883       7.037 / 7.147 / 6.895
====================================  ===========================  ==========================  ======================

The impedance and noise curves equal the sign-off benches at every corner,
because an AC or noise analysis is linear and the test frequencies lie on the
sweep's grid. The noise figures also equal the extracted row of
doc/noise.rst (2.37, 2.26 and 2.50 pA/rtHz).

The compression points differ by up to 0.012 uA, at ff. At the amplitudes
that both decks share (0.5, 2.5, 5.5, 7.0 and 8.5 uA) the demodulated outputs
agree within one part in 1e9 at every corner, so the difference comes from
the grid. At ff the gain is 0.26 dB down at 5.5 uA, 0.77 dB at 6.5 uA and
1.06 dB at 7.0 uA, so it falls faster toward 7 uA than a straight line from
5.5 uA. The sign-off deck interpolates across 5.5 to 7.0 uA and places the
1 dB point at 6.883 uA, and the finer plot grid places it at 6.895 uA between
6.5 and 7.0 uA. The sign-off figure is therefore slightly low, and both are
far above the 2.5 uA limit.
