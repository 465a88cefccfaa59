.. ==========================================================================
.. model.rst   Behavioural model of the channel and its bench
.. ==========================================================================

Channel model
=============

1 Model
-------

primereceiver/model.py describes the channel as a chain of small-signal
blocks whose parameters come from block decks at one corner. Phasors use the
cosine convention, and the bench's excitation, a sine of 20 mV peak that
starts at a whole number of periods, is -j E at the electrode's far side.

1.1 Input stage
~~~~~~~~~~~~~~~

The booster holds the pad against the common-gate stage, whose open-loop
impedance 1/gm_CG + R_force has a pole at node X. The pad sees

.. code-block:: text

   Zin(f)   = R_open / ((1 + jf/f_x) (1 + A(f)))
   A(f)     = A0 / ((1 + jf/f_b) (1 + jf/f_2))
   I_pad    = -j E / (1/Y + R_exc + Zin || C_pad)

with R_exc = 10 Ohm and C_pad = 1 pF as in the benches.

1.2 Current path
~~~~~~~~~~~~~~~~

The pad current reaches node D through M_CG, where the long diode and the
four mirror gates form the D pole, and the mirror copies v(D) into the legs.
The mixers see the signal leg less the replica leg.

.. code-block:: text

   k(f, a)  = R_D g_leg / ((1 + jf/f_D) (1 + jf/f_m)) * (1 + beta (f/100 kHz)^2 (a/I_B)^2)

The last factor is the large-signal loss near the top of the band
(failure_model_large_signal.rst). The common-gate branch carries I_B plus the
signal and stops at zero current, so the fundamental of an input of x I_B
peak falls, for x > 1, as b1/x with t_c = arccos(-1/x) and
b1 = (2 sin t_c + x (t_c + sin t_c cos t_c)) / pi. Its 1 dB point is
x = 1.496.

1.3 Mixers and LO
~~~~~~~~~~~~~~~~~

LOI rises on the first CK4 edge after RESET_N, which follows the reference's
rising crossing t_edge by the delay tau_LO of the squarer and divider. A leg
current difference c pulls down the output that its switch selects, so the
averaged outputs are

.. code-block:: text

   phi_I    = -w (t_edge + tau_LO) - pi/2
   phi_Q    = phi_I - pi/2 - eps
   VI - jVQ = -(2/pi) R_L eta [Re(c' exp(-j phi_I)) - j Re(c' exp(-j phi_Q))],  c' = c exp(j phi_m)

with eps the quadrature error, eta the conversion gain over (2/pi) R_L and
phi_m the mixer's own phase. The raw phase is the phase of VI - jVQ for the
electrode, and the calibrated admittance is the ratio of the electrode's
output to the 50 kOhm resistor's, over 50 kOhm. The output pole and the
mixer offset are parameters of the file. Neither enters a whole-cycle average
of the excitation-on less excitation-off outputs.

1.4 Noise
~~~~~~~~~

The input-referred current noise with the mixers in one phase, as .noise
sees it, is

.. code-block:: text

   i_n^2    = (e_n^2 + e_sel^2 + 4kT R_VCM) |Y_s|^2 + 4kT Re(Y) + 2 4kT / (R_L k^2)
              + S_cs + S_cg + S_diode + S_bias + (S_legs + S_replica + S_switch) |k0/k|^2

where Y_s is the source through R_exc in parallel with the pad capacitance,
e_n the booster's density, e_sel that of the input select's switches, and
each S a group of devices, referred to the pad. Every group has a white and a
flicker level, and the bias and replica groups add parts behind their bias
filter and behind the booster loop (failure_model_noise_shape.rst). The
switching channel also takes noise from each odd harmonic n f with weight
1/n^2 through k(nf), up to 1 MHz, and the loads' white noise reaches the
average directly, which for white noise gives pi^2/8 of the one-phase power.
The smallest admittance that a measurement can see after averaging over T is
Y_min = sqrt(S_clocked / T) / E, and the dynamic range is the 1 dB
compression amplitude over sqrt(S_clocked / T).

2 Parameters
------------

primereceiver/model_bench.py is the command bench ``model`` of
signoff/primereceiver.toml. At each corner it writes four decks into its run
folder that include signoff's header and netlist (tia, mirror and mixer
extracted, input_select, ref_squarer, divider and bias on the schematic),
runs each in ngspice on one thread, two decks at a time (the front-end
decks, then the two transients), fits the parameters and writes them to
model_parameters.json there, with a value and a unit for each. The model
refuses a file that is missing, garbled, not JSON, lacks a parameter, holds
a value that is not a finite number or has a unit other than its own. The
decks are listed below.

==================  ========================================  ===================================  ======================================
Deck                Blocks                                    Analysis                             Parameters
==================  ========================================  ===================================  ======================================
model_front         input_select, tia, bias, mirror and both  .op, .ac from 10 Hz to 10 MHz with   R_open, f_x, A0, f_b, f_2, R_D, f_D,
                    mixers in one phase, electrode at the     the loop closed and open, .noise     g_leg, f_m, I_B, R_L, f_o and every
                    pad                                       from 100 Hz to 100 kHz               noise group
model_large_signal  as model_front, electrode and 50 kOhm     transient at 100 kHz, band bench's   beta
                    side by side                              plan
model_clock         ref_squarer, divider, both mixers fed by  transient at 10 kHz, admittance      tau_LO, eps, eta, phi_m, mixer offset
                    the mirror from copies of the tia diode   bench's reference and reset plan
model_channel       receiver with the electrode               transient at 10 kHz as the           raw phase on transistors
                                                              admittance bench's electrode run
==================  ========================================  ===================================  ======================================

The LO delay comes from the bench's own plan, reference sine from t = 0 and
RESET_N released at 0.125 periods, and the clock deck measures it over the
same window, 3 to 4 periods, that the channel's outputs are averaged over.
Nothing is taken from the channel transient, which serves only for the
comparison.

The LO delay tau_LO and the mixers' conversion phase phi_m at 10 kHz come
from the model_clock transient, which runs the same squarer, divider and
mixers as the channel under the same reference and reset plan. The clock
path's phase therefore enters the model and the channel from simulations of
the same cells, and the agreement row checks the front end's prediction
(input impedance and the current path's lag), not the clock path's.

3 Agreement with the transistors
--------------------------------

The locked row model_phase_agreement holds the model's raw electrode phase
at 10 kHz against the channel's, within 1 degree. The figures below come
from ``signoff sim signoff/primereceiver.toml model --corner tt,ss,ff
--samples 0 --out build/model`` (extracted tia, mirror and mixer), with the
wall time of each corner's four decks on a shared eight-core machine, one
after another on one core each. signoff's own extraction before the first
corner is not counted. With the two transients side by side, as the bench
now runs them, the whole ``signoff sim`` at tt took 119 s.

=========================================  ===========  ===========  ===========
Figure                                     tt           ss           ff
=========================================  ===========  ===========  ===========
model_raw_phase_deg                        -11.958      -19.452      -8.375
transistor_raw_phase_deg                   -11.950      -19.437      -8.367
phase_error_deg                            0.008        0.015        0.008
model_lo_delay_ns                          937.7        935.9        862.1
model_transfer_phase_10k_deg               -1.001       -0.935       -1.110
model_zin_100k_ohm                         372.3        374.3        397.7
block_zin_100k_ohm (front-end deck)        371.1        373.2        396.2
model_noise_fit_pct                        8.1          4.8          10.1
wall time (s)                              138          134          171
=========================================  ===========  ===========  ===========

The raw phase is -90 degrees of the excitation, plus the electrode's phase,
less the current path's lag (about 1 degree at 10 kHz, from the D pole near
650 kHz), plus w tau_LO (3.4 degrees at 10 kHz). Nearly all of the LO delay is in the
reference squarer (at tt CK4 rises 0.92 us after the reference's crossing,
and the divider adds a few nanoseconds), and without it the model would miss
by 3.1 to 3.4 degrees. Zin turns the electrode current by under
0.05 degree at 10 kHz.

The runs of this table were made with the earlier hand netlist of the
divider, before cells/divider.spice was generated from the flow
(divider.rst), and with the nine-period plan of the earlier benches. The CI
run of commit a71e7f5, with the generated netlist and the present plan,
gives 0.008, 0.023 and 0.008 degrees at tt, ss and ff (datasheet,
section 7). The model's figures from the CI run with the generated
netlist are given in the datasheet, section 7, and the records below were
written by ``make model`` at commit 1b8f675 with the generated netlist. The
records' figures moved by at most 0.3 ns of LO delay, 0.0001 degree and
0.001 % from those of the hand netlist.

4 Records
---------

doc/model_records.rst holds the records that the model makes from the three
parameter files, written by ``make model`` with the band bench's transistor
points beside them, and doc/plots/admittance_error.png draws the band. The
headline figures are listed below, each at the worst of tt, ss and ff, and
each from the model except the band bench's.

===========================================================  ===================  ==================
Figure                                                       Result               Limit
===========================================================  ===================  ==================
calibrated error, 100 Hz to 100 kHz, steady state            2.17 %, 1.80 deg     3 %, 3 deg
band bench at 100 kHz, extracted (transistors, ff)           2.40 %, 1.69 deg     3 %, 3 deg
input noise at 10 kHz, one phase                             2.48 pA/rtHz (ff)    4 pA/rtHz
input noise at 10 kHz, switching channel                     2.66 pA/rtHz (ff)
Y_min at 10 kHz, 1 s average (0.5 Hz bandwidth)              0.133 nS (ff)
Y_min at 10 kHz, 10 ms average (50 Hz bandwidth)             1.33 nS (ff)
1 dB compression at the pad                                  7.25 uA (ss)         2.5 uA
dynamic range at 10 kHz, 1 s average                         129.1 dB (ff)
===========================================================  ===================  ==================

The electrode's 15.5 uS at 10 kHz therefore reads with a signal-to-noise
ratio of about 100 dB in a 1 s average. At 100 Hz, where the electrode's
admittance is 1.9 uS and the bias and replica filters let their flicker
noise through, Y_min is 0.68 nS at tt in 1 s. The calibration record shows
that a calibration resistor 1 % above its value moves the magnitude by 1 %
and the phase by under 0.01 degree, and that a smaller calibration resistor
raises the error at 100 kHz because Zin then matters more to the
calibration current.

5 Planted fault
---------------

tests/faults/force_switch_width.patch writes the pad's force switch PMOS in
input_select 1 um wide instead of 10 um. The switch resistance sits inside
the booster loop, so Zin at 100 kHz rises, and the row model_band_magnitude
(the model's worst magnitude error from 100 Hz to 100 kHz, at most 3 % at
every corner) catches it. It was checked on a copy of the project with the
layout built, at ff, where it reads 3.39 % against 2.17 % on the clean
design (Zin at 100 kHz 525 Ohm against 398 Ohm). The model still agrees with
the channel there (phase_error_deg 0.012), because both see the larger
switch resistance. At ff the locked input impedance row (1 kOhm) does not catch
it.

6 Limits
--------

The model and its records were run at tt, ss and ff with no mismatch
samples, and not at the crossings. The LO delay and the quadrature error are
measured at 10 kHz only. The raw phase is predicted at that frequency alone,
and the calibrated figures apply the quadrature error at every frequency,
where it changes them by under 0.002 % and 0.002 degree. The compression
limit is the clipping of the common-gate branch at its DC bias current,
7.25 to 7.61 uA at the pad. The compression bench reads 6.88 uA at ff at
100 kHz (README), where the large-signal loss of section 1.2 adds to the
clipping.
The noise groups are fitted between 100 Hz and 100 kHz and taken as white
above, up to the 1 MHz of harmonics that the switching channel counts. The
model is a steady-state model. The band bench's window still holds the
electrode's switch-on transient at 100 kHz, worth -0.4 % of magnitude at
0 C, which the records give as a separate row (failure_model_switch_on.rst).
