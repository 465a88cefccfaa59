.. ==========================================================================
.. failure_power_on_windows.rst   Power-on release inside a measurement window
.. ==========================================================================

Power-on release inside the one-transient windows
=================================================

1 Failure
---------

In the testmode run on the logic view of doc/failure_cosim_operating_point.rst
(7.25 periods of 10 kHz, C_REF over [0.75, 3.25) periods and R_REF over
[4.75, 7.25), as the tester_sequence bench plans them) the booster's input
offset, averaged over quarter periods, held 69.01 uV up to 575 us and then
moved between 66.7 and 71.6 uV over the R_REF on window.

2 Cause
-------

The power-on hold in bias shorts the tia's bias filters until 510 us (ff)
to 625 us (ss) after the start (cells/bias.spice). A bench that starts at
full supply releases it at that time. The two-transient benches ended at
3.25 periods of 10 kHz, before the release, so calibration and measurement
both saw the hold. A one-transient plan of two references is at least
7.25 periods long and puts the release into its second reference.

3 Fix
-----

The one-transient decks on the logic view start their first window at 7.75
periods of 10 kHz, 150 us after the latest release, so both references see
the channel as it runs after start-up: admittance, testmode and retune over
[7.75, 14.25) periods and later. The tester_sequence bench keeps
the 7.25-period plan, whose R_REF on window at ss begins at the release.
