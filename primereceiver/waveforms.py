# ==========================================================================
# waveforms.py   Readers for ngspice wrdata files and logs
# ==========================================================================
"""Readers for ngspice output.

Waveforms and sweeps come from wrdata with wr_singlescale and wr_vecnames
set, so the first line holds the column names and every later line one
point of the scale (time, or frequency for an AC or noise sweep).
"""

import math
import re

import numpy as np


class DataError(ValueError):
    """Simulator output that is missing, malformed or inconsistent."""


def _read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise DataError(f"{path}: not a text file") from error


# --------------------------------------------------------------------------
# wrdata
# --------------------------------------------------------------------------

def read_wrdata(path, columns=(), scale="time"):
    """Return {lower-case column name: numpy array} from a wrdata file.

    The first column must be the named scale, rising from row to row. Every
    name in columns must be present.
    """
    lines = [line.split() for line in _read_text(path).splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise DataError(f"{path}: empty file")

    names = [name.lower() for name in lines[0]]
    if names[0] != scale:
        raise DataError(f"{path}: first column is '{names[0]}', not '{scale}' "
                        "(written without wr_vecnames?)")
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column names {names} "
                        "(written without wr_singlescale?)")
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise DataError(f"{path}: missing column(s) {', '.join(missing)}")

    rows = lines[1:]
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two {scale} points")
    data = np.empty((len(rows), len(names)))
    for index, fields in enumerate(rows):
        line_number = index + 2
        if len(fields) != len(names):
            raise DataError(f"{path}:{line_number}: {len(fields)} values "
                            f"for {len(names)} columns")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError as error:
            raise DataError(f"{path}:{line_number}: non-numeric value "
                            f"({error})") from error
        if not np.all(np.isfinite(data[index])):
            raise DataError(f"{path}:{line_number}: NaN or infinite value")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise DataError(f"{path}:{bad}: {scale} does not increase")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


# --------------------------------------------------------------------------
# name = number lines of a log
# --------------------------------------------------------------------------

_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def _finite(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_figures(path, names=None):
    """Return {name: float} from 'name = number' lines of a log.

    With names given, only those are returned and each must be present.
    A name printed twice must carry the same value both times.
    """
    found = {}
    for line in _read_text(path).splitlines():
        match = _ASSIGNMENT.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))

    if names is None:
        names = [name for name, texts in found.items()
                 if all(_finite(text) is not None for text in texts)]

    figures = {}
    for name in names:
        if name not in found:
            raise DataError(f"{path}: no line '{name} = ...'")
        values = {_finite(text) for text in found[name]}
        if None in values:
            raise DataError(f"{path}: '{name}' is not a finite number "
                            f"({', '.join(found[name])})")
        if len(values) > 1:
            raise DataError(f"{path}: '{name}' printed with different "
                            f"values {sorted(values)}")
        figures[name] = values.pop()
    return figures
