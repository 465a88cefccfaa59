# primereceiver

primereceiver is one channel of a lock-in impedance receiver for a wearable
electrochemical impedance spectroscopy patch, in SKY130 on the 1.8 V devices.
It holds an electrode pad at a fixed potential, converts the electrode current
in a gain-boosted common-gate transimpedance stage, copies it through cascoded
mirrors into two double-balanced Gilbert mixers, and delivers the in-phase and
quadrature components as differential DC outputs. It is designed for 100 Hz
to 100 kHz, 1.62 to 1.98 V and 0 to 70 C, within 90 uW. The transimpedance
stage, the mirrors and the mixers are drawn, and section 3 gives the channel's
figures with those three blocks extracted and the rest on the schematic. A
test mode replaces the electrode with an on-chip resistor or MIM capacitor
driven from a test pin, so a production tester can check the channel with no
liquid on the die.

## 1 Block diagram

The signal path and the clock path are shown below.

```
 REFIN --||-- starved inverter vs replica VB -- Schmitt -- CK4 -- Johnson /4 -- LOI, LOIB, LOQ, LOQB
                                                                                    |
 ELEC --+                                                                           v
        +-- input_select -- X -- tia (booster + common gate) -- D, DR -- mirror --+-- mixer I -- OUTIP, OUTIN
 VTEST -+    (R_REF, C_REF)     ^                                                 +-- mixer Q -- OUTQP, OUTQN
                               VCM
```

Each block is one SPICE subcircuit in `cells/`, and `receiver` only wires
them. All are hand-written but the divider's, which is generated from the
routed netlist of its SystemVerilog (doc/divider.rst). The reference squarer decides against a replica level VB
that a supply-independent bias sets for both its signal inverter and a
diode-connected copy, and a 5 nS transconductor holds the mean of the
AC-coupled input on VB, so a supply step or a change of the reference's DC
level does not move the LO phase (doc/clock_path.rst). A power-on timer in
`bias` shorts the tia's two bias filters for about 200 us after the supply
ramp, so the front end is biased well within the start-up time
(doc/failure_startup_bias.rst). The admittance is computed off the IP from
the demodulated outputs: both outputs are averaged over whole cycles of the
excitation, the excitation-off result is subtracted, and one calibration
against a 50 kOhm resistor at the pad in the same run scales the result,
Y = (V_el - V_off) / (V_cal - V_off) / 50 kOhm, with V = VI - jVQ because LOQ
lags LOI by 90 degrees.

## 2 Pins

The pins of `receiver` are listed below.

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | bias input | 1.0 uA sourced from VDD into the pin |
| VCM | analog input | electrode DC potential, 1.25 V |
| ELEC | analog input | electrode pad, held at VCM |
| VTEST | analog input | test excitation, VCM plus the test signal |
| TEST, TESTCAP | static logic | TEST = 1 selects an on-chip reference, TESTCAP = 1 selects C_REF (40 pF with 5 kOhm) over R_REF (200 kOhm) |
| REFIN | analog input | 4f reference sinusoid, 100 mV peak or more, AC coupled inside |
| RESET_N | logic | divider reset, see below |
| OUTIP, OUTIN, OUTQP, OUTQN | analog output | mixer outputs with DC content, for a 2 pF load each |

The divider starts in a fixed state only when RESET_N is released, and after
a retune of the reference it is left in whichever of its four states the last
CK4 count gave, which would turn a calibrated phase by a multiple of 90
degrees. RESET_N must therefore be pulsed low after every start or retune of
the reference, and released one eighth of a period of f after a rising zero
crossing of the excitation, midway between two rising CK4 edges. Calibration
and measurement must use the same release phase. The retune bench checks this
sequence.

## 3 Results

The figures below come from one `signoff run signoff/primereceiver.toml`,
run by `.ci/run` in a clean clone on eight cores (commit 6e089f3; the run
on b77e096 gave the same figures). The
netlists are the extracted tia, mirror and mixer (`make layout`, Magic
extraction of capacitance only) with input_select, ref_squarer, divider and
bias on the schematic. Note that signoff's own report words every row of this
configuration as "on the schematic" whatever its netlists are (listed in
signoff/pending). The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C,
resistors and capacitors high) and ff (1.98 V, 70 C, low), with fixed-seed
mismatch samples where a row asks for them. Each figure is the worst over the
corners or samples named. The whole `.ci/run` took 23 minutes (25 minutes on b77e096).

| Row | Limit | Result | Worst at |
|---|---|---|---|
| Admittance magnitude error, 10 kHz | 3 % | 0.098 % | ff |
| Admittance phase error, 10 kHz | 3 deg | 0.027 deg | ff |
| Admittance magnitude error, 10 kHz, 10 mismatch samples | 3 % | 0.50 % | tt, sample 3 |
| Admittance phase error, 10 kHz, 10 mismatch samples | 3 deg | 0.058 deg | tt, sample 3 |
| Band magnitude error, 100 Hz and 100 kHz | 3 % | 1.15 % | tt, 100 kHz |
| Band phase error, 100 Hz and 100 kHz | 3 deg | 1.53 deg | tt, 100 kHz |
| Test mode, C_REF minus R_REF phase, 10 kHz | 88 to 92 deg | 89.11 deg | ss |
| Test mode, 10 mismatch samples | 88 to 92 deg | 89.28 to 89.30 deg | tt |
| Input impedance, 100 kHz (extracted tia) | 1000 Ohm | 396 Ohm | ff |
| Input impedance, 100 kHz, stretch | 300 Ohm | 396 Ohm, missed | ff |
| Booster phase margin, electrode at the pad (extracted tia) | 45 deg | 82.8 deg | ff |
| Input noise, 10 kHz (.noise estimate, mixers in one phase, extracted) | 4 pA/rtHz | 2.50 pA/rtHz | ff |
| Input noise, stretch | 2 pA/rtHz | 2.50 pA/rtHz, missed | ff |
| Input 1 dB compression, 100 kHz | 2.5 uA | 6.88 uA | ff |
| Quadrature error at the outputs, 100 kHz | 1 deg | 0.0075 deg | ff |
| Quadrature error, 10 mismatch samples | 1 deg | 0.015 deg | tt, sample 5 |
| Supply power, 100 kHz | 90 uW | 66.1 uW | tt |
| Start-up: clocks, pad, bias nodes and supply current settled | 1000 us | 252 us | ff |
| Mixer output offset, one sigma of 20 samples (reported) | none | 0.49 mV | tt |
| Model against transistors, raw phase at 10 kHz | 1 deg | not built | |
| Divider bench, reset test and flow | 0 | not built | |

The project's own rows, from the design review, come from the same run.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| Booster phase margin, 50 kOhm at the pad | 45 deg | 59.8 deg | ff |
| Booster phase margin, R_REF | 45 deg | 63.7 deg | ff |
| Booster phase margin, C_REF | 45 deg | 60.7 deg | ff |
| Booster phase margin, open pad | 45 deg | 48.7 deg | ff |
| Pad DC potential from VCM | 5 mV | 0.20 mV | ff |
| Pad DC potential from VCM, 10 mismatch samples (reported) | 5 mV | 6.13 mV, missed | tt, sample 9 |
| Electrode phase after a retune and a RESET_N pulse | 3 deg | 0.010 deg | tt |
| Electrode magnitude error 0.5 ms after a 0.1 V supply step | 3 % | 0.082 % | ff |
| Electrode phase error 0.5 ms after a 0.1 V supply step | 3 deg | 0.39 deg | ss |
| LOI phase drift from 1 ms to 200 ms after power-up, 400 Hz reference | 1 deg | 0.10 deg | ss |
| Band magnitude error at every corner (reported) | 3 % | 2.40 % | ff, 100 kHz |
| Band phase error at every corner (reported) | 3 deg | 1.69 deg | ff, 100 kHz |
| Supply power at every corner (reported) | 90 uW | 74.6 uW | ff |
| Current-source headroom above V_DS,sat | 0.05 V | 0.17 V | ss |
| M_CG gate level above the booster's floor | 0.3 V | 0.75 V | ss |
| Front-end input noise, tia and mirror alone (reported) | 4 pA/rtHz | 2.39 pA/rtHz | ff |

The quadrature bench also prints the LO-gate figure (lo_quadrature_error_deg),
and the start-up bench the time of each of its four criteria. The channel's
main job at typical (the admittance bench at tt in the same run, which
`make demo` repeats) reads 15.473 uS at 75.71 degrees for the electrode at
10 kHz, against 15.459 uS at 75.69 degrees from the analytic Randles cell.

The drawn blocks are signed off on their own in configurations of kind
analog, each with one row on the extracted block alone, in the same CI run.

| Block | Area | DRC (KLayout and Magic) | LVS | Row | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| tia | 46356 um^2 | 0 | match | Zin at 100 kHz, at most 1000 Ohm | 355 | 354 | 381 |
| mirror | 4746 um^2 | 0 | match | 1 dB compression, at least 2.5 uA | 6.79 | 7.01 | 6.58 |
| mixer | 2537 um^2 | 0 | match | 1 dB compression, at least 2.5 uA | 6.69 | 6.87 | 6.52 |

The mixer's planted layout fault (a load segment on the wrong net,
tests/faults/mixer_load_segment.patch) is caught by LVS in the same run. The
layouts are described in doc/layout_tia.rst, doc/layout_mirror.rst and
doc/layout_mixer.rst, and pictured in doc/plots (drawn by `make plots` with
doc/plots/layout_png.py). The crossings of the ranges outside the sign-off
corners are recorded in doc/crossings.rst (`make crossings`), and the
tolerance reruns in doc/tolerance.rst (`make tolerance`).

Every row that is not met, and every part of the specification that is not
built yet, is listed in `signoff/pending`, which CI prints.

## 4 Use

The project needs ngspice 45, Magic 8.3, KLayout, the sky130A PDK under
`$PDK_ROOT`, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3 with the packages of `requirements.txt`, and `signoff`,
the sign-off tool that runs the benches at every corner, checks the drawn
blocks' DRC and LVS, and holds each figure to the specification. Only a
`signoff run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

On a fresh machine, two commands do the set-up and the work:

```
make demo     # electrode admittance at 10 kHz, typical corner, against its analytic value
make test     # unit tests of the measurement code
```

`make demo` prints the measured `magnitude_us` and `phase_deg` beside
`analytic_magnitude_us` and `analytic_phase_deg`. The further targets are
listed below.

| Target | Does |
|---|---|
| `make layout` | runs the Magic scripts in `layout/` and writes build/layout/BLOCK.gds, which every configuration reads |
| `make signoff` | draws the layout, runs the divider's flow and the channel's sign-off; CI runs every configuration in `signoff/` |
| `make divider` | runs the divider's testbench and reset test in Icarus on the RTL |
| `make divider-flow` | takes the divider through the flow, prints its slack and route violations, reruns both Icarus tests on the routed netlist, and writes build/divider_flow/divider.spice |
| `make divider-cells` | copies that generated subcircuit to cells/divider.spice |
| `make plots` | draws the layout pictures in doc/plots |
| `make curves` | runs the sweeps of plots/primereceiver.toml at tt, ss and ff and draws the input impedance, noise and compression plots in doc/plots (doc/curves.rst, about 13 minutes on two cores) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (about 40 minutes on two cores) |
| `make tolerance` | reruns band and retune at ten times tighter tolerances |
| `make model` | runs the model bench and the band bench at tt, ss and ff, writes doc/model_records.rst from the model and draws doc/plots/admittance_error.png (about 25 minutes on two cores) |
| `make model-plot` | redraws doc/plots/admittance_error.png from the runs that `make model` left |

## 5 Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level `receiver` |
| `rtl/` | the divider's SystemVerilog, with its Icarus testbench and reset test in `rtl/tb/` |
| `flow/` | the divider's OpenROAD-flow-scripts configuration, constraints, hooks and timing script |
| `benches/` | plain ngspice testbenches, one a group of rows, and the generated electrode model |
| `primereceiver/` | electrode model, demodulation, the measurement scripts that the benches run, the channel model with its command bench and records script, and the divider's flow figures and netlist generator |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `layout/` | one Magic script a drawn block, from the kit's device generators |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/`, `tolerance/`, `plots/` | configurations for the records and plots outside CI |
| `tests/faults/` | the planted faults, each a patch applied to a copy |
| `doc/` | interfaces, design review, layout, design notes, the model and its records, and failure notes; layout pictures, datasheet curves, the model's error plot and their scripts in `doc/plots` |
