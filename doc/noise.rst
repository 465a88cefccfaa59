.. ==========================================================================
.. noise.rst   Input noise budget against simulation
.. ==========================================================================

Input noise at 10 kHz
=====================

1 Method
--------

ngspice has no periodic noise analysis. The noise bench holds the divider in
reset, so the mixers stay in one phase, and runs .noise from the electrode's
far side to the I output. The output density divided by the transimpedance
from pad current to output is the input-referred current noise, with the
electrode (at the corner temperature) as the source. The figure is an estimate
for the clocked channel, not a measurement of it. The noise_front bench runs
the same analysis on input_select, tia, bias and mirror alone (design review
DR-3).

2 Results
---------

The figures below come from the clean-clone CI run of `signoff run
signoff/primereceiver.toml` named in the README, with the tia, mirror and
mixer extracted and input_select and bias on the schematic. The schematic
figures of the run before the layout are given for comparison.

=====================  ==========  ==========  ==========  =====================
Bench                  tt          ss          ff          Limit (stretch)
=====================  ==========  ==========  ==========  =====================
noise_front            2.28        2.18        2.39        pA/rtHz, front end
noise, extracted       2.37        2.26        2.50        4 (2) pA/rtHz
noise, schematic       2.38        2.27        2.52        4 (2) pA/rtHz
=====================  ==========  ==========  ==========  =====================

3 Budget against result
-----------------------

The contributions at ff, the worst corner, come from the schematic and from the device terms of a
.noise run of the noise deck at ff before the cells' wire-load estimates were
added (2.51 pA/rtHz in all), referred to the input by the transimpedance. The
plan's budget is given beside them.

====================================  ===========  ===========
Source                                Budget       ff result
====================================  ===========  ===========
M1 current source (five units)        0.8          0.83
Diode at D                            0.9 + 0.7    0.86
Signal mirror leg                     (with D)     0.83
Replica mirror leg                    0.6          0.84
Booster input pair                    1.2          1.02
Booster load mirror                   (with pair)  0.75
PB filter resistor                    none         0.56
Bias cell through the PB filter       none         0.54
Mixer loads                           0.64         0.53
Replica filter resistor               none         0.40
Electrode and VCM source resistor     0.3          0.15
Root sum of squares                   2.1          2.51
====================================  ===========  ===========

The diode and legs come out near the plan's figures once they are 40 um long.
The booster carries more than its budget because its input pair is limited to
160 um^2 by the loop's stability (failure_booster_stability.rst), and the
filters of PB and of the replica gate add their resistors' thermal noise. The
row of 4 pA/rtHz is met at every corner with 1.5 pA/rtHz to spare on the
extracted netlists. The stretch
goal of 2 pA/rtHz is not met. Reaching it needs a larger booster pair at more
current, or a lower-noise bias reference with smaller filter resistors.
