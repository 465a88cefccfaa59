.. ==========================================================================
.. failure_generator_residue.rst   Electrode file differed between machines
.. ==========================================================================

Electrode subcircuit differed between machines
==============================================

1 Failure
---------

On a fresh machine with numpy 2.4.6 and scipy 1.17.1 the test that compares
the committed electrode subcircuit with its generator failed, so CI stopped
before sign-off. The generator wrote R_CT's tc2 as -5.87e-20 where the
committed file held -6.11e-20.

2 Cause
-------

R_CT is linear in temperature, so its fitted tc2 is zero and the printed
value was the fit's floating-point residue, which differs between numpy
builds. The Python packages were not pinned either.

3 Fix
-----

Each coefficient is rounded to a step far below its effect over 0 to 70 C
(1e-15 for tc1 and 1e-17 for tc2, under 1e-12 of the element's value), so
R_CT's tc2 is written as 0 on every machine, and a test checks that. The
packages in requirements.txt are pinned to the versions that the registry
serves (numpy 2.4.6, scipy 1.17.1, pytest 9.2.0, matplotlib 3.11.2).
