.. ==========================================================================
.. failure_quadrature_gates.rst   Quadrature row blind to the Q mixer
.. ==========================================================================

Quadrature row blind to the Q mixer's wiring
============================================

1 Failure
---------

The quadrature bench measured the fundamentals of the four LO nodes at the
mixer gates. LOQ and LOQB swapped at the Q mixer turn the Q channel by 180
degrees, and the row still read 0.0025 degrees.

2 Cause
-------

The row saw only the clocks, not the path from the mixer gates to the
demodulated outputs.

3 Fix
-----

The bench now drives the pad through a known 50 kOhm source in two
transients, the second with its excitation lagging by exactly 90 degrees
(started a quarter period later). The I and Q outputs are averaged over whole
cycles with the excitation-off result subtracted, and each channel's phasor
is V(0) + jV(-90). The figure is the angle between the Q and I phasors less
90 degrees, which reads 180 degrees for swapped Q clocks and does not depend
on the channels' gains or common phase. The LO-gate figure is kept as
lo_quadrature_error_deg. With the first squarer, `signoff sim
signoff/primereceiver.toml quadrature --corner tt` (schematic) read 0.0002
degrees at the outputs and 0.0045 degrees at worst over ten samples. With the
revised squarer and the drawn blocks extracted, the clean-clone CI run named
in the README reads 0.0075 degrees at worst over the corners (ff) and 0.015
degrees over ten samples.
