# ==========================================================================
# admittance_error.py   Calibrated admittance error against frequency
# ==========================================================================
# python3 doc/plots/admittance_error.py build/model build/model_band doc/plots/admittance_error.png

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from primereceiver import model
from primereceiver.model_records import CORNERS, band_points, load_corners
from primereceiver.waveforms import DataError

COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
LIMIT_PCT, LIMIT_DEG = 3.0, 3.0


def draw(model_runs, band_runs, output):
    parameters = load_corners(model_runs)
    points = band_points(band_runs, parameters)
    frequencies = np.geomspace(100, 100e3, 301)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    for corner in CORNERS:
        magnitude, phase = model.calibrated_error(parameters[corner], frequencies)
        colour = COLOURS[corner]
        top.semilogx(frequencies, magnitude, color=colour, label=f"model, {corner}")
        bottom.semilogx(frequencies, phase, color=colour, label=f"model, {corner}")
        edges = sorted(points[corner])
        planned = [model.calibrated_error_in_plan(parameters[corner], f) for f in edges]
        top.plot(edges, [points[corner][f][0] for f in edges], "o", color=colour,
                 label=f"band bench, {corner}")
        bottom.plot(edges, [points[corner][f][1] for f in edges], "o", color=colour,
                    label=f"band bench, {corner}")
        top.plot(edges, [value[0] for value in planned], "x", color="black", markersize=5)
        bottom.plot(edges, [value[1] for value in planned], "x", color="black", markersize=5)

    for axis, limit in ((top, LIMIT_PCT), (bottom, LIMIT_DEG)):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=1, label="limit")
        axis.axhline(-limit, color="grey", linestyle="--", linewidth=1)
        axis.grid(True, which="both", linewidth=0.3)
    top.set_ylabel("magnitude error (%)")
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Electrode admittance after calibration against 50 kOhm, 20 mV, "
                  "extracted tia, mirror, mixer", fontsize=9)
    top.plot([], [], "x", color="black", label="model in the band plan")
    top.legend(fontsize=7, ncol=3, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


def main(arguments):
    if len(arguments) != 3:
        print("usage: admittance_error.py MODEL_RUNS BAND_RUNS OUTPUT", file=sys.stderr)
        return 2
    try:
        draw(*arguments)
    except (model.ParameterError, DataError, ValueError, OSError) as error:
        print(f"admittance_error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
