.. ==========================================================================
.. failure_cosim_operating_point.rst   LO drivers all low at the start
.. ==========================================================================

Mixer outputs kicked by the logic view's operating point
========================================================

1 Failure
---------

The second testmode run on the logic view (``signoff sim
signoff/primereceiver.toml testmode --corner ss``, tia, mirror and mixer
extracted, one transient of 7.25 periods) read 84.69 degrees, where the
routed two-transient bench reads 89.11 degrees at ss. Averaged over the
first quarter period, the I outputs stood 27.7 mV apart against 0.004 mV in
the routed run, and the difference changed sign with every LO state and
decayed over several periods of f, into the C_REF windows.

2 Cause
-------

d_cosim holds every output at logic 0 in the operating point and until its
first step. All four LO drivers were therefore low in the operating point,
which left both mixers' switch quads off, where the routed divider starts
in its reset state with LOIB and LOQB high. The mixer outputs then settled
from that state through their 2 pF loads.

3 Fix
-----

The Verilog wrapper (rtl/cosim/divider_logic.sv) sends the complement
outputs inverted, and their dac_bridge maps logic 0 to the supply and 1 to
ground, so the operating point holds the reset state and no output moves
at the start. With this fix and the windows moved past the power-on hold
(doc/failure_power_on_windows.rst), the same command read 89.092 degrees,
0.021 degree from the routed bench, with an output off drift of 0.006 uV
against 1462 uV before.
