.. ==========================================================================
.. clock_path.rst   Reference squarer, divider and their measured figures
.. ==========================================================================

Reference clock path
====================

1 Design
--------

The bench drives REFIN with a 4f sinusoid through 10 kOhm. ``ref_squarer``
turns it into the clock CK4, and ``divider`` divides CK4 by four into the
quadrature clocks LOI, LOIB, LOQ and LOQB that switch the two mixers.

1.1 Squarer
~~~~~~~~~~~

REFIN is AC coupled by a 1.6 pF cap_mim_m3_1 onto IN, the input of a
self-biased inverter (pfet_01v8_lvt and nfet_01v8, 0.42 um wide and about
20 um long). A pseudo-resistor of two diode-connected pfets in series, with
their wells on the middle node, feeds AMP back to IN and holds IN at the trip
point. A second, short-channel inverter (GAIN) and a six-transistor Schmitt
trigger follow, and one inverter drives CK4. CK4 rises as REFIN rises through
its mean.

The pseudo-resistor carries at most the V_SG = 0 leakage of one device,
about 1 pA at tt and 45 pA at ff. At 400 Hz AMP swings rail to rail, and a
stronger element would pull IN onto the trip point and stop the toggling, so
the element must stay below the 0.4 nA that the coupling capacitor passes at
400 Hz and 100 mV. That element would need tens of milliseconds to charge the
coupling capacitor after power-up, so a power-on circuit sets the bias
instead. Its node POR is high after a supply ramp and shorts IN to AMP
through an nfet, which biases the inverter exactly at its trip point. A
replica inverter sets a current that charges a 1.25 pF capacitor (TIMER).
When TIMER crosses the trip point of an inverter built like the first stage,
POR falls, a pfet latches TIMER high, and the replica is switched off. The
power-on circuit then draws no current.

The trip point moves by about 0.35 V for each volt of supply. A release
before the end of a slow supply ramp would leave IN below the final trip
point, and the pseudo-resistor could not follow. A 2 pF capacitor from VDD
into a diode-connected nfet therefore senses the supply slope, and a 1:30
mirror of that diode holds TIMER at 0 V while the supply still rises.

1.2 Divider
~~~~~~~~~~~

Two sky130_fd_sc_hd__dfrbp_1 form a Johnson counter, both clocked by CK4 with
RESET_B on RESET_N. The first stage takes Q_N of the second, and the second
takes Q of the first. After reset LOI rises on the first rising CK4 edge and
LOQ one CK4 period later, so LOQ lags LOI by 90 degrees of f. Every LO edge
comes from a rising CK4 edge, so the CK4 duty cycle does not enter the
quadrature.

Each of the four flip-flop outputs drives one sky130_fd_sc_hd__clkbuf_2. The
two outputs that feed a D input carry one extra gate load, so the other two
carry the A_N input of a sky130_fd_sc_hd__nand2b_1, the same 0.42 um inverter
as the D input, as a dummy. Every output therefore sees the same load, and
the I and Q sides have equal delays.

2 Device sizes
--------------

The squarer's devices and the reason for each size are listed below. Every
MOS carries drain and source junction areas.

==================  ======================  ================  ==================================================
Instances           Device                  W / L (um)        Reason
==================  ======================  ================  ==================================================
xcin                cap_mim_m3_1            28 x 28           about 90 % of REFIN reaches IN past the gate load
xamp_p, xamp_n      pfet_01v8_lvt, nfet     0.42 / 20, 19     0.15 uA of crowbar current at tt
xfb_in, xfb_amp     pfet_01v8_lvt           0.42 / 8          current saturates at 1 pA (tt) to 45 pA (ff)
xrep_p, xrep_n      as xamp                 0.42 / 20, 19     replica of the first stage
xtim1 to xtim4      pfet_01v8_lvt           0.42 / 20         about a quarter of the replica current
xctim               cap_mim_m3_1            25 x 25           POR falls 40 to 310 us after a 10 us ramp
xcslew              cap_mim_m3_1            32 x 32           senses the supply slope
xslew_d             nfet_01v8               0.42 / 4          diode of the slope sensor
xslew_m             nfet_01v8               3.15 / 1          30 times xslew_d, holds TIMER in a 1 ms ramp at ff
xpor_p, xpor_n      as xamp                 0.42 / 20, 19     POR trip point tracks the first stage
xgain_p, xgain_n    pfet_01v8_lvt, nfet     0.42 / 1          light load on AMP for gain at 400 kHz
xst_p1, p2, n1, n2  pfet_01v8_lvt, nfet     0.42 / 2          limits the Schmitt crowbar current
xst_pf, xst_nf      pfet_01v8_lvt, nfet     0.42 / 1          hysteresis feedback
xout_p, xout_n      pfet_01v8, nfet         1.0, 0.5 / 0.15   drives CK4, the wire and two clock pins
==================  ======================  ================  ==================================================

The first-stage nfets are 19 um long rather than 20 um because the ss model
of nfet_01v8 at W = 0.42 um, L = 20 um fails its operating point with every
node at 0 V, which is the state before a supply ramp.

3 Measured figures
------------------

All figures below are from schematic simulation. The quadrature error comes
from the quadrature bench, which runs the whole receiver from its operating
point, releases RESET_N at 6.25 us and measures the phase of each LO
fundamental at the mixer gates over two periods of f = 100 kHz from 8.75 us.
A run takes about 30 s on one core.

======================================  ======  ===========  =================================================================
Figure                                  Corner  Value        Command
======================================  ======  ===========  =================================================================
quadrature error                        tt      0.0002 deg   ``signoff sim signoff/primereceiver.toml quadrature --corner tt``
quadrature error, 10 mismatch samples   tt      0.0023 deg   the same command, worst sample
quadrature error                        ss      0.0004 deg   ``signoff sim signoff/primereceiver.toml quadrature --corner ss``
quadrature error                        ff      0.0037 deg   ``signoff sim signoff/primereceiver.toml quadrature --corner ff``
======================================  ======  ===========  =================================================================

The squarer and divider were also simulated alone, each from its own supply
source, with CK4 loaded by 10 fF of wire and each LO output by 30 fF. REFIN
was a 400 kHz or 400 Hz sinusoid of 100 mV or 0.9 V peak about 0.9 V through
10 kOhm, and the supply started from 0 V. These testbenches are not part of
the sign-off configuration, and they ran with the same trtol as the
quadrature bench. After start-up every run gave exactly one rising CK4 edge
per REFIN cycle, no edge at 30 % or 70 % of the supply that was missing at
50 %, and no CK4 pulse shorter than 0.24 of a REFIN period. That holds at
tt, ss and ff for both frequencies and both amplitudes from a 10 us ramp, and
at 400 kHz and 100 mV from ramps of 1 us, 100 us and 1 ms. It also holds at
four crossings (ss and ff, each at 1.62 V and 70 C and at 1.98 V and 0 C)
with 100 mV at both frequencies from a 10 us ramp.

The supply currents are averaged at 400 kHz with 100 mV peak, over ten REFIN
periods for the squarer and over two LO periods for the running divider.
The budgets are 2.0 uA for the squarer and 0.5 uA for the divider and LO
buffers, both at tt.

=========  ==========  =========
Corner     Squarer     Divider
=========  ==========  =========
tt         0.30 uA     0.043 uA
ss         0.11 uA     0.037 uA
ff         0.79 uA     0.051 uA
=========  ==========  =========

Start-up is timed from the start of the supply ramp to the first rising CK4
edge after which every CK4 period is within 1 % of the REFIN period, at
400 kHz and 100 mV. It includes the power-on interval, which ends when the
supply stops rising and the timer has run.

=========  =========  ==========  ===========  =========
Corner     1 us       10 us       100 us       1 ms
=========  =========  ==========  ===========  =========
tt         93 us      103 us      190 us       1065 us
ss         315 us     323 us      410 us       1285 us
ff         42 us      50 us       138 us       908 us
=========  =========  ==========  ===========  =========

At 400 Hz the same test is met between 2.5 and 5.0 ms after a 10 us ramp.
REFIN must first cross its mean after the power-on interval, each period
lasts 2.5 ms, and at ff the first period after the release is more than 1 %
short while the pseudo-resistor trims the bias.

4 Simulation settings
---------------------

With ngspice's default trtol of 7, the step control lets a CK4 edge and both
flip-flops settle within one step of 1 ns or more, and the Johnson counter
then skips or repeats a state (seen at tt with a 1 ns step limit in the whole
receiver). The quadrature bench sets trtol = 0.1, which cuts the step below
0.1 ns on every edge, and limits the step to 5 ns. Any bench whose figures
depend on the LO sequence needs the same setting.
