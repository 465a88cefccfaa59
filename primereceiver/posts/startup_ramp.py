# ==========================================================================
# startup_ramp.py   Ready time after supply ramps of 1 us to 1 ms
# ==========================================================================
"""Ready time of each supply ramp, counted from the end of the ramp, by the
start-up criteria of the start-up bench, the release of PON and of the
squarer's POR, and the supply level at which the power-on detector fired."""

import numpy as np

from primereceiver import posts, startup
from primereceiver.posts.startup import CLOCKS, NODES, SUPPLY, TAIL_S
from primereceiver.waveforms import DataError, read_figures, read_wrdata

RAMPS = ("1us", "10us", "1ms")
CK4 = "v(xdut.ck4)"
PON = "v(xdut.pon)"
DET = "v(xdut.xbias.det)"
POR = "v(xdut.xsquare.por)"


def ramp_times(t, wave, vdd, frequency, ramp_end):
    """Time of each criterion and the ready time, from the end of the ramp."""
    times = {"clocks": startup.clocks_running(t, {name: wave[name] for name in CLOCKS}, vdd)}
    for label, column in NODES.items():
        times[label] = startup.settled(t, wave[column], TAIL_S)
    times["supply"] = startup.current_settled(t, -wave[SUPPLY], 1 / frequency, TAIL_S)
    times = {label: value - ramp_end for label, value in times.items()}
    return max(times.values()), times


def detection(t, det, vdd, ramp_end):
    """Supply level at the last rise of DET through half the ramping supply."""
    supply = vdd * np.clip(t / ramp_end, 0, 1)
    rises = startup.rising_edges(t, det - supply / 2, 0)
    if len(rises) == 0:
        raise ValueError("supply detector never fires")
    return vdd * min(rises[-1] / ramp_end, 1)


def measure():
    directory = posts.run_directory()
    vdd = posts.number("SIGNOFF_VDD")
    names = ["startup_ramp_frequency_hz"] + [f"ramp_{ramp}_s" for ramp in RAMPS]
    plan = read_figures(directory / "run.log", names)
    frequency = plan["startup_ramp_frequency_hz"]

    figures = []
    for ramp in RAMPS:
        path = directory / f"tran_ramp_{ramp}.txt"
        wave = read_wrdata(path, tuple(NODES.values()) + (SUPPLY, CK4, PON, DET, POR) + CLOCKS)
        t = wave["time"]
        ramp_end = plan[f"ramp_{ramp}_s"]
        if not t[0] <= ramp_end < t[-1]:
            raise DataError(f"{path}: ramp end {ramp_end:g} s lies outside the record")
        try:
            ready, times = ramp_times(t, wave, vdd, frequency, ramp_end)
            ratios = {startup.divider_ratio(t, wave[CK4], wave[name], vdd) for name in CLOCKS}
            pon = startup.release(t, wave[PON], vdd) - ramp_end
            por = startup.release(t, wave[POR], vdd) - ramp_end
            detector = detection(t, wave[DET], vdd, ramp_end)
        except ValueError as error:
            raise DataError(f"ramp {ramp}: {error}") from None
        figures.append((f"ready_{ramp}_us", 1e6 * ready))
        figures += [(f"{label}_{ramp}_us", 1e6 * value) for label, value in times.items()]
        if len(ratios) > 1:
            raise DataError(f"ramp {ramp}: LO clocks run at {sorted(ratios)} CK4 periods")
        figures.append((f"ck4_per_lo_{ramp}", ratios.pop()))
        figures.append((f"pon_{ramp}_us", 1e6 * pon))
        figures.append((f"detector_{ramp}_v", detector))
        figures.append((f"squarer_por_{ramp}_us", 1e6 * por))
    return figures


if __name__ == "__main__":
    posts.main(measure)
