.. ==========================================================================
.. current_path.rst   Bias, mirror and mixer design note
.. ==========================================================================

Current path after the TIA
==========================

1 Circuits
----------

1.1 Bias
~~~~~~~~

The bench current of 1 uA enters ``IBIAS`` and flows into an NMOS diode of
one NB unit (nfet_01v8, W = 2 um, L = 8 um). A short res_high_po strip joins
the diode to ``NB``, because the two ports are separate nets, and carries no
current. One NB unit sinks 1 uA from a PMOS diode of one PB unit (pfet_01v8,
W = 8 um, L = 16 um), whose gate is ``PB``.

``VBC`` comes from a third branch. One PB unit sources 1 uA into a copy of the
mirror cascode at one fifth of its width, stacked on a weak nfet whose gate is
also ``VBC``. The weak device sets the source of the cascode copy, and so the
drains of the mirror legs, near 0.48 V at every corner. The cell draws
3.0 uA at typical, IBIAS included.

1.2 Mirror
~~~~~~~~~~

Each of the four legs copies its diode at ratio 1. A leg is two nfet_01v8 of
W = 8 um, L = 20 um in series, the same 40 um length as the diode in the TIA,
under a W = 8 um, L = 1 um cascode with gate ``VBC``. The signal legs ``ISI``
and ``ISQ`` take their gate from ``D`` and the replica legs ``IRI`` and
``IRQ`` from ``DR``. Every device is a separate instance, so each leg draws
its own mismatch.

The diode sits at V_DS = V_GS (0.99 V) while a leg sits near 0.48 V. With a
40 um channel this costs under 1 % of gain, which is common to all four legs and is
removed by calibration.

1.3 Mixer
~~~~~~~~~

The quad of nfet_01v8 switches steers the signal leg ``IS`` to ``OUTP`` while
``LO`` is high and to ``OUTN`` while ``LOB`` is high, and the replica leg
``IR`` the other way. Both outputs therefore carry the average of the two
legs, and a mismatch between a signal leg and its replica leg does not reach
the output offset. The loads are two res_high_po strips from ``VDD``.

2 Device sizes
--------------

The sizes and the reason for each are listed below.

==========  ==============================  ================  ==========================================
Cell        Devices                         W / L (um)        Reason
==========  ==============================  ================  ==========================================
bias        NB diode and NB sink            2 / 8             NB unit of the interface
bias        PB diode and VBC source         8 / 16            PB unit, saturated at V_SD = 0.37 V (3.1)
bias        cascode copy                    1.6 / 1           mirror cascode at 1 uA instead of 5 uA
bias        weak device under the copy      0.5 / 20          holds the leg drains at 0.47 to 0.50 V
bias        NB link, res_high_po            1.41 / 5          joins two ports, no current
mirror      leg devices, 2 per leg          8 / 20            40 um in all, as the TIA diode
mirror      cascodes                        8 / 1             V_DS,sat near 0.1 V, keeps the leg
                                                              saturated down to 0.7 V at the output
mixer       switches                        4 / 0.15          0.12 V drop at 8.25 uA, 2.5 fF of gate
mixer       loads, res_high_po              1.41 / 8 x 43.3   82.0 kOhm at tt, 91.4 kOhm at ss
==========  ==============================  ================  ==========================================

The load length follows from the kit's resistance of a 1.41 um strip at tt,
4.88 kOhm at 20 um and 230.3 Ohm for every further micrometre. The layout
draws each load as eight 43.3 um strips in series (layout_mixer.rst), whose
seven extra strip heads stand for the 8.4 um of body that one 354.8 um strip
has more. The 1.41 um
width keeps the load mismatch low, since the output offset is the load
mismatch times the 5 uA mean leg current.

Each switch loads its LO net with 2.5 fF of gate when on (1.5 fF when off),
so each LO net carries about 5 fF of switch gate.

3 Measured figures
------------------

The block figures of this section were taken with the first sizes, a PB unit
of W = 2 um, L = 4 um and legs of two 15 um devices. Both were lengthened
afterwards for flicker noise (noise.rst): the PB unit is now W = 8 um,
L = 16 um, with V_DS,sat of 0.200 V against the 0.37 V it sees at ss (devices
bench, ss), and each leg is two 20 um devices. The channel figures in the
README come from the final sizes.

3.1 Bias and headroom
~~~~~~~~~~~~~~~~~~~~~

These figures come from the block decks of section 5, which drive the cells
from ideal bench currents. They were run with ``signoff sim`` on a
configuration that lists ``bias``, ``mirror`` and ``mixer`` and the deck, at
the corners of signoff/primereceiver.limits.toml. These decks are not part of
sign-off.

The PB unit was measured as a diode at 1 uA and as a copy with its drain
swept. The table gives its operating point at each corner.

======================================  ========  ========  ========
Figure (PB unit, 1 uA)                  tt        ss        ff
======================================  ========  ========  ========
V_SG (V)                                1.236     1.283     1.169
V_DS,sat from the model (V)             0.218     0.211     0.230
V_SD at 99 % of the saturated current   0.310     0.305     0.325
Current at V_SD = 0.37 V (uA)           0.988     0.988     0.988
Current at V_SD = 1.0 V (uA)            0.998     0.998     0.999
======================================  ========  ========  ========

The TIA's current source sees V_SD = 0.37 V at ss (1.62 V and VCM = 1.25 V)
and 0.73 V at ff, so the W = 2 um, L = 4 um unit stays saturated with 65 mV
to spare at ss.

The bias nodes and the mirror at its quiescent 5 uA are listed below.

======================================  ========  ========  ========
Figure                                  tt        ss        ff
======================================  ========  ========  ========
NB (V)                                  0.721     0.749     0.687
PB (V)                                  0.564     0.339     0.811
VBC (V)                                 1.207     1.233     1.193
Leg drain under the cascode (V)         0.479     0.473     0.502
Leg current / diode current at 5 uA     0.994     0.994     0.994
Leg current / diode current at 8.25 uA  0.984     0.988     0.978
Output at 8.25 uA, LO static (V)        1.134     0.875     1.398
======================================  ========  ========  ========

The headroom rule asks for at least 0.85 V at an output with 8.25 uA in a leg
at ss, 1.62 V and 0 C, with R_L at its high corner. The output sits at
0.875 V there, and the leg current is still 98.8 % of the diode's. The leg
keeps 97.9 % of its current down to an output of 0.725 V (10 uA).

With the path driven at 100 kHz (diode currents 5 uA plus a sinusoid, LO
square waves with 1 ns edges, LOQ a quarter period after LOI, 2 pF loads),
the conversion gain and its fall at 5 uA, the largest amplitude that the
diode's current allows, were as follows.

======================================  ========  ========  ========
Figure (block deck, 100 kHz)            tt        ss        ff
======================================  ========  ========  ========
Conversion gain at 0.5 uA (kOhm)        51.3      57.4      45.0
Gain change at 5 uA (dB)                -0.089    -0.045    -0.160
Lowest output at 3.25 uA (V)            1.136     0.877     1.400
======================================  ========  ========  ========

The block path therefore compresses by less than 0.2 dB over the whole range
of the diode current at every corner.

3.2 Channel
~~~~~~~~~~~

The channel figures come from the benches benches/compression.sp and
benches/offset.sp on cells/receiver.spice with every block as transistors, on
the schematic netlists of an earlier revision of the channel. The README gives the sign-off figures with tia, mirror and
mixer extracted (compression 6.88 uA at ff, offset sigma 0.49 mV). The
commands were run from the project root. The figures marked as without
mismatch come from offset.sp listed as a plain bench, with no mismatch row, in
a configuration of the same cells.

========================================  ========  ========  ========  ==================================================================
Figure                                    tt        ss        ff        Command
========================================  ========  ========  ========  ==================================================================
input_p1db_ua (uA)                        7.62      7.61      7.38      ``signoff sim signoff/primereceiver.toml compression --corner C``
small_signal_gain_kohm (kOhm)             51.35     57.41     44.99     as above
largest_drop_db at 8.5 uA (dB)            1.42      1.39      1.58      as above
Output DC level, excitation off (V)       1.397     1.177     1.622     without mismatch
output_offset_mv, 20 samples, sigma       0.545                         ``signoff sim signoff/primereceiver.toml offset --corner tt``
output_offset_q_mv, 20 samples, sigma     0.507                         as above
Offset without mismatch (uV)              < 0.01    3.0       < 0.01    without mismatch
========================================  ========  ========  ========  ==================================================================

The specification asks for 1 dB compression at 2.5 uA or more at the worst
corner. The channel compresses near 7.5 uA at every corner, where the
common-gate branch of the TIA (5 uA of bias) is overdriven and the output that
takes the positive peaks falls below 0.6 V at ss. At 4 uA in the ss corner
that output reaches 0.823 V. The fast and hot corner at the low supply
(``--corner ff --at vdd=1.62``) gives 7.00 uA.

A mismatch between a signal leg and its replica leg cancels in the
double-balanced quad, so the offset is set mainly by the load mismatch times
the 5 uA mean leg current. Without mismatch it stays below 3 uV at every
corner.

4 Simulation notes
------------------

The compression bench runs six transients of 0.5, 2.5, 4.0, 5.5, 7.0 and
8.5 uA peak, so the 1 dB point is bracketed and not only bounded. Each
transient has its own excitation-off window one period long, which is
subtracted from its on window, and the booster's input offsets over the off
windows must agree within 10 uV (failure_off_drift.rst).
If the gain never falls by 1 dB, the post prints the largest amplitude as
``input_p1db_ua`` and states on stderr that it is a lower bound.

Both benches set ``trtol = 0.1``. With the default of 7 the time step strides
across CK4 edges, the two flip-flops of the divider change state within one
step and the Johnson counter takes states that it never has on silicon. A
deck of the squarer and divider alone showed wrong LO sequences with a 2 ns
maximum step and the default trtol, and correct ones with a 20 ns maximum step
and trtol = 0.1.

Tightening reltol ten times (1e-4) moves an offset sample by less than
0.3 uV, so the offset bench keeps the default tolerances. The compression
figure moved by less than 0.001 uA with reltol = 1e-4 and a maximum step four
times shorter.

A compression run takes about 2 minutes of one core at each corner, and an
offset sample about 20 seconds.

5 Block decks
-------------

The PB unit deck (``vsd`` swept with a dc analysis of ``vd``):

.. code-block:: spice

   vdd vdd 0 {vdd}
   xd  pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   ib  pb 0 1u
   xc  dr pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   vd  dr vdd -0.37

The current path deck (DC version, ``id`` swept from 1 to 11 uA, LO static):

.. code-block:: spice

   vdd  vdd 0 {vdd}
   ib   vdd ibias 1u
   xb   ibias pb nb vbc vdd 0 bias
   xd1  d d dm 0   sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
   xd2  dm d 0 0   sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
   id   vdd d 5u
   xr1  dr dr drm 0 sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
   xr2  drm dr 0 0  sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
   ir   vdd dr 5u
   xm   d dr vbc isi iri isq irq 0 mirror
   vsi  isi isi2 0
   vri  iri iri2 0
   xmi  isi2 iri2 lo lob outip outin vdd 0 mixer
   xmq  isq irq lo lob outqp outqn vdd 0 mixer
   vlo  lo 0 {vdd}
   vlob lob 0 0

The transient version replaces ``id`` by ``5u`` plus a 100 kHz sinusoid, drives
``lo`` and ``lob`` of each mixer from pulse sources with 1 ns edges (LOQ a
quarter period after LOI) and loads every output with 2 pF.
