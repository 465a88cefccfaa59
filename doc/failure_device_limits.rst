.. ==========================================================================
.. failure_device_limits.rst   Device facts that moved the plan's sizes
.. ==========================================================================

Device limits met before sizing
===============================

1 pfet_01v8 threshold
---------------------

The plan assumed V_SG of about 0.85 V for pfet_01v8 at ss and 0 C. The devices
bench shows 0.99 V for M_CG's size at 5 uA at ss (1.12 V at W = 20 um, L = 1
um in a scratch deck on the same models), because the kit's pfet_01v8 has a
threshold near 1 V. With VCM at 1.25 V, M_CG's gate would sit near 0.13 V, the
failing case of the design review. M_CG is therefore pfet_01v8_lvt, whose V_SG
is 0.50 V at ss and 0 C and 0.20 V at ff and 70 C, so CG sits between 0.75 and
1.05 V.

2 Longest nfet_01v8
-------------------

The kit's nfet_01v8 model bins end at L = 20.2 um, and a 30 um device fails with
'could not find a valid modelname'. The diode and mirror legs are built as two
devices in series under one gate, which behaves as the longer device for both
current and flicker noise.
