# ==========================================================================
# test_clocks.py   LO phase measurement and quadrature
# ==========================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from primereceiver import clocks

F = 100e3
T = 1 / F
ROOT = Path(__file__).resolve().parents[1]


# --------------------------------------------------------------------------
# Synthetic clocks
# --------------------------------------------------------------------------

def uneven_time(stop=5 * T, points=100000, seed=7):
    """Sorted random time points, as an adaptive step would give."""
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0, stop, points)), [stop]))


def square(time, phase_deg, frequency=F, edge=1e-9, high=1.8):
    """Square wave whose fundamental is high * 2/pi * cos(wt + phase)."""
    cosine = np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))
    slope = 2 * math.pi * frequency * edge
    return high * np.clip(0.5 + cosine / (2 * slope), 0, 1)


def wave(phases, frequency=F, points=100000):
    time = uneven_time(points=points)
    columns = {"time": time}
    for name, phase in phases.items():
        columns[clocks.COLUMNS[name]] = square(time, phase, frequency)
    return columns


def johnson(lag_deg=90.0, complement_lag_deg=None):
    """Clocks in the divider's order, LOQ lagging LOI by lag_deg."""
    complement = lag_deg if complement_lag_deg is None else complement_lag_deg
    return {"loi": 20.0, "loq": 20.0 - lag_deg,
            "loib": 200.0, "loqb": 200.0 - complement}


# --------------------------------------------------------------------------
# Fundamental
# --------------------------------------------------------------------------

def test_sine_amplitude_and_phase_on_uneven_grid():
    time = uneven_time()
    signal = 0.9 + 0.3 * np.cos(2 * math.pi * F * time + 0.7)
    value = clocks.fundamental(time, signal, F, 1.3 * T, 3)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-4)


def test_square_wave_phase():
    time = uneven_time()
    phase = clocks.lo_phase(time, square(time, -37.0), F, 0.6 * T, 2)
    assert phase == pytest.approx(-37.0, abs=0.01)


def test_window_is_whole_cycles():
    time = uneven_time()
    with pytest.raises(ValueError, match="whole number"):
        clocks.fundamental(time, square(time, 0), F, T, 1.5)
    with pytest.raises(ValueError, match="whole number"):
        clocks.fundamental(time, square(time, 0), F, T, 0)


def test_window_outside_data_raises():
    time = uneven_time()
    with pytest.raises(ValueError, match="not inside"):
        clocks.fundamental(time, square(time, 0), F, 3.5 * T, 2)


@pytest.mark.parametrize("frequency", [2 * F, F / 2])
def test_wrong_clock_frequency_raises(frequency):
    time = uneven_time()
    with pytest.raises(ValueError, match="clock rises"):
        clocks.lo_phase(time, square(time, 0, frequency), F, T, 2)


def test_stuck_clock_raises():
    time = uneven_time()
    with pytest.raises(ValueError, match="rises 0"):
        clocks.lo_phase(time, np.full_like(time, 1.8), F, T, 2)


def test_bad_arrays_raise():
    time = uneven_time()
    signal = square(time, 0)
    with pytest.raises(ValueError, match="does not increase"):
        clocks.fundamental(time[::-1], signal, F, T, 2)
    with pytest.raises(ValueError, match="NaN"):
        clocks.fundamental(time, np.where(time > 2 * T, np.nan, signal), F, T, 2)
    with pytest.raises(ValueError, match="equal"):
        clocks.fundamental(time, signal[:-1], F, T, 2)


# --------------------------------------------------------------------------
# Quadrature error
# --------------------------------------------------------------------------

def test_lag_of_90_5_degrees_reads_0_5():
    result = clocks.quadrature(wave(johnson(90.5)), F, T, 3)
    assert result.lo_error == pytest.approx(0.5, abs=0.01)
    assert result.lob_error == pytest.approx(0.5, abs=0.01)
    assert result.worst == pytest.approx(0.5, abs=0.01)


def test_exact_quadrature_reads_zero():
    result = clocks.quadrature(wave(johnson(90.0)), F, T, 3)
    assert result.worst < 0.01


def test_swapped_i_and_q_is_a_large_error():
    phases = johnson(90.0)
    swapped = {"loi": phases["loq"], "loq": phases["loi"],
               "loib": phases["loqb"], "loqb": phases["loib"]}
    result = clocks.quadrature(wave(swapped), F, T, 3)
    assert result.lo_error == pytest.approx(180, abs=0.01)
    assert result.worst == pytest.approx(180, abs=0.01)


def test_lo_at_twice_the_frequency_raises():
    columns = wave(johnson(90.0))
    columns[clocks.COLUMNS["loq"]] = square(columns["time"], -70.0, 2 * F)
    with pytest.raises(ValueError, match="LOQ"):
        clocks.quadrature(columns, F, T, 3)


@pytest.mark.parametrize("lo_lag, lob_lag", [(90.3, 90.7), (90.7, 90.3)])
def test_worst_pair_in_either_order(lo_lag, lob_lag):
    result = clocks.quadrature(wave(johnson(lo_lag, lob_lag)), F, T, 3)
    assert result.worst == pytest.approx(0.7, abs=0.01)
    assert min(result.lo_error, result.lob_error) == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("lead, lag, error", [
    (179.0,  89.5,  0.5),
    (-135.0, 134.5, 0.5),
    (10.0,   -80.5, 0.5),
    (10.0,   -79.5, 0.5),
    (10.0,   100.0, 180.0),
])
def test_error_wraps_to_nearest_turn(lead, lag, error):
    assert clocks.quadrature_error(lead, lag) == pytest.approx(error)


def test_missing_column_raises():
    columns = wave(johnson(90.0))
    del columns[clocks.COLUMNS["loqb"]]
    with pytest.raises(ValueError, match="v\\(xdut.loqb\\)"):
        clocks.quadrature(columns, F, T, 3)
