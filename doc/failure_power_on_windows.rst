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

The one-transient decks on the logic view first started their windows at
7.75 periods of 10 kHz, 150 us after the latest release, which doubled the
simulated time. They now take their operating point with the hold released
(``.nodeset v(xdut.xbias.timer)=0``), the state of a channel that has been
running, so the windows follow the RESET_N release as in the two-transient
benches: admittance, testmode and retune over [0.75, 7.25) periods and
later, tester_sequence over [0.75, 11.25). PON stays below 1 uV through the
whole testmode run at tt (``signoff sim`` of a copy of the testmode deck
with PON saved, tia, mirror and mixer extracted, the rest on the schematic),
and the run took 111.5 CPU s.
The power-on itself is judged by the startup and startup_ramp benches.
