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

COLUMNS = {
    "loi":  "v(xdut.loi)",
    "loq":  "v(xdut.loq)",
    "loib": "v(xdut.loib)",
    "loqb": "v(xdut.loqb)",
}

# A window edge may overrun the data by this fraction of a period, which
# covers rounding of the stop time. The overrun is clipped off.
EDGE_SLACK = 1e-6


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

def whole_cycles(cycles):
    count = round(cycles)
    if count < 1 or abs(cycles - count) > 1e-9:
        raise ValueError(f"window of {cycles} cycles is not a positive whole number")
    return int(count)


def _window(time, signal, frequency, t_start, cycles):
    """Samples inside exactly `cycles` periods from t_start, ends interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} is not positive")
    count = whole_cycles(cycles)

    period = 1 / frequency
    t_end = t_start + count * period
    slack = EDGE_SLACK * period
    if t_start < time[0] - slack or t_end > time[-1] + slack:
        raise ValueError(f"window {t_start:.6g} s to {t_end:.6g} s is not inside "
                         f"the data ({time[0]:.6g} s to {time[-1]:.6g} s)")
    t_start = max(t_start, time[0])
    t_end = min(t_end, time[-1])

    inside = (time > t_start) & (time < t_end)
    times = np.concatenate(([t_start], time[inside], [t_end]))
    values = np.concatenate(([np.interp(t_start, time, signal)], signal[inside],
                             [np.interp(t_end, time, signal)]))
    return times, values, count


# --------------------------------------------------------------------------
# Fundamental
# --------------------------------------------------------------------------

def fundamental(time, signal, frequency, t_start, cycles):
    """Complex amplitude at frequency over whole cycles from t_start.

    The signal is linear between samples, which may be unevenly spaced, and
    the integral over each piece is exact. A cos(wt + phi) gives A exp(j phi).
    """
    times, values, count = _window(time, signal, frequency, t_start, cycles)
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
    times, values, _ = _window(time, signal, frequency, t_start, cycles)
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
