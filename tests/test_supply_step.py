# ==========================================================================
# test_supply_step.py   Admittance post after a supply step
# ==========================================================================

import cmath
import math

import numpy as np
import pytest

from primereceiver import demod
from test_demod import booster_inputs, mixer_outputs, time_grid, tone
from test_posts import (CHANNEL, EXCITE, INPUT_OFFSET, LO_DELAY, NAMES, OFFSETS,
                        electrode_admittance, failed, passed, run_post, write_transient)

F      = 10e3
T      = 1 / F
CYCLES = 2

# Plan of the stepped transient, in periods of f
BEFORE, STEP, AFTER, EXCITE_ON, ON, STOP = 2, 5, 7, 12.5, 14, 16


# --------------------------------------------------------------------------
# Synthetic run folder
# --------------------------------------------------------------------------

def write_stepped(folder, admittance, before, after, seed=2):
    """tran_el.txt whose booster input offset steps from before to after."""
    current = EXCITE * abs(admittance) * abs(CHANNEL)
    phase = math.degrees(cmath.phase(admittance) + cmath.phase(CHANNEL))

    t = time_grid(F, STOP * T, points_per_cycle=150, lo_delay=LO_DELAY, seed=seed)
    wave = mixer_outputs(t, F, tone(current, phase, F, start=EXCITE_ON * T),
                         lo_delay=LO_DELAY, offsets=OFFSETS)
    wave.update(booster_inputs(t, F, before, EXCITE_ON * T))
    wave["v(xdut.sense)"] = wave["v(xdut.sense)"] + np.where(t >= STEP * T, after - before, 0.0)
    np.savetxt(folder / "tran_el.txt", np.column_stack([wave[n] for n in NAMES]),
               fmt="% .10e", header=" ".join(NAMES), comments=" ")

    with open(folder / "run.log", "a") as log:
        for name, value in (("el_frequency_hz", F), ("el_off_start_s", AFTER * T),
                            ("el_on_start_s", ON * T), ("el_cycles", CYCLES),
                            ("el_before_start_s", BEFORE * T), ("step_s", STEP * T)):
            log.write(f"{name} = {value:.10e}\n")


def stepped_run(folder, gain=1.0, extra_deg=0.0, cal_offset=INPUT_OFFSET,
                before=INPUT_OFFSET, after=INPUT_OFFSET + 25e-6):
    write_transient(folder, "cal", F, 1 / demod.R_CAL, input_offset=cal_offset)
    write_stepped(folder, electrode_admittance(F, 27.0, gain, extra_deg), before, after)
    return folder


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def test_exact_admittance_and_offset_step(tmp_path):
    done, figures = run_post("supply_step", stepped_run(tmp_path))
    assert passed(done)
    assert figures["magnitude_error_pct"] < 0.01
    assert figures["phase_error_deg"] < 0.01
    assert figures["phase_deg"] == pytest.approx(75.69, abs=0.01)
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01
    assert figures["input_offset_step_uv"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("gain, extra_deg", [(1.03, -2.0), (0.98, 1.5)])
def test_known_error(tmp_path, gain, extra_deg):
    done, figures = run_post("supply_step", stepped_run(tmp_path, gain, extra_deg))
    assert passed(done)
    assert figures["magnitude_error_pct"] == pytest.approx(abs(gain - 1) * 100, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(abs(extra_deg), abs=0.01)
    assert figures["phase_deg"] == pytest.approx(figures["analytic_phase_deg"] + extra_deg, abs=0.01)


def test_step_down_reads_negative(tmp_path):
    done, figures = run_post("supply_step", stepped_run(tmp_path, after=INPUT_OFFSET - 18e-6))
    assert passed(done)
    assert figures["input_offset_step_uv"] == pytest.approx(-18.0, abs=0.01)


# --------------------------------------------------------------------------
# Input offset check before the step
# --------------------------------------------------------------------------

@pytest.mark.parametrize("cal_offset, before", [(0.4e-3, 0.415e-3), (0.415e-3, 0.4e-3)])
def test_offset_before_step_unlike_calibration_fails(tmp_path, cal_offset, before):
    stepped_run(tmp_path, cal_offset=cal_offset, before=before, after=before)
    done, _ = run_post("supply_step", tmp_path)
    assert failed(done, "input_offset_drift_uv = 15.000", "el before the step")


def test_missing_window_before_step_fails(tmp_path):
    stepped_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True)
                           if not line.startswith("el_before_start_s")))
    done, _ = run_post("supply_step", tmp_path)
    assert failed(done, "el_before_start_s")


def test_window_before_step_outside_data_fails(tmp_path):
    stepped_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace(f"el_before_start_s = {BEFORE * T:.10e}",
                                           f"el_before_start_s = {-T:.10e}"))
    done, _ = run_post("supply_step", tmp_path)
    assert failed(done, "before the step", "not inside")


# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    stepped_run(tmp_path)
    (tmp_path / "tran_el.txt").unlink()
    done, _ = run_post("supply_step", tmp_path)
    assert failed(done, "tran_el.txt")


def test_garbled_waveform_fails(tmp_path):
    stepped_run(tmp_path)
    path = tmp_path / "tran_el.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    done, _ = run_post("supply_step", tmp_path)
    assert failed(done, "tran_el.txt", "non-numeric")
