# ==========================================================================
# power_up_bench.py   Tester sequence after power-up, worst release
# ==========================================================================
"""Command bench of the test mode after power-up.

The squarer runs alone first, after each supply history (ramps, a stall
and dips) and with its power-on release at four phases of REFIN a quarter
cycle apart. Its CK4 edges give the LO turn between the two references'
windows of the tester's sequence, and for each order the phase whose turn
lowers the reading most. The whole channel then runs the sequence from 0 V
at that phase, once for each history and order, on the divider's logic
view.

The low limit is the near one at every corner (doc/tester_procedure.rst,
section 5), so each order is run at the phase that pushes it towards 88
degrees.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from primereceiver import demod, posts, power_up
from primereceiver.model_bench import BenchError, simulate as simulate_decks
from primereceiver.posts import number, setting
from primereceiver.waveforms import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# --------------------------------------------------------------------------
# Plan, after doc/tester_procedure.rst, section 3
# --------------------------------------------------------------------------

FREQUENCY = 10e3
REFERENCE = 4 * FREQUENCY
AMPLITUDE = 20e-3


def dip(back):
    """A 1 us ramp, then 3 ms later a dip to 1.2 V for 100 us that returns
    in back, as in the startup_ramp bench."""
    start = 1e-6 + 3e-3
    return ((1e-6, None), (start, None), (start + 1e-6, 1.2), (start + 101e-6, 1.2),
            (start + 101e-6 + back, None))


# Supply histories from 0 V as (time, level) points, None at the corner's
# supply. Each ends where the supply last reaches its level, and the tester
# sources rise with its first point.
HISTORIES = {
    "ramp_1us": ((1e-6, None),),
    "ramp_1ms": ((1e-3, None),),
    "stall":    ((10e-6, 1.3), (1.01e-3, 1.3), (1.02e-3, None)),
    "dip_1us":  dip(1e-6),
    "dip_10us": dip(10e-6),
}
SUPPLY_POINTS = 5

# Ready for the test and for calibration, counted from the end of the
# supply history
READY_AFTER_SUPPLY = 2e-3
CALIBRATION_WAIT = 5e-3
SETTLING_TIMES   = (1e-3, 2e-3, 3e-3, 5e-3)

# The squarer's release comes within 0.4 ms of the end of a ramp at every
# corner; its settled lag is taken 9 to 10 ms after the end
RELEASE_SEARCH = 0.8e-3
SETTLED_AFTER  = 9e-3
SQUARER_AFTER  = 10e-3

SQUARER_STEP = 1 / (100 * REFERENCE)
CHANNEL_STEP = 1 / (100 * FREQUENCY)

# Runs side by side, each one ngspice process on one thread
SIDE_BY_SIDE = 3


def supply_end(history):
    return history[-1][0]


def ready_time(history):
    return supply_end(history) + READY_AFTER_SUPPLY


def supply_values(history, vdd):
    """The supply's PWL points t1..t5 and v1..v5 after 0 V at time 0, the
    last level held, and the tester sources' rise time."""
    if not 1 <= len(history) <= SUPPLY_POINTS:
        raise ValueError(f"a supply history holds 1 to {SUPPLY_POINTS} points, not {len(history)}")
    times = [time for time, _ in history]
    if times[0] <= 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the points of a supply history must follow 0 in time")
    if history[-1][1] is not None:
        raise ValueError("a supply history must end at the corner's supply")
    points = list(history) + [(times[-1] + 1e-6 * step, None)
                              for step in range(1, SUPPLY_POINTS - len(history) + 1)]
    values = {"rise": times[0]}
    for number, (time, level) in enumerate(points, start=1):
        values[f"t{number}"] = time
        values[f"v{number}"] = vdd if level is None else level
    return values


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
    at a time, the next starting as one ends. Each folder gets run.sp,
    plan.spice and the log run.log."""
    def one(folder, deck, values):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "plan.spice").write_text(plan_text(values), encoding="utf-8")
        simulate_decks(folder, {"run": deck})

    with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
        futures = [pool.submit(one, *run) for run in runs]
    for future in futures:
        future.result()


def squarer_values(history, vdd, delay, stop):
    return {**supply_values(history, vdd), "delay": delay, "fexc": FREQUENCY,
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


def sequence_values(history, vdd, delay, plan, cref_first):
    return {**supply_values(history, vdd), "delay": delay, "fexc": FREQUENCY, "aexc": AMPLITUDE,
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


def squarer_figures(directory, vdd, name, history, delays):
    """Figures of the squarer runs after one supply history, and the turn
    at each release phase.

    The settling figures are the LO lag and the mean of IN less VB over
    the period of f that starts the given time after the end of the
    history, each less its settled value and the largest over the release
    phases.
    """
    end = supply_end(history)
    period = 1 / FREQUENCY
    figures = []
    turns = {}
    lag_left = {time: 0.0 for time in SETTLING_TIMES}
    mean_left = {time: 0.0 for time in SETTLING_TIMES}
    for phase in power_up.PHASES:
        delay = delays[name, phase]
        folder = directory / f"squarer_{name}_{phase:.0f}"
        release, crossings, lags, wave = read_squarer(folder, vdd, delay)
        settled = end + SETTLED_AFTER
        try:
            if not np.any(crossings >= settled):
                raise ValueError(f"no rising clock edge after {settled:.6g} s")
            around = float(np.median(lags[crossings >= settled]))
            plan = power_up.sequence_plan(ready_time(history), delay, FREQUENCY)
            turns[phase] = power_up.sequence_turn(crossings, lags, plan, around)
            final = power_up.window_lag(crossings, lags, settled, end + SQUARER_AFTER, around)
            first = power_up.window_lag(crossings, lags, plan.first_on,
                                        plan.first_on + period, around)
            offset = wave["v(xsquare.in)"] - wave["v(xsquare.vb)"]
            cycles = round((SQUARER_AFTER - SETTLED_AFTER) * FREQUENCY)
            mean_final = demod.cycle_average(wave["time"], offset, FREQUENCY, settled, cycles)
            for time in SETTLING_TIMES:
                start = end + time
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
    os.environ["ROOT"] = str(ROOT)
    squarer = top_deck("power_up_squarer: reference squarer after a supply history",
                       "squarer.sp", header, netlist, channel=False)
    sequence = top_deck("power_up_sequence: tester sequence after a supply history",
                        "sequence.sp", header, netlist, channel=True)

    # Release with the time base at zero
    simulate([(directory / f"release_{name}", squarer,
               squarer_values(history, vdd, 0.0, supply_end(history) + RELEASE_SEARCH))
              for name, history in HISTORIES.items()])
    releases = {name: read_squarer(directory / f"release_{name}", vdd, 0.0)[0]
                for name in HISTORIES}

    # Four release phases for each history
    delays = {(name, phase): power_up.reference_delay(releases[name], REFERENCE, phase)
              for name in HISTORIES for phase in power_up.PHASES}
    simulate([(directory / f"squarer_{name}_{phase:.0f}", squarer,
               squarer_values(HISTORIES[name], vdd, delay,
                              supply_end(HISTORIES[name]) + SQUARER_AFTER))
              for (name, phase), delay in delays.items()])

    figures = []
    chosen = {}
    failures = []
    calibration = []
    for name, history in HISTORIES.items():
        try:
            found, turns, left = squarer_figures(directory, vdd, name, history, delays)
        except DataError as error:
            failures.append(f"{name}: {error}")
            continue
        figures += found
        calibration.append(abs(left))
        for order, phase in power_up.lowest_phases(turns).items():
            chosen[name, order] = (phase, delays[name, phase], turns[phase])

    # LO turn still to come after a calibration at the wait, every history
    if len(calibration) == len(HISTORIES):
        figures.append(("calibration_lag_deg", max(calibration)))

    # Whole channel at the chosen phases
    runs = []
    plans = {}
    for (name, order), (phase, delay, turn) in chosen.items():
        plan = power_up.sequence_plan(ready_time(HISTORIES[name]), delay, FREQUENCY)
        plans[name, order] = plan
        runs.append((directory / f"sequence_{order}_{name}", sequence,
                     sequence_values(HISTORIES[name], vdd, delay, plan, order == "cref_first")))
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

    # A history whose squarer runs cannot place the sequence prints no
    # phase, so its rows fail as not measured
    for failure in failures:
        print(f"power_up_bench: {failure}; its phase is not printed", file=sys.stderr)
    phases = {f"{order}_{name}_deg" for order in power_up.ORDERS for name in HISTORIES}
    if not phases & {name for name, _ in results}:
        print("power_up_bench: no order was measured", file=sys.stderr)
        sys.exit(1)
    for name, value in results:
        print(f"{name} = {value:.6e}")


if __name__ == "__main__":
    main()
