.. ==========================================================================
.. failure_squarer_startup.rst   Reference squarer stalled at power-up
.. ==========================================================================

Reference squarer stalled after power-up
========================================

1 Failure
---------

Two stalls were seen in scratch testbenches of the squarer and divider alone
(schematic, 30 fF per LO output). With a feedback element strong enough to
bias the inverter within a few hundred microseconds, the clock stopped at ff
once running at 400 Hz. With the power-on bias circuit but no supply-slope
sensor, supply ramps of 200 us at ff and 400 us at tt left the clock stuck.

2 Cause
-------

At 400 Hz the self-biased inverter's output swings rail to rail, and a feedback
element that carries more than the 0.4 nA that the coupling capacitor passes
at 100 mV pulls the input onto the trip point and stops the toggling. An
element weak enough for 400 Hz (1 pA at tt, 45 pA at ff) needs tens of
milliseconds to charge the coupling capacitor. The power-on timer, once added,
could also release the inverter before a slow ramp had ended, leaving the
input off the final trip point.

3 Fix
-----

A power-on circuit shorts the inverter's input to its output until a
replica-driven timer releases it, and a supply-slope sensor (2 pF and a 1:30
mirror) holds the timer while the supply still rises. Ramps of 1 us to 1 ms
then started the clock at every corner, and the startup bench of the
clean-clone CI run gave 251 to 472 us to running clocks and a settled pad.
The squarer that replaced the pseudo-resistor (failure_squarer_supply.rst)
keeps this power-on circuit, with IN now shorted to the replica level VB
(clock_path.rst, section 1.2).
