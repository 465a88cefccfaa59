.. ==========================================================================
.. failure_noise_operating_point.rst   Noise bench on a fallback operating point
.. ==========================================================================

Noise bench on a fallback operating point
=========================================

1 Failure
---------

In the clean-clone CI run of commit 47d7472 the noise bench read 2.37
pA/rtHz at tt but 0.58 pA/rtHz at ss and 0.75 pA/rtHz at ff, against 2.26
and 2.50 pA/rtHz at commit 8acf09b, and signoff noted that an operating
point of the bench converged only by ngspice's transient fallback. The row
(at most 4 pA/rtHz) passed on figures that are not the settled channel's.

2 Cause
-------

Since the re-arming power-on (failure_power_on_rearm.rst), the channel's
operating point fails Newton and gmin stepping. In the noise bench the .ac
analysis reached it by source stepping, while the .noise analysis, which
takes its own operating point, failed source stepping too and fell back to
a transient operating point. Copies of the deck run with ``signoff sim`` at
tt, ss and ff (tia, mirror and mixer extracted, the rest on the schematic)
printed the same released power-on state (PON, TIMER, READY, DET, PBF and
DR) from an ``op`` before the analyses in every case, yet the .noise output
changed between 52 nV and 204 nV/rtHz with the transimpedance unchanged, so
the noise analysis worked on a state of its own. A ``.nodeset`` on the hold
timer gave the settled figure at ss (2.26 pA/rtHz) but the low one at tt,
``noopiter`` the settled figure at ff (2.50 pA/rtHz), and larger
``itl1``, ``gminsteps`` and ``srcsteps`` none at all.

3 Fix
-----

Not fixed. The bias cell's operating point must converge directly at every
corner, so the .noise analysis cannot land in another state; no bench
setting made it do so. signoff/pending lists it as noise_operating_point,
with the settled figures above.
