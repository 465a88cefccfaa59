.. ==========================================================================
.. failure_cosim_time_reversal.rst   Co-simulation steps behind Icarus
.. ==========================================================================

Time reversals of the co-simulated divider
==========================================

1 Failure
---------

The first testmode run on the logic view (``signoff sim
signoff/primereceiver.toml testmode --corner ss``, tia, mirror and mixer
extracted, the other blocks on the schematic) logged 106 lines of
``Error: time reversal (...) in Icarus Shim VPI!`` from the first CK4 edge
on, and signoff voided the run. The co-simulation's output delay was then
1 ps, with the flip-flops' 0.24 ns in the Verilog.

2 Cause
-------

d_cosim cannot take back a step of Icarus. When Icarus makes an output
before the end of ngspice's step, d_cosim cuts the step to end a third of
the output delay after the event, and Icarus has then already run to the
event. At 1 ps the cut step (0.33 ps past the event) fell below what
ngspice could place, the recovery put later steps 30 ps behind the time
Icarus had reached, and each one logged a reversal.

3 Fix
-----

The output delay is 200 ps (cells/divider_logic.spice) and the flip-flops'
delay in the Verilog 40 ps, so the clock root to Q delay, with half of the
output bridges' 140 ps ramp, stays at the routed netlist's 0.31 ns at tt.
No later run on the logic view logged a reversal or the warning of an
impossible output delay.
