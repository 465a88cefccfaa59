# ==========================================================================
# band.py   Calibrated electrode admittance at the band edges
# ==========================================================================
"""Electrode admittance at 100 Hz and 100 kHz against its analytic value.

Transients: cal_lo and el_lo at 100 Hz, cal_hi and el_hi at 100 kHz. The
100 kHz windows start seven of the electrode's switch-on time constants
after the excitation, at the corner's temperature.
"""

from primereceiver import electrode, posts

EDGES = (("lo", 100.0, "100"), ("hi", 100e3, "100k"))
WAITED = EDGES[1]


def measure():
    directory = posts.run_directory()
    temp_c = posts.temperature()
    labels = [f"{kind}_{edge}" for edge, _, _ in EDGES for kind in ("cal", "el")]

    # At 100 kHz the electrode's switch-on transient is most of a period, so
    # both windows there wait its settling at this corner's temperature
    wait = electrode.switch_on_wait(WAITED[1], temp_c)
    waits = {f"{kind}_{WAITED[0]}": wait for kind in ("cal", "el")}
    transients = posts.measure(directory, labels, waits=waits)
    off = posts.off_figures(transients)

    figures = []
    worst_magnitude = worst_phase = 0.0
    for edge, frequency, suffix in EDGES:
        pair = {label: transients[f"{label}_{edge}"] for label in ("cal", "el")}
        posts.common_frequency(pair, expected=frequency)
        measured = posts.calibrated(pair["el"], pair["cal"])
        analytic = complex(electrode.admittance(frequency, temp_c))
        magnitude_error, phase_error = posts.errors(measured, analytic)
        worst_magnitude = max(worst_magnitude, magnitude_error)
        worst_phase = max(worst_phase, phase_error)
        figures += [
            (f"magnitude_error_{suffix}_pct", magnitude_error),
            (f"phase_error_{suffix}_deg",     phase_error),
            (f"magnitude_{suffix}_us",        abs(measured) * 1e6),
            (f"phase_{suffix}_deg",           posts.degrees(measured)),
        ]

    return [
        ("magnitude_error_pct", worst_magnitude),
        ("wait_100k_periods",   wait),
        ("phase_error_deg",     worst_phase),
        *figures,
        *off,
    ]


if __name__ == "__main__":
    posts.main(measure)
