.. ==========================================================================
.. failure_electrode_temper.rst   Temperature expressions in the electrode
.. ==========================================================================

Electrode elements written as temperature expressions
=====================================================

1 Failure
---------

The band bench's electrode transient at 100 Hz had not finished after 13
minutes, while its calibration transient took 1.5 minutes. A 1 ms scratch run
of the channel at 100 Hz gave 2039 time points in 95 s with the electrode at
the pad, and 170 points in 1.9 s with a constant C_DL. The noise breakdown
also showed no noise at all from the electrode's resistors.

2 Cause
-------

The first electrode subcircuit wrote each element's value as an expression of
the simulator temperature (temper). ngspice cannot resolve temper when it
reads the netlist, so it turns such an element into a behavioural source: a
capacitor becomes a 1 F internal capacitor scaled by a controlled source,
whose step control holds the time step near 50 ns, and a resistor becomes a
current source, which is noiseless in .noise. A .param holding temper is
turned into the same construct.

3 Fix
-----

The generator writes plain elements with their 27 C values and tc1 and tc2
fitted to the exact physics at 0, 27 and 70 C, the corner temperatures, where
they agree with the Python model exactly. Between the corners R_S departs by
up to 17 %, and C_DL and R_CT by under 0.001 %, as the generated file states.
The 1 ms run then takes 172 points and 1.3 s.
