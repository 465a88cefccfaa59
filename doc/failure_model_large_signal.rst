.. ==========================================================================
.. failure_model_large_signal.rst   Band error from the small-signal model
.. ==========================================================================

Small-signal model overstated the band error at 100 kHz
=======================================================

1 Failure
---------

With Zin and the current path taken at small signal, the model put the
calibrated electrode admittance at 100 kHz and tt 1.93 % high, where the band
bench reads 1.15 % (README, extracted tia, mirror and mixer). The phase errors
were -1.34 and -1.53 degrees.

2 Cause
-------

A transient of the front end alone (input_select, tia, bias, mirror and both
mixers held in one phase, extracted tia, mirror and mixer, tt) ran the
electrode and the 50 kOhm resistor side by side at 100 kHz with the band
bench's plan. The ratio of the two pad currents gives 1.94 % and -1.40
degrees, as the small-signal model does. The ratio of the two leg currents
gives 1.30 % and -1.56 degrees: the current path passes the electrode's
1.94 uA peak with 0.63 % less gain and 0.17 degree more lag than the
calibration resistor's 0.40 uA. The D node's pole and the common-gate node
follow the instantaneous current, so a large signal near the top of the band
is transferred with less gain. The effect goes with the square of the
amplitude and of the frequency, and at 10 kHz it is a hundred times smaller.

The crossing record's probe at ss_hot, where halving the excitation raised
the band magnitude error from 4.55 % to 4.87 % (doc/crossings.rst), has the
sign of this effect. The model was not run at the crossings.

3 Fix
-----

The model carries k(f, a) = k(f) (1 + beta (f / 100 kHz)^2 (a / I_B)^2),
and the model bench measures beta at each corner from that front-end
transient (the large_signal deck). At tt beta = -0.043 - 0.020j, and the
model's band error at 100 kHz became 1.29 % and -1.51 degrees in steady
state (doc/failure_model_switch_on.rst gives the part that the band bench's
plan adds).
