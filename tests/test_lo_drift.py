# ==========================================================================
# test_lo_drift.py   LOI lead and drift after power-up
# ==========================================================================

import math

import numpy as np
import pytest

from primereceiver import clocks
from test_posts import failed, passed, run_post

F     = 100.0
T     = 1 / F
EDGE  = 4.476e-3
START = 3.226e-3
END   = START + 0.2
STOP  = END + 1.2 * T

PLAN = {
    "lo_frequency_hz": F,
    "lo_cycles":       1,
    "lo_start_s":      START,
    "lo_end_s":        END,
    "lo_edge_s":       EDGE,
}


# --------------------------------------------------------------------------
# Synthetic LOI
# --------------------------------------------------------------------------

def uneven_time(start, stop, points, seed):
    rng = np.random.default_rng(seed)
    return np.concatenate(([start], np.sort(rng.uniform(start, stop, points)), [stop]))


def loi(time, lead_deg, edge=EDGE, rise=2e-6, high=1.8):
    """LOI that rises at edge and every period after it, lead_deg early."""
    shift = edge - math.radians(lead_deg) / (2 * math.pi * F)
    cosine = np.cos(2 * math.pi * F * (time - shift - T / 4))
    slope = 2 * math.pi * F * rise
    return high * np.clip(0.5 + cosine / (2 * slope), 0, 1)


def drifting_wave(start_lead, end_lead, points=60000, seed=3):
    """LOI with one lead in the first window and another in the last."""
    early = uneven_time(0.0, START + 1.5 * T, points, seed)
    late = uneven_time(END - 0.5 * T, STOP, points, seed + 1)
    quiet = np.linspace(START + 1.6 * T, END - 0.6 * T, 2000)
    time = np.concatenate((early, quiet, late))
    signal = np.where(time < START + 1.55 * T, loi(time, start_lead), loi(time, end_lead))
    return time, signal


def write_run(folder, start_lead=11.8, end_lead=11.3, plan=PLAN, wave=None):
    time, signal = drifting_wave(start_lead, end_lead) if wave is None else wave
    rows = np.column_stack((time, signal))
    np.savetxt(folder / "tran_lo.txt", rows, fmt="% .15e",
               header="time v(loi)", comments=" ")
    lines = [f"{name} = {value:.15e}" for name, value in plan.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------
# Lead against an ideal clock
# --------------------------------------------------------------------------

@pytest.mark.parametrize("lead", [2.5, -7.0, 11.8])
def test_lead_known_answer(lead):
    time = uneven_time(0.0, 3 * T, 40000, seed=5)
    value = clocks.lead_degrees(time, loi(time, lead), F, EDGE - T / 8, 1, EDGE)
    assert value == pytest.approx(lead, abs=0.01)


def test_lead_of_inverted_clock_is_half_a_turn():
    time = uneven_time(0.0, 3 * T, 40000, seed=5)
    inverted = 1.8 - loi(time, 0.0)
    value = clocks.lead_degrees(time, inverted, F, EDGE - T / 8, 1, EDGE)
    assert abs(value) == pytest.approx(180, abs=0.05)


def test_lead_of_clock_at_twice_the_frequency_raises():
    time = uneven_time(0.0, 3 * T, 40000, seed=5)
    fast = 1.8 * ((time * 2 * F) % 1.0 < 0.5)
    with pytest.raises(ValueError, match="rises 2"):
        clocks.lead_degrees(time, fast, F, T / 3, 1, EDGE)


# --------------------------------------------------------------------------
# Post script
# --------------------------------------------------------------------------

@pytest.mark.parametrize("start_lead, end_lead, drift", [
    (11.8, 11.3, -0.5),
    (11.3, 11.8, 0.5),
    (-20.1, -13.8, 6.3),
])
def test_post_drift_known_answer(tmp_path, start_lead, end_lead, drift):
    write_run(tmp_path, start_lead, end_lead)
    done, figures = run_post("lo_drift", tmp_path)
    assert passed(done)
    assert figures["lo_drift_phase_deg"] == pytest.approx(abs(drift), abs=0.01)
    assert figures["lo_drift_signed_deg"] == pytest.approx(drift, abs=0.01)
    assert figures["lo_start_lead_deg"] == pytest.approx(start_lead, abs=0.01)
    assert figures["lo_end_lead_deg"] == pytest.approx(end_lead, abs=0.01)


def test_post_without_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "tran_lo.txt").unlink()
    done, _ = run_post("lo_drift", tmp_path)
    assert failed(done, "tran_lo.txt")


def test_post_with_garbled_waveform_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "tran_lo.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    done, _ = run_post("lo_drift", tmp_path)
    assert failed(done, "non-numeric")


def test_post_without_edge_in_plan_fails(tmp_path):
    plan = {name: value for name, value in PLAN.items() if name != "lo_edge_s"}
    write_run(tmp_path, plan=plan)
    done, _ = run_post("lo_drift", tmp_path)
    assert failed(done, "lo_edge_s")


def test_post_with_stopped_clock_fails(tmp_path):
    time, signal = drifting_wave(11.8, 11.8)
    signal = np.where(time > END - 0.5 * T, 0.0, signal)
    write_run(tmp_path, wave=(time, signal))
    done, _ = run_post("lo_drift", tmp_path)
    assert failed(done, "end window", "rises 0")


def test_post_with_end_window_past_data_fails(tmp_path):
    plan = dict(PLAN, lo_end_s=END + T)
    write_run(tmp_path, plan=plan)
    done, _ = run_post("lo_drift", tmp_path)
    assert failed(done, "not inside")
