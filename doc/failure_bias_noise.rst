.. ==========================================================================
.. failure_bias_noise.rst   Front-end noise dominated by the bias reference
.. ==========================================================================

Bias reference noise reached the input five times over
======================================================

1 Failure
---------

The noise_front bench (.noise on input_select, tia, bias and mirror alone, the
electrode as source) gave 8.85 pA/rtHz at 10 kHz at tt, more than twice the
specification's 4 pA/rtHz (signoff sim, noise_front, tt, schematic).

2 Cause
-------

M1 is five PB units, so the current noise of the 1 uA PB reference branch
(the IBIAS diode, the PB sink and the PB diode, all small devices with high
flicker noise) is copied five times into X. The same noise reaches the replica
branch, but the replica's gate is filtered below 1 kHz, so at 10 kHz it does
not cancel in the mixers. The three bias devices gave 7.9, 7.8 and 3.9 pA/rtHz.

3 Fix
-----

PB is RC filtered inside tia before both current sources (6 MOhm of
res_high_po and 40 pF of MIM to VDD, about 0.7 kHz). The front end then gives
2.69 pA/rtHz at tt. The remaining large terms are M1's own units, the diode and
the two mirror legs, addressed by longer devices (noise note).
