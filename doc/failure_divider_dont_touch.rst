.. ==========================================================================
.. failure_divider_dont_touch.rst   Divider flow stopped on dont_touch cells
.. ==========================================================================

Divider flow stopped in the clock tree
======================================

1 Failure
---------

The first run of rtl/divider.sv through the stock flow, with every cell and
the eight flip-flop and LO nets marked dont_touch before floorplan, stopped
in clock tree synthesis with ODB-0370 ("Attempt to disconnect term CLK of
dont_touch instance ff_q"). The same run warned with ODB-0383 for each of the
nine kept cells that the grid's global connection skipped it.

2 Cause
-------

The tree builder moves every sink's CLK pin onto a leaf buffer, and OpenROAD
refuses to disconnect any pin of a dont_touch cell. The grid's
global_connect skips dont_touch cells as well, so the supply pins of the
divider's own cells were never joined to VDD and VSS.

3 Fix
-----

The floorplan hook (flow/hooks/floorplan.tcl) joins the supply pins of every
cell before it marks them dont_touch. The two flip-flops are released just
before the tree is built and kept again just after it (cts_before.tcl and
cts_after.tcl), and the nets stay dont_touch throughout. flow/timing.tcl
fails unless the routed layout still holds the eight cells under their own
names and masters. The next run routed with no violation, and in its
6_final.odb every supply pin of all 193 cells, fill and taps included, is
on VDD or VSS.
