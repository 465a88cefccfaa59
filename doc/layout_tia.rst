.. ==========================================================================
.. layout_tia.rst   TIA layout, matching and extracted figures
.. ==========================================================================

TIA layout
==========

1 Floorplan
-----------

The tia is drawn by layout/tia.tcl from the kit's device generators, placed
and wired in Magic. It measures 212.5 um by 218.2 um, or 46356 um^2
(tia.area_um2). The two filter capacitors take most of that area, so they are
drawn as two arrays of cap_mim_m3_1 units over every device of the block,
with the DR array of 18 units in the lower part and the PBF array of 24 units
above it.
All wiring under the arrays is in metal2 or below. A strip 23 um wide on the
right is clear of the arrays and holds the common-gate pair, the compensation
capacitor Cc, the vertical runs of X, XR, D and DRD, and the metal3 exits to
the ports.

The regions are listed below from the top.

==================  ====================================  =========================
Region              Contents                              Place (um)
==================  ====================================  =========================
Current-source row  12 pfet_01v8, W 8, L 16, pitch 17.0   x 1 to 205, y 204
Common-gate pair    M_CG and replica, 6 fingers of 10 um  x 193 and 201, y 186
PB filter           60 res_high_po_0p35 strips, 99.08 um  x 2 to 51, y 84 to 187
DR filter           60 strips of 99.08 um                 x 54 to 103, y 24 to 127
Booster             load row, pair row, NB row, Rz        x 128 to 186, y 25 to 100
Diode row           6 nfet_01v8, W 8, L 20, pitch 21.5    x 57 to 185, y 13
Power-on switches   two transmission gates, inverter      x 18 to 42, y 12 to 27
                                                          and y 190 to 196
Cc                  one cap_mim_m3_1 of 20 um             x 191 to 212, y 3 to 23
==================  ====================================  =========================

Every row follows one scheme. Sources and drains go up through via1 to metal2
tracks that run across the row, and gates go through their contact strips to
a metal2 bus over the top or bottom strips. A diode-connected column joins its
gate bus at its own end. VDD and VSS run in metal1 rails along the top and
bottom edges, under the outer rows of MIM units, whose bottom plates are tied
to them through via2 in each unit's margin. The top plates of each array are
joined in metal4 beyond its outer edge and taken down to metal2 at the left
edge, DR at the bottom and PBF at the top.

The ports are placed as follows. All are labelled in the top cell, and the
internal nets PBF, DRD and XR are labelled on metal2.

======  ======  =========================================
Port    Layer   Place
======  ======  =========================================
X       met3    right edge, y 195.0
CG      met3    right edge, y 191.3
BST     met3    right edge, on the bottom plate of Cc
SENSE   met3    right edge, y 78.3
VCM     met3    right edge, y 57.7
NB      met3    right edge, y 46.3
D       met2    right edge, y 8.7
DR      met2    left edge, y 1.5
PB      met2    left edge, y 196.5
PON     met1    left edge, y 15.0
VDD     met1    top rail, left end
VSS     met1    bottom rail, left end
======  ======  =========================================

Substrate and well ties sit within 15 um of every device (Magic's LU.2 and
LU.3): the rails carry tap lines, the booster has tap lines above and below
its pair, the load row has its own n-tap, and each power-on switch has a
local tap.

2 Matching
----------

The ten current-source units fill one row in the order A B B A A B B A A B,
with a dummy at each end (A feeds X, B feeds XR). Five units a side cannot
share a centroid in one row, and this order puts the two centroids a fifth of
a pitch (3.4 um) apart. The gates of the active units take PBF from a bus over
their lower contact strips, and the dummies have gate, source and drain on
VDD.

The matched groups are listed below.

=====================  ===================================  =====================
Group                  Order                                Dummies
=====================  ===================================  =====================
Current sources        X XR XR X X XR XR X X XR             one at each end, VDD
M_CG and replica       side by side, same orientation       none
Diode stacks           D1 DR1 DR2 D2                        one at each end, VSS
Booster pair           SENSE VCM VCM SENSE, 20 um units     one at each end, VSS
Booster loads          BO BL1 BL2 BO                        one at each end, VDD
Tail and sinks         tail sink sink tail                  one at each end, VSS
=====================  ===================================  =====================

The W = 40 um input devices are two units of 20 um each, so the pair shares
one centroid. The output stage of W = 16 um is two units of the load's size,
one on each side of the load mirror. M_CG and its replica each have six
fingers of 10 um with the sources outside, each in its own n-well whose guard
ring is tied to its source in local interconnect. LVS drops the shorted
dummies, and cells/tia.spice does not list them.

3 Passives
----------

The kit's cap_mim_m3_1 units are at most 30 um square, so each filter
capacitor is drawn as units of 28.69 um, and cells/tia.spice lists them with
the same size and a multiplier. The resistors are straight 99.08 um strips of
res_high_po_0p35 on the generator's 0.83 um pitch, joined in metal1 at
alternate ends, and the schematic lists each strip. The 54 strip heads that
sixty strips have more than six 1000 um strips make up for the 55 um less of
body. The totals below come from a one-off ngspice run of both versions with
the model headers of signoff's tt, ss and ff runs.

=============  ==========================  ===========  ===========  ===========
Element        Drawn                       tt           ss           ff
=============  ==========================  ===========  ===========  ===========
DR capacitor   18 units of 28.69 um        29.94 pF     33.61 pF     26.47 pF
               was 3 of 70.5 um            29.95 pF     33.48 pF     26.58 pF
PBF capacitor  24 units of 28.69 um        39.92 pF     44.81 pF     35.30 pF
               was 4 of 70.5 um            39.93 pF     44.64 pF     35.44 pF
Each filter    60 strips of 99.08 um       5.973 MOhm   6.578 MOhm   5.269 MOhm
resistor       was 6 of 1000 um            5.975 MOhm   6.581 MOhm   5.271 MOhm
=============  ==========================  ===========  ===========  ===========

The totals agree within 0.5 % at every corner. Rz (0.35 um by 60 um) and Cc
(20 um square) are single devices, as before.

4 Extracted wiring
------------------

``signoff extract signoff/tia.toml tia`` writes build/extracted/tia.spice,
capacitance only. The wiring capacitance of the nets that set the booster
loop and the current transfer is listed below, coupling included. The whole
block carries 4708 fF (tia.wiring_fF).

======  ===========  ====================================================
Net     Total (fF)   Largest parts (fF)
======  ===========  ====================================================
X       69.0         VDD 26.0, PBF 14.1, VSS 11.3
CG      16.2         X 4.6, XR 4.1, D 2.6
BST     83.6         NZ 36.2, VSS 33.5, VDD 4.0
N1      28.0         VSS 14.5, VDD 5.7, SENSE 4.0
N2      28.3         VSS 16.0, VDD 3.6, VCM 3.6
NT      35.8         VSS 22.9, VCM 3.8, SENSE 3.6
D       91.8         VSS 58.4, DRD 14.6, X 6.7
DR      1372.1       VSS 1359.4, PBF 5.4, DRD 1.3
======  ===========  ====================================================

Magic reports about 4.5 % of each MIM unit's capacitance a second time, as
wiring between its plates. A lone 20 um unit from the generator, extracted in
Magic alone, shows 35.8 fF between its plates besides the 812 fF device.
This is where most of DR's 1.36 pF and PBF's 1.91 pF come from, and the
36.2 fF between BST and NZ adds 4.5 % to Cc in every extracted simulation.
Cc is drawn at its designed size all the same, since the model already
holds the unit's whole capacitance. D and DRD run side by side up the right
strip for 165 um, which gives the 14.6 fF between them. DRD is held by its
diode at about 20 kOhm, and the DR filter removes what reaches it.

5 Input impedance and loop
--------------------------

The tia_input_impedance bench drives the extracted tia alone. The electrode
model sits at X and is driven from its far side at 1.25 V plus 1 V of AC
through 10 Ohm. SENSE takes X through a copy of input_select's pad sense
switch (3.2 to 4.1 kOhm over the corners), BST is joined to CG, and VCM is held at 1.25 V through 10 kOhm.
The bias cell takes 1 uA into IBIAS and drives PB, NB and PON, and the mirror
loads D and DR with its legs held at 1 V. X carries 1 pF of pad capacitance.
Two more copies of the same stage, with the loop opened between BST and CG,
give the loop gain by double injection with the electrode and with an open
pad.

The figures below come from ``signoff run signoff/tia.toml -j 2`` on the
Magic extraction of build/layout/tia.gds (capacitance only), at each corner.
The schematic column comes from ``signoff sim signoff/tia.toml
tia_input_impedance --corner C --schematic`` on cells/tia.spice as drawn,
with no wire loads.

======  ==========  ===========  ===========  =============  ===============
Corner  Zin (Ohm)   Zin, sch.    Crossover    Margin,        Margin,
                    (Ohm)        (MHz)        electrode      open pad
======  ==========  ===========  ===========  =============  ===============
tt      354.7       338.4        1.73         86.4 deg       60.5 deg
ss      354.4       339.9        2.61         88.3 deg       66.5 deg
ff      380.8       360.9        1.08         83.2 deg       50.5 deg
======  ==========  ===========  ===========  =============  ===============

The row tia_input_impedance_100k (at most 1000 Ohm) is met at every corner
by a factor of 2.6 or more. Zin rises by 4 to 6 % on extraction, most
of it from the second count of Cc above: with the 36.2 fF between BST and NZ
taken out of the ff netlist, Zin reads 365.0 Ohm. The wiring itself costs
open-pad margin. In the same ff netlist, taking out the wiring of N1 or N2
gives back 1.9 degrees each, and that of X or CG 0.7 degrees each.

6 Channel with the extracted tia
--------------------------------

With tia's layout key added to signoff/primereceiver.toml, as for mirror and
mixer, ``signoff sim signoff/primereceiver.toml booster_loop --corner C
--samples 0`` gave the booster margins below, every other block as its
schematic.

======  ==========  ========  ========  ========  ==========
Corner  Electrode   50 kOhm   R_REF     C_REF     Open pad
======  ==========  ========  ========  ========  ==========
tt      86.1 deg    69.1 deg  73.4 deg  71.3 deg  58.7 deg
ss      87.5 deg    76.7 deg  77.9 deg  80.3 deg  65.0 deg
ff      82.9 deg    59.8 deg  63.7 deg  60.7 deg  48.7 deg
======  ==========  ========  ========  ========  ==========

Every margin holds the 45 degree rows, and the open pad at ff is the
closest, 3.6 degrees below its schematic figure. The same configuration gave
a pad impedance of 396.2 Ohm at ff (input_impedance), an input noise of
2.50 pA/rtHz at ff (noise) and a start-up of 471.7 us at ss (startup).

7 Run time
----------

``make layout`` writes build/layout/tia.gds in 2 s. The whole sign-off, with
DRC in both decks, LVS, extraction and the three corners, takes 23 to 29 s
on two cores, and one corner of the bench about 3 s.
