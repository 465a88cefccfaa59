# ==========================================================================
# test_startup.py   Start-up time measurement
# ==========================================================================

import subprocess
import sys

import numpy as np
import pytest

from primereceiver import startup


def square(t, period, delay, vdd=1.8):
    phase = ((t - delay) / period) % 1.0
    return np.where((t >= delay) & (phase < 0.5), vdd, 0.0)


def test_rising_edges_known_times():
    t = np.linspace(0, 10e-6, 10001)
    edges = startup.rising_edges(t, square(t, 2e-6, 1e-6), 0.9)
    assert edges[0] == pytest.approx(1e-6, abs=2e-9)
    assert edges[1] == pytest.approx(3e-6, abs=2e-9)


def test_clocks_running_takes_the_latest_clock():
    t = np.linspace(0, 40e-6, 40001)
    early = square(t, 4e-6, 2e-6)
    late = square(t, 4e-6, 3e-6)
    for first, second in ((early, late), (late, early)):
        ready = startup.clocks_running(t, {"a": first, "b": second}, 1.8)
        assert ready == pytest.approx(7e-6, abs=5e-9)


def test_clock_that_never_runs_fails():
    t = np.linspace(0, 40e-6, 4001)
    with pytest.raises(ValueError, match="rising edges"):
        startup.clocks_running(t, {"a": square(t, 4e-6, 0), "b": np.zeros_like(t)}, 1.8)


def test_settling_time_of_exponential():
    t = np.linspace(0, 2e-3, 20001)
    tau = 50e-6
    x = 1.25 - 0.1 * np.exp(-t / tau)
    expected = tau * np.log(0.1 / 1e-3)
    assert startup.settled(t, x, 100e-6) == pytest.approx(expected, rel=0.01)


def test_settling_not_reached_fails():
    t = np.linspace(0, 1e-3, 1001)
    x = 1.25 - 0.1 * np.exp(-t / 1e-3)
    with pytest.raises(ValueError, match="still moves"):
        startup.settled(t, x, 100e-6)


def test_time_average_weights_uneven_steps():
    t = np.concatenate((np.linspace(0, 1e-6, 1001), [10e-6]))
    x = np.where(t < 1e-6, 2.0, 0.0)
    x[1000] = 2.0
    assert startup.time_average(t, x, 0, 10e-6) == pytest.approx(0.2 + 0.9, rel=1e-3)


def rippled_current(t, tau, period):
    """30 uA settling with tau, with a 50 % square ripple at period."""
    ripple = np.where(((t / period) % 1.0) < 0.25, 20e-6, -20e-6 / 3)
    return 30e-6 * (1 - 0.5 * np.exp(-t / tau)) + ripple


def test_current_settling_ignores_ripple_of_whole_periods():
    period, tau = 100e-6, 100e-6
    t = np.linspace(0, 3e-3, 300001)
    ready = startup.current_settled(t, rippled_current(t, tau, period), period, 200e-6)
    # window mean first within 1 % at end = tau*ln(50) + a fraction of the window
    assert 400e-6 < ready < 520e-6


def test_current_settling_scales_with_time_constant():
    period = 100e-6
    t = np.linspace(0, 4e-3, 400001)
    fast = startup.current_settled(t, rippled_current(t, 100e-6, period), period, 200e-6)
    slow = startup.current_settled(t, rippled_current(t, 200e-6, period), period, 200e-6)
    assert slow == pytest.approx(2 * fast, rel=0.15)


def test_current_still_moving_fails():
    t = np.linspace(0, 1e-3, 100001)
    with pytest.raises(ValueError, match="still moves"):
        startup.current_settled(t, 30e-6 * (1 - np.exp(-t / 1e-3)) + 1e-6, 100e-6, 100e-6)


def test_zero_current_fails():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ValueError, match="reference"):
        startup.current_settled(t, np.zeros_like(t), 100e-6, 100e-6)


def test_post_fails_on_missing_waveform(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "primereceiver.posts.startup"],
        env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""},
        capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
