# ==========================================================================
# quadrature.py   I/Q quadrature error at the mixer gates
# ==========================================================================
"""Quadrature error of the LO pair and of the LOB pair, and the worse of them.

The deck writes tran_clocks.txt and prints clocks_frequency_hz,
clocks_start_s and clocks_cycles into run.log.
"""

from primereceiver import clocks, posts
from primereceiver.waveforms import read_figures, read_wrdata

PLAN = ("clocks_frequency_hz", "clocks_start_s", "clocks_cycles")


def measure():
    directory = posts.run_directory()
    plan = read_figures(directory / "run.log", PLAN)
    wave = read_wrdata(directory / "tran_clocks.txt",
                       ("time",) + tuple(clocks.COLUMNS.values()))

    result = clocks.quadrature(wave, plan["clocks_frequency_hz"],
                               plan["clocks_start_s"], plan["clocks_cycles"])
    return [
        ("quadrature_error_deg",     result.worst),
        ("quadrature_lo_error_deg",  result.lo_error),
        ("quadrature_lob_error_deg", result.lob_error),
    ]


if __name__ == "__main__":
    posts.main(measure)
