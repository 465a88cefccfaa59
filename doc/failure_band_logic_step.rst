.. ==========================================================================
.. failure_band_logic_step.rst   Band edges in one transient on the logic view
.. ==========================================================================

Band bench on the logic view
============================

1 Failure
---------

The band bench was moved to the divider's logic view as one transient: the
100 Hz edge (calibration, then the electrode, windows from 7.5 ms), then
the reference retuned to 100 kHz at 75 ms with RESET_N pulsed, the
electrode and the calibration resistor at 100 kHz. ``signoff sim
signoff/primereceiver.toml band --corner tt --samples 0`` (tia, mirror and
mixer extracted, the other blocks on the schematic) gave the results below.

=====================================================  ===================================
Settings                                               Result at tt
=====================================================  ===================================
trtol = 1, steps of at most a 100th of 100 Hz          100 kHz phase error 3.018 degrees,
                                                       row band_phase missed (3 at most)
trtol = 0.1, the same, breakpoints every 25 ns from    stopped at 4.67 ms, timestep too
the 100 kHz part                                       small at an LO driver's input
=====================================================  ===================================

The routed two-transient bench reads 1.541 degrees at 100 kHz at tt.

2 Cause
-------

A transient holds one step cap, and the 100 Hz edge's is 250 times the
100 kHz period. At trtol = 1 nothing else bounds the step in the 100 kHz
windows, and the demodulation read the outputs from too few points. Copies
of the deck with a 10 kHz preamble in place of the 100 Hz edge, trtol = 0.1
and a 400th of the 100 kHz period read 1.691 degrees with the windows after
the power-on release and 1.672 degrees with them inside it, so the step and
not the power-on state moved the figure. At trtol = 0.1 with 100 us steps
in the 100 Hz part, ngspice could not place a step at an LO edge that
d_cosim handed over.

3 Fix
-----

The band bench stays on the routed divider with its two-transient plans and
settings until the 100 Hz and 100 kHz edges can run as separate processes
on the logic view. The tighten.py change that divides a ``let t_step``
breakpoint step was kept.
