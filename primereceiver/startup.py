# ==========================================================================
# startup.py   Start-up time from a supply ramp
# ==========================================================================
"""Time from the start of the supply ramp until the quadrature clocks run, the
bias and pad nodes have settled and the supply current has reached its final
value, and the LO phase against the reference."""

import numpy as np

SETTLE_V = 1e-3
SETTLE_CURRENT = 0.01
CLOCK_EDGES = 2


def rising_edges(t, x, threshold):
    """Times at which x crosses threshold (a number or one per point)
    upwards, interpolated."""
    y = x - threshold
    above = y >= 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = -y[index] / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def release(t, x, vdd):
    """Time of the last fall of x through vdd/2."""
    falls = rising_edges(t, -x, -vdd / 2)
    if len(falls) == 0:
        raise ValueError("never falls through half the supply")
    return float(falls[-1])


def clocks_running(t, clocks, vdd, edges=CLOCK_EDGES):
    """Time of the last of the first `edges` rising edges over every clock."""
    times = []
    for name, x in clocks.items():
        found = rising_edges(t, x, vdd / 2)
        if len(found) < edges:
            raise ValueError(f"{name} shows {len(found)} rising edges, needs {edges}")
        times.append(found[edges - 1])
    return max(times)


def settled_to(t, x, final, tail_s, tolerance=SETTLE_V):
    """Time after which x stays within tolerance of final, which must hold
    for at least the last tail_s of the record."""
    if t[-1] - t[0] <= tail_s:
        raise ValueError("record too short to judge settling")
    outside = np.nonzero(np.abs(x - final) > tolerance)[0]
    if len(outside) == 0:
        return float(t[0])
    last = outside[-1]
    if t[last] >= t[-1] - tail_s:
        raise ValueError(f"node lies {1e3 * (x[last] - final):+.3g} mV from its final "
                         "value within the last part of the record")
    return float(t[last + 1])


def _area(t, x):
    return np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))


def time_average(t, x, start, stop):
    """Time-weighted mean of x over [start, stop]; the steps are uneven."""
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window [{start}, {stop}] s lies outside the record")
    area = _area(t, x)
    return float((np.interp(stop, t, area) - np.interp(start, t, area)) / (stop - start))


def window_averages(t, x, window):
    """Mean of x over [end - window, end] for window ends one tenth of a
    window apart, from t[0] + window to the end of the record."""
    if window <= 0:
        raise ValueError(f"averaging window {window} s must be positive")
    if t[-1] - t[0] < 2 * window:
        raise ValueError("record too short for two averaging windows")
    area = _area(t, x)
    ends = np.arange(t[0] + window, t[-1] + 1e-3 * window, window / 10)
    ends[-1] = min(ends[-1], t[-1])
    starts = ends - window
    averages = (np.interp(ends, t, area) - np.interp(starts, t, area)) / window
    return ends, averages


def current_settled_to(t, current, final, window, tail_s, tolerance=SETTLE_CURRENT):
    """First window end after which every mean of current over one window lies
    within tolerance (relative) of final, which must hold for at least the
    last tail_s of the record."""
    if final == 0 or not np.isfinite(final):
        raise ValueError(f"final supply current {final} A cannot be a reference")
    if t[-1] - t[0] <= window + tail_s:
        raise ValueError("record too short to judge settling")
    ends, averages = window_averages(t, current, window)
    outside = np.nonzero(np.abs(averages / final - 1) > tolerance)[0]
    if len(outside) == 0:
        return float(ends[0])
    last = outside[-1]
    if ends[last] >= t[-1] - tail_s:
        raise ValueError(f"supply current lies {100 * (averages[last] / final - 1):+.3g} % "
                         "from its final value within the last part of the record")
    return float(ends[last + 1])


def divider_ratio(t, clock, divided, vdd):
    """Rising clock edges in every period of the divided clock, which must be
    one number for all periods.

    Each period is counted from half a clock period before a divided edge,
    because a divided output can cross vdd/2 just before the slow clock edge
    that caused it. The first period is left out, because the supply ramp
    itself can make the first rising edge of a divided output.
    """
    clock_edges = rising_edges(t, clock, vdd / 2)
    divided_edges = rising_edges(t, divided, vdd / 2)
    if len(divided_edges) < 3:
        raise ValueError(f"divided clock shows {len(divided_edges)} rising edges, needs 3")
    divided_edges = divided_edges[1:]
    if len(clock_edges) < 2:
        raise ValueError(f"clock shows {len(clock_edges)} rising edges, needs 2")
    half = np.median(np.diff(clock_edges)) / 2
    counts = np.diff(np.searchsorted(clock_edges, divided_edges - half))
    if np.any(counts != counts[0]):
        raise ValueError(f"divided clock periods hold {sorted(set(counts.tolist()))} "
                         "clock periods, not one number")
    return int(counts[0])


# --------------------------------------------------------------------------
# LO phase
# --------------------------------------------------------------------------

def wrap_degrees(angle):
    """Angle in degrees folded into (-180, 180]."""
    folded = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def mean_phase(angles):
    """Circular mean of angles in degrees, in [0, 360)."""
    angles = np.radians(np.asarray(angles, dtype=float))
    if angles.size == 0:
        raise ValueError("no phase to average")
    mean = np.degrees(np.arctan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))))
    return float(np.mod(mean, 360.0))


def lo_phases(t, lo, reference, frequency, level, mean):
    """Phase in degrees of f of each rising LO edge (through level) against
    the rising crossings of the reference (at 4f) through its mean.

    Each reference crossing counts a quarter period of f from the first one
    in the record, so an LO that slips one reference period moves by 90
    degrees.
    """
    crossings = rising_edges(t, reference, mean)
    if len(crossings) < 2:
        raise ValueError(f"reference shows {len(crossings)} rising crossings, needs 2")
    period = np.median(np.diff(crossings))
    if not np.isclose(period * 4 * frequency, 1, rtol=0.02):
        raise ValueError(f"reference period {period:.4g} s is not a quarter of 1/f")
    edges = rising_edges(t, lo, level)
    edges = edges[edges >= crossings[0]]
    index = np.searchsorted(crossings, edges, side="right") - 1
    phases = 360.0 * frequency * (edges - crossings[index]) + 90.0 * index
    return edges, np.mod(phases, 360.0)


def window_phase(t, lo, reference, frequency, level, mean, start, stop):
    """Mean LO phase over the LO edges that fall within [start, stop]."""
    edges, phases = lo_phases(t, lo, reference, frequency, level, mean)
    chosen = (edges >= start) & (edges <= stop)
    if not np.any(chosen):
        raise ValueError(f"LO shows no rising edge between {1e6 * start:.1f} us "
                         f"and {1e6 * stop:.1f} us")
    return mean_phase(phases[chosen])
