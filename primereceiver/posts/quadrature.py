# ==========================================================================
# quadrature.py   I/Q quadrature error at the outputs and the LO gates
# ==========================================================================
"""I/Q angle error at the demodulated outputs, and at the LO gates.

Transients p0 and p90 carry the same excitation through 50 kOhm, the second
lagging by 90 degrees. tran_clocks.txt holds the four LO nodes of p0, with
clocks_frequency_hz, clocks_start_s and clocks_cycles in run.log.
"""

from primereceiver import clocks, demod, posts
from primereceiver.waveforms import read_figures, read_wrdata

PLAN = ("clocks_frequency_hz", "clocks_start_s", "clocks_cycles")


def measure():
    directory = posts.run_directory()
    transients = posts.measure(directory, ("p0", "p90"))
    off = posts.off_figures(transients)
    frequency = posts.common_frequency(transients)
    error = demod.output_quadrature_error(transients["p0"].signal, transients["p90"].signal)

    plan = read_figures(directory / "run.log", PLAN)
    if abs(plan["clocks_frequency_hz"] / frequency - 1) > 1e-6:
        raise ValueError("the LO window runs at another frequency than the outputs")
    wave = read_wrdata(directory / "tran_clocks.txt",
                       ("time",) + tuple(clocks.COLUMNS.values()))
    lo = clocks.quadrature(wave, plan["clocks_frequency_hz"],
                           plan["clocks_start_s"], plan["clocks_cycles"])
    return [
        ("quadrature_error_deg",        abs(error)),
        ("quadrature_signed_deg",       error),
        ("lo_quadrature_error_deg",     lo.worst),
        ("lo_quadrature_lo_error_deg",  lo.lo_error),
        ("lo_quadrature_lob_error_deg", lo.lob_error),
        *off,
    ]


if __name__ == "__main__":
    posts.main(measure)
