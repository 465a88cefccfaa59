.. ==========================================================================
.. failure_dc_hold_mismatch.rst   Pad offset from VCM under mismatch
.. ==========================================================================

Pad offset from VCM under mismatch
==================================

1 Failure
---------

The pad sits 0.09 to 0.20 mV from VCM at the three corners, but 1.5 to 6.65 mV
over ten mismatch samples at tt, three of them beyond the 5 mV goal (reported
row dc_hold_mismatch, clean-clone CI run, schematic). The failure is not fixed.

2 Cause
-------

The booster's input offset sets the pad's DC potential. Its largest term is
the pfet_01v8_lvt load mirror of the first stage, 8 um^2 a device, whose
threshold mismatch is referred to the input almost one to one.

3 Attempt
---------

Loads and output stage at four times the area (W = 16 um, L = 2 um, and
W = 32 um, L = 2 um) brought the worst of the ten samples to 3.1 mV, but the
mirror pole moved down and the open-pad phase margin fell to 38.9 degrees at
ff (signoff sim booster_loop at each corner, scratch copy of tia). Larger Rz
made it worse, and a larger Cc recovered the margin only by lowering the
booster's bandwidth, which raises Zin at 100 kHz. The smaller loads were kept
and the row stays on the pending list.
