.. ==========================================================================
.. failure_startup_bias.rst   Start-up judged before the bias settled
.. ==========================================================================

Start-up reported before the front end was biased
=================================================

1 Failure
---------

The start-up row judged only the clocks and the pad, and the electrode alone
holds the pad at the reference electrode's potential. At ss the row read
447 us while the supply current was 7.5 uA against 32.1 uA at 3 ms, and the
diode node D and the replica gate DR were still 0.4 V and 0.9 V low. D was
still 0.11 V low at 1 ms.

2 Cause
-------

The PB filter capacitors (40 pF) go to VDD, so PBF follows the supply ramp
and the I_B sources start with no gate drive. PBF and the replica gate DR
then settle through 6 MOhm, a time constant of 240 us and about 1.6 ms to
within 1 mV.

3 Fix
-----

A power-on circuit in ``bias`` holds PON high from the start of the supply
ramp until 0.5 to 0.6 ms after the supply has crossed a detected level
(doc/failure_power_on_ramp.rst). The hold is timed by a 13 nA copy of the NB
reference, so it follows IBIAS. While PON is high, a transmission gate
across each filter resistor joins PB to PBF and DRD to DR, so both filter
nodes follow their sources within tens of microseconds. The gates are of
minimum size and leave under 0.1 mV on the filter capacitors at release, and
once open they leave the filtering as it was.

The start-up bench now feeds the pad through 50 kOhm from 10 mV above VCM, so
the booster loop must settle it, and the ready time is the latest of four
events: the LO clocks running, the pad, PBF and DR within 1 mV of their final
values, and the supply current, averaged over each period of f, within 1 % of
its final value. With the first squarer, `signoff sim
signoff/primereceiver.toml startup` (schematic) read 250 us at tt, 447 us at
ss and 252 us at ff, set by the squarer's release at every corner. PBF
settled by 87 us at tt and 97 us at ss, and the supply current by 190 us at
tt and 380 us at ss. With the revised squarer and the drawn blocks extracted,
the clean-clone CI run named in the README reads 175 us at tt, 200 us at ss
and 252 us at ff.
