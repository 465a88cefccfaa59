# ==========================================================================
# startup.py   Start-up time after a supply ramp
# ==========================================================================
"""Ready time: quadrature clocks running and the pad within 1 mV of final."""

from primereceiver import posts, startup
from primereceiver.waveforms import read_wrdata

CLOCKS = ("v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)")
TAIL_S = 100e-6


def measure():
    directory = posts.run_directory()
    vdd = float(posts.setting("SIGNOFF_VDD"))
    wave = read_wrdata(directory / "tran_startup.txt", ("v(elec)",) + CLOCKS)
    t = wave["time"]

    clocks_s = startup.clocks_running(t, {name: wave[name] for name in CLOCKS}, vdd)
    settle_s = startup.settled(t, wave["v(elec)"], TAIL_S)
    return [
        ("ready_us",  1e6 * max(clocks_s, settle_s)),
        ("clocks_us", 1e6 * clocks_s),
        ("settle_us", 1e6 * settle_s),
    ]


if __name__ == "__main__":
    posts.main(measure)
