# ==========================================================================
# clocks.py   LO fundamental phase and quadrature error
# ==========================================================================
"""Phase of the LO fundamentals at the mixer gates.

LOQ lags LOI by 90 degrees of f, and LOQB lags LOIB the same way. The
quadrature error of a pair is |phase(lead) - phase(lag) - 90|, wrapped to
the nearest turn.
"""

import math
from dataclasses import dataclass

import numpy as np

from primereceiver.demod import whole_cycles, window

COLUMNS = {
    "loi":  "v(xdut.loi)",
    "loq":  "v(xdut.loq)",
    "loib": "v(xdut.loib)",
    "loqb": "v(xdut.loqb)",
}

@dataclass(frozen=True)
class Quadrature:
    phases: dict        # degrees, by LO name
    lo_error: float     # degrees, LOI against LOQ
    lob_error: float    # degrees, LOIB against LOQB

    @property
    def worst(self):
        return max(self.lo_error, self.lob_error)


# --------------------------------------------------------------------------
# Window
# --------------------------------------------------------------------------

def fundamental(time, signal, frequency, t_start, cycles):
    """Complex amplitude at frequency over whole cycles from t_start.

    The signal is linear between samples, which may be unevenly spaced, and
    the integral over each piece is exact. A cos(wt + phi) gives A exp(j phi).
    """
    times, values, count = window(time, signal, frequency, t_start, cycles)
    omega = 2 * math.pi * frequency

    # For x linear on each step, the integral of x exp(-jwt) is
    # (j/w) [x exp(-jwt)] over the window plus (1/w^2) times the sum of
    # slope * (exp(-jw t1) - exp(-jw t0)) over the steps
    step = np.diff(times)
    slope = np.diff(values) / step
    middle = np.exp(-1j * omega * (times[:-1] + step / 2))
    rotation = -2j * np.sin(omega * step / 2) * middle
    ends = (values[-1] * np.exp(-1j * omega * times[-1])
            - values[0] * np.exp(-1j * omega * times[0]))
    integral = 1j / omega * ends + np.sum(slope * rotation) / omega**2

    return complex(2 * integral / (times[-1] - times[0]))


def count_edges(time, signal, frequency, t_start, cycles):
    """Rising and falling crossings of the mid level inside the window."""
    times, values, _ = window(time, signal, frequency, t_start, cycles)
    middle = (values.max() + values.min()) / 2
    high = values > middle
    rising = int(np.count_nonzero(~high[:-1] & high[1:]))
    falling = int(np.count_nonzero(high[:-1] & ~high[1:]))
    return rising, falling


def lo_phase(time, signal, frequency, t_start, cycles):
    """Fundamental phase of a clock in degrees, which must toggle once a cycle."""
    count = whole_cycles(cycles)
    rising, falling = count_edges(time, signal, frequency, t_start, count)
    if rising != count or falling != count:
        raise ValueError(f"clock rises {rising} and falls {falling} times in "
                         f"{count} cycles of {frequency:g} Hz")
    return math.degrees(np.angle(fundamental(time, signal, frequency, t_start, count)))


def lead_degrees(time, signal, frequency, t_start, cycles, t_edge):
    """Phase of a clock against an ideal one that rises at t_edge, in degrees.

    Positive means that the clock leads. The result is wrapped to [-180, 180).
    """
    measured = lo_phase(time, signal, frequency, t_start, cycles)
    ideal = -360 * frequency * t_edge - 90
    return wrap_degrees(measured - ideal)


# --------------------------------------------------------------------------
# Quadrature
# --------------------------------------------------------------------------

def wrap_degrees(angle):
    """Angle in degrees folded into [-180, 180)."""
    return (angle + 180) % 360 - 180


def quadrature_error(lead, lag):
    """|lead - lag - 90| in degrees, for phases in degrees."""
    return abs(wrap_degrees(lead - lag - 90))


def quadrature(wave, frequency, t_start, cycles):
    """Quadrature errors of the four LO waveforms in a wrdata dictionary."""
    missing = [column for column in ("time",) + tuple(COLUMNS.values())
               if column not in wave]
    if missing:
        raise ValueError(f"waveform lacks {', '.join(missing)}")

    phases = {}
    for name, column in COLUMNS.items():
        try:
            phases[name] = lo_phase(wave["time"], wave[column], frequency, t_start, cycles)
        except ValueError as error:
            raise ValueError(f"{name.upper()}: {error}") from None

    return Quadrature(
        phases    = phases,
        lo_error  = quadrature_error(phases["loi"], phases["loq"]),
        lob_error = quadrature_error(phases["loib"], phases["loqb"]),
    )
