# ==========================================================================
# startup.py   Start-up time after a supply ramp
# ==========================================================================
"""Ready time: quadrature clocks running, the filtered bias nodes and the pad
within 1 mV of their final values and the supply current within 1 % of its
final value over whole periods of f."""

from primereceiver import posts, startup
from primereceiver.waveforms import read_figures, read_wrdata

CLOCKS = ("v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)")
NODES  = {"pad": "v(elec)", "pbf": "v(xdut.xtia.pbf)", "dr": "v(xdut.dr)"}
SUPPLY = "i(vdd)"
TAIL_S = 100e-6


def measure():
    directory = posts.run_directory()
    vdd = float(posts.setting("SIGNOFF_VDD"))
    frequency = read_figures(directory / "run.log", ("startup_frequency_hz",))["startup_frequency_hz"]
    wave = read_wrdata(directory / "tran_startup.txt", tuple(NODES.values()) + (SUPPLY,) + CLOCKS)
    t = wave["time"]

    times = {"clocks": startup.clocks_running(t, {name: wave[name] for name in CLOCKS}, vdd)}
    for label, column in NODES.items():
        times[label] = startup.settled(t, wave[column], TAIL_S)
    times["supply"] = startup.current_settled(t, -wave[SUPPLY], 1 / frequency, TAIL_S)

    figures = [("ready_us", 1e6 * max(times.values()))]
    figures += [(f"{label}_us", 1e6 * value) for label, value in times.items()]
    return figures


if __name__ == "__main__":
    posts.main(measure)
