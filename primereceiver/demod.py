# ==========================================================================
# demod.py   Lock-in demodulation and one-point calibration
# ==========================================================================
"""Demodulation of the I and Q mixer outputs.

LOI rises on the first CK4 edge after reset and LOQ one CK4 period later,
so LOQ lags LOI by 90 degrees. A pad current A cos(wt + phi) then gives
VI ~ cos(phi) and VQ ~ -sin(phi), and V = VI - jVQ ~ exp(+j phi).
"""

import cmath
import itertools
import math

import numpy as np

from primereceiver.waveforms import DataError

R_CAL                    = 50e3      # ohm, bench calibration resistor
INPUT_OFFSET_DRIFT_LIMIT = 10e-6     # V, input offset agreement between transients
OUTPUTS                  = ("v(outip)", "v(outin)", "v(outqp)", "v(outqn)")
INPUT_OFFSET             = ("v(xdut.sense)", "v(vcmp)")

# A window edge may overrun the data by this fraction of a period, which
# covers rounding of the stop time. The overrun is clipped off.
EDGE_SLACK = 1e-6

MIN_POINTS_PER_CYCLE = 8


class OffDriftError(ValueError):
    """Booster input offset moved between transients of one run."""


# --------------------------------------------------------------------------
# Whole-cycle average
# --------------------------------------------------------------------------

def whole_cycles(cycles):
    count = round(cycles)
    if count < 1 or abs(cycles - count) > 1e-9:
        raise ValueError(f"window of {cycles} cycles is not a positive whole number")
    return int(count)


def window(t, x, f, t_start, cycles):
    """Samples of x inside exactly `cycles` periods of f from t_start, with
    both ends interpolated. Returns (times, values, whole cycle count)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise ValueError("time and signal must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("time or signal holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if not (math.isfinite(f) and f > 0):
        raise ValueError(f"frequency {f} is not positive")
    count = whole_cycles(cycles)

    period = 1 / f
    t_end = t_start + count * period
    slack = EDGE_SLACK * period
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise ValueError(f"window {t_start:.6g} s to {t_end:.6g} s is not inside "
                         f"the data ({t[0]:.6g} s to {t[-1]:.6g} s)")
    t_start = max(t_start, t[0])
    t_end = min(t_end, t[-1])

    inside = (t > t_start) & (t < t_end)
    if np.count_nonzero(inside) < MIN_POINTS_PER_CYCLE * count:
        raise ValueError(f"only {np.count_nonzero(inside)} time points in "
                         f"{count} cycles")
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.concatenate(([np.interp(t_start, t, x)], x[inside],
                             [np.interp(t_end, t, x)]))
    return times, values, count


def cycle_average(t, x, f, t_start, cycles):
    """Mean of x over exactly `cycles` periods of f from t_start."""
    times, values, _ = window(t, x, f, t_start, cycles)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2
    return float(area / (times[-1] - times[0]))


# --------------------------------------------------------------------------
# Complex output
# --------------------------------------------------------------------------

def require(wave, names):
    missing = [name for name in ("time",) + tuple(names) if name not in wave]
    if missing:
        raise DataError(f"waveform lacks {', '.join(missing)}")


def demodulate(wave, f, t_start, cycles):
    """Complex output VI - jVQ averaged over whole cycles."""
    require(wave, OUTPUTS)
    time = wave["time"]
    vi = cycle_average(time, wave["v(outip)"] - wave["v(outin)"], f, t_start, cycles)
    vq = cycle_average(time, wave["v(outqp)"] - wave["v(outqn)"], f, t_start, cycles)
    return complex(vi, -vq)


def settled_start(switch_on, f, wait_periods):
    """Start of a window wait_periods periods of f after the excitation
    switched on at switch_on, so the source's own switch-on transient is
    discarded."""
    if not (math.isfinite(wait_periods) and wait_periods >= 0):
        raise ValueError(f"wait of {wait_periods} periods after switch-on is not "
                         "zero or positive")
    return switch_on + wait_periods / f


def demodulate_after(wave, f, switch_on, wait_periods, cycles):
    """Complex output over whole cycles from settled_start."""
    return demodulate(wave, f, settled_start(switch_on, f, wait_periods), cycles)


def admittance(v_el, v_cal, v_off_el, v_off_cal=None, r_cal=R_CAL):
    """Calibrated admittance (V_el - V_off) / (V_cal - V_off) / R_cal.

    Each measurement may carry its own excitation-off result, and v_off_cal
    defaults to v_off_el.
    """
    if v_off_cal is None:
        v_off_cal = v_off_el
    reference = v_cal - v_off_cal
    if reference == 0:
        raise ValueError("calibration signal equals its excitation-off result")
    return (v_el - v_off_el) / reference / r_cal


# --------------------------------------------------------------------------
# Excitation-off agreement
# --------------------------------------------------------------------------

def input_offset(wave, f, t_start, cycles):
    """Booster input offset, sense minus vcmp, averaged over whole cycles."""
    require(wave, INPUT_OFFSET)
    sense, reference = INPUT_OFFSET
    return cycle_average(wave["time"], wave[sense] - wave[reference], f, t_start, cycles)


def off_drift(offsets):
    """Largest difference of VI or VQ between any two excitation-off results.

    offsets maps a transient's label to its complex excitation-off output.
    Returns (drift in V, description of the worst pair).
    """
    if len(offsets) < 2:
        raise ValueError("off drift needs two transients or more")
    worst = (-1.0, "")
    for (first, a), (second, b) in itertools.combinations(offsets.items(), 2):
        for part, difference in (("VI", a.real - b.real), ("VQ", a.imag - b.imag)):
            if abs(difference) > worst[0]:
                worst = (abs(difference), f"{part} of '{first}' and '{second}'")
    return worst


def input_offset_drift(offsets):
    """Largest difference between the input offsets of any two transients.

    offsets maps a transient's label to its input offset in V.
    Returns (drift in V, description of the worst pair).
    """
    if len(offsets) < 2:
        raise ValueError("input offset drift needs two transients or more")
    worst = (-1.0, "")
    for (first, a), (second, b) in itertools.combinations(offsets.items(), 2):
        if abs(a - b) > worst[0]:
            worst = (abs(a - b), f"'{first}' and '{second}'")
    return worst


def check_input_offset_drift(offsets, limit=INPUT_OFFSET_DRIFT_LIMIT):
    """Return the input offset drift in V, raising OffDriftError above limit.

    Mismatch alone sets the input offset, so it agrees between transients
    of one mismatch sample whatever source is at the pad. The excitation-off
    outputs do not, because the offset drives a DC current through a
    resistive source and the LO duty error turns it into output.
    """
    drift, pair = input_offset_drift(offsets)
    if not drift <= limit:
        raise OffDriftError(f"input_offset_drift_uv = {drift * 1e6:.3f} is over the "
                            f"{limit * 1e6:g} uV limit, input offsets of {pair} differ")
    return drift


# --------------------------------------------------------------------------
# I/Q angle at the outputs
# --------------------------------------------------------------------------

def output_quadrature_error(signal, signal_lagging):
    """Angle between the Q and I responses less 90 degrees, signed.

    signal and signal_lagging are off-subtracted outputs VI - jVQ for the
    same source with its excitation at phase 0 and lagging by 90 degrees.
    Each channel's response to the excitation's phase is then the phasor
    V(0) + j V(-90); with LOQ lagging LOI by exactly 90 degrees, Q's phasor
    leads I's by 90 degrees and the error is zero.
    """
    values = (complex(signal), complex(signal_lagging))
    if not all(cmath.isfinite(value) for value in values):
        raise ValueError("output signals must be finite")
    i_phasor = values[0].real + 1j * values[1].real
    q_phasor = -values[0].imag - 1j * values[1].imag
    if abs(i_phasor) == 0 or abs(q_phasor) == 0:
        raise ValueError("an output channel shows no signal")
    angle = math.degrees(cmath.phase(q_phasor / i_phasor)) - 90
    return (angle + 180) % 360 - 180
