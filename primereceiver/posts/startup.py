# ==========================================================================
# startup.py   Start-up time after a supply ramp
# ==========================================================================
"""Ready time: quadrature clocks running, the filtered bias nodes and the pad
within 1 mV of their values at the operating point of the corner's supply,
and the supply current within 1 % of its settled value with the clocks
running, over whole periods of f."""

import numpy as np

from primereceiver import posts, startup
from primereceiver.waveforms import DataError, read_figures, read_wrdata

CLOCKS = ("v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)")
NODES  = {"pad": "v(elec)", "pbf": "v(xdut.xtia.pbf)", "dr": "v(xdut.dr)"}
SUPPLY = "i(vdd)"
TAIL_S = 100e-6


def settled_values(t, wave, frequency, start, stop):
    """Node values at the operating point (the first point) and the mean
    supply current over [start, stop], whole periods of f."""
    periods = (stop - start) * frequency
    if round(periods) < 1 or not np.isclose(periods, round(periods), atol=1e-6):
        raise DataError(f"settled window holds {periods:.4g} periods of f, not a whole number")
    final = {label: float(wave[column][0]) for label, column in NODES.items()}
    final["supply"] = startup.time_average(t, -wave[SUPPLY], start, stop)
    return final


def measure():
    directory = posts.run_directory()
    vdd = posts.number("SIGNOFF_VDD")
    names = ("startup_frequency_hz", "startup_window_s", "startup_settled_s")
    plan = read_figures(directory / "run.log", names)
    frequency = plan["startup_frequency_hz"]
    columns = tuple(NODES.values()) + (SUPPLY,) + CLOCKS

    settled = read_wrdata(directory / "tran_startup_settled.txt", columns)
    try:
        final = settled_values(settled["time"], settled, frequency,
                               plan["startup_window_s"], plan["startup_settled_s"])
    except ValueError as error:
        raise DataError(f"settled record: {error}") from None

    wave = read_wrdata(directory / "tran_startup.txt", columns)
    t = wave["time"]
    times = {"clocks": startup.clocks_running(t, {name: wave[name] for name in CLOCKS}, vdd)}
    for label, column in NODES.items():
        times[label] = startup.settled_to(t, wave[column], final[label], TAIL_S)
    times["supply"] = startup.current_settled_to(t, -wave[SUPPLY], final["supply"],
                                                 1 / frequency, TAIL_S)

    figures = [("ready_us", 1e6 * max(times.values()))]
    figures += [(f"{label}_us", 1e6 * value) for label, value in times.items()]
    figures += [(f"final_{label}_v", final[label]) for label in NODES]
    figures.append(("final_supply_ua", 1e6 * final["supply"]))
    return figures


if __name__ == "__main__":
    posts.main(measure)
