# ==========================================================================
# mixer_compression.py   Mixer alone, input amplitude at 1 dB compression
# ==========================================================================
"""Input amplitude at which the mixer's demodulated output has fallen 1 dB.

The deck runs transients aN of rising amplitude on the signal leg, writes
v(outp) and v(outn) to tran_aN.txt and prints the plan of each as in
compression. The output is the difference of OUTP and OUTN averaged over
whole cycles, excitation on less excitation off.
"""

import sys

from primereceiver import demod, posts
from primereceiver.posts.compression import FREQUENCY, compression_point, labels, relative_gain_db
from primereceiver.waveforms import DataError, read_figures, read_wrdata

OUTPUTS = ("v(outp)", "v(outn)")


def demodulated(directory, label, plan):
    """Excitation-on and excitation-off outputs of one transient, in V."""
    frequency = plan[f"{label}_frequency_hz"]
    cycles = demod.whole_cycles(plan[f"{label}_cycles"])
    wave = read_wrdata(directory / f"tran_{label}.txt", ("time",) + OUTPUTS)
    output = wave["v(outp)"] - wave["v(outn)"]
    try:
        on = demod.cycle_average(wave["time"], output, frequency,
                                 plan[f"{label}_on_start_s"], cycles)
        off = demod.cycle_average(wave["time"], output, frequency,
                                  plan[f"{label}_off_start_s"], cycles)
    except ValueError as error:
        raise DataError(f"transient '{label}': {error}") from None
    return on, off


def measure():
    directory = posts.run_directory()
    names = labels(directory)
    plan = read_figures(directory / "run.log",
                        [f"{label}_{item}" for label in names
                         for item in ("amplitude_ua",) + posts.PLAN])
    for label in names:
        frequency = plan[f"{label}_frequency_hz"]
        if abs(frequency / FREQUENCY - 1) > 1e-6:
            raise DataError(f"transient '{label}' runs at {frequency:g} Hz, "
                            f"not {FREQUENCY:g} Hz")

    amplitude, magnitude, offsets = [], [], []
    for label in names:
        on, off = demodulated(directory, label, plan)
        amplitude.append(plan[f"{label}_amplitude_ua"])
        magnitude.append(abs(on - off))
        offsets.append(off)

    # A point above the largest amplitude would only be a bound
    sorted_amplitude, gain_db = relative_gain_db(amplitude, magnitude)
    p1db, reached = compression_point(amplitude, magnitude)
    if not reached:
        raise DataError(f"the gain fell {-gain_db.min():.3f} dB at most up to "
                        f"{sorted_amplitude[-1]:g} uA, so the 1 dB point lies "
                        f"beyond the largest amplitude")

    small = min(range(len(amplitude)), key=amplitude.__getitem__)
    return [
        ("input_p1db_ua",          p1db),
        ("small_signal_gain_kohm", magnitude[small] / (amplitude[small] * 1e-6) / 1e3),
        ("largest_drop_db",        -float(gain_db[-1])),
        ("output_off_mv",          max(offsets, key=abs) * 1e3),
    ]


if __name__ == "__main__":
    posts.main(measure)
