# ==========================================================================
# lo_drift.py   LOI phase drift after power-up
# ==========================================================================
"""LOI phase against the reference at start-up and 200 ms later.

The deck writes tran_lo.txt with v(loi) and prints lo_frequency_hz,
lo_cycles, lo_start_s, lo_end_s and lo_edge_s into run.log. An ideal LOI
rises at lo_edge_s and every period of f after it.
"""

from primereceiver import clocks, posts
from primereceiver.waveforms import DataError, read_figures, read_wrdata

PLAN = ("lo_frequency_hz", "lo_cycles", "lo_start_s", "lo_end_s", "lo_edge_s")


def measure():
    directory = posts.run_directory()
    plan = read_figures(directory / "run.log", PLAN)
    wave = read_wrdata(directory / "tran_lo.txt", ("time", "v(loi)"))

    leads = {}
    for window in ("start", "end"):
        try:
            leads[window] = clocks.lead_degrees(
                wave["time"], wave["v(loi)"], plan["lo_frequency_hz"],
                plan[f"lo_{window}_s"], plan["lo_cycles"], plan["lo_edge_s"])
        except ValueError as error:
            raise DataError(f"LOI in the {window} window: {error}") from None

    drift = clocks.wrap_degrees(leads["end"] - leads["start"])
    return [
        ("lo_drift_phase_deg", abs(drift)),
        ("lo_drift_signed_deg", drift),
        ("lo_start_lead_deg",  leads["start"]),
        ("lo_end_lead_deg",    leads["end"]),
    ]


if __name__ == "__main__":
    posts.main(measure)
