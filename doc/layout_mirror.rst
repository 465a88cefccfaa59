.. ==========================================================================
.. layout_mirror.rst   Mirror layout, matching and extracted figures
.. ==========================================================================

Mirror layout
=============

1 Floorplan
-----------

The mirror is drawn by layout/mirror.tcl from the kit's nfet_01v8 generator,
placed and wired in Magic. It measures 135.1 um by 35.1 um, or 4746 um^2
(mirror.area_um2). The twelve 20 um devices of the four legs fill two long
rows, and the four cascodes sit in one short row above them at the centre.
Each row ends in a dummy on either side. A p-tap ring surrounds the block,
and a tap strip runs between the long rows.

The rows are listed below from the top, with their devices from left to
right (S and R are the signal and replica legs, I and Q the mixers).

===========  =========  =======  ========  ================================
Row          Device     Pitch    Centre y  Order
===========  =========  =======  ========  ================================
Cascodes     W 8, L 1   2.5 um   28.0 um   dummy, SI, RI, RQ, SQ, dummy
Upper long   W 8, L 20  21.5 um  17.6 um   dummy, RI, SI, SQ, RQ, dummy
Lower long   W 8, L 20  21.5 um  7.0 um    dummy, SI, RI, RQ, SQ, dummy
===========  =========  =======  ========  ================================

Source and drain columns are taken up or down in metal2 to metal3 tracks
between the rows, one track for each pair of mirrored nets. Gates leave the
devices on one side only. D runs in metal1 between the long rows and takes
the signal devices of both. DR runs in metal1 below the lower row and above
the upper row, and the two runs are joined in metal2 at both ends of the
block. VBC joins the cascodes' upper gate contacts directly.

The ports are placed as follows. All are labelled in the top cell.

======  ======  ==========================================
Port    Layer   Place
======  ======  ==========================================
D       met1    left edge, between the long rows
DR      met2    left edge, below the lower row
VBC     met2    top edge, centre
ISI     met2    top edge, 3.1 um left of centre
IRI     met2    top edge, 0.6 um left of centre
IRQ     met2    top edge, 0.6 um right of centre
ISQ     met2    top edge, 3.1 um right of centre
VSS     met1    bottom side of the tap ring
======  ======  ==========================================

Only the bottom and top sides of the ring carry metal1. The left and right
sides and the middle strip are tied in local interconnect, so D and DR can
leave the block in metal1 and metal2 without crossing a VSS wire. The middle
strip keeps the upper long row within the 15 um latch-up distance of a tap
(failure_mirror_tap_distance.rst).

2 Matching
----------

Each leg has one 20 um device in each long row. The signal and replica legs
of one mixer sit side by side and exchange places between the rows, so both
legs of a mixer share one centroid, and a linear gradient in either direction
moves both alike. The Q half is the mirror image of the I half about the
vertical centre line, wiring included. The cascodes keep the lower row's order
in a row of their own.

The dummies at the row ends have gate, source and drain on VSS, so the outer
devices of each row see the same neighbours as the inner ones. LVS drops them
as shorted dummies, and cells/mirror.spice does not list them.

The mirrored wiring gives the I and Q legs equal parasitics. The capacitances
that Magic extracts for each net (capacitance only, coupling included) are
listed below. They total 166.7 fF (mirror.wiring_fF).

==============================  ==========  ==========
Net                             I leg (fF)  Q leg (fF)
==============================  ==========  ==========
Signal leg, between the 20 um   7.79        7.79
Signal leg, under the cascode   6.89        6.89
Signal leg output               2.44        2.44
Replica leg, between the 20 um  7.82        7.82
Replica leg, under the cascode  6.96        6.96
Replica leg output              2.57        2.57
==============================  ==========  ==========

The shared nets carry 63.1 fF (D), 76.2 fF (DR) and 8.0 fF (VBC) of wiring.
The coupling from D to DR is 9.2 fF, against the 30 pF of the replica gate
filter.

3 Compression
-------------

The mirror_compression bench drives the extracted mirror alone. D is fed by a
copy of the tia's diode (two nfet_01v8 of W = 8 um, L = 20 um in series) from
5 uA plus a 100 kHz sine with 10 MOhm in parallel, and DR by a second diode at 5 uA.
VBC comes from the bias cell at 1 uA of IBIAS. Each leg drives a switch held
on and an 82 kOhm res_high_po load to VDD with 2 pF. Eleven transients of
0.5 to 8 uA peak give the fundamental of each signal leg's load voltage over
two periods after two periods of settling. The post script
primereceiver/posts/mirror_compression.py interpolates the 1 dB point of each
leg and reports the lower one.

The figures below come from `signoff run signoff/mirror.toml -j 2` on the
Magic extraction of build/layout/mirror.gds (capacitance only), at each
corner.

======  =============  =============  ===================  ==========
Corner  ISI p1dB (uA)  ISQ p1dB (uA)  Gain (kOhm)          Limit (uA)
======  =============  =============  ===================  ==========
tt      6.79           6.79           78.3                 2.5
ss      7.01           7.01           88.0                 2.5
ff      6.58           6.58           67.8                 2.5
======  =============  =============  ===================  ==========

The gain is the fundamental of the load voltage per input current at
0.5 uA. The row mirror_compression_100k is met at every corner by a factor of
2.6 or more. The gain falls once the input's negative peaks pass the diode's
5 uA bias and cut the legs off for part of each period. The load side does
not set the point, even at ss, where the cascode stays saturated at the 7 uA
peak. Past 5 uA the bench's source pulls D below ground at the negative
peaks, which the tia's common-gate drain cannot do, but the legs are off in
that part of the period either way. The I and Q figures agree to all printed
digits, as the mirrored wiring gives.

The whole sign-off run, with DRC, LVS, extraction and the three corners,
takes 11 to 15 s on two cores. One corner of the bench takes about 4 s.
