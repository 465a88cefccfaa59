.. ==========================================================================
.. divider.rst   Quadrature divider, its logic, flow and netlist
.. ==========================================================================

Quadrature divider
==================

1 Design
--------

The divider is a Johnson divide-by-4 in rtl/divider.sv. It divides CK4, the
squarer's clock at 4f, into the quadrature clocks that switch the two mixers.
Its ports are listed below.

=========  =========  ==================================================
Port       Direction  Use
=========  =========  ==================================================
CK4        input      clock at 4f, 400 Hz to 400 kHz, from ref_squarer
RESET_N    input      asynchronous reset, active low
LOI        output     in-phase clock of mixer I
LOIB       output     complement of LOI
LOQ        output     quadrature clock of mixer Q, 90 degrees after LOI
LOQB       output     complement of LOQ
VDD, VSS   supply     in cells/divider.spice only
=========  =========  ==================================================

Two sky130_fd_sc_hd__dfrbp_1 form the counter, both clocked by CK4 with
RESET_B on RESET_N. The first stage (ff_i) takes Q_N of the second, and the
second (ff_q) takes Q of the first. Each of the four flip-flop outputs drives
one sky130_fd_sc_hd__clkbuf_2 to its LO port. Q of ff_i and Q_N of ff_q also
drive a D input, so Q_N of ff_i and Q of ff_q each drive the A_N input of a
sky130_fd_sc_hd__nand2b_1 as a dummy load. A_N is the same 0.42 um inverter as
the D input, so all four outputs see the same load. The dummies' B inputs are
tied low.

The states after the release of RESET_N are listed below, counted in rising
CK4 edges. The sequence repeats every four edges, so LOQ lags LOI by one CK4
period, which is 90 degrees of f.

==================  =====  =====  =====  =====  =====
Rising CK4 edges    0      1      2      3      4
==================  =====  =====  =====  =====  =====
LOI                 0      1      1      0      0
LOQ                 0      0      1      1      0
==================  =====  =====  =====  =====  =====

Every cell is a kit cell instantiated by name with the keep attribute, and the
flow marks each one dont_touch. Synthesis would otherwise map the counter
onto Q-only flip-flops with inverters and drop the dummies, and the resizer
could size one LO driver differently from its partner.

2 Reset
-------

While RESET_N is low both stages are held at 0, so LOI and LOQ are low and
LOIB and LOQB high, whatever CK4 does. The reset acts at once, without a CK4
edge. RESET_N must be released midway between two rising CK4 edges (README,
section 2), and the constraints time the release against CK4 at that point.

3 Logic verification
--------------------

The testbench (rtl/tb/divider_tb.sv) runs the divider beside a reference
model of the counter, with CK4 at 400 kHz, in Icarus Verilog on the kit's
functional cell models (``-DFUNCTIONAL -DUNIT_DELAY=#1`` with primitives.v).
It compares the four outputs with the model an eighth and five eighths of a
period after every rising edge. It also counts CK4 edges from each release
and fails unless LOI rises on edges 1, 5, 9 and so on, and LOQ exactly one
edge after LOI. RESET_N is released at a quarter, a half and three quarters
of a period after an edge, and asserted again after 0 to 9 edges of
counting, with CK4 high and with CK4 low. Each assertion must clear the
outputs within 25 ns and hold them over two more edges. A run of 40 edges
from one release ends the bench. It prints ``failures = N`` last.

The reset test (rtl/tb/divider_reset_tb.sv) powers up two copies from
unknown state with RESET_N low. One sees no CK4 edge during the reset, the
other a running CK4. Each output of both copies is sampled just after
power-up, three times during the reset and once in each of the 12 CK4
periods after the release, and an X or Z in any sample counts in
``unknown_outputs``.

``make divider`` (``bash rtl/tb/run_divider.sh``) runs both on the RTL. The
script fails if Icarus is missing, a bench does not compile or finish, or a
figure is missing. ``make divider-flow`` runs the same two benches on the
flow's routed netlist (6_final.v). The results are listed below.

=================================  ==========  ===============  =======
Figure                             RTL         Routed netlist   Limit
=================================  ==========  ===============  =======
testbench failures                 0           0                0
checks made by the testbench       1252        1252
LOI rising edges seen              100         100
reset test unknown outputs         0           0                0
output samples of the reset test   128         128
=================================  ==========  ===============  =======

The RTL figures come from ``signoff sim signoff/primereceiver.toml divider
--corner tt``, and the netlist figures from the divider_flow bench below.

The planted fault tests/faults/divider_feedback_true.patch feeds ff_i from Q
of ff_q instead of Q_N. The counter then never leaves its reset state. In a
patched copy of the project, ``signoff sim signoff/primereceiver.toml divider
--corner tt`` gave 484 failures, so the divider_bench row is missed there.

4 Flow
------

``flow/run_flow.sh`` takes rtl/divider.sv through the kit's stock
OpenROAD-flow-scripts (``make -f $FLOW_HOME/Makefile`` with flow/config.mk)
on platform sky130hd, in build/divider_flow or, under sign-off, in the
bench's own folder. The settings are listed below.

==========================  ======================================================
Setting                     Value
==========================  ======================================================
clock                       CK4, 2500 ns (400 kHz, the highest CK4 of the product)
derate                      0.95 early, 1.05 late (flow/constraint.sdc)
RESET_N                     released 1250 ns after a rising CK4 edge
LO output load              25 fF each, two mixer switch gates and wire
input transition            0.5 ns
slow corner                 ss_n40C_1v60 Liberty of the kit
fast corner                 ff_n40C_1v95 Liberty of the kit
hold and setup margin       0.1 ns each in repair
die and core                50 x 50 um die, 39.1 x 39.4 um core
placement density           0.30
cores                       2
==========================  ======================================================

The kit has no Liberty at the product's corners. The slow view is below the
product's 1.62 V and colder than 0 C, and its flip-flop has the longer
clock-to-Q delay of the kit's two slow views at 1.60 V. The fast view at
1.95 V is the kit's fastest, but the product reaches 1.98 V. The 5 % early
derate is meant to cover that step, which was not simulated. The
flow's clock tree adds three sky130_fd_sc_hd__clkbuf_1, a root and one leaf
for each flip-flop, and a sky130_fd_sc_hd__conb_1 ties the dummies' B inputs.
The flow reports 125 um^2 of cells, 8.4 % of the core.

The tree's buffers are limited to clkbuf_1 (CTS_BUF_LIST). The flow's own
choice, clkbuf_8, put 60 more transistors and sharper edges into every
channel transient, and the admittance bench at tt then took 240 s against
165 s with the hand netlist, run side by side. With clkbuf_1 it took 192 s
against 153 s, again side by side, with the same figures to four digits.
Two sinks at a 2.5 us period need no stronger buffer.

After the flow, flow/timing.tcl loads 6_final.odb with its extracted
6_final.spef, one Liberty corner at a time, reads flow/constraint.sdc with
its derate, and reports the worst setup and hold slack with propagated
clocks. It also fails unless the eight cells of the RTL are still there under
their own names and masters. primereceiver/flow_figures.py takes the worst of
the two corners and the detailed router's violation count, which must agree
with the violations listed in its report. The results of the divider_flow
bench in the CI run of commit f3cc8e4 (README, section 3), with the clkbuf_1
tree, are listed below.

===================================  ===========  ===========  =======
Figure                               slow         fast         Limit
===================================  ===========  ===========  =======
worst setup slack (ns)               1250.9       1250.1       0 min
worst hold slack (ns)                0.806        0.242        0 min
detailed-route violations            0                         0
===================================  ===========  ===========  =======

The worst setup path is the recovery of RESET_N, released half a period
before the capturing edge. The worst hold path runs from Q of ff_i to D of
ff_q at the fast corner. The flow took 71 s of wall time on two cores in that
run, beside the channel's other benches. Other runs of ``make divider-flow``
on the same eight-core machine, shared with other jobs, took 56 to 111 s for
the flow.

5 Generated netlist
-------------------

cells/divider.spice is written by primereceiver/divider_spice.py from the
routed netlist 6_final.v and the extraction 6_final.spef (``make
divider-flow`` writes build/divider_flow/divider.spice, and ``make
divider-cells`` copies it to cells/). The routed netlist is used rather than
the synthesised one because only it holds the clock tree that the flow
builds. Fill, tap and decap cells are dropped, and antenna diodes would be
kept (this layout has none). Each cell's pins follow the order of its
subcircuit in the kit's sky130_fd_sc_hd.spice, with VPWR and VPB on VDD and
VGND and VNB on VSS. Sign-off's rebuilt check holds the committed file equal
to the one that CI generates before the sign-off run. Two flow runs in
separate folders gave the same file byte for byte.

Each routed net carries its extracted wire capacitance to VSS as an
estimate. The nets of the three matched groups take the largest of their
group, so I and Q see equal loads. The values are listed below.

==============================  =====================================  ==========
Nets                            Extracted (fF)                         Used (fF)
==============================  =====================================  ==========
q_i, q_n_i, q_q, q_n_q          2.84, 2.26, 1.30, 1.83                 2.84 each
LOI, LOIB, LOQ, LOQB            1.01, 0.81, 0.59, 1.38                 1.38 each
clock leaves of ff_i and ff_q   0.32, 0.64                             0.64 each
CK4                             3.83                                   3.83
clock root net                  2.14                                   2.14
RESET_N                         3.17                                   3.17
dummies' tie net                0.98                                   0.98
==============================  =====================================  ==========

The channel benches were run at tt with the hand netlist of the same eight
cells (5 fF on each flip-flop output, no clock tree) and again with the
generated netlist, while its clock tree was still built of clkbuf_8. Both runs used ``signoff sim signoff/primereceiver.toml
BENCH --corner tt --samples 0``, with tia, mirror and mixer extracted and the
other blocks on the schematic. The figures are listed below.

==================================  ==============  ==============
Figure at tt                        Hand netlist    Generated
==================================  ==============  ==============
quadrature_error_deg                0.00737         0.00727
lo_quadrature_error_deg             0.00735         0.00731
lo_drift_phase_deg                  0.01925         0.01924
startup ready_us                    174.91          174.91
admittance magnitude_error_pct      0.0888          0.0888
admittance phase_error_deg          0.02246         0.02253
==================================  ==============  ==============

The admittance phase moved by 0.00007 degree, under a thousandth of the 0.2 degree
that the tolerance reruns allow (tolerance.rst), and no other figure got
worse. With the generated netlist at ff, the same command gave a quadrature
error of 0.00748 degree and a start-up of 252.0 us, where the clean-clone
sign-off run with the hand netlist gave 0.0075 degree and 252 us. The CI
run of the netlist with the clkbuf_1 tree (README, section 3) gives a
quadrature error of 0.0074 degree at ff, a start-up of 252 us and an
admittance phase error of 0.0225 degree at tt.

6 Logic view
------------

The calibrating benches simulate the divider as logic, because their
figures are ratios through one LO and no transistor of the counter decides
them. cells/divider_logic.spice holds the logic view, with the ports of
cells/divider.spice, and ``receiver_logic`` in cells/receiver.spice is
``receiver`` with this view in place of the routed divider. The benches
whose figure is the LO's own timing or the supply current (quadrature,
offset, power, startup, startup_ramp, supply_step, lo_drift and the model's
clock deck) keep the routed netlist. The admittance, testmode,
tester_sequence and retune benches and the model's channel deck run on the
logic view. The band bench still runs on the routed netlist, because one
transient cannot hold the step caps of both its edges
(failure_band_logic_step.rst).

The view keeps the cells at both ends of the counter as kit transistors and
runs the counter itself as its RTL in Icarus, through ngspice's d_cosim. Its
parts are listed below.

=========================  ============================================  ==========================
Part                       Contents                                      Reason
=========================  ============================================  ==========================
clock root                 xclkbuf_0_CK4, sky130_fd_sc_hd__clkbuf_1,     the squarer drives its
                           with the CK4 and root wire loads              real load
input bridges              adc_bridge on the root's output and on        one threshold avoids an
                           RESET_N, threshold VDD/2, 1 ps delay          unknown state on CK4
counter                    rtl/divider.sv with the kit's functional      the committed RTL, no
                           models, under rtl/cosim/divider_logic.sv      hand model
output bridges             dac_bridge, 0 to VDD, 140 ps ramp;            the drivers' pfets turn
                           complements inverted, 0 mapped to VDD         off at every corner
LO drivers                 four sky130_fd_sc_hd__clkbuf_2 with the       the mixers see real edges
                           LO wire loads
=========================  ============================================  ==========================

The leaf buffers and flip-flops of the routed netlist are replaced by the
Verilog's delay. The flip-flops' unit delay is 40 ps and the co-simulation
hands each output over 200 ps after Icarus makes it, so with half of the
output ramp the clock root to Q delay is the routed netlist's 0.31 ns at tt
(10 to 90 % edge of Q 110 ps, CK4 to LOI 0.55 ns in a transistor run of
cells/divider.spice). The delay moves with the corner in the routed netlist
and not in the view, which changes the LO delay by a few tens of picoseconds,
0.0001 degree at 10 kHz, common to calibration and measurement.

rtl/cosim/build.sh compiles divider_logic.vvp into the run folder from the
committed RTL and the kit's functional models (``iverilog -g2012
-DFUNCTIONAL``), and each deck calls it from its control block with
``$ROOT``. A missing tool or file, or RTL that does not compile, prints an
ngspice-style error line, which voids the run, and no vvp file is left, so
the counter never acts and the LO check below fails.

Three limits of the co-simulation shape the decks. Icarus runs once in an
ngspice process, so every deck on the view runs one transient
(failure_cosim_restart.rst). d_cosim holds its outputs at 0 in the operating
point, so the complements cross the boundary inverted
(failure_cosim_operating_point.rst). The output delay must be far above a
picosecond, because Icarus cannot step back (failure_cosim_time_reversal.rst).

Every post that reads a logic-view bench checks the LO clocks against CK4
over each of its windows (primereceiver/posts/__init__.py, lo_sequence).
Every rising CK4 edge in a window must be followed within half a CK4 period
by the rising edge of exactly one of LOI, LOQ, LOIB and LOQB, in that
cyclic order, which holds only if each LO period holds four CK4 periods.
A missing, doubled, late or reordered edge fails the run.

The figures of the benches on the logic view are compared below with those
of the routed netlist's benches at commit 8acf09b. Both columns come from
clean-clone ``.ci/run`` runs (commit 8acf09b and commit 47d7472) on one
eight-core machine, with tia, mirror and mixer extracted and the other
blocks on the schematic. The new figures also carry the re-arming bias
cell and the C_REF park switch of the same commit, and the tester
sequence's first row measures C_REF after an R_REF slot in both.

========================================  ======  ==========  ==========  ==========
Figure                                    Corner  8acf09b     47d7472     Change
========================================  ======  ==========  ==========  ==========
testmode C_REF minus R_REF (deg)          tt      89.2913     89.2615     -0.0299
testmode C_REF minus R_REF (deg)          ss      89.1127     89.0691     -0.0436
testmode C_REF minus R_REF (deg)          ff      89.4495     89.4343     -0.0151
tester_sequence, C_REF first (deg)        tt      89.2581     89.2748     +0.0167
tester_sequence, C_REF first (deg)        ss      89.0685     89.0848     +0.0163
tester_sequence, C_REF first (deg)        ff      89.4331     89.4423     +0.0092
admittance magnitude error (%)            tt      0.0870      0.0851      -0.0019
admittance magnitude error (%)            ss      0.0807      0.0771      -0.0036
admittance magnitude error (%)            ff      0.0966      0.0940      -0.0026
admittance phase error (deg)              tt      0.0247      0.0553      +0.0306
admittance phase error (deg)              ss      0.0294      0.0795      +0.0501
admittance phase error (deg)              ff      0.0277      0.0425      +0.0149
retune phase error (deg)                  tt      0.0374      0.0456      +0.0082
model phase agreement (deg)               tt      0.0079      0.0050      -0.0029
model phase agreement (deg)               ss      0.0233      0.0606      +0.0373
model phase agreement (deg)               ff      0.0080      0.0031      -0.0049
========================================  ======  ==========  ==========  ==========

Every change lies within a tenth of a degree and a hundredth of a percent,
far inside the rows' limits. The admittance phase error moves most, by up
to 0.05 degree at ss, where the routed benches measured calibration and
electrode with the power-on hold closed and the logic view measures both
with it released.

The logic view's runs take both references or both loads in one transient
that starts from an operating point with the power-on hold released, the
channel's settled state, where the routed benches took each in its own
transient during the hold (failure_power_on_windows.rst).
