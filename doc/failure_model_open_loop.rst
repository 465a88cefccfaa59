.. ==========================================================================
.. failure_model_open_loop.rst   Model Zin fitted with a fixed open-loop impedance
.. ==========================================================================

Model input impedance missed the block run
==========================================

1 Failure
---------

The first model bench at tt (``signoff sim signoff/primereceiver.toml model
--corner tt``, extracted tia, mirror and mixer) took the open-loop impedance
as a constant and fitted the booster's two poles to the closed-loop Zin of the
front-end deck. The fit returned a second pole near 1 MHz and a first pole of
198 Hz, and the model read 2366 Ohm at 100 kHz where the deck's own .ac gave
371 Ohm. A second form, fitted in log magnitude and phase, left Zin 1.3 % low
across the band and up to 9 % and 7 degrees out above 300 kHz, with its
second pole driven to infinity.

2 Cause
-------

With CG held at its operating point, the pad impedance is 14.9 kOhm at low
frequency but falls above 100 kHz (12.0 kOhm at -15.8 degrees at 1.26 MHz),
because node X and its capacitance form a pole near 2 MHz. Dividing a constant
by 1 + A(f) cannot follow that, and the fit bent the booster's poles to make
up for it.

3 Fix
-----

The model takes Zin = Z_open(f) / (1 + A(f)), with Z_open = R_open /
(1 + jf/f_x) fitted from 10 Hz to 300 kHz on the open-loop copy, and A(f) =
Z_open / Z_closed - 1 fitted to two poles from 10 Hz to 1 MHz. At tt this
gives R_open = 14.9 kOhm, f_x = 2.05 MHz, A0 = 3219, f_b = 1.24 kHz and
f_2 = 6.2 MHz, and Zin agrees with the deck within 0.34 % at 100 kHz
(model_zin_fit_pct) and within 0.21 % and 0.04 degree from 10 Hz to 100 kHz.
