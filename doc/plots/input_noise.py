# ==========================================================================
# input_noise.py   Input-referred current noise plot for the datasheet
# ==========================================================================
# PYTHONPATH=. python3 doc/plots/input_noise.py build/plots/input_noise doc/plots/input_noise.png

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker

from primereceiver import curves

BENCH       = "plot_noise"
LIMIT_PA    = 4
STRETCH_PA  = 2
TEST_HZ     = 10e3
MARK_SPAN   = (5e3, 20e3)
NOISE_TICKS = (1.5, 2, 3, 4, 6, 8, 10, 15, 20)


def draw(out, png):
    runs = curves.read_runs(out, BENCH, curves.sweep_reader("noise.txt", ("input_noise_pa",)))

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for run in runs:
        frequency = run.data["frequency"]
        axes.loglog(frequency, run.data["input_noise_pa"], color=curves.COLORS[run.corner],
                    linestyle=curves.STYLES[run.corner], label=run.label)
        figures = [f"input_noise_{name}_pa = "
                   f"{curves.at_frequency(frequency, run.data['input_noise_pa'], at):.3f}"
                   for name, at in (("100", 100), ("10k", TEST_HZ), ("100k", 100e3))]
        print(f"input_noise {run.corner}: {', '.join(figures)}")

    # Limits apply at 10 kHz alone
    axes.hlines(LIMIT_PA, *MARK_SPAN, color="tab:red", linewidth=2.5,
                label="limit, 4 pA/rtHz at 10 kHz")
    axes.hlines(STRETCH_PA, *MARK_SPAN, color="tab:red", linewidth=2.5, linestyle=":",
                label="stretch, 2 pA/rtHz at 10 kHz")
    axes.axvline(TEST_HZ, color="0.6", linewidth=0.8)
    axes.grid(True, which="both", color="0.9", linewidth=0.6)

    axes.set_xlim(100, 100e3)
    axes.set_ylim(1.5, 20)
    axes.yaxis.set_major_locator(ticker.FixedLocator(NOISE_TICKS))
    axes.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred current noise (pA/rtHz)")
    axes.set_title(".noise estimate with the mixers held in one phase (ngspice has no periodic "
                   "noise analysis)\nelectrode as the source, tia, mirror and mixer extracted",
                   fontsize=10)
    axes.legend(fontsize=8, loc="upper right")

    curves.save(figure, png, __file__, out)
    plt.close(figure)


if __name__ == "__main__":
    curves.main(draw)
