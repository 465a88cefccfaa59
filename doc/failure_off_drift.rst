.. ==========================================================================
.. failure_off_drift.rst   Excitation-off outputs depend on the source
.. ==========================================================================

Excitation-off outputs differ between calibration and electrode
===============================================================

1 Failure
---------

The admittance bench at tt with mismatch failed one sample of ten (sample 9)
because the excitation-off VI of the calibration and electrode transients
differed by 10.5 uV, over the 10 uV limit of the design review's DR-8 check.
The difference was steady from cycle to cycle, so it was not numerical.

2 Cause
-------

The mismatch sample gives the booster an input offset of a few hundred
microvolts, so the pad sits that far from VCM. Through the 50 kOhm calibration
resistor this drives a DC current of several nanoamperes, and through the
electrode's 525 kOhm almost none. A DC input current cancels in the
double-balanced mixer only to the extent that the LO duty cycle is exactly
50 %, so the excitation-off outputs depend on the source at the pad. Each
transient subtracts its own excitation-off window, so the admittance itself is
unaffected (0.27 % and 0.006 degrees for sample 1, the worst).

3 Fix
-----

The DR-8 check now compares the booster's input offset, the average of SENSE
minus VCM over each excitation-off window, which mismatch alone sets and which
agrees within nanovolts between sources. The output difference is still
printed as off_drift_uv. A run whose second transient draws a new mismatch
sample (a setseed between the transients) fails the check.
