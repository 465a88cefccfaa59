.. ==========================================================================
.. failure_model_switch_on.rst   Band bench window holds the electrode's switch-on
.. ==========================================================================

Model and band bench differed at 100 kHz and 0 C
================================================

1 Failure
---------

At ss the model put the calibrated electrode admittance at 100 kHz 0.48 %
high in magnitude, where the band bench reads 0.02 % (``signoff sim
signoff/primereceiver.toml band --corner ss``, extracted tia, mirror and
mixer). The phase errors agreed within 0.05 degree, and at tt and ff the
magnitudes agreed within 0.15 % and 0.3 %.

2 Cause
-------

The model is a steady-state model. The band bench starts the excitation at a
zero crossing with the double layer at rest and averages from one period
later, and the electrode's own natural response, with the time constant
C_DL (R_CT || (R_S + R_exc)), has not died out by then at 100 kHz. At 0 C the
spreading resistance is about twice its 27 C value and the time constant is
4.1 us, against 10 us from the switch-on to the window. A solution of the
Randles cell with the bench's square waves put the remaining transient at
-0.39 % to -0.55 % of the magnitude for LO delays of 0 to 0.94 us, and at
-0.05 % at 27 C and under 0.002 % at 70 C, where the time constants are
2.1 us and 1.1 us. The calibration resistor stores no charge and leaves
none.

3 Fix
-----

No circuit was changed, and the model's own figures stay the steady-state
error, which the row model_band_magnitude holds. For the comparison with the
band bench the model adds the switch-on transient in the plan's window
(model.calibrated_error_in_plan), with the LO delay measured at 10 kHz
taken at both band edges. The records give both, beside the band bench's
points. A band plan that averaged from a few periods later would read the
steady state at 0 C.
