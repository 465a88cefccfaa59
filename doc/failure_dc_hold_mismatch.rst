.. ==========================================================================
.. failure_dc_hold_mismatch.rst   Pad offset from VCM under mismatch
.. ==========================================================================

Pad offset from VCM under mismatch
==================================

1 Failure
---------

The pad sits 0.09 to 0.20 mV from VCM at the three corners, but 2.7 to 7.0 mV
over ten mismatch samples at tt, three of them beyond the 5 mV goal (reported
row dc_hold_mismatch, `signoff sim signoff/primereceiver.toml booster_loop
--corner tt --samples 10`, schematic). With the tia extracted, the clean-clone
CI run named in the README reads 1.1 to 6.1 mV, two samples beyond 5 mV. The
mismatch draws follow the order of devices in the netlist, so the extracted
samples differ from the schematic ones. The failure is not fixed.

2 Cause
-------

The booster's input offset sets the pad's DC potential. Its largest term is
the pfet_01v8_lvt load mirror of the first stage, 8 um^2 a device, whose
threshold mismatch is referred to the input almost one to one.

3 Attempts
----------

Each attempt was run with `signoff sim signoff/primereceiver.toml booster_loop`
at tt with ten samples and at ff, and input_impedance at tt, ff and ss, on a
scratch copy of tia (schematic). The table gives the worst sample at tt, the
weakest phase margin and Zin at 100 kHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Pad offset, worst of 10 (mV)
     - Weakest margin (deg)
     - Zin tt / ff (Ohm)
   * - as built
     - loads W = 8 um, L = 1 um, Cc 20 x 20 um
     - 6.99
     - 52.3 (open pad, ff)
     - 354 / 376
   * - 1
     - loads and output stage at four times the area
     - 3.1
     - 38.9 (open pad, ff)
     - not run
   * - 2
     - pair at 2 uA a side (four tail units), output stage W = 32 um at
       4 uA, Cc 28.3 x 28.3 um
     - 4.62
     - -58 (R_REF, tt, a second crossover)
     - not run
   * - 3
     - loads and output stage at L = 2 um
     - 4.56
     - 39.8 (open pad, ff)
     - not run
   * - 4
     - attempt 3 with Cc 23 x 23 um
     - 4.56
     - 53.8 (open pad, ff)
     - 458 / 484, and the ss operating point failed

Loads and output stage at four times the area (W = 16 um, L = 2 um, and
W = 32 um, L = 2 um) brought the worst of the ten samples to 3.1 mV, but the
mirror pole moved down and the open-pad phase margin fell to 38.9 degrees at
ff (signoff sim booster_loop at each corner, scratch copy of tia). Larger Rz
made it worse, and a larger Cc recovered the margin only by lowering the
booster's bandwidth, which raises Zin at 100 kHz. Attempt 4 meets the goal and
every margin, but its lower bandwidth raises Zin by 30 %, which the band rows
and the slow and hot crossing (DR-14) cannot spare, and its input_impedance
bench found no operating point at ss. The smaller loads were kept and the row
stays on the pending list with its best figure of the design as built.
