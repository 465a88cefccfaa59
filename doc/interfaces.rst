.. ==========================================================================
.. interfaces.rst   Block ports, bias units and bench contracts
.. ==========================================================================

Block interfaces
================

1 Supply, common mode and bias units
------------------------------------

The channel runs from VDD = 1.62 to 1.98 V. The electrode pad is held at
VCM = 1.25 V, set from the device data of the devices bench (doc/failure_device_limits.rst).

Bias currents are made in ``bias`` from the 1 uA that the bench sinks from
VDD into IBIAS. Every copy uses the unit devices below, as separate instances
(never ``m``), so that each copy draws its own mismatch.

=======  ============================================  ===========
Net      Unit device                                   Unit current
=======  ============================================  ===========
NB       sky130_fd_pr__nfet_01v8 W = 2 um, L = 8 um    1 uA sink
PB       sky130_fd_pr__pfet_01v8 W = 8 um, L = 16 um   1 uA source
VBC      cascode gate of the mirror legs               no current
=======  ============================================  ===========

2 Signal current path
---------------------

The TIA's common-gate PMOS M_CG carries I_B + i into an NMOS diode at D,
where I_B = 5 uA and i is the pad current. The replica branch carries I_B into
an identical diode whose gate is RC filtered and leaves the TIA as DR. The
diode and every mirror leg are nfet_01v8 W = 8 um, built as two L = 20 um
devices in series (40 um in all), because the kit's nfet_01v8 model bins end
at L = 20.2 um.

The mirror sinks I_B + i from the signal legs ISI and ISQ and I_B from the
replica legs IRI and IRQ. Each mixer takes one signal leg at IS and one
replica leg at IR. LO and LOB swing from VSS to VDD.

3 Clocks
--------

The bench drives REFIN at 4f, 100 mV peak or more through 10 kOhm. CK4 rises
once per REFIN cycle. LOI rises on the first CK4 rising edge after RESET_N is
released and LOQ one CK4 period later, so LOQ lags LOI by 90 degrees of f.
