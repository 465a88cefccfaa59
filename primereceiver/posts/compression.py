# ==========================================================================
# compression.py   Input amplitude at 1 dB output compression
# ==========================================================================
"""Input amplitude at which the channel's conversion gain has fallen 1 dB.

The deck prints aN_amplitude_ua beside the plan of each amplitude aN. Its
waveforms are one transient whose amplitude rises in steps, tran_steps.txt,
or one transient a file for each amplitude, tran_aN.txt. The gain of the
smallest amplitude is the small-signal reference.
"""

import re
import sys

import numpy as np

from primereceiver import posts
from primereceiver.waveforms import DataError, read_figures

FREQUENCY      = 100e3     # Hz, the row's test frequency
COMPRESSION_DB = 1.0

_AMPLITUDE = re.compile(r"^\s*(a\d+)_amplitude_ua\s*=", re.MULTILINE)
_WAVEFORM  = re.compile(r"^tran_(a\d+)\.txt$")
STEPS      = "steps"
STEPS_FILE = f"tran_{STEPS}.txt"


# --------------------------------------------------------------------------
# Compression point
# --------------------------------------------------------------------------

def relative_gain_db(amplitudes, magnitudes):
    """Gain of each point in dB against the gain at the smallest amplitude.

    Returns (amplitudes, gains in dB), both sorted by amplitude.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != magnitudes.shape:
        raise ValueError("amplitudes and magnitudes must be equal 1-D lists")
    if amplitudes.size < 2:
        raise ValueError(f"compression needs two amplitudes or more, got {amplitudes.size}")
    if not (np.all(np.isfinite(amplitudes)) and np.all(amplitudes > 0)):
        raise ValueError(f"amplitudes {amplitudes.tolist()} must be positive")
    if not (np.all(np.isfinite(magnitudes)) and np.all(magnitudes > 0)):
        raise ValueError(f"output magnitudes {magnitudes.tolist()} must be positive")

    order = np.argsort(amplitudes)
    amplitudes, magnitudes = amplitudes[order], magnitudes[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise ValueError(f"amplitudes {amplitudes.tolist()} repeat")
    gain = magnitudes / amplitudes
    return amplitudes, 20 * np.log10(gain / gain[0])


def compression_point(amplitudes, magnitudes, drop_db=COMPRESSION_DB):
    """Amplitude at which the gain first falls drop_db below small signal.

    The crossing is interpolated linearly between the two amplitudes around
    it. Returns (amplitude, True), or (largest amplitude, False) when the
    gain never falls that far, which makes the amplitude a lower bound.
    """
    amplitudes, gain_db = relative_gain_db(amplitudes, magnitudes)
    below = np.nonzero(gain_db <= -drop_db)[0]
    if below.size == 0:
        return float(amplitudes[-1]), False

    k = int(below[0])
    fraction = (-drop_db - gain_db[k - 1]) / (gain_db[k] - gain_db[k - 1])
    return float(amplitudes[k - 1] + fraction * (amplitudes[k] - amplitudes[k - 1])), True


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def labels(directory):
    """Transient labels named in run.log, each with its own waveform file."""
    log = directory / "run.log"
    try:
        text = log.read_text(encoding="utf-8")
    except OSError as error:
        raise DataError(f"{log}: cannot be read ({error.strerror})") from None
    planned = sorted(set(_AMPLITUDE.findall(text)), key=lambda label: int(label[1:]))
    written = {match.group(1) for path in directory.iterdir()
               if (match := _WAVEFORM.match(path.name))}

    if not planned:
        raise DataError(f"{log}: no line 'aN_amplitude_ua = ...'")
    if len(planned) < 2:
        raise DataError(f"{log}: compression needs two amplitudes or more, "
                        f"got {len(planned)}")
    unplanned = sorted(written - set(planned))
    if unplanned:
        raise DataError(f"{log}: no amplitude for {', '.join(unplanned)}, "
                        f"whose waveforms were written")
    if written and (directory / STEPS_FILE).exists():
        raise DataError(f"{directory}: both {STEPS_FILE} and tran_aN.txt files "
                        f"were written")
    return planned




def measure():
    directory = posts.run_directory()
    names = labels(directory)
    amplitudes = read_figures(directory / "run.log",
                              [f"{label}_amplitude_ua" for label in names])
    stepped = STEPS if (directory / STEPS_FILE).exists() else None
    transients = posts.measure(directory, names, waveform=stepped)
    off = posts.off_figures(transients)
    posts.common_frequency(transients, expected=FREQUENCY)

    amplitude = [amplitudes[f"{label}_amplitude_ua"] for label in names]
    magnitude = [abs(transients[label].signal) for label in names]
    sorted_amplitude, gain_db = relative_gain_db(amplitude, magnitude)
    p1db, reached = compression_point(amplitude, magnitude)
    if not reached:
        print(f"compression: input_p1db_ua is a lower bound, the gain fell "
              f"{-gain_db.min():.3f} dB at most up to {sorted_amplitude[-1]:g} uA",
              file=sys.stderr)

    small = int(np.argmin(amplitude))
    return [
        ("input_p1db_ua",          p1db),
        ("small_signal_gain_kohm", magnitude[small] / (amplitude[small] * 1e-6) / 1e3),
        ("largest_drop_db",        -float(gain_db[-1])),
        *off,
    ]


if __name__ == "__main__":
    posts.main(measure)
