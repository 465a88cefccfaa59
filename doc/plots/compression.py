# ==========================================================================
# compression.py   Channel compression plot for the datasheet
# ==========================================================================
# PYTHONPATH=. python3 doc/plots/compression.py build/plots/compression doc/plots/compression.png

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from primereceiver import curves
from primereceiver.posts.compression import COMPRESSION_DB

BENCH     = "plot_compression"
LIMIT_UA  = 2.5


def draw(out, png):
    runs = curves.read_runs(out, BENCH, curves.read_compression)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    top = max(run.data.amplitude_ua[-1] for run in runs)
    line = np.array([0.0, top])
    for run in runs:
        curve = run.data
        color = curves.COLORS[run.corner]
        bound = "" if curve.reached else "at least "
        axes.plot(curve.amplitude_ua, curve.output_mv, "o-", color=color, markersize=3.5,
                  label=f"{run.label}, P1dB {bound}{curve.p1db_ua:.2f} uA")
        axes.plot(line, curve.ideal_mv(line), "--", color=color, linewidth=0.9)
        if curve.reached:
            knee_mv = curve.ideal_mv(curve.p1db_ua) * 10 ** (-COMPRESSION_DB / 20)
            axes.plot(curve.p1db_ua, knee_mv, "D", color=color, markersize=8,
                      markeredgecolor="black")
        print(f"compression {run.corner}: input_p1db_ua = {curve.p1db_ua:.3f}"
              + ("" if curve.reached else " (lower bound)"))

    axes.axvline(LIMIT_UA, color="tab:red", linewidth=2, label="limit, P1dB at least 2.5 uA")
    axes.plot([], [], "--", color="0.4", linewidth=0.9, label="ideal, small-signal gain")
    axes.plot([], [], "D", color="0.6", markeredgecolor="black", label="1 dB compression point")
    axes.grid(True, color="0.9", linewidth=0.6)

    axes.set_xlim(0, top * 1.02)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Pad current amplitude at 100 kHz (uA peak)")
    axes.set_ylabel("Demodulated output |VI - jVQ| (mV)")
    axes.set_title("Channel compression, transient at each amplitude, tia, mirror and mixer extracted",
                   fontsize=10)
    axes.legend(fontsize=8, loc="upper left")

    curves.save(figure, png, __file__, out)
    plt.close(figure)


if __name__ == "__main__":
    curves.main(draw)
