# ==========================================================================
# startup_ramp.py   Ready time after supply ramps, a stall and dips
# ==========================================================================
"""Ready time of each record, counted from the end of its ramp or from the
supply's return after a dip, against the settled channel: PBF, DR and the
pad from the operating point at the corner's supply, and the supply current
over whole periods of f with the clocks running. The dip records also give
the LO phase against REFIN before the dip, after the return and after the
RESET_N pulse that follows."""

import numpy as np

from primereceiver import posts, startup
from primereceiver.posts.startup import CLOCKS, NODES, SUPPLY, TAIL_S
from primereceiver.waveforms import DataError, read_figures, read_wrdata

RAMPS = ("ramp_1us", "ramp_1ms", "stall")
DIPS = ("dip_1us", "dip_10us")
REFERENCE = "dip_1us"
CK4 = "v(xdut.ck4)"
PON = "v(xdut.pon)"
DET = "v(xdut.xbias.det)"
POR = "v(xdut.xsquare.por)"
REFIN = "v(refin)"
LOI = "v(xdut.loi)"
COLUMNS = tuple(NODES.values()) + (SUPPLY, CK4, PON, DET, POR, REFIN) + CLOCKS

# Operating points of the two dip records must agree to this
SAME_V = 1e-4
SAME_CURRENT = 1e-3


# --------------------------------------------------------------------------
# Settled channel
# --------------------------------------------------------------------------

def settled_channel(t, wave, frequency, window_start, dip_start):
    """Final node values from the record's first point, the operating point,
    and the final supply current over [window_start, dip_start]."""
    periods = (dip_start - window_start) * frequency
    if round(periods) < 1 or not np.isclose(periods, round(periods), atol=1e-6):
        raise ValueError(f"settled window holds {periods:.4g} periods of f, "
                         "not a whole number")
    final = {label: float(wave[column][0]) for label, column in NODES.items()}
    final["supply"] = startup.time_average(t, -wave[SUPPLY], window_start, dip_start)
    return final


def ready_times(t, wave, vdd, frequency, final, end, clocks_from=None):
    """Time of each criterion and the ready time, from end. The clocks count
    from clocks_from, or from the start of the record."""
    if clocks_from is None:
        clocks = startup.clocks_running(t, {name: wave[name] for name in CLOCKS}, vdd)
    else:
        after = t >= clocks_from
        clocks = startup.clocks_running(t[after], {name: wave[name][after] for name in CLOCKS}, vdd)
    times = {"clocks": clocks}
    for label, column in NODES.items():
        times[label] = startup.settled_to(t, wave[column], final[label], TAIL_S)
    times["supply"] = startup.current_settled_to(t, -wave[SUPPLY], final["supply"],
                                                 1 / frequency, TAIL_S)
    times = {label: value - end for label, value in times.items()}
    return max(times.values()), times


def detection(t, det, vdd, ramp_end):
    """Supply level at the last rise of DET through half the ramping supply."""
    supply = vdd * np.clip(t / ramp_end, 0, 1)
    rises = startup.rising_edges(t, det - supply / 2, 0)
    if len(rises) == 0:
        raise ValueError("supply detector never fires")
    return vdd * min(rises[-1] / ramp_end, 1)


def lo_ratio(t, wave, vdd):
    ratios = {startup.divider_ratio(t, wave[CK4], wave[name], vdd) for name in CLOCKS}
    if len(ratios) > 1:
        raise ValueError(f"LO clocks run at {sorted(ratios)} CK4 periods")
    return ratios.pop()


def last_fall(t, x, vdd, start):
    """Last fall of x through vdd/2 after start, or None."""
    falls = startup.rising_edges(t, -x, -vdd / 2)
    falls = falls[falls >= start]
    return float(falls[-1]) if len(falls) else None


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

def read_record(directory, label, start=None, end=None):
    path = directory / f"tran_{label}.txt"
    wave = read_wrdata(path, COLUMNS)
    t = wave["time"]
    for name, moment in (("start", start), ("end", end)):
        if moment is not None and not t[0] <= moment < t[-1]:
            raise DataError(f"{path}: {name} {moment:g} s lies outside the record")
    return t, wave


def ramp_figures(label, t, wave, vdd, frequency, final, end):
    clocks_from = end if label in ("stall", "ramp_1ms") else None
    ready, times = ready_times(t, wave, vdd, frequency, final, end, clocks_from)
    figures = [(f"ready_{label}_us", 1e6 * ready)]
    figures += [(f"{name}_{label}_us", 1e6 * value) for name, value in times.items()]
    figures.append((f"ck4_per_lo_{label}", lo_ratio(t, wave, vdd)))
    figures.append((f"pon_{label}_us", 1e6 * (startup.release(t, wave[PON], vdd) - end)))
    figures.append((f"squarer_por_{label}_us", 1e6 * (startup.release(t, wave[POR], vdd) - end)))
    if label == "ramp_1ms":
        level = detection(t, wave[DET], vdd, end)
        figures.append(("detector_1ms_v", level))
        figures.append(("detector_margin_v", vdd - level))
    return figures


def dip_figures(label, t, wave, vdd, frequency, final, plan):
    start = plan["dip_start_s"]
    end = plan[f"{label}_end_s"]
    low = plan[f"{label}_low_s"]
    back = plan[f"{label}_back_s"]
    window = plan["dip_window_s"]
    if not window < start < end < low < back < t[-1]:
        raise ValueError("dip plan out of order")

    judged = t <= low
    segment = {name: values[judged] for name, values in wave.items()}
    ready, times = ready_times(t[judged], segment, vdd, frequency, final, end, clocks_from=end)
    figures = [(f"ready_{label}_us", 1e6 * ready)]
    figures += [(f"{name}_{label}_us", 1e6 * value) for name, value in times.items()]
    # A dip may cost the divider a count, which the phase shows and RESET_N
    # restores, so the count is checked from the return to the pulse
    returned = (t >= end) & judged
    running = {name: values[returned] for name, values in wave.items()}
    figures.append((f"ck4_per_lo_{label}", lo_ratio(t[returned], running, vdd)))

    pon = last_fall(t, wave[PON], vdd, start)
    if pon is None:
        raise ValueError("PON does not fire in the dip")
    figures.append((f"pon_{label}_us", 1e6 * (pon - end)))
    por = last_fall(t, wave[POR], vdd, start)
    figures.append((f"squarer_por_fired_{label}", 0 if por is None else 1))
    figures.append((f"squarer_por_{label}_us", 0.0 if por is None else 1e6 * (por - end)))

    # LO phase before the dip, once CK4 runs again after the return, and
    # after the RESET_N pulse
    mean = startup.time_average(t, wave[REFIN], window, start)
    running = max(end, por if por is not None else end) + 1 / frequency
    phase = {}
    for name, first, last in (("before", window, start), ("after", running, low),
                              ("restored", back, t[-1])):
        phase[name] = startup.window_phase(t, wave[LOI], wave[REFIN], frequency,
                                           vdd / 2, mean, first, last)
    shift = float(startup.wrap_degrees(phase["after"] - phase["before"]))
    restored = float(startup.wrap_degrees(phase["restored"] - phase["before"]))
    figures.append((f"phase_before_{label}_deg", phase["before"]))
    figures.append((f"phase_shift_{label}_deg", shift))
    figures.append((f"phase_restored_{label}_deg", abs(restored)))
    return figures


def measure():
    directory = posts.run_directory()
    vdd = posts.number("SIGNOFF_VDD")
    names = (["startup_ramp_frequency_hz", "dip_window_s", "dip_start_s"]
             + [f"{label}_end_s" for label in RAMPS + DIPS]
             + [f"{label}_{item}_s" for label in DIPS for item in ("low", "back")])
    plan = read_figures(directory / "run.log", names)
    frequency = plan["startup_ramp_frequency_hz"]

    # Settled channel from each dip record's operating point and first window
    dips, finals = {}, {}
    for label in DIPS:
        t, wave = read_record(directory, label, plan["dip_start_s"], plan[f"{label}_back_s"])
        try:
            finals[label] = settled_channel(t, wave, frequency, plan["dip_window_s"],
                                            plan["dip_start_s"])
        except ValueError as error:
            raise DataError(f"{label}: {error}") from None
        dips[label] = (t, wave)
    final = finals[REFERENCE]
    for label, other in finals.items():
        for name, value in other.items():
            tolerance = SAME_CURRENT * abs(final[name]) if name == "supply" else SAME_V
            if abs(value - final[name]) > tolerance:
                raise DataError(f"{label}: settled {name} {value:.6g} differs from "
                                f"{REFERENCE}'s {final[name]:.6g}")

    figures = [(f"final_{name}_v", value) for name, value in final.items() if name != "supply"]
    figures.append(("final_supply_ua", 1e6 * final["supply"]))

    for label in RAMPS:
        end = plan[f"{label}_end_s"]
        t, wave = read_record(directory, label, end)
        try:
            figures += ramp_figures(label, t, wave, vdd, frequency, final, end)
        except ValueError as error:
            raise DataError(f"{label}: {error}") from None

    for label in DIPS:
        t, wave = dips[label]
        try:
            figures += dip_figures(label, t, wave, vdd, frequency, finals[label], plan)
        except ValueError as error:
            raise DataError(f"{label}: {error}") from None
    return figures


if __name__ == "__main__":
    posts.main(measure)
