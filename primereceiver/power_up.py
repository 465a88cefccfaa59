# ==========================================================================
# power_up.py   Tester sequence plan and LO lag after power-up
# ==========================================================================
"""Plan of the tester's sequence after a supply ramp, and the lag of the
squarer's clock behind the reference while its input bias settles.

The time base of the excitation and the reference starts at delay: VTEST
crosses its mean rising at delay + n/f, and REFIN = 0.9 + a sin(2 pi 4f
(t - delay)). REFIN's phase at a time t is therefore 360 * 4f * (t -
delay), folded into [0, 360), with 0 at its rising mean crossing and 270 at
its negative peak.

Every LO edge follows a rising CK4 edge, so the LO lag in degrees of f is a
quarter of the lag of the rising CK4 edges in degrees of REFIN. With V = VI
- jVQ, a pad current's measured phase grows with the LO lag. The C_REF phase
minus the R_REF phase therefore reads the settled value less the turn when
C_REF is measured first, and plus the turn when R_REF is, where the turn is
the lag in the second reference's window less that in the first.
"""

import math
from dataclasses import dataclass

import numpy as np

from primereceiver.clocks import wrap_degrees
from primereceiver.startup import rising_edges

RATIO = 4
PHASES = (0.0, 90.0, 180.0, 270.0)
ORDERS = ("cref_first", "rref_first")
MIN_EDGES = 4


# --------------------------------------------------------------------------
# Sequence plan
# --------------------------------------------------------------------------

# Steps of the sequence in periods of f from its first zero crossing
STEPS = {
    "reset":        0.125,
    "first_off":    0.75,
    "first_start":  2,
    "first_on":     2.25,
    "switch":       4,
    "second_off":   4.75,
    "second_start": 6,
    "second_on":    6.25,
    "stop":         7.25,
}


@dataclass(frozen=True)
class Plan:
    """Times of the tester's sequence in s, from its first rising zero
    crossing of the excitation at or after the ready time. Each step of
    STEPS is an attribute."""
    frequency: float
    crossing: float

    def at(self, periods):
        return self.crossing + periods / self.frequency

    def __getattr__(self, name):
        if name in STEPS:
            return self.at(STEPS[name])
        raise AttributeError(name)


def sequence_plan(ready, delay, frequency):
    """Plan whose first step is the excitation's first rising zero crossing
    at or after ready, for a time base that starts at delay."""
    for name, value in (("ready", ready), ("delay", delay), ("frequency", frequency)):
        if not math.isfinite(value):
            raise ValueError(f"{name} {value} is not a number")
    if frequency <= 0:
        raise ValueError(f"frequency {frequency:g} Hz is not positive")
    if ready < 0:
        raise ValueError(f"ready time {ready:g} s is negative")
    crossings = math.ceil((ready - delay) * frequency - 1e-9)
    return Plan(frequency, delay + crossings / frequency)


def reference_delay(release, reference_hz, phase_deg):
    """Start of the time base, in [0, 1/reference_hz), that puts REFIN at
    phase_deg at the time release."""
    if not (math.isfinite(release) and release >= 0):
        raise ValueError(f"release time {release} s is not zero or positive")
    if not (math.isfinite(reference_hz) and reference_hz > 0):
        raise ValueError(f"reference frequency {reference_hz} Hz is not positive")
    turns = release * reference_hz - phase_deg / 360
    return (turns - math.floor(turns)) / reference_hz


def reference_phase(time, reference_hz, delay):
    """REFIN's phase in degrees at time, in [0, 360)."""
    turns = (time - delay) * reference_hz
    return 360 * (turns - math.floor(turns))


# --------------------------------------------------------------------------
# Clock lag
# --------------------------------------------------------------------------

def release_time(time, por, vdd):
    """Time at which the squarer's power-on signal falls through vdd/2 for
    the last time, which must come after it has been high."""
    time = np.asarray(time, dtype=float)
    por = np.asarray(por, dtype=float)
    falls = rising_edges(time, -por, -vdd / 2)
    if len(falls) == 0:
        raise ValueError("the squarer's power-on signal never falls through half the supply")
    return float(falls[-1])


def edge_lags(time, clock, vdd, reference_hz, delay):
    """Lag of each rising clock edge behind REFIN's nearest rising mean
    crossing, in degrees of REFIN folded into [-180, 180), and the time of
    that crossing."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.shape != clock.shape or time.size < 2:
        raise ValueError("time and clock must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(clock))):
        raise ValueError("time or clock holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    edges = rising_edges(time, clock, vdd / 2)
    turns = (edges - delay) * reference_hz
    nearest = np.round(turns)
    return delay + nearest / reference_hz, 360 * (turns - nearest)


def window_lag(crossings, lags, start, stop, around=0.0):
    """Mean lag in degrees of f of the edges whose REFIN crossing lies in
    [start, stop).

    Each lag is first folded to within half a turn of around (degrees of
    REFIN), so a lag near the fold does not split the mean. Windows are
    chosen by crossing and not by edge, so an edge close to the window's
    start is neither lost nor counted twice.
    """
    slack = 1e-6 * (stop - start)
    inside = (crossings >= start - slack) & (crossings < stop - slack)
    count = int(np.count_nonzero(inside))
    if count < MIN_EDGES:
        raise ValueError(f"{count} rising clock edges from {start:.6g} to {stop:.6g} s, "
                         f"fewer than {MIN_EDGES}")
    folded = around + wrap_degrees(np.asarray(lags)[inside] - around)
    return float(np.mean(folded)) / RATIO


def sequence_turn(crossings, lags, plan, around=0.0):
    """LO lag over the second reference's on window less that over the
    first's, in degrees of f."""
    period = 1 / plan.frequency
    first = window_lag(crossings, lags, plan.first_on, plan.first_on + period, around)
    second = window_lag(crossings, lags, plan.second_on, plan.second_on + period, around)
    return second - first


def estimated_phase(settled, order, turn):
    """C_REF minus R_REF phase that the turn gives from the settled one."""
    if order == "cref_first":
        return settled - turn
    if order == "rref_first":
        return settled + turn
    raise ValueError(f"order '{order}' is neither of {', '.join(ORDERS)}")


def lowest_phases(turns):
    """For each order, the release phase whose turn lowers its reading most.

    turns maps a release phase in degrees to its turn in degrees of f. Ties
    go to the first phase given.
    """
    if not turns:
        raise ValueError("no release phase to choose from")
    for phase, turn in turns.items():
        if not math.isfinite(turn):
            raise ValueError(f"turn {turn} at release phase {phase:g} deg is not a number")
    return {
        order: min(turns, key=lambda phase: estimated_phase(0.0, order, turns[phase]))
        for order in ORDERS
    }
