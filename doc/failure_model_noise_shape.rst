.. ==========================================================================
.. failure_model_noise_shape.rst   Noise groups that a flicker fit cannot follow
.. ==========================================================================

Model noise missed the .noise spectrum below 4 kHz
==================================================

1 Failure
---------

With every noise group fitted as a white level plus a flicker level, the
model's input noise with the electrode as the source differed from the
front-end deck's .noise total by up to 58 % between 100 Hz and 4 kHz at tt
(model_noise_fit_pct).

2 Cause
-------

Three groups have other shapes. The input select's switches act as a voltage
in the booster loop, like the booster's own e_n, so their current follows the
electrode's admittance and rises fifty-fold from 100 Hz to 100 kHz. The
replica branch and the bias cell reach the pad current through the 0.8 kHz
replica gate filter and the 0.7 kHz PB filter. The bias cell's NB also sets
the booster's tail and output sinks, so its noise reaches the pad by two
correlated paths, and the group peaks near 250 Hz instead of falling as
1/f.

3 Fix
-----

The input select is now a voltage group multiplied by the sensed admittance,
and the replica and bias groups add a part behind a one-pole filter and a
part that the booster loop also passes only above a second pole, both poles
chosen from a grid for the least error. The replica group then fits within
0.7 % in power. The bias group, being the sum of correlated paths, still does not fit
exactly, and the model's total stays within 8.1 % at tt, 4.8 % at ss and
10.1 % at ff from 100 Hz to 100 kHz, and within 2.1 % at 10 kHz at every
corner (doc/model.rst). The row limit and the stretch goal are both at
10 kHz.
