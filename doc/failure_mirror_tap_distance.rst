.. ==========================================================================
.. failure_mirror_tap_distance.rst   Mirror row too far from a substrate tap
.. ==========================================================================

Mirror's upper long row too far from a substrate tap
====================================================

1 Failure
---------

The first floorplan of the mirror had a p-tap ring around the block and no
other tap. Magic's full rule set (drc(full)) on build/layout/mirror.gds
reported ten LU.2 errors (N-diff distance to P-tap must be under 15.0 um), all
in the lower half of the upper long row, between y = 15.3 um and 18.8 um. The
kit's KLayout deck has no such rule and found nothing there.

2 Cause
-------

The two long rows and the cascode row stack 34 um of height inside the ring.
Diffusion of the upper row between y = 15.3 um and 18.8 um lies more than
15 um from both the bottom side of the ring (y = 0.3 um) and its top side
(y = 33.8 um).

3 Fix
-----

A tap strip runs the full width between the long rows, at y = 12.3 um, so
every diffusion of the long rows is within 9.3 um of a tap. The strip is
tied to the ring's sides in local interconnect and carries no metal1, so the
D bus crosses it. Magic's full rule set and the kit's deck then find no
error, as the drc check of `signoff run signoff/mirror.toml -j 2` confirms.
