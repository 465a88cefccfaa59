.. ==========================================================================
.. failure_ci_time.rst   CI time after the generated divider and the model
.. ==========================================================================

CI time after the generated divider and the model
=================================================

1 Failure
---------

The first clean-clone ``.ci/run`` with the divider generated from the flow,
the model bench and the three new planted faults (commit ba87a91) took 46
minutes on eight cores, against 23 to 25 minutes before. The channel's
sign-off alone took 43 minutes: 36 for its rows and 7 for the faults. Its
runs took 266 CPU minutes, where the same benches had taken 161 with the
hand netlist of the divider.

2 Cause
-------

The flow's clock tree, built of sky130_fd_sc_hd__clkbuf_8 (a root and one
leaf for each flip-flop), puts 60 more transistors and two more stages of
sharp edges on every CK4 edge into every channel transient. With trtol at
0.1, which the divider needs (failure_divider_trtol.rst), each edge costs
hundreds of time steps. The admittance bench at tt, run side by side with
the hand netlist, took 240 s against 165 s. The model bench ran its four
decks one after another, 3.5 minutes a corner, and the planted fault that
reruns it at three corners ran two corners and then the third, 7 minutes in
all. The channel's rows start in the order in which they are listed, so the
long project rows (band at ss and ff, retune, lo_drift, supply_step) started
last and ran past the rest.

3 Fix
-----

The flow builds its tree of sky130_fd_sc_hd__clkbuf_1 (CTS_BUF_LIST in
flow/config.mk). For two sinks at 2.5 us that changes no slack sign, and the
admittance bench at tt then took 192 s against 153 s for the hand netlist,
with the same figures. The model bench runs its two transients side by side,
119 s at tt. The long project rows are listed first, and ``.ci/run`` runs
the divider's flow beside the unit tests.

4 Result
--------

The clean-clone ``.ci/run`` of the fixed commit (f3cc8e4) took 41 minutes,
still over the 30-minute aim, and every configuration ended in SIGNOFF PASS.
A second run, of commit 05c69db with the same benches, took 38 minutes and
gave the same figures, so the machine's own speed moves the time by about
a tenth.
The channel's rows took 34 minutes and 262 CPU minutes, and its faults
4 minutes. Half of the CPU time went into the 30 mismatch runs of the
admittance, testmode and quadrature rows, each two transients of nine
periods or more. The project rows did not start earlier for being listed
first, because signoff starts every locked row's runs before them, and the
band runs at ss and ff (about 9 minutes each) ended last.

5 Attempts
----------

Three attempts were made on the cost of the channel's transients, each run
as stated.

==================================  ==========================================  ==========================
Attempt                             Run                                         Result
==================================  ==========================================  ==========================
clock tree of clkbuf_1, model       clean-clone .ci/run of f3cc8e4              46 to 41 minutes
transients side by side, long
project rows first
no clock tree (the clock net kept   make divider-flow with the net dont_touch   the tree builder stops
as routed, two sinks)               before the tree step                        with ODB-0370, so the
                                                                                stock flow always builds
                                                                                a tree
KLU in place of the default         the admittance deck at tt from that run,    171 s against 165 s,
sparse solver                       run twice side by side with ngspice -b      4 % and the same figures
==================================  ==========================================  ==========================

The locked rows alone take about 210 CPU minutes on this machine, which is
26 minutes of eight fully used cores before the unit tests, the flow, the
faults and the project's own rows. The 30-minute aim is therefore out of
reach with the benches as planned. What remains would take shorter bench
plans (fewer periods before and within each window) with the tolerance
reruns of doc/tolerance.rst repeated on them, which was not done. The miss
stays in signoff/pending as ci_time.
