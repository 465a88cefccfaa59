# ==========================================================================
# power_up_bench.py   Tester sequence after a supply ramp, worst release
# ==========================================================================
"""Command bench of the test mode after power-up.

The squarer runs alone first, after each supply ramp and with its power-on
release at four phases of REFIN a quarter cycle apart. Its CK4 edges give
the LO turn between the two references' windows of the tester's sequence,
and for each order the phase whose turn lowers the reading most. The whole
channel then runs the sequence from the ramp at that phase, once for each
ramp and order, on the divider's logic view.

The low limit is the near one at every corner (doc/tester_procedure.rst,
section 5), so each order is run at the phase that pushes it towards 88
degrees.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from primereceiver import demod, posts, power_up
from primereceiver.model_bench import BenchError, check_log
from primereceiver.posts import number, setting
from primereceiver.waveforms import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# --------------------------------------------------------------------------
# Plan, after doc/tester_procedure.rst, section 3
# --------------------------------------------------------------------------

FREQUENCY = 10e3
REFERENCE = 4 * FREQUENCY
AMPLITUDE = 20e-3
RAMPS     = {"ramp_1us": 1e-6, "ramp_1ms": 1e-3}

# Ready for the test and for calibration, counted from the end of the ramp
READY_AFTER_RAMP = 2e-3
CALIBRATION_WAIT = 5e-3
SETTLING_TIMES   = (1e-3, 2e-3, 3e-3, 5e-3)

# The squarer's release comes within 0.4 ms of the end of either ramp at
# every corner; its settled lag is taken 9 to 10 ms after the ramp
RELEASE_SEARCH = 0.8e-3
SETTLED_AFTER  = 9e-3
SQUARER_AFTER  = 10e-3

SQUARER_STEP = 1 / (100 * REFERENCE)
CHANNEL_STEP = 1 / (100 * FREQUENCY)

# Runs side by side, each one ngspice process on one thread
SIDE_BY_SIDE = 4


def ready_time(ramp):
    return ramp + READY_AFTER_RAMP


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def top_deck(title, body, header, netlist, channel):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if channel:
        lines += [f'.include "{ROOT}/cells/receiver.spice"',
                  f'.include "{ROOT}/cells/divider_logic.spice"']
    lines += [f'.include "{ROOT}/benches/power_up/{body}"', ".end", ""]
    return "\n".join(lines)


def plan_text(values):
    return "".join(f".param {name}={value:.12g}\n" for name, value in values.items())


def simulate(runs):
    """Run each (folder, deck text, plan values) with ngspice, SIDE_BY_SIDE
    at a time. Each folder gets run.sp, plan.spice and the log run.log."""
    environment = {**os.environ, "ROOT": str(ROOT)}
    pending = list(runs)
    while pending:
        group, pending = pending[:SIDE_BY_SIDE], pending[SIDE_BY_SIDE:]
        started = []
        for folder, deck, values in group:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(deck, encoding="utf-8")
            (folder / "plan.spice").write_text(plan_text(values), encoding="utf-8")
            handle = open(folder / "run.log", "w", encoding="utf-8")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                       stdout=handle, stderr=subprocess.STDOUT)
            started.append((folder, handle, process))
        for folder, handle, process in started:
            process.wait()
            handle.close()
        for folder, handle, process in started:
            if process.returncode != 0:
                raise BenchError(f"{folder.name}: ngspice exited with {process.returncode}, "
                                 f"see {folder / 'run.log'}")
            check_log((folder / "run.log").read_text(encoding="utf-8", errors="replace"),
                      folder.name)


def squarer_values(ramp, delay, stop):
    return {"ramp": ramp, "delay": delay, "fexc": FREQUENCY,
            "t_max": SQUARER_STEP, "t_stop": stop}


SQUARER_COLUMNS = ("time", "v(ck4)", "v(xsquare.por)", "v(xsquare.in)", "v(xsquare.vb)")


def read_squarer(folder, vdd, delay):
    """Release time, CK4 edge lags and the waveforms of one squarer run."""
    wave = read_wrdata(folder / "tran_squarer.txt", SQUARER_COLUMNS)
    try:
        release = power_up.release_time(wave["time"], wave["v(xsquare.por)"], vdd)
        crossings, lags = power_up.edge_lags(wave["time"], wave["v(ck4)"], vdd, REFERENCE,
                                             delay)
    except ValueError as error:
        raise DataError(f"{folder.name}: {error}") from None
    return release, crossings, lags, wave


def sequence_values(ramp, delay, plan, cref_first):
    return {"ramp": ramp, "delay": delay, "fexc": FREQUENCY, "aexc": AMPLITUDE,
            "cap_first": 1 if cref_first else 0, "trst": plan.reset,
            "ton_1": plan.first_start, "toff_1": plan.switch, "ton_2": plan.second_start,
            "tcap": plan.switch, "t_max": CHANNEL_STEP, "t_stop": plan.stop}


def sequence_log(folder, plan):
    """Window plan for posts.measure, appended to the run's log."""
    lines = []
    for label, off, on in (("first", plan.first_off, plan.first_on),
                           ("second", plan.second_off, plan.second_on)):
        lines += [f"{label}_frequency_hz = {FREQUENCY:.12g}", f"{label}_off_start_s = {off:.12g}",
                  f"{label}_on_start_s = {on:.12g}", f"{label}_cycles = 1"]
    with open(folder / "run.log", "a", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def squarer_figures(directory, vdd, name, ramp, delays):
    """Figures of the squarer runs after one ramp, and the turn at each
    release phase.

    The settling figures are the LO lag and the mean of IN less VB over
    the period of f that starts the given time after the ramp, each less
    its settled value and the largest over the release phases.
    """
    period = 1 / FREQUENCY
    figures = []
    turns = {}
    lag_left = {time: 0.0 for time in SETTLING_TIMES}
    mean_left = {time: 0.0 for time in SETTLING_TIMES}
    for phase in power_up.PHASES:
        delay = delays[name, phase]
        folder = directory / f"squarer_{name}_{phase:.0f}"
        release, crossings, lags, wave = read_squarer(folder, vdd, delay)
        settled = ramp + SETTLED_AFTER
        try:
            if not np.any(crossings >= settled):
                raise ValueError(f"no rising clock edge after {settled:.6g} s")
            around = float(np.median(lags[crossings >= settled]))
            plan = power_up.sequence_plan(ready_time(ramp), delay, FREQUENCY)
            turns[phase] = power_up.sequence_turn(crossings, lags, plan, around)
            final = power_up.window_lag(crossings, lags, settled, ramp + SQUARER_AFTER, around)
            first = power_up.window_lag(crossings, lags, plan.first_on,
                                        plan.first_on + period, around)
            offset = wave["v(xsquare.in)"] - wave["v(xsquare.vb)"]
            cycles = round((SQUARER_AFTER - SETTLED_AFTER) * FREQUENCY)
            mean_final = demod.cycle_average(wave["time"], offset, FREQUENCY, settled, cycles)
            for time in SETTLING_TIMES:
                start = ramp + time
                lag = power_up.window_lag(crossings, lags, start, start + period, around) - final
                mean = demod.cycle_average(wave["time"], offset, FREQUENCY, start, 1) - mean_final
                lag_left[time] = max(lag_left[time], lag, key=abs)
                mean_left[time] = max(mean_left[time], mean, key=abs)
        except ValueError as error:
            raise DataError(f"{folder.name}: {error}") from None
        tag = f"{name}_{phase:.0f}"
        figures += [
            (f"release_{tag}_us",           1e6 * release),
            (f"release_phase_{tag}_deg",    power_up.reference_phase(release, REFERENCE, delay)),
            (f"turn_{tag}_deg",             turns[phase]),
            (f"lag_first_window_{tag}_deg", first - final),
        ]
    for time in SETTLING_TIMES:
        figures += [
            (f"lag_left_{name}_{1e3 * time:.0f}ms_deg",  lag_left[time]),
            (f"input_mean_left_{name}_{1e3 * time:.0f}ms_mv", 1e3 * mean_left[time]),
        ]
    return figures, turns, lag_left[CALIBRATION_WAIT]


def check_clocks(folder, plan, vdd):
    """LO clocks against CK4 over the four windows of the sequence.

    Each window is checked half a CK4 period early, so it holds the CK4
    edges of the REFIN crossings inside the window. While the squarer
    settles, CK4's edges move across the crossings, and a window taken from
    a crossing counted three or five of them.
    """
    columns = ("time", posts.CLOCK) + posts.LO
    wave = read_wrdata(folder / "tran_sequence.txt", columns)
    early = 0.5 / REFERENCE
    windows = [(start - early, start - early + 1 / FREQUENCY)
               for start in (plan.first_off, plan.first_on, plan.second_off, plan.second_on)]
    posts.check_lo(wave, FREQUENCY, windows, vdd)


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def run():
    directory = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    vdd = number("SIGNOFF_VDD")
    for path in (directory, header, netlist):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    squarer = top_deck("power_up_squarer: reference squarer after a supply ramp",
                       "squarer.sp", header, netlist, channel=False)
    sequence = top_deck("power_up_sequence: tester sequence after a supply ramp",
                        "sequence.sp", header, netlist, channel=True)

    # Release with the time base at zero
    simulate([(directory / f"release_{name}", squarer,
               squarer_values(ramp, 0.0, ramp + RELEASE_SEARCH))
              for name, ramp in RAMPS.items()])
    releases = {name: read_squarer(directory / f"release_{name}", vdd, 0.0)[0]
                for name in RAMPS}

    # Four release phases for each ramp
    delays = {(name, phase): power_up.reference_delay(releases[name], REFERENCE, phase)
              for name in RAMPS for phase in power_up.PHASES}
    simulate([(directory / f"squarer_{name}_{phase:.0f}", squarer,
               squarer_values(RAMPS[name], delay, RAMPS[name] + SQUARER_AFTER))
              for (name, phase), delay in delays.items()])

    figures = []
    chosen = {}
    failures = []
    calibration = []
    for name, ramp in RAMPS.items():
        try:
            found, turns, left = squarer_figures(directory, vdd, name, ramp, delays)
        except DataError as error:
            failures.append(f"{name}: {error}")
            continue
        figures += found
        calibration.append(abs(left))
        for order, phase in power_up.lowest_phases(turns).items():
            chosen[name, order] = (phase, delays[name, phase], turns[phase])

    # LO turn still to come after a calibration at the wait, both ramps
    if len(calibration) == len(RAMPS):
        figures.append(("calibration_lag_deg", max(calibration)))

    # Whole channel at the chosen phases
    runs = []
    plans = {}
    for (name, order), (phase, delay, turn) in chosen.items():
        plan = power_up.sequence_plan(ready_time(RAMPS[name]), delay, FREQUENCY)
        plans[name, order] = plan
        runs.append((directory / f"sequence_{order}_{name}", sequence,
                     sequence_values(RAMPS[name], delay, plan, order == "cref_first")))
    simulate(runs)

    for (name, order), (phase, delay, turn) in chosen.items():
        folder = directory / f"sequence_{order}_{name}"
        sequence_log(folder, plans[name, order])
        try:
            transients = posts.measure(folder, ("first", "second"), waveform="sequence")
            check_clocks(folder, plans[name, order], vdd)
        except DataError as error:
            failures.append(f"{folder.name}: {error}")
            continue
        first, second = transients["first"].signal, transients["second"].signal
        if first == 0 or second == 0:
            raise DataError(f"{folder.name}: a reference gave no signal above its "
                            "excitation-off result")
        cref, rref = (first, second) if order == "cref_first" else (second, first)
        drift = abs(transients["first"].input_offset - transients["second"].input_offset)
        figures += [
            (f"{order}_{name}_deg",                 posts.degrees(cref / rref)),
            (f"{order}_{name}_release_phase_deg",   phase),
            (f"{order}_{name}_turn_deg",            turn),
            (f"{order}_{name}_reset_us",            1e6 * plans[name, order].reset),
            (f"{order}_{name}_input_offset_drift_uv", 1e6 * drift),
        ]
    return figures, failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m primereceiver.power_up_bench", file=sys.stderr)
        sys.exit(2)
    try:
        results, failures = run()
    except (BenchError, DataError, ValueError, OSError) as error:
        print(f"power_up_bench: {error}", file=sys.stderr)
        sys.exit(1)

    # A ramp whose squarer runs cannot place the sequence prints no phase,
    # so its rows fail as not measured
    for failure in failures:
        print(f"power_up_bench: {failure}; its phase is not printed", file=sys.stderr)
    if not any(name.endswith("first_ramp_1us_deg") or name.endswith("first_ramp_1ms_deg")
               for name, _ in results):
        print("power_up_bench: no order was measured", file=sys.stderr)
        sys.exit(1)
    for name, value in results:
        print(f"{name} = {value:.6e}")


if __name__ == "__main__":
    main()
