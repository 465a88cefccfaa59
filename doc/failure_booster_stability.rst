.. ==========================================================================
.. failure_booster_stability.rst   Booster loop oscillation, first sizing
.. ==========================================================================

Booster loop oscillated with a 400 um^2 input pair
==================================================

1 Failure
---------

The first booster had a 400 um^2 NMOS input pair (W = 40 um, L = 10 um) on a
0.5 uA tail, sized for flicker noise, with a 1 uA output stage. The loop gain
measured by double injection at BST and CG crossed unity at 2.3 MHz with a
phase margin of -23 degrees, and a closed-loop step at the pad rang at 0.2 V
peak to peak on X (scratch runs of tia and input_select at tt, schematic).

2 Cause
-------

At 0.25 uA the pair's gate capacitance is 1.6 pF against a gm of 5.4 uS, so its
transit frequency is about 0.5 MHz, below the 3 MHz crossover that the input
impedance needs. The output stage on pfet_01v8_lvt at L = 4 um also ran in
moderate inversion with only 11 uS, so 1/gm was above the 60 kOhm nulling
resistor and the compensation zero sat in the right half plane. Shrinking the
pair alone to 40 um^2 restored 54 degrees, which isolated the pair as the cause.

3 Fix
-----

The pair is 160 um^2 (W = 40 um, L = 4 um) at 1 uA a side, the load and output
stage are pfet_01v8_lvt at L = 1 um (2 uA output stage), and Cc = 0.8 pF with
Rz = 60 kOhm. The margin with a 50 kOhm source is then 74 to 76 degrees at
tt, ss and ff, and the booster_loop bench holds every source above 45 degrees.
The booster's share of the input noise rises above the plan's 1.2 pA/rtHz, a
cost recorded in the noise note.
