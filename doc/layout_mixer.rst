.. ==========================================================================
.. layout_mixer.rst   Mixer layout, matching and extracted figures
.. ==========================================================================

Mixer layout
============

1 Floorplan
-----------

The mixer is drawn by layout/mixer.tcl from the kit's Magic generators
(``make layout`` writes build/layout/mixer.gds). The two loads fill an array
of eighteen res_high_po strips, 1.41 um wide, inside one substrate guard
ring. The switching quad sits centred under the array, with its inputs and
clocks on the lower edge towards the mirror. A metal1 rail along the top
edge and a frame down both sides of the array carry ``VDD``.

The ports are labelled on metal in the top cell as listed below.

========  ========  ==============================================
Port      Layer     Place
========  ========  ==============================================
VDD       metal1    rail along the top edge
OUTP      metal1    track between array and quad, right half
OUTN      metal1    track between array and quad, left half
LO        metal2    lower edge, left of the quad
LOB       metal2    lower edge, right of the quad
IS        metal3    lower edge, centre
IR        metal2    lower edge, centre
VSS       metal1    strap under the quad
========  ========  ==============================================

Both guard rings are tied to ``VSS`` with metal1, the array's ring straight
down the centre line to the quad's ring.

2 Matching
----------

2.1 Loads
~~~~~~~~~

Each load is eight strips of 43.3 um in series, joined by metal at the strip
ends, so the chain alternates between the top and bottom ends of the array.
Neighbouring strips of one load are joined in metal1, and strips further
apart by a metal2 strap over the strips between them. The strips are placed
in the order below, where A is the ``OUTP`` load, B the ``OUTN`` load and D
a dummy.

==========  =====  =====  =====  =====  =====  =====  =====  =====  =====
Strip       0      1      2      3      4      5      6      7      8
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====
Load        D      A      B      B      A      A      B      B      A
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====

==========  =====  =====  =====  =====  =====  =====  =====  =====  =====
Strip       9      10     11     12     13     14     15     16     17
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====
Load        A      B      B      A      A      B      B      A      D
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====

Both loads have their centroid at the centre of the array, between strips 8
and 9, so a linear gradient of sheet resistance in either direction moves
both loads alike. Every active strip has a neighbour on both sides, and the
two end dummies have both ends on ``VDD``. They are listed in
cells/mixer.spice, so LVS compares them as drawn.

Load A starts at ``VDD`` on strip 1 and ends at ``OUTP`` on strip 16. Load B
starts at ``VDD`` on strip 15 and ends at ``OUTN`` on strip 2. A chain of eight
strips has seven heads more than one strip of the same total length, so
8 x 43.3 um gives the 82.0 kOhm at tt that a single 354.8 um strip gave.

2.2 Switching quad
~~~~~~~~~~~~~~~~~~

The four switches (nfet_01v8, W = 4 um, L = 0.15 um) are abutted in two rows
and two columns and share their guard rings. The placement is given in the
table below.

=========  ======================  ======================
Row        Left column             Right column
=========  ======================  ======================
Top        xsn, gate LOB, IS       xsp, gate LO, IS
Bottom     xrn, gate LO, IR        xrp, gate LOB, IR
=========  ======================  ======================

``LO`` and ``LOB`` each drive one diagonal, so both clocks see the same
gate and wiring load. The left column drains to ``OUTN`` and the right
column to ``OUTP``. The sources of each row are joined by a short metal1 bar
in the middle. ``LO`` runs round the left side of the quad and ``LOB`` round
the right side in metal2.

3 Area
------

The areas below are those of the drawn shapes.

=============================  ================  ============
Part                           Size (um)         Area (um^2)
=============================  ================  ============
Block                          37.2 x 68.2       2,537
Load array with its ring       34.7 x 48.6       1,685
Switching quad with its rings  3.2 x 10.5        33
=============================  ================  ============

The block figure is ``mixer.area_um2`` (2,536.9 um^2) of
``signoff run signoff/mixer.toml -j 2``.

4 Extraction
------------

The wiring capacitance below comes from
``signoff extract signoff/mixer.toml mixer`` (build/extracted/mixer.spice,
capacitance only), summed over every capacitor on each net. The strips' own
capacitance to the substrate and the junctions of the switches are in the
kit's device models and are not included.

==========  ==========================
Net         Wiring capacitance (fF)
==========  ==========================
OUTP        6.05
OUTN        5.66
IS          3.74
IR          3.26
LO          3.26
LOB         3.42
All nets    61.89
==========  ==========================

``OUTP`` carries 0.55 fF more to ``VDD`` than ``OUTN``, because strip 16 has
``VDD`` strip ends on both sides and the metal2 strap from strip 15 to the
dummy over it. Against the 2 pF output load this is negligible.

5 Compression
-------------

benches/mixer_compression.sp feeds the mixer from the signal and replica legs
of cells/mirror.spice. The mirror's gates come from two TIA diodes in the
deck (nfet_01v8, two of W = 8 um, L = 20 um in series), fed with 5 uA each
through 200 MOhm and 50 fF. The signal diode takes an extra sinusoid at
100 kHz, and ``VBC`` comes from cells/bias.spice with 1 uA. ``LO`` and
``LOB`` are complementary 100 kHz pulses with 1 ns edges through 1 kOhm, and
each output is loaded with 2 pF. Seven transients run at 0.5, 2.0, 3.5,
5.0, 6.0, 7.0 and 8.0 uA peak. The post
(primereceiver/posts/mixer_compression.py) averages ``OUTP`` less ``OUTN``
over one whole period with the excitation off and one with it on. It takes
the difference and interpolates the amplitude where the gain is 1 dB below
that at 0.5 uA. It fails if the gain never falls by 1 dB.

The row's figures at each corner are listed below. The extracted column comes
from ``signoff run signoff/mixer.toml -j 2`` on the extracted netlist
(build/signoff/mixer/netlists/mixer.spice). The schematic column comes from
``signoff sim signoff/mixer.toml mixer_compression --corner C --schematic``.

=======================================  =========  =========  =========
Figure                                   tt         ss         ff
=======================================  =========  =========  =========
input_p1db_ua, extracted (uA)            6.690      6.870      6.513
input_p1db_ua, schematic (uA)            6.690      6.871      6.513
small_signal_gain_kohm, extracted        49.69      55.97      42.93
largest_drop_db at 8.0 uA, extracted     1.99       1.89       2.09
=======================================  =========  =========  =========

The row asks for 2.5 uA at least. Up to 5 uA the gain falls by 0.2 to
0.4 dB, and faster beyond, where the signal leg's current reaches zero on the
negative peaks. At ss with 8.0 uA the output that takes the positive peaks
falls no lower than 0.56 V. The extracted wiring moves the point by less than
0.001 uA.

A run of the bench takes about 5 s at one corner, and the whole sign-off run
about 12 s with two jobs.

6 Verification
--------------

``signoff run signoff/mixer.toml -j 2`` checks the GDS with the kit's KLayout
deck and Magic's full rules (no violation), matches Magic's extraction to
cells/mixer.spice (22 devices and 8 ports) and runs the compression row on the
extracted netlist at tt, ss and ff. The planted fault
tests/faults/mixer_load_segment.patch joins the ``VDD`` end of load B to the
``OUTP`` end of load A instead of to the end dummy. LVS catches it, with
``OUTP`` holding one strip end more and ``VDD`` one fewer than the schematic.
