# primereceiver

primereceiver is one channel of a lock-in impedance receiver for a wearable
electrochemical impedance spectroscopy patch, in SKY130 on the 1.8 V devices.
It holds an electrode pad at a fixed potential, converts the electrode current
in a gain-boosted common-gate transimpedance stage, copies it through cascoded
mirrors into two double-balanced Gilbert mixers, and delivers the in-phase and
quadrature components as differential DC outputs. It is designed for 100 Hz to
100 kHz, 1.62 to 1.98 V and 0 to 70 C, within 90 uW. The transimpedance stage,
the mirrors and the mixers are drawn, the quadrature divider is placed and
routed by the kit's OpenROAD flow, and section 3 gives the channel's figures
with those three blocks extracted, the divider from its routed netlist and the
rest on the schematic. A Python model of the channel predicts its admittance
error, noise and dynamic range from block simulations. A test mode replaces
the electrode with an on-chip resistor or MIM capacitor driven from a test
pin, so a production tester can check the channel with no liquid on the die.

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
level does not move the LO phase (doc/clock_path.rst). A power-on circuit in
`bias` shorts the tia's two bias filters from the start of the supply ramp
until a fixed hold after both a supply detector and a readiness sense on
the tia's replica branch say that the front end can carry its current. Both
stay armed, so a stall of the supply holds the filters shorted and a dip
fires the power-on again on its return; the front end is biased within the
start-up time for any ramp from 1 us to 1 ms, a stall at 1.3 V and a dip to
1.2 V (doc/failure_startup_bias.rst, doc/failure_power_on_ramp.rst,
doc/failure_power_on_rearm.rst). A dip can turn the LO by a multiple of 90
degrees, so RESET_N must be pulsed and the channel calibrated again after
one. The
admittance is computed off the IP from the demodulated outputs: both outputs
are averaged over whole cycles of the excitation, the excitation-off result
is subtracted, and one calibration against a 50 kOhm resistor at the pad in
the same run scales the result, Y = (V_el - V_off) / (V_cal - V_off) /
50 kOhm, with V = VI - jVQ because LOQ lags LOI by 90 degrees.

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

After power-up, and after any stall or dip of the supply, the channel is
ready for the test mode's sequence 2 ms after the supply last reaches its
level, and a calibration must start no earlier than 5 ms after it, when the
LO lag left by the squarer's power-on release is at most 0.047 degree of f
(doc/tester_procedure.rst, section 3.2).

The divider starts in a fixed state only when RESET_N is released, and after
a retune of the reference it is left in whichever of its four states the last
CK4 count gave, which would turn a calibrated phase by a multiple of 90
degrees. RESET_N must therefore be pulsed low after every start or retune of
the reference, and released one eighth of a period of f after a rising zero
crossing of the excitation, midway between two rising CK4 edges. Calibration
and measurement must use the same release phase. The retune bench checks this
sequence. The same pulse and a new calibration must follow any dip of the
supply (the startup_ramp bench's dip records).

## 3 Results

The figures below come from one `signoff run signoff/primereceiver.toml`, run
by `.ci/run` in a clean clone on eight cores at commit 47d7472. The
netlists are the extracted tia, mirror and mixer (`make layout`, Magic
extraction of capacitance only), input_select, ref_squarer and bias on the
schematic, and the divider as written from the flow's routed netlist, or as
its logic view (its RTL in Icarus through ngspice's d_cosim, with kit cells
at both ends) in the admittance, testmode, tester_sequence and retune
benches and the model's channel deck (doc/divider.rst, section 6).
signoff's report words the rows of this configuration "on the schematic"
because its benches still hold cells with no layout (input_select,
ref_squarer, bias and the divider), which its notes list; the netlist column
below names each figure's netlists. The corners are tt (1.8 V, 27 C), ss
(1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 70 C, low),
with fixed-seed mismatch samples where a row asks for them. Each figure is
the worst over the corners or samples named. doc/datasheet.rst gives the
datasheet.

In that run every row was met but those of the startup_ramp bench, whose
runs signoff stopped at its default limit of 30 minutes a run, so the
channel's configuration ended in SIGNOFF ERROR. Its rows, marked (1), come
from `signoff sim signoff/primereceiver.toml startup_ramp --corner tt`,
`ss` and `ff` of the same bench and cells at commit e020513, which met
every row (1521 to 1591 CPU s a corner with eight simulations on the
machine). The bench now may run 90 minutes, and the clean-clone `.ci/run`
of commit c982da2, on the same circuits, met every row of the configuration
and ended in SIGNOFF PASS, with the same figures for the rows marked (1)
(its other figures were not compared with this table). The run of 47d7472
also showed that the noise bench's operating point no longer converges directly since the
re-arming power-on: ngspice falls back to a transient operating point for
the .noise analysis, and at ss and ff that point holds the bias in another
state, so the run read 0.58 and 0.75 pA/rtHz there. The settled channel
reads 2.26 pA/rtHz at ss and 2.50 at ff in runs whose noise operating point
converged (signoff/pending, noise_operating_point).

The whole `.ci/run` of commit 0cea4b2 took 47.7 minutes of wall time and
325.0 (user 322.1 plus sys 2.9) CPU minutes on eight cores (`time env HOME=
CI=true bash .ci/run` in a clean clone outside the checkout, with nothing
else running) and ended in SIGNOFF PASS for every configuration. The same
run of commit c982da2 took 43.6 and 298.2 minutes, and that of commit
47d7472 87.2 and 500.1, with its startup_ramp runs stopped at 30 minutes
each beside other work. That is still far over the 200 CPU minutes that
let a two-core machine finish within CI's 120 minutes, and the ratio to
commit 8acf09b is not measured (signoff/pending, ci_time).

| Row | Limit | Result | Worst at | Netlist |
|---|---|---|---|---|
| Admittance magnitude error, 10 kHz, every corner | at most 3 % | 0.094 % | ff | extracted |
| Admittance phase error, 10 kHz, every corner | at most 3 deg | 0.079 deg | ss | extracted |
| Admittance magnitude error, 10 kHz, 10 mismatch samples | at most 3 % | 0.26 % | tt, sample 2 | extracted |
| Admittance phase error, 10 kHz, 10 mismatch samples | at most 3 deg | 0.21 deg | tt, sample 10 | extracted |
| Admittance magnitude error, 100 Hz and 100 kHz, typical | at most 3 % | 1.15 % | tt | extracted |
| Admittance phase error, 100 Hz and 100 kHz, typical | at most 3 deg | 1.54 deg | tt | extracted |
| Test mode, C_REF minus R_REF phase, 10 kHz, every corner | 88 to 92 deg | 89.07 deg | ss | extracted |
| Test mode, 10 mismatch samples | 88 to 92 deg | 89.15 to 89.53 deg | tt, samples 7 and 10 | extracted |
| Input impedance, 100 kHz, every corner | at most 1000 Ohm | 396 Ohm | ff | extracted |
| Input impedance, 100 kHz, stretch | at most 300 Ohm | 396 Ohm, missed | ff | extracted |
| Booster loop phase margin, electrode at the input | at least 45 deg | 82.9 deg | ff | extracted |
| Input noise, 10 kHz, electrode as source (.noise, mixers in one phase) | at most 4 pA/rtHz | 2.37 pA/rtHz (ss and ff not settled, see signoff/pending) | tt | extracted |
| Input noise, 10 kHz, stretch | at most 2 pA/rtHz | 2.37 pA/rtHz, missed | tt | extracted |
| Input amplitude at 1 dB output compression, 100 kHz | at least 2.5 uA | 6.89 uA | ff | extracted |
| I/Q quadrature error, 100 kHz, every corner | at most 1 deg | 0.025 deg | tt | extracted |
| I/Q quadrature error, 10 mismatch samples | at most 1 deg | 0.043 deg | tt, sample 3 | extracted |
| Supply power, 100 kHz, typical | at most 90 uW | 66.6 uW | tt | extracted |
| Start-up to running clocks, settled bias and pad | at most 1000 us | 401 us | ff | extracted |
| Mixer output offset, one sigma, before calibration | reported | 0.598 mV | tt, 20 samples | extracted |
| Model against transistors, raw electrode phase, 10 kHz | at most 1 deg | 0.061 deg | ss | model and extracted |
| Divider testbench failures | at most 0 | 0 | no corner | Icarus, RTL |
| Divider outputs unknown after reset | at most 0 | 0 | no corner | Icarus, RTL |
| Divider setup slack, slow and fast, 5 % derate | at least 0 ns | 1250.1 ns | slow Liberty | flow |
| Divider hold slack, slow and fast, 5 % derate | at least 0 ns | 0.242 ns | fast Liberty | flow |
| Divider detailed-route violations | at most 0 | 0 | no corner | flow |

The project's own rows, from the design review and the model, come from the
same run.

| Row | Limit | Result | Worst at | Netlist |
|---|---|---|---|---|
| Booster phase margin, 50 kOhm at the pad | at least 45 deg | 59.8 deg | ff | extracted |
| Booster phase margin, R_REF selected | at least 45 deg | 63.7 deg | ff | extracted |
| Booster phase margin, C_REF selected | at least 45 deg | 60.7 deg | ff | extracted |
| Booster phase margin, pad open | at least 45 deg | 48.7 deg | ff | extracted |
| Pad DC potential from VCM | at most 5 mV | 0.20 mV | ff | extracted |
| Pad DC potential from VCM, 10 mismatch samples (reported) | at most 5 mV | 8.37 mV, missed | tt, sample 3 | extracted |
| Admittance magnitude error, 100 Hz and 100 kHz, every corner (reported) | at most 3 % | 2.38 % | ff | extracted |
| Admittance phase error, 100 Hz and 100 kHz, every corner (reported) | at most 3 deg | 1.69 deg | ff | extracted |
| Supply power, 100 kHz, every corner (reported) | at most 90 uW | 75.2 uW | ff | extracted |
| Current-source headroom above V_DS,sat | at least 0.05 V | 0.17 V | ss | extracted |
| M_CG gate level above the booster's floor | at least 0.3 V | 0.75 V | ss | extracted |
| Front-end input noise, 10 kHz, tia and mirror alone (reported) | at most 4 pA/rtHz | 2.39 pA/rtHz | ff | extracted |
| Electrode phase after a retune and a RESET_N pulse | at most 3 deg | 0.046 deg | tt | extracted |
| Test mode in one transient, C_REF measured first | 88 to 92 deg | 89.09 deg | ss | extracted |
| Test mode in one transient, R_REF measured first | 88 to 92 deg | 89.15 deg | ss | extracted |
| Magnitude error 0.5 ms after a 0.1 V supply step | at most 3 % | 0.161 % | ss | extracted |
| Phase error 0.5 ms after a 0.1 V supply step | at most 3 deg | 0.24 deg | ss | extracted |
| LOI phase drift over 200 ms after power-up, 100 Hz | at most 1 deg | 0.10 deg | ss | schematic |
| Ready after a 1 us supply ramp, from the end of the ramp (1) | at most 1000 us | 397 us | ff | extracted |
| Ready after 1 ms stalled at 1.3 V, from the end of the ramp (1) | at most 1000 us | 334 us | ff | extracted |
| Ready after a dip to 1.2 V for 100 us, 1 us return (1) | at most 1000 us | 344 us | ff | extracted |
| Ready after a dip to 1.2 V for 100 us, 10 us return (1) | at most 1000 us | 338 us | ff | extracted |
| LOI phase after a dip and a RESET_N pulse, 1 us return (1) | at most 1 deg | 0.44 deg | ss | extracted |
| LOI phase after a dip and a RESET_N pulse, 10 us return (1) | at most 1 deg | 0.41 deg | ss | extracted |
| Supply less the power-on detector's level, 1 ms ramp (1) | at least 0.1 V | 0.128 V | ss | extracted |
| Power-on detector and timer current, released | at most 100 nA | 57.8 nA | ff | extracted |
| Ready after a 1 ms supply ramp, from the end of the ramp | at most 1000 us | 527 us | ss | extracted |
| Divider testbench failures, routed netlist | at most 0 | 0 | no corner | Icarus, flow netlist |
| Divider outputs unknown after reset, routed netlist | at most 0 | 0 | no corner | Icarus, flow netlist |
| Model's worst calibrated magnitude error, 100 Hz to 100 kHz | at most 3 % | 2.20 % | ff | model |
| Model's worst calibrated phase error, 100 Hz to 100 kHz | at most 3 deg | 1.80 deg | ff | model |

The quadrature bench also prints the LO-gate figure (lo_quadrature_error_deg),
and the start-up bench the time of each of its four criteria. The channel's
main job at typical (the admittance bench at tt in the same run, which
`make demo` repeats) reads 15.472 uS at 75.72 degrees for the electrode at
10 kHz, against 15.459 uS at 75.69 degrees from the analytic Randles cell.
The model bench prints its own figures with the prefix `model_`, and those
from the channel's transistors with the prefix `transistor_`; the datasheet,
section 7, lists them.

The drawn blocks are signed off on their own in configurations of kind
analog, each with one row on the extracted block alone, in the same CI run.

| Block | Area | DRC (KLayout and Magic) | LVS | Row | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| tia | 46356 um^2 | 0 | match | Zin at 100 kHz, at most 1000 Ohm | 355 | 354 | 381 |
| mirror | 4746 um^2 | 0 | match | 1 dB compression, at least 2.5 uA | 6.79 | 7.01 | 6.58 |
| mixer | 2537 um^2 | 0 | match | 1 dB compression, at least 2.5 uA | 6.69 | 6.87 | 6.52 |

Four planted faults are caught in the same run, each a patch applied to a
copy of the project, listed below.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/mixer_load_segment.patch | a mixer load segment drawn onto the wrong net | LVS of the mixer |
| tests/faults/cref_damping_resistor.patch | the 5 kOhm in series with C_REF written 2.05 um long instead of 20.5 um | booster_phase_margin_cref (26.3 deg at ff) |
| tests/faults/force_switch_width.patch | the pad's force-switch PMOS written 1 um wide instead of 10 um | model_band_magnitude, the model's band error (3.39 % at ff) |
| tests/faults/divider_feedback_true.patch | the divider's first stage fed from Q instead of Q_N | divider_bench (484 failures) |

The layouts are described in doc/layout_tia.rst, doc/layout_mirror.rst and
doc/layout_mixer.rst, and pictured in doc/plots (drawn by `make plots` with
doc/plots/layout_png.py). The divider's logic, flow and generated netlist are
described in doc/divider.rst, the model in doc/model.rst, and the production
test of the test mode in doc/tester_procedure.rst. The crossings of the
ranges outside the sign-off corners are recorded in doc/crossings.rst (`make
crossings`), the tolerance reruns in doc/tolerance.rst (`make tolerance`),
the model's records in doc/model_records.rst (`make model`) and the curves
in doc/curves.rst (`make curves`).

Every row that is not met is listed in `signoff/pending`, which CI prints.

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
| `make tolerance` | reruns admittance, testmode, tester_sequence, band, retune, power, startup and the model bench at tt with reltol, abstol, vntol and the largest step ten times smaller, beside the committed decks |
| `make profile` | runs each channel bench alone at tt on one core and prints its CPU time, time points and simulated time (doc/failure_ci_time.rst) |
| `make model` | runs the model bench and the band bench at tt, ss and ff, writes doc/model_records.rst from the model and draws doc/plots/admittance_error.png (about 25 minutes on two cores) |
| `make power-up` | runs the tester's test-mode sequence and the calibration wait after supply ramps of 1 us and 1 ms, a stall and two dips at tt, ss and ff (power_up/primereceiver.toml, doc/tester_procedure.rst section 3.2, about 55 minutes on eight cores) |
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
| `crossings/`, `tolerance/`, `plots/`, `power_up/` | configurations for the records and plots outside CI |
| `tests/faults/` | the planted faults, each a patch applied to a copy |
| `doc/` | the datasheet, the production test procedure, interfaces, design review, layout, design notes, the model and its records, and failure notes; layout pictures, datasheet curves, the model's error plot and their scripts in `doc/plots` |
