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

REFIN is AC coupled by a 1.6 pF cap_mim_m3_1 onto IN, the input of the
signal inverter (xamp). A second, short-channel inverter (GAIN), a
six-transistor Schmitt trigger and one inverter follow and drive CK4, which
rises as REFIN rises through its mean.

The decision level is the trip point of the signal inverter. Its pfet is fed
through a header from PBIAS, so the inverter is starved and its trip point is
the V_GS of its nfet at the header current. A replica inverter (xrpl) of the
same devices and header is diode connected, and its output VB equals that
trip point. Both headers take their current from a beta multiplier (xbm),
about 70 nA set by 1 MOhm of res_high_po and the 8:1 ratio of its nfets. This
current is PTAT and nearly free of VDD, so a supply step is common to the
signal inverter and its replica and moves both trip points by about 1 mV.

A transconductor (xgm) holds the mean of IN on VB. It is a subthreshold
nfet pair whose output is tied to its own input at IN, a conductance of about
5 nS. Its tail copies the multiplier's nfet at 1/200, so the conductance is a
PTAT current over V_T and varies little with temperature and process. With
the 1.75 pF on IN it settles an offset of the mean with a time constant of
about 0.6 ms at tt, 0.8 ms at ss and 0.4 ms at ff (section 1.2), and the
squarer decides at the mean of REFIN whatever REFIN's DC level. The time
constants are up to twice 1.75 pF over 5 nS. A likely reason is that the
swing of REFIN at IN, about 90 mV peak, spans the pair's linear range and
lowers its conductance averaged over a cycle; this was not simulated apart.
Because it
senses IN against VB and not the inverter's output, it cannot pull IN onto
the trip point, as a feedback element from AMP of that strength would at
400 Hz. Its output saturates at the tail current, about 0.35 nA at tt. Two
anti-parallel nfet diodes from IN to VB (xclamp) stay off within a few
hundred millivolts of VB. For a large REFIN they clip both peaks of IN alike,
so the mean of IN then settles as fast as at 100 mV instead of at the
transconductor's current limit.

The transconductor and the coupling capacitor form a high-pass, which leads
CK4 against REFIN. This phase lead is 35 to 60 degrees at 400 Hz of REFIN (9 to 15
degrees of f at f = 100 Hz) and falls inversely with frequency. It is fixed
for a given corner and temperature, so the calibration removes it. At
f = 100 Hz the LO phase changes by about 0.07 degree of f for each percent of
change in the conductance.

1.2 Power-on bias
~~~~~~~~~~~~~~~~~

A power-on circuit shorts IN to VB (POR high) after a supply ramp and
releases it once a timer capacitor (TIMER), charged from a replica inverter,
crosses an inverter's trip point. The release comes 48 to 322 us after a
10 us ramp. A 2 pF capacitor from VDD into a diode-connected nfet senses the
supply slope, and a 1:30 mirror of that diode holds TIMER at 0 V while the
supply still rises, so a slow ramp cannot end after the release. Once POR
falls, a pfet latches TIMER high, the timer replica is switched off, and the
circuit draws no current.

The beta multiplier also has a zero-current state. A 1:1 mirror of the slope
sensor's diode (xbm_kick) draws current from PBIAS while the supply rises,
which starts the multiplier. The kick ends with the ramp, so the multiplier
has settled again before the release.

Supply ramps of 1 us and 1 ms were also tried at ss and ff in a scratch
testbench of the squarer alone (CK4 loaded by 10 fF, REFIN at 400 kHz and
100 mV through 10 kOhm), outside the sign-off configuration. The squarer
started in every case, and after a 1 ms ramp the release came at 907 us (ff)
and 1285 us (ss) from the start of the ramp.

The release stores REFIN's instantaneous value on the coupling capacitor.
Released on a peak of REFIN, the mean of IN starts a full amplitude away from
VB, and the transconductor brings it back over several milliseconds, during
which CK4 and the LO move against REFIN. The power-up bench
(doc/tester_procedure.rst, section 3.2) runs the squarer with its clock
buffer after supply ramps, a stall and dips, REFIN at 40 kHz and 100 mV
through 10 kOhm, and the release at four phases of REFIN a quarter cycle
apart. The mean of IN less VB and the LO lag, each less its settled value
and the largest over the four phases, are given below after a 1 us ramp
(``make power-up`` at commit 966c78e, schematic squarer).

======  ==================  ==================  ==================  ==================
Corner  1 ms after ramp     2 ms                3 ms                5 ms
======  ==================  ==================  ==================  ==================
tt      -13.6 mV, 2.11 deg  -2.47 mV, 0.38 deg  0.45 mV, 0.07 deg   0.02 mV, 0.003 deg
ss      27.1 mV, 4.11 deg   8.06 mV, 1.20 deg   2.40 mV, 0.40 deg   0.22 mV, 0.047 deg
ff      -6.71 mV, 1.06 deg  0.60 mV, 0.11 deg   0.06 mV, 0.022 deg  0.003 mV, 0.028 deg
======  ==================  ==================  ==================  ==================

The LO lag is in degrees of f at f = 10 kHz, as an absolute value. After a
1 ms ramp the figures are within 0.7 degree of these, and after a stall at
1.3 V for 1 ms within 0.06 degree at ss. At tt and ff the stall's release
comes while the supply is at 1.3 V, and its step to the full supply leaves
at most 2.5 mV and 0.38 degree 1 ms later (tt). A dip to 1.2 V for 100 us
does not fire the power-on circuit again, and the return leaves at most
2.1 mV and 0.34 degree 1 ms later (ss). The channel is
therefore ready for the test mode 2 ms after the supply reaches its level
and for a calibration 5 ms after it (datasheet, section 5), and not at the
RESET_N release that follows the start-up row's 1 ms. Figures of about
0.03 degree and less are at the scatter of the runs' time step.

During the power-on interval the short to VB leaves the inverter's gain in
place, so at high reference frequencies CK4 can already toggle, with a
phase set by the switch and not by the mean of REFIN (the startup bench at
ss sees running LO clocks at 123 us, before the release at about 320 us). The phase is right only after the release, which
is one reason why RESET_N must be released after start-up.

1.3 Divider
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

These cells are instantiated by name in rtl/divider.sv, which the stock
OpenROAD flow places and routes, and cells/divider.spice is generated from
the routed netlist (divider.rst). The flow adds a clock tree of three
sky130_fd_sc_hd__clkbuf_1 and one sky130_fd_sc_hd__conb_1 that ties the
dummies' B inputs low. The figures of section 3 were taken with the earlier
hand netlist of the same eight cells, which had 5 fF of wire on each
flip-flop output.

2 Device sizes
--------------

The squarer's devices and the reason for each size are listed below. Every
MOS carries drain and source junction areas.

====================  ======================  ================  ====================================================
Instances             Device                  W / L (um)        Reason
====================  ======================  ================  ====================================================
xcin                  cap_mim_m3_1            28 x 28           about 90 % of REFIN reaches IN past the gate load
xbm_p1, xbm_p2        pfet_01v8_lvt           4 / 20            weak inversion, so the headers stay saturated at ss
xbm_n1, xbm_n2        nfet_01v8               8 / 1, 64 / 1     8:1 ratio, wide for the 1/200 tail copy
xbm_r1 to xbm_r4      res_high_po             0.35 x 250 each   1 MOhm in four drawn segments
xbm_kick              nfet_01v8               0.42 / 4          1:1 copy of the slope sensor's diode
xamp_h, xrpl_h        pfet_01v8_lvt           4 / 20            headers, copies of xbm_p1
xamp_p, xrpl_p        pfet_01v8_lvt           1 / 1             low V_SG, headroom for the header at 1.62 V
xamp_n, xrpl_n        nfet_01v8               0.42 / 19         VB near 0.7 V at every corner
xgm_a, xgm_b          nfet_01v8               1 / 4             subthreshold pair, 4 um against DIBL offset
xgm_pa, xgm_pb        pfet_01v8_lvt           0.42 / 20         mirror load
xgm_t1, xgm_t2        nfet_01v8               0.42 / 19 each    tail at 1/200 of xbm_n1, about 0.35 nA at tt
xclamp_u, xclamp_d    nfet_01v8               0.42 / 4          diodes that clip a large swing at IN symmetrically
xrep_p, xrep_n        pfet_01v8_lvt, nfet     0.42 / 20, 19     timer replica
xtim1 to xtim4        pfet_01v8_lvt           0.42 / 20         about a quarter of the replica current
xctim                 cap_mim_m3_1            25 x 25           release 48 to 322 us after a 10 us ramp
xcslew                cap_mim_m3_1            32 x 32           senses the supply slope
xslew_d               nfet_01v8               0.42 / 4          diode of the slope sensor
xslew_m               nfet_01v8               3.15 / 1          30 times xslew_d, holds TIMER in a 1 ms ramp at ff
xpor_p, xpor_n        as xrep                 0.42 / 20, 19     POR trip point
xbias                 nfet_01v8               0.42 / 0.5        short from IN to VB, 0.5 um to cut leakage
xgain_p, xgain_n      pfet_01v8_lvt, nfet     0.42 / 1          light load on AMP for gain at 400 kHz
xst_p1, p2, n1, n2    pfet_01v8_lvt, nfet     0.42 / 2          limits the Schmitt crowbar current
xst_pf, xst_nf        pfet_01v8_lvt, nfet     0.42 / 1          hysteresis feedback
xout_p, xout_n        pfet_01v8, nfet         1.0, 0.5 / 0.15   drives CK4, the wire and two clock pins
====================  ======================  ================  ====================================================

The ss model of nfet_01v8 at W = 0.42 um, L = 20 um fails its parameter
check, and a transient started with every node at 0 V then stops at its
first point. No nfet of that size is used, which is why the long nfets are
19 um and the tail is two of them in series.

3 Measured figures
------------------

All figures below are from schematic simulation, each from ``signoff sim
signoff/primereceiver.toml BENCH --corner C`` with the bench and corner
given.

3.1 Benches
~~~~~~~~~~~

The quadrature bench runs the whole receiver from its operating point,
releases RESET_N at 6.25 us and measures the phase of each LO fundamental at
the mixer gates over two periods of f = 100 kHz from 8.75 us.

The supply_step bench runs the whole receiver at 10 kHz as the admittance
bench does, with windows of one period. It calibrates against 50 kOhm at the
corner's supply, then steps the supply by 0.1 V in 1 us in the electrode
transient (up at tt and ss, down at ff) and measures the electrode 0.5 ms
after the step. The booster's input offset is compared between the two
transients before the step, because the step itself moves it by 25 to 33 uV
through the booster's supply rejection.

The lo_drift bench runs the squarer and divider alone, each LO net loaded by
two mixer switch gates and 15 fF of wire, with the reference at 400 Hz
(f = 100 Hz). The supply ramps from 0 V in 10 us. A first short run finds the
power-on release, and the reference phase is then chosen so that the release
falls on the negative peak of REFIN, which settled more slowly than the
positive one in short runs at every corner. RESET_N is released at the first
falling crossing of REFIN after 1 ms, and the phase of LOI against an ideal
LOI is taken over one period of f from there and again 200 ms later.

3.2 Results
~~~~~~~~~~~

The figures of the clock path at each corner are listed below.

==========================================  ==========  ==========  ==========  ==========
Figure                                      tt          ss          ff          Limit
==========================================  ==========  ==========  ==========  ==========
quadrature error (deg)                      0.0078      0.0050      0.0064      1
supply_step phase error (deg)               0.27        0.38        0.11        3
supply_step magnitude error (%)             0.081       0.009       0.078       3
lo_drift LOI phase drift (deg of f)         0.019       0.10        0.006       1
lo_drift LOI lead at start-up (deg of f)    11.80       9.22        14.74
power-on release (us)                       101         322         48
squarer supply current at 400 Hz (uA)       0.28        0.22        0.43        2.0 at tt
start-up to ready clocks and pad (us)       323         275         251         1000
==========================================  ==========  ==========  ==========  ==========

The quadrature error under mismatch at tt is at most 0.0077 degree over 10
samples. The supply current is averaged over the last period of f of the
lo_drift run and includes the power-on circuit, which draws nothing once
released. The start-up time comes from the startup bench, which runs the
whole receiver.

With REFIN at 0.9 V peak (``signoff sim signoff/primereceiver.toml lo_drift
--corner tt --at aref=0.9``) the clamps hold the LOI drift to 0.0007 degree
of f, with a lead of 9.15 degrees of f.

3.3 Run time
~~~~~~~~~~~~

Each run is one ngspice process on one core, timed on a shared eight-core
machine.

===========  ==========  ==========  ==========
Bench        tt          ss          ff
===========  ==========  ==========  ==========
supply_step  110 s       121 s       104 s
lo_drift     165 s       106 s       110 s
===========  ==========  ==========  ==========

4 Simulation settings
---------------------

With ngspice's default trtol of 7, the step control lets a CK4 edge and both
flip-flops settle within one step of 1 ns or more, and the Johnson counter
then skips or repeats a state (seen at tt with a 1 ns step limit in the whole
receiver). The quadrature bench sets trtol = 0.1, which cuts the step below
0.1 ns on every edge, and limits the step to 5 ns. Any bench whose figures
depend on the LO sequence needs the same setting. At 400 Hz of REFIN the
lo_drift bench also needs the tolerances of the admittance bench (reltol =
1e-4, abstol = 1e-13, vntol = 1e-7), as failure_divider_reltol.rst records.
