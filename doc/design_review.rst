.. ==========================================================================
.. design_review.rst   Design review findings and their coverage
.. ==========================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before circuit work, and a second reading of the plan
against the specification added DR-9. A reading of the first whole channel,
with short simulations of the schematic and a test run in a fresh clone,
added DR-10 to DR-13, and a run at one crossing of the ranges added DR-14.
A reading of the drawn channel, the model and the logic added DR-15 to
DR-19, DR-25 and DR-26, and a reading of the plan beyond the specification
added DR-20 to DR-24. A reading of the level-set power-on, the tester
sequence and the CI cost added DR-27 to DR-33, and a reading of the planned
repairs added DR-34 to DR-38. A run of the tester's sequence from a supply
ramp added DR-39. Each finding is given below as the case that fails, with its severity, the
fix carried into the design and the bench or test that covers it. Figures come from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With C_REF selected, a bare capacitor to the stiff VTEST pin pulls the
       node-X pole below the loop crossover, and the tester's mode rings. The
       locked stability row sees only the electrode.
     - serious
     - 5 kOhm of res_high_po in series with C_REF, outside the sense point.
     - booster_loop prints the phase margin for the electrode, 50 kOhm, R_REF,
       C_REF and an open pad; each has its own row of at least 45 degrees.
   * - DR-2
     - At ss, 1.62 V and 0 C the booster cannot pull CG low enough to carry
       I_B through M_CG, the loop opens and the pad leaves VCM.
     - serious
     - VCM = 1.25 V, M_CG on pfet_01v8_lvt in its own well tied to X, with the
       stack fixed from the devices bench (pfet_01v8 measured near 1 V of
       threshold).
     - devices bench at every corner; booster_loop dc_hold_mv row (pad within
       5 mV of VCM); input_impedance at ss.
   * - DR-3
     - nfet_01v8 flicker noise was left out of the budget, and short NMOS
       devices alone reach the 4 pA/rtHz limit.
     - serious
     - Diode and legs 30 um and longer in series stacks, replica gate and PB
       filtered, booster pair sized against its fT.
     - noise_front (.noise on input_select, tia, bias and mirror alone) and
       noise, at every corner; budget against result in the noise note.
   * - DR-4
     - A 10 pF C_REF gives a test-mode signal comparable with mixer offset and
       solver error, so the test-mode phase is numerical noise.
     - serious
     - C_REF = 40 pF, 1.41 um wide mixer loads, tolerances checked by a rerun
       at ten times tighter.
     - testmode and testmode_phase_10k_mismatch; the tolerance rerun in the
       tolerance note.
   * - DR-5
     - The mixer headroom rule used nominal R_L, so at ss with R_L at its high
       corner the outputs clip below 2.5 uA of input.
     - serious
     - R_L sized at its high corner and 0 C.
     - compression_100k at ss.
   * - DR-6
     - A Zin of 1 kOhm meets its own row but gives 5.6 % and 3.6 degrees of
       error against the 10.5 kOhm electrode at 100 kHz.
     - moderate
     - Zin budget of 300 Ohm at 100 kHz at typical, switch included, booster
       GBW near 3 MHz.
     - input_impedance_100k_stretch and the band rows at typical.
   * - DR-7
     - With LOQ lagging LOI, V = VI + jVQ conjugates every phase, and tests
       written with the same convention would still pass.
     - moderate
     - V = VI - jVQ with the LO order stated, and tests built with the
       divider's real clock order.
     - test_demod known positive phase; testmode at typical reads about +89
       degrees.
   * - DR-8
     - If the mismatch sample changed between the transients of one run, the
       offset would not cancel and the mismatch rows would fail at about 20 %.
     - moderate
     - Every calibrating bench compares a quantity set by mismatch alone
       between its transients and fails above 10 uV. The excitation-off
       outputs are not such a quantity: the booster's offset drives a DC
       current that depends on the source at the pad, and at tt sample 9 the
       off outputs of the calibration and electrode transients differed by a
       steady 10.5 uV. The check therefore compares the booster's input offset
       (SENSE minus VCM) over each transient's excitation-off window, and the
       output difference is printed as off_drift_uv.
     - input_offset_drift_uv in the admittance, band, testmode, retune and
       compression posts, with tests of both orders and of a missing column.
   * - DR-9
     - After a retune of the reference, the divider restarts in whichever of
       its four states the last CK4 count left, so the measured phase can move
       by a multiple of 90 degrees against the calibration. Every bench starts
       from one reset, so no row sees it.
     - serious
     - RESET_N is pulsed after every start or retune of the reference and is
       released midway between CK4 rising edges, as the datasheet states.
     - retune bench: calibrates, retunes the reference to 7 kHz, returns,
       pulses RESET_N and measures the electrode; project row
       retune_phase_10k at tt.
   * - DR-10
     - The start-up row passed while the front end was still unbiased. The PB
       filter capacitors go to VDD, so the I_B sources start with no gate
       drive and PBF and DR settle through 6 MOhm; at ss, at the reported
       447 us, the supply current was 7.5 uA of 32.1 uA.
     - serious
     - A power-on timer in bias (PON, about 200 us) closes transmission
       gates across both filter resistors during power-up
       (doc/failure_startup_bias.rst).
     - startup bench at every corner, now judged on the LO clocks, the pad
       fed through 50 kOhm from 10 mV off VCM, PBF and DR within 1 mV, and
       the supply current within 1 % over whole periods of f.
   * - DR-11
     - The squarer decided at an inverter trip point that moved with the
       supply while the mean of IN stayed on the coupling capacitor, so a
       0.1 V supply step turned the LO phase, and a power-on release left
       REFIN's instantaneous value on the capacitor to drift away over
       hundreds of milliseconds.
     - serious
     - Signal inverter and a diode-connected replica starved from one beta
       multiplier, so the decision level VB barely follows VDD, and a 5 nS
       transconductor that holds the mean of IN on VB
       (doc/failure_squarer_supply.rst).
     - supply_step bench (calibrate, step the supply by 0.1 V, measure) and
       lo_drift bench (LOI phase from start-up to 200 ms later, release on a
       REFIN peak); rows supply_step_magnitude, supply_step_phase and
       lo_drift_phase at every corner; the release's settling at 10 kHz
       after ramps, a stall and dips in ``make power-up`` (DR-39).
   * - DR-12
     - The quadrature row measured only the LO gates, so LOQ and LOQB swapped
       at the Q mixer left it at 0.0025 degrees.
     - moderate
     - The I/Q angle is taken at the demodulated outputs from two transients
       with the excitation 90 degrees apart through 50 kOhm
       (doc/failure_quadrature_gates.rst); the LO figure is printed beside
       it.
     - quadrature_100k and quadrature_100k_mismatch; tests with swapped Q
       clocks reading 180 degrees.
   * - DR-13
     - CI failed in a fresh clone: the electrode generator wrote the fit's
       floating-point residue as R_CT's tc2, which differs between numpy
       builds.
     - serious
     - Coefficients rounded far below their effect, packages pinned
       (doc/failure_generator_residue.rst).
     - test_fit_residue_is_written_as_zero; .ci/run in a fresh clone with an
       empty HOME.
   * - DR-14
     - At ss devices, 1.62 V and 70 C with high resistors and capacitors, Zin
       at 100 kHz rises to 489 Ohm while the electrode falls to 8.1 kOhm, and
       the 100 kHz band point reads 4.21 % (limit 3 %) and 2.11 degrees on the
       schematic, 4.55 % and 2.20 degrees with the drawn blocks extracted. No
       sign-off corner sees it.
     - moderate
     - Not fixed, listed in signoff/pending. More booster bandwidth costs
       open-pad phase margin (48.6 degrees at ss with low passives), and the
       gm of M_CG and the pair fall with temperature at the fixed IBIAS.
     - band at ss_hot, ff_hot_low_supply and ff_passives_high in make
       crossings (doc/crossings.rst).
   * - DR-15
     - The power-on timer in bias started from the supply's slope, so after a
       1 ms ramp PON never switched and PBF and DR settled through 6 MOhm;
       1 ms after the ramp the supply current was 6.7 % (tt) and 18.5 % (ss)
       from its final value.
     - serious
     - PON set by a supply detector (two device thresholds) and held by a
       timer that starts when it fires (doc/failure_power_on_ramp.rst),
       since DR-27 and DR-28 with the detector kept armed and a readiness
       sense on the replica branch.
     - startup_ramp bench: ramps of 1 us and 1 ms with IBIAS and the bench
       sources ramped, ready judged from the end of the ramp; rows
       startup_ramp_1us and startup_ramp_1ms at every corner. The 10 us ramp
       is the locked start-up row's (DR-31).
   * - DR-16
     - The pending row that called signoff's label "on the schematic" a fault
       of the tool was not one. The label means that the bench holds cells
       without a layout (input_select, ref_squarer, bias, divider), which is
       true, and signoff's notes name them.
     - moderate
     - Row removed; the README and the datasheet say what the label means.
     - signoff/pending as read.
   * - DR-17
     - The tester procedure changes TESTCAP within one run, but the test-mode
       row simulated each reference in its own transient. The one-transient
       run showed that C_REF's floating node kicks the input when C_REF is
       selected after R_REF.
     - moderate
     - C_REF's node parked at VTEST while deselected (DR-29), so the
       procedure names no order of the references (doc/tester_procedure.rst).
     - tester_sequence bench (R_REF, C_REF and R_REF again in one
       transient), rows testmode_sequence_phase and
       testmode_sequence_phase_rref_first at every corner.
   * - DR-18
     - A fresh-clone .ci/run took 515 CPU minutes, so a two-core machine could
       not finish it within CI's 120 minutes.
     - serious
     - Calibrating transients of 3.25 periods, kept at reltol 1e-4 and
       trtol 0.1 with steps of at most a 400th of a period because looser
       settings lost the routed divider's states at ss and ff
       (doc/failure_divider_trtol.rst), a stepped compression run and the
       pad DC hold on its own .op bench; every row, corner and sample kept
       (doc/failure_ci_time.rst, doc/tolerance.rst). The cost stayed over
       the bound and is carried on by DR-33.
     - ``time bash .ci/run`` in a fresh clone (README section 3); the reruns
       at ten times tighter tolerances of ``make tolerance``.
   * - DR-19
     - The model takes its LO delay and conversion phase from the clock-path
       transient, so its agreement row checks the front end's prediction and
       not the clock path's.
     - minor
     - Stated in doc/model.rst, section 2.
     - doc/model.rst as read.
   * - DR-20
     - An integrating amplitude control of the planned Wien-bridge source
       rings, and a reference of IBIAS times a resistor moves the amplitude
       by 12 %.
     - serious
     - Open: the on-chip source is not built yet.
     - To come with the source's settling and amplitude rows.
   * - DR-21
     - Capacitance on the Wien network's MID node turns the two LO voltages
       against each other.
     - serious
     - Open: the on-chip source is not built yet.
     - To come with the source quadrature row.
   * - DR-22
     - With SRCEN as the only off state, the mixers stand still during the
       excitation-off reading.
     - serious
     - Open: a mute pin EXCEN is planned.
     - To come with the admittance row on the on-chip source.
   * - DR-23
     - A class-A excitation driver cannot reach the output impedance row at
       the budget.
     - serious
     - Open: a class-AB driver is planned.
     - To come with the driver impedance and THD rows.
   * - DR-24
     - Source benches that start from SRCEN would add 300 to 500 CPU minutes
       to CI.
     - serious
     - Open: settled starts and one start for every window are planned.
     - To come with the source benches, within DR-18's bound.
   * - DR-25
     - The channel's gain falls with the signal's level: a 10 kOhm resistor
       at the pad (2 uA) reads 0.67 % low at 1 kHz and 10 kHz after the
       one-point calibration at 0.4 uA.
     - moderate
     - Open: the linearity work and the two-point calibration come next.
     - To come: one-point error of 10 kOhm at 10 kHz, every corner.
   * - DR-26
     - With the extracted tia the open-pad phase margin falls to 44.98
       degrees at the crossing of ss devices, 1.62 V, 0 C and low passives.
     - moderate
     - Open: comes with the linearity work on the front end.
     - To come: booster_loop at the crossings, every drawn cell extracted.
   * - DR-27
     - The detector was switched off with PON and never re-armed, so after a
       dip to 1.2 V for 100 us at tt DR was 6.08 mV and the supply current
       1.07 % off 1000 us after the return.
     - serious
     - Detector kept armed, its stack limited by a 19 nA copy of NB, so a
       fall of DET resets the timer and the return fires PON again
       (doc/failure_power_on_rearm.rst).
     - startup_ramp dip records (1.2 V for 100 us, returns of 1 us and
       10 us, from the settled channel); rows startup_dip_1us and
       startup_dip_10us at every corner.
   * - DR-28
     - At ff the detector fires at 1.16 V, below the front end's need, and
       a supply stalled at 1.3 V released PON early (DR 2.25 mV off).
     - serious
     - A readiness sense on the replica gate DR against a PB copy, with
       hysteresis, holds the timer in reset until the front end carries its
       current; PON falls at a fixed level of TIMER below VDD.
     - startup_ramp stall record (1.3 V for 1 ms); row startup_stall at
       every corner.
   * - DR-29
     - C_REF's inner node floated while C_REF was deselected, so the tester
       sequence with R_REF first read 85.90 degrees at tt.
     - serious
     - A minimum pfet parks CM at VTEST whenever C_REF is deselected
       (doc/failure_testcap_order.rst).
     - tester_sequence bench (R_REF, C_REF, R_REF in one transient); rows
       testmode_sequence_phase and testmode_sequence_phase_rref_first at
       every corner.
   * - DR-30
     - The ramp records judged settling against values 75 to 175 us after
       PON fell, shorter than the filters' time constants.
     - moderate
     - Final PBF, DR and pad from the operating point at the corner's
       supply, final supply current from a period of f after it with the
       clocks running; the start-up bench adds such a settled record.
     - startup and startup_ramp posts, tests in tests/test_startup.py and
       tests/test_startup_ramp.py.
   * - DR-31
     - The 10 us ramp record repeated the start-up bench.
     - minor
     - Dropped with its row; the records kept are 1 us, 1 ms, the stall and
       the dips.
     - signoff/primereceiver.toml as read; CI time.
   * - DR-32
     - The benches measured a quarter period after switch-on, which leaves
       up to 2.5 degrees at 100 kHz for electrodes with a longer R_s C_dl.
     - moderate
     - The measurement code takes the wait after switch-on in periods
       (demod.settled_start), and the band post waits seven of the
       electrode's switch-on time constants at the corner's temperature;
       the datasheet and the tester procedure state the rule.
     - tests of a Randles switch-on transient in tests/test_demod.py; the
       band bench's 100 kHz point at every corner.
   * - DR-33
     - CI cost: the calibrating benches kept tight solver settings only for
       the routed divider's flip-flops.
     - serious
     - The divider's logic view (cells/divider_logic.spice, its RTL in
       Icarus through d_cosim) in admittance, testmode, tester_sequence,
       retune and the model's channel deck, each one transient from the
       settled operating point; band stays on the routed divider (signoff/
       pending, doc/failure_band_logic_step.rst).
     - ``time bash .ci/run`` in a fresh clone beside one of 8acf09b
       (README section 3, doc/failure_ci_time.rst).
   * - DR-34
     - Only DET re-armed the power-on, and at ff a dip stays above its
       level while the replica starves.
     - serious
     - The readiness sense both starts the hold and, falling, resets it.
     - the dip records at ff as at every corner.
   * - DR-35
     - After a dip the divider can land a multiple of 90 degrees away while
       every other ready check passes.
     - serious
     - The dip records compare LOI with REFIN before and after the dip and
       after a RESET_N pulse; the datasheet and the tester procedure require
       a RESET_N pulse and a new calibration after any dip.
     - rows startup_dip_1us_phase and startup_dip_10us_phase (LOI within
       1 degree of its phase before the dip after the pulse), every corner.
   * - DR-36
     - A longer detector stack would lift the trip level past 1.62 V at ss
       and 0 C.
     - serious
     - The armed current is set by an NB copy and the stack is unchanged.
     - rows power_on_detector_margin (at least 0.1 V) and
       power_on_armed_current (at most 100 nA), every corner.
   * - DR-37
     - The new records and a step cap set for the flip-flops could eat the
       CPU target.
     - moderate
     - Final values from the operating point; the records' cost estimated
       before they were added; the step cap revisited on the logic view.
     - ``make profile`` and the timed fresh-clone runs (doc/failure_ci_time.rst).
   * - DR-38
     - An input bridge on CK4 would leave the squarer without its load, and
       a dac_bridge's 1 V default leaves the next cell's pfet on.
     - moderate
     - The root clock buffer and the four LO drivers stay kit cells; the
       output bridges swing to the corner's supply; every post that reads
       a logic-view bench checks the LO clocks against CK4.
     - tests/test_posts_lo.py; the logic-view benches at ss and ff against
       the routed figures (doc/divider.rst).
   * - DR-39
     - At 1 ms after power-up the squarer's input mean still settles, and
       the LO turns between the test's windows.
     - serious
     - Ready 2 ms and calibration 5 ms after the supply settles.
     - ``make power-up`` after ramps, a stall and dips, outside CI
       (doc/failure_lo_settling_after_power_up.rst).
