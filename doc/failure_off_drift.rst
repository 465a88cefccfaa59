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
minus VCM over each excitation-off window, which mismatch alone sets. Between
the calibration and electrode transients of one sample it agreed within
0.54 uV over the ten samples and three corners of the admittance bench
(signoff run, schematic). The output difference is still printed as
off_drift_uv.

The check was tried once with two mismatch samples: the calibration transient
of sample 1 and the electrode transient of sample 2 of that run, put in one
run folder, made the admittance post fail with input_offset_drift_uv =
8173 uV. A setseed command between the transients of one ngspice run does not
draw a new sample (the input offsets still agreed within 0.55 uV), so it
cannot serve as that trial.
