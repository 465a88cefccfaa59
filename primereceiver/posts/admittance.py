# ==========================================================================
# admittance.py   Calibrated electrode admittance at one frequency
# ==========================================================================
"""Electrode admittance against its analytic value, after calibration.

Transients: cal (50 kOhm bench resistor at the pad) and el (electrode).
"""

from primereceiver import electrode, posts


def measure():
    directory = posts.run_directory()
    temp_c = posts.temperature()
    transients = posts.measure(directory, ("cal", "el"))
    off = posts.off_figures(transients)
    frequency = posts.common_frequency(transients)

    measured = posts.calibrated(transients["el"], transients["cal"])
    analytic = complex(electrode.admittance(frequency, temp_c))
    magnitude_error, phase_error = posts.errors(measured, analytic)

    return [
        ("magnitude_error_pct",    magnitude_error),
        ("phase_error_deg",        phase_error),
        ("magnitude_us",           abs(measured) * 1e6),
        ("phase_deg",              posts.degrees(measured)),
        ("analytic_magnitude_us",  abs(analytic) * 1e6),
        ("analytic_phase_deg",     posts.degrees(analytic)),
        *off,
    ]


if __name__ == "__main__":
    posts.main(measure)
