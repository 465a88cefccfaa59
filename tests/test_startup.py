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


def test_settling_not_reached_fails():
    t = np.linspace(0, 1e-3, 1001)
    x = 1.25 - 0.1 * np.exp(-t / 1e-3)
    with pytest.raises(ValueError, match="from its final value"):
        startup.settled_to(t, x, 1.25, 100e-6)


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
    ready = startup.current_settled_to(t, rippled_current(t, tau, period), 30e-6, period, 200e-6)
    # window mean first within 1 % at end = tau*ln(50) + a fraction of the window
    assert 400e-6 < ready < 520e-6


def test_current_settling_scales_with_time_constant():
    period = 100e-6
    t = np.linspace(0, 4e-3, 400001)
    fast = startup.current_settled_to(t, rippled_current(t, 100e-6, period), 30e-6, period, 200e-6)
    slow = startup.current_settled_to(t, rippled_current(t, 200e-6, period), 30e-6, period, 200e-6)
    assert slow == pytest.approx(2 * fast, rel=0.15)


def test_current_still_moving_fails():
    t = np.linspace(0, 1e-3, 100001)
    with pytest.raises(ValueError, match="from its final value"):
        startup.current_settled_to(t, 30e-6 * (1 - np.exp(-t / 1e-3)) + 1e-6, 31e-6,
                                   100e-6, 100e-6)


def test_zero_current_fails():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ValueError, match="reference"):
        startup.current_settled_to(t, np.zeros_like(t), 0.0, 100e-6, 100e-6)


def test_post_fails_on_missing_waveform(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "primereceiver.posts.startup"],
        env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""},
        capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# --------------------------------------------------------------------------
# Settling against the operating point
# --------------------------------------------------------------------------

def test_settling_to_a_given_final_value():
    t = np.linspace(0, 1e-3, 10001)
    tau = 50e-6
    x = 0.9 - 0.1 * np.exp(-t / tau)
    expected = tau * np.log(0.1 / 1e-3)
    assert startup.settled_to(t, x, 0.9, 100e-6) == pytest.approx(expected, rel=0.01)
    # Against a final value 0.5 mV higher the node needs longer
    later = tau * np.log(0.1 / 0.5e-3)
    assert startup.settled_to(t, x, 0.9005, 100e-6) == pytest.approx(later, rel=0.01)


def test_node_flat_but_off_the_final_value_fails():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ValueError, match="from its final value"):
        startup.settled_to(t, np.full_like(t, 0.902), 0.9, 100e-6)


def test_current_settling_to_a_given_final_value():
    period = 100e-6
    t = np.linspace(0, 2e-3, 200001)
    current = np.where(t < 500e-6, 20e-6, 37e-6)
    # Window means on a 10 us grid reach 1 % once 97.8 us of a window lie past the step
    assert startup.current_settled_to(t, current, 37e-6, period, 100e-6) == pytest.approx(600e-6, abs=1e-9)
    with pytest.raises(ValueError, match="from its final value"):
        startup.current_settled_to(t, current, 38e-6, period, 100e-6)


STARTUP_NAMES = ["time", "v(elec)", "v(xdut.xtia.pbf)", "v(xdut.dr)", "i(vdd)",
                 "v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)"]


def startup_run(folder, settled_dr=0.9):
    """Ramp record: DR within 1 mV of 0.9 V at 400 us, clocks at 175 us,
    supply current final from 250 us (300 us on the window grid). The
    settled record starts at the operating point."""
    t = np.arange(0, 800e-6, 0.2e-6)
    clocks = {name: square(t, 100e-6, 50e-6 + 25e-6 * number)
              for number, name in enumerate(STARTUP_NAMES[5:])}
    ramp = {"time": t, "v(elec)": np.full_like(t, 1.25), "v(xdut.xtia.pbf)": np.full_like(t, 0.6),
            "v(xdut.dr)": 0.9 - 0.1 * np.exp(-np.clip(t - 300e-6, 0, None) / (100e-6 / np.log(100))),
            "i(vdd)": -np.where(t < 250e-6, 20e-6, 37e-6), **clocks}
    settled_t = np.arange(0, 250.1e-6, 0.2e-6)
    settled = {"time": settled_t, "v(elec)": np.full_like(settled_t, 1.25),
               "v(xdut.xtia.pbf)": np.full_like(settled_t, 0.6),
               "v(xdut.dr)": np.full_like(settled_t, settled_dr),
               "i(vdd)": np.full_like(settled_t, -37e-6), **{name: square(settled_t, 100e-6, 20e-6)
                                                            for name in STARTUP_NAMES[5:]}}
    for label, wave in (("startup", ramp), ("startup_settled", settled)):
        np.savetxt(folder / f"tran_{label}.txt", np.column_stack([wave[n] for n in STARTUP_NAMES]),
                   fmt="% .12e", header=" ".join(STARTUP_NAMES), comments=" ")
    (folder / "run.log").write_text("startup_frequency_hz = 1e4\nstartup_window_s = 5e-05\n"
                                    "startup_settled_s = 2.5e-04\n")


def startup_post(folder):
    return subprocess.run(
        [sys.executable, "-m", "primereceiver.posts.startup"],
        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": ""},
        capture_output=True, text=True)


def test_post_ready_against_the_settled_record(tmp_path):
    startup_run(tmp_path)
    result = startup_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert figures["ready_us"] == pytest.approx(400, abs=0.5)
    assert figures["dr_us"] == pytest.approx(400, abs=0.5)
    assert figures["supply_us"] == pytest.approx(350, abs=0.5)
    assert figures["clocks_us"] == pytest.approx(225, abs=0.5)
    assert figures["final_dr_v"] == pytest.approx(0.9)


def test_post_fails_when_the_ramp_misses_the_operating_point(tmp_path):
    startup_run(tmp_path, settled_dr=0.903)
    result = startup_post(tmp_path)
    assert result.returncode != 0
    assert "from its final value" in result.stderr


def test_post_fails_on_missing_settled_record(tmp_path):
    startup_run(tmp_path)
    (tmp_path / "tran_startup_settled.txt").unlink()
    result = startup_post(tmp_path)
    assert result.returncode != 0
    assert "tran_startup_settled.txt" in result.stderr
