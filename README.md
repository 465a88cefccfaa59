# primereceiver

primereceiver is one channel of a lock-in impedance receiver for a wearable
electrochemical impedance spectroscopy patch, in SKY130 on the 1.8 V devices.
It holds an electrode pad at a fixed potential, converts the electrode current
in a gain-boosted common-gate transimpedance stage, copies it through cascoded
mirrors into two double-balanced Gilbert mixers, and delivers the in-phase and
quadrature components as differential DC outputs. It works from 100 Hz to
100 kHz, 1.62 to 1.98 V and 0 to 70 C, within 90 uW. A test mode replaces the
electrode with an on-chip resistor or MIM capacitor driven from a test pin, so
a production tester can check the channel with no liquid on the die.

## 1 Block diagram

The signal path and the clock path are shown below.

```
 REFIN --||-- self-biased inverter -- Schmitt -- CK4 -- Johnson /4 -- LOI, LOIB, LOQ, LOQB
                                                                          |
 ELEC --+                                                                 v
        +-- input_select -- X -- tia (booster + common gate) -- D, DR -- mirror --+-- mixer I -- OUTIP, OUTIN
 VTEST -+    (R_REF, C_REF)     ^                                                 +-- mixer Q -- OUTQP, OUTQN
                               VCM
```

Each block is one hand-written SPICE subcircuit in `cells/`, and `receiver`
only wires them. The admittance is computed off the IP from the demodulated
outputs: both outputs are averaged over whole cycles of the excitation, the
excitation-off result is subtracted, and one calibration against a 50 kOhm
resistor at the pad in the same run scales the result,
Y = (V_el - V_off) / (V_cal - V_off) / 50 kOhm, with V = VI - jVQ because LOQ
lags LOI by 90 degrees.

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with
the packages of `requirements.txt`, and `signoff`, the sign-off tool that runs
the benches at every corner and holds each figure to the specification. Only a
`signoff run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

On a fresh machine, two commands do the set-up and the work:

```
make demo     # electrode admittance at 10 kHz, typical corner, against its analytic value
make test     # unit tests of the measurement code
```

`make demo` prints the measured `magnitude_us` and `phase_deg` beside
`analytic_magnitude_us` and `analytic_phase_deg`. `make signoff` runs the whole
sign-off, as CI does.

## 4 Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level `receiver` |
| `benches/` | plain ngspice testbenches, one a group of rows, and the generated electrode model |
| `primereceiver/` | electrode model, demodulation and the measurement scripts that the benches run |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | interfaces, design review, design notes and failure notes |
