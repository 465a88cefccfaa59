# ==========================================================================
# input_impedance.py   Pad input impedance plot for the datasheet
# ==========================================================================
# PYTHONPATH=. python3 doc/plots/input_impedance.py build/plots/input_impedance doc/plots/input_impedance.png

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from primereceiver import curves

BENCH        = "plot_input_impedance"
LIMIT_OHM    = 1000
STRETCH_OHM  = 300
TEST_HZ      = 100e3
MARK_SPAN    = (50e3, 200e3)


def draw(out, png):
    runs = curves.read_runs(out, BENCH, curves.sweep_reader("zin.txt", ("zin_ohm", "zin_phase_deg")))

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100,
                                              gridspec_kw={"height_ratios": [3, 2]})
    for run in runs:
        frequency = run.data["frequency"]
        style = {"color": curves.COLORS[run.corner], "linestyle": curves.STYLES[run.corner]}
        magnitude.loglog(frequency, run.data["zin_ohm"], label=run.label, **style)
        phase.semilogx(frequency, run.data["zin_phase_deg"], **style)
        zin_10k = curves.at_frequency(frequency, run.data["zin_ohm"], 10e3)
        zin = curves.at_frequency(frequency, run.data["zin_ohm"], TEST_HZ)
        angle = curves.at_frequency(frequency, run.data["zin_phase_deg"], TEST_HZ, logarithmic=False)
        print(f"input_impedance {run.corner}: zin_10k_ohm = {zin_10k:.2f}, "
              f"zin_100k_ohm = {zin:.1f}, zin_100k_phase_deg = {angle:.2f}")

    # Limits apply at 100 kHz alone
    magnitude.hlines(LIMIT_OHM, *MARK_SPAN, color="tab:red", linewidth=2.5,
                     label="limit, 1 kOhm at 100 kHz")
    magnitude.hlines(STRETCH_OHM, *MARK_SPAN, color="tab:red", linewidth=2.5, linestyle=":",
                     label="stretch, 300 Ohm at 100 kHz")
    for axes in (magnitude, phase):
        axes.axvline(TEST_HZ, color="0.6", linewidth=0.8)
        axes.grid(True, which="both", color="0.9", linewidth=0.6)

    magnitude.set_ylabel("|Zin| (Ohm)")
    magnitude.set_title("Input impedance at the pad, electrode attached, tia, mirror and mixer extracted",
                        fontsize=10)
    magnitude.legend(fontsize=8, loc="upper left")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_xlim(100, 1e6)

    curves.save(figure, png, __file__, out)
    plt.close(figure)


if __name__ == "__main__":
    curves.main(draw)
