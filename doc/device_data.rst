.. ==========================================================================
.. device_data.rst   Gate-source voltages that fix the headroom stack
.. ==========================================================================

Device data
===========

1 Measured voltages
-------------------

The devices bench biases each planned device at its operating current and
prints its gate-source voltage. The figures below come from
`signoff sim signoff/primereceiver.toml devices --corner C` with the kit's
models (schematic). ss is at 1.62 V and 0 C, ff at 1.98 V and 70 C.

==========================================  ========  ========  ========
Figure (V)                                  tt        ss        ff
==========================================  ========  ========  ========
Diode at D, 2 x nfet_01v8 8/20, 5 uA        0.994     1.000     0.994
M_CG, pfet_01v8_lvt 60/0.5, 5 uA, V_SG      0.364     0.504     0.197
Same size on pfet_01v8, V_SG                0.919     0.992     0.814
CG level at VCM = 1.25 V                    0.886     0.746     1.053
PB unit, pfet_01v8 8/16, 1 uA, V_SG         1.277     1.319     1.215
PB unit V_DS,sat                            0.210     0.200     0.226
PB unit V_SD at VCM                         0.550     0.370     0.730
NB unit, nfet_01v8 2/8, 1 uA, V_GS          0.721     0.749     0.687
M_CG drain headroom, VCM minus diode        0.256     0.250     0.256
==========================================  ========  ========  ========

2 Consequences
--------------

VCM stays at 1.25 V. The current sources into X keep 0.17 V above their
saturation voltage at ss, and M_CG keeps 0.25 V of drain headroom against a
saturation voltage near 0.05 V in weak inversion. On pfet_01v8, M_CG would
put CG at 0.26 V at ss, below the booster's output range, so M_CG is
pfet_01v8_lvt and CG stays between 0.75 and 1.05 V over the corners.
