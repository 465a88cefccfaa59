# ==========================================================================
# mirror_compression.py   Mirror signal legs at 1 dB compression
# ==========================================================================
"""Input amplitude at which a signal leg's 100 kHz fundamental has fallen 1 dB.

The deck runs transients aN of rising input amplitude, writes the load
voltages v(osi) and v(osq) of the two signal legs, and prints aN_amplitude_ua,
aN_frequency_hz, aN_start_s and aN_cycles for each. The lower of the two
legs' compression points is the figure.
"""

import math

import numpy as np

from primereceiver import demod, posts
from primereceiver.posts.compression import compression_point, labels, relative_gain_db
from primereceiver.waveforms import DataError, read_figures, read_wrdata

FREQUENCY = 100e3
LEGS      = {"isi": "v(osi)", "isq": "v(osq)"}
PLAN      = ("amplitude_ua", "frequency_hz", "start_s", "cycles")


# --------------------------------------------------------------------------
# Fundamental
# --------------------------------------------------------------------------

def fundamental(t, x, f, t_start, cycles):
    """Peak amplitude of the component of x at f over whole cycles."""
    times, values, count = demod.window(t, x, f, t_start, cycles)
    phasor = values * np.exp(-2j * math.pi * f * times)
    area = np.sum(np.diff(times) * (phasor[1:] + phasor[:-1])) / 2
    return float(2 * abs(area) / (times[-1] - times[0]))


def worst_point(amplitudes, magnitudes):
    """Lowest compression point over the legs, with the leg that sets it.

    magnitudes maps a leg to its fundamentals, in the order of amplitudes.
    A leg whose gain never falls 1 dB raises DataError, because the point
    would only be bounded.
    """
    points = {}
    for leg, values in magnitudes.items():
        point, reached = compression_point(amplitudes, values)
        if not reached:
            _, gain_db = relative_gain_db(amplitudes, values)
            raise DataError(f"leg {leg} fell only {-gain_db.min():.3f} dB up to "
                            f"{max(amplitudes):g} uA, so its 1 dB point is not reached")
        points[leg] = point
    leg = min(points, key=points.get)
    return points[leg], leg, points


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def measure():
    directory = posts.run_directory()
    names = labels(directory)
    plan = read_figures(directory / "run.log",
                        [f"{label}_{item}" for label in names for item in PLAN])

    amplitudes = []
    magnitudes = {leg: [] for leg in LEGS}
    for label in names:
        f = plan[f"{label}_frequency_hz"]
        if not math.isclose(f, FREQUENCY, rel_tol=1e-6):
            raise DataError(f"transient '{label}' runs at {f:g} Hz, not {FREQUENCY:g} Hz")
        wave = read_wrdata(directory / f"tran_{label}.txt", ("time",) + tuple(LEGS.values()))
        amplitudes.append(plan[f"{label}_amplitude_ua"])
        for leg, column in LEGS.items():
            try:
                magnitudes[leg].append(fundamental(wave["time"], wave[column], f,
                                                   plan[f"{label}_start_s"],
                                                   plan[f"{label}_cycles"]))
            except ValueError as error:
                raise DataError(f"transient '{label}': {error}") from None

    point, _, points = worst_point(amplitudes, magnitudes)
    small = int(np.argmin(amplitudes))
    return [
        ("input_p1db_ua",      point),
        *[(f"{leg}_p1db_ua", value) for leg, value in points.items()],
        ("small_signal_gain_kohm",
         magnitudes["isi"][small] / (amplitudes[small] * 1e-6) / 1e3),
    ]


if __name__ == "__main__":
    posts.main(measure)
