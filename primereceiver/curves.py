# ==========================================================================
# curves.py   Corner sweeps for the datasheet plots
# ==========================================================================
"""Reading and reducing the plot benches' runs.

`signoff sim CONFIG BENCH --corner tt,ss,ff --out OUT` leaves one run folder
a corner, OUT/spec/BENCH/CORNER, whose run.sp opens with the corner's line
('* run at tt, 1.8 V, 27 C').
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from primereceiver import demod, posts
from primereceiver.posts import compression
from primereceiver.waveforms import DataError, read_figures, read_wrdata

CORNERS = ("tt", "ss", "ff")
DRAWN   = ("tia", "mirror", "mixer")
COLORS  = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:orange"}
STYLES  = {"tt": "-", "ss": "--", "ff": "-."}

_CORNER_LINE = re.compile(r"^\*\s*run at\s+(\w+)\s*,\s*(.+?)\s*$")
_EXTRACTED   = re.compile(r"^\*\s*(\w+), extracted by Magic\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Run:
    corner: str
    label: str
    data: object


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

def _read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None


def corner_label(deck, corner):
    """'tt, 1.8 V, 27 C' from the first line of a run's deck, which must name corner."""
    first = _read_text(deck).partition("\n")[0]
    match = _CORNER_LINE.match(first)
    if not match:
        raise DataError(f"{deck}: first line is not '* run at CORNER, ...'")
    if match.group(1) != corner:
        raise DataError(f"{deck}: run at '{match.group(1)}', in the folder of '{corner}'")
    return f"{corner}, {match.group(2)}"


def require_extracted(netlist, cells=DRAWN):
    """Fail unless every one of cells was simulated from its extracted layout.

    signoff heads each extracted subcircuit in the run's cells.spice with
    '* NAME, extracted by Magic', and a schematic with '* NAME' alone.
    """
    text = _read_text(netlist)
    missing = [cell for cell in cells if cell not in _EXTRACTED.findall(text)]
    if missing:
        raise DataError(f"{netlist}: {', '.join(missing)} not extracted "
                        "(no build/layout GDS when the run was made?)")


def read_runs(out, bench, reader, corners=CORNERS):
    """One Run for each corner of a signoff sim folder, its data from reader(folder).

    Every run must hold the drawn blocks extracted.
    """
    runs = []
    for corner in corners:
        folder = Path(out) / "spec" / bench / corner
        if not folder.is_dir():
            raise DataError(f"{folder}: no run folder for corner {corner}")
        label = corner_label(folder / "run.sp", corner)
        require_extracted(folder / "cells.spice")
        runs.append(Run(corner, label, reader(folder)))
    return runs


def sweep_reader(filename, columns):
    """Reader of one wrdata sweep over frequency, holding the named columns."""
    def read(folder):
        return read_wrdata(folder / filename, ("frequency",) + tuple(columns), scale="frequency")
    return read


# --------------------------------------------------------------------------
# Figures read off the curves
# --------------------------------------------------------------------------

def at_frequency(frequency, values, target, logarithmic=True):
    """Value of a swept curve at target, interpolated against log frequency.

    With logarithmic set the values are interpolated on a log scale too, which
    is exact for a power law, and must be positive.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise ValueError("frequency and values must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ValueError("frequency or values hold NaN or infinite entries")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:g} Hz is outside the sweep, "
                         f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")

    if not logarithmic:
        return float(np.interp(math.log(target), np.log(frequency), values))
    if np.any(values <= 0):
        raise ValueError("a logarithmic curve must be positive")
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(values))))


@dataclass(frozen=True)
class CompressionCurve:
    amplitude_ua: np.ndarray
    output_mv: np.ndarray
    p1db_ua: float
    reached: bool

    def ideal_mv(self, amplitude_ua):
        """Output of the small-signal gain, that of the smallest amplitude."""
        return self.output_mv[0] / self.amplitude_ua[0] * np.asarray(amplitude_ua, dtype=float)


def compression_curve(amplitude_ua, output_mv):
    """Sorted curve and its 1 dB compression point against the smallest amplitude."""
    p1db, reached = compression.compression_point(amplitude_ua, output_mv)
    order = np.argsort(amplitude_ua)
    return CompressionCurve(np.asarray(amplitude_ua, dtype=float)[order],
                            np.asarray(output_mv, dtype=float)[order], p1db, reached)


def read_compression(folder):
    """Demodulated output amplitude of each transient aN of a compression run."""
    labels = compression.labels(folder)
    amplitudes = read_figures(folder / "run.log", [f"{label}_amplitude_ua" for label in labels])
    transients = posts.measure(folder, labels)
    posts.common_frequency(transients, expected=compression.FREQUENCY)
    return compression_curve([amplitudes[f"{label}_amplitude_ua"] for label in labels],
                             [abs(transients[label].signal) * 1e3 for label in labels])


# --------------------------------------------------------------------------
# Scripts
# --------------------------------------------------------------------------

def save(figure, png, script, out):
    """Write the figure as PNG, naming its script and runs in the file's metadata."""
    figure.tight_layout()
    figure.savefig(png, metadata={"Description": f"Drawn by doc/plots/{Path(script).name} "
                                                 f"from the runs in {out}"})


def main(draw):
    """Run draw(out folder, PNG path) from the command line, or fail with a message."""
    name = Path(sys.argv[0]).stem if sys.argv and sys.argv[0] else "plot"
    if len(sys.argv) != 3:
        print(f"usage: {name} RUN_FOLDER PNG", file=sys.stderr)
        sys.exit(2)
    try:
        draw(Path(sys.argv[1]), Path(sys.argv[2]))
    except (DataError, demod.OffDriftError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
