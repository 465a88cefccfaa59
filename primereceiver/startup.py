# ==========================================================================
# startup.py   Start-up time from a supply ramp
# ==========================================================================
"""Time from the start of the supply ramp until the quadrature clocks run and
the electrode node has settled."""

import numpy as np

SETTLE_V = 1e-3
CLOCK_EDGES = 2


def rising_edges(t, x, threshold):
    """Times at which x crosses threshold upwards, interpolated."""
    above = x >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - x[index]) / (x[index + 1] - x[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def clocks_running(t, clocks, vdd, edges=CLOCK_EDGES):
    """Time of the last of the first `edges` rising edges over every clock."""
    times = []
    for name, x in clocks.items():
        found = rising_edges(t, x, vdd / 2)
        if len(found) < edges:
            raise ValueError(f"{name} shows {len(found)} rising edges, needs {edges}")
        times.append(found[edges - 1])
    return max(times)


def settled(t, x, tail_s, tolerance=SETTLE_V):
    """Last time x lies outside tolerance of its mean over the final tail_s."""
    if t[-1] - t[0] <= 2 * tail_s:
        raise ValueError("record too short to judge settling")
    final = x[t >= t[-1] - tail_s].mean()
    outside = np.nonzero(np.abs(x - final) > tolerance)[0]
    if len(outside) == 0:
        return float(t[0])
    last = outside[-1]
    if t[last] >= t[-1] - tail_s:
        raise ValueError("node still moves within the final window")
    return float(t[last + 1])
