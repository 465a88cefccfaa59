# ==========================================================================
# test_posts.py   Bench post scripts on synthetic run folders
# ==========================================================================

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from primereceiver import demod, electrode, posts
from primereceiver.waveforms import DataError
from test_demod import booster_inputs, mixer_outputs, time_grid, tone

ROOT = Path(__file__).resolve().parent.parent
EXCITE = 20e-3
CYCLES = 10

NAMES = ["time", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)", "v(xdut.sense)", "v(vcmp)"]
CLOCK_NAMES = [posts.CLOCK, *posts.LO]

# Channel gain and lag common to every transient, and the LO timing
CHANNEL      = 0.91 * cmath.exp(-1j * math.radians(11.0))
LO_DELAY     = 0.29
OFFSETS      = (1.1e-3, -0.6e-3, 0.4e-3, 1.7e-3)
INPUT_OFFSET = 0.4e-3


# --------------------------------------------------------------------------
# Synthetic run folder
# --------------------------------------------------------------------------

def clock_waves(t, f, lo_delay=LO_DELAY, vdd=1.8):
    """CK4 and the LO clocks of the divider, CK4 rising just ahead of each LO edge."""
    phase = t * f - lo_delay
    waves = {posts.CLOCK: np.where((4 * (phase + 0.01)) % 1.0 < 0.5, vdd, 0.0)}
    for index, name in enumerate(posts.LO):
        waves[name] = np.where((phase - index / 4) % 1.0 < 0.5, vdd, 0.0)
    return waves


def write_transient(folder, label, f, admittance, offsets=OFFSETS,
                    input_offset=INPUT_OFFSET, seed=1, names=NAMES, clocks=False,
                    wait=None):
    """Write tran_LABEL.txt for a source of the given admittance and its plan lines.

    With wait given, the plan names the switch-on time that lies wait periods
    ahead of the measured window, in place of the window's start."""
    period = 1 / f
    off_start, excite_start, on_start = 2 * period, 12.5 * period, 14 * period
    t_stop = on_start + CYCLES * period
    current = EXCITE * abs(admittance) * abs(CHANNEL)
    phase = math.degrees(cmath.phase(admittance) + cmath.phase(CHANNEL))

    t = time_grid(f, t_stop, points_per_cycle=150, lo_delay=LO_DELAY, seed=seed)
    wave = mixer_outputs(t, f, tone(current, phase, f, start=excite_start),
                         lo_delay=LO_DELAY, offsets=offsets)
    wave.update(booster_inputs(t, f, input_offset, excite_start))
    if clocks:
        wave.update(clock_waves(t, f))
        names = names + CLOCK_NAMES
    np.savetxt(folder / f"tran_{label}.txt", np.column_stack([wave[n] for n in names]),
               fmt="% .10e", header=" ".join(names), comments=" ")

    start = ("on_start_s", on_start) if wait is None else (
        "switch_on_s", on_start - wait * period)
    with open(folder / "run.log", "a") as log:
        for name, value in (("frequency_hz", f), ("off_start_s", off_start),
                            start, ("cycles", CYCLES)):
            log.write(f"{label}_{name} = {value:.10e}\n")


def join_sequence(folder, labels):
    """Join tran_LABEL.txt of each label, in order, into tran_sequence.txt.

    Each part starts a whole number of its own periods after the last one
    ends, so its LO clocks stay in phase, and its plan lines move with it.
    """
    log = folder / "run.log"
    lines = log.read_text().splitlines()
    plan = {line.partition(" = ")[0]: float(line.partition(" = ")[2]) for line in lines}
    header, blocks, end = None, [], 0.0
    for label in labels:
        path = folder / f"tran_{label}.txt"
        header = path.read_text().splitlines()[0]
        data = np.loadtxt(path, skiprows=1)
        path.unlink()
        period = 1 / plan[f"{label}_frequency_hz"]
        shift = (math.floor(end / period + 1e-6) + 1) * period
        data[:, 0] += shift
        blocks.append(data)
        end = data[-1, 0]
        for item in ("off_start_s", "on_start_s"):
            plan[f"{label}_{item}"] += shift
    np.savetxt(folder / "tran_sequence.txt", np.vstack(blocks), fmt="% .12e",
               header=header.strip(), comments=" ")
    log.write_text("".join(f"{name} = {value:.12e}\n" for name, value in plan.items()))
    return folder


def drop_column(folder, column):
    """Remove one column from tran_sequence.txt."""
    path = folder / "tran_sequence.txt"
    header = path.read_text().splitlines()[0].split()
    keep = [index for index, name in enumerate(header) if name != column]
    data = np.loadtxt(path, skiprows=1)[:, keep]
    np.savetxt(path, data, fmt="% .12e", header=" ".join(header[i] for i in keep), comments=" ")


def run_post(module, folder, temp_c=27.0, **changes):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_TEMP=f"{temp_c:g}", SIGNOFF_VDD="1.8",
                       OPENBLAS_NUM_THREADS="1")
    for key, value in changes.items():
        if value is None:
            environment.pop(key)
        else:
            environment[key] = value
    done = subprocess.run([sys.executable, "-m", f"primereceiver.posts.{module}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def passed(done):
    assert done.returncode == 0, done.stderr
    return True


def failed(done, *words):
    assert done.returncode != 0
    assert done.stdout == ""
    for word in words:
        assert word in done.stderr
    return True


def electrode_admittance(f, temp_c, gain=1.0, extra_deg=0.0):
    return complex(electrode.admittance(f, temp_c)) * gain * cmath.exp(1j * math.radians(extra_deg))


@pytest.fixture
def admittance_run(tmp_path):
    write_transient(tmp_path, "cal", 10e3, 1 / demod.R_CAL, clocks=True)
    write_transient(tmp_path, "el", 10e3, electrode_admittance(10e3, 27.0), seed=2, clocks=True)
    return join_sequence(tmp_path, ("cal", "el"))


# --------------------------------------------------------------------------
# admittance
# --------------------------------------------------------------------------

def test_admittance_exact(admittance_run):
    done, figures = run_post("admittance", admittance_run)
    assert passed(done)
    analytic = electrode_admittance(10e3, 27.0)
    assert figures["magnitude_error_pct"] < 0.01
    assert figures["phase_error_deg"] < 0.01
    assert figures["analytic_magnitude_us"] == pytest.approx(abs(analytic) * 1e6, rel=1e-6)
    assert figures["analytic_phase_deg"] == pytest.approx(75.69, abs=0.01)
    assert figures["magnitude_us"] == pytest.approx(abs(analytic) * 1e6, rel=1e-4)
    assert figures["phase_deg"] == pytest.approx(75.69, abs=0.01)
    assert figures["off_drift_uv"] < 0.01
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01


def test_admittance_known_error(tmp_path):
    write_transient(tmp_path, "cal", 10e3, 1 / demod.R_CAL, clocks=True)
    write_transient(tmp_path, "el", 10e3, electrode_admittance(10e3, 27.0, 1.05, 2.0), clocks=True)
    join_sequence(tmp_path, ("cal", "el"))
    done, figures = run_post("admittance", tmp_path)
    assert passed(done)
    assert figures["magnitude_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["phase_deg"] == pytest.approx(figures["analytic_phase_deg"] + 2.0, abs=0.01)


def test_admittance_uses_corner_temperature(tmp_path):
    write_transient(tmp_path, "cal", 10e3, 1 / demod.R_CAL, clocks=True)
    write_transient(tmp_path, "el", 10e3, electrode_admittance(10e3, 70.0), clocks=True)
    join_sequence(tmp_path, ("cal", "el"))
    done, figures = run_post("admittance", tmp_path, temp_c=70.0)
    assert passed(done)
    assert figures["magnitude_error_pct"] < 0.01 and figures["phase_error_deg"] < 0.01

    done, figures = run_post("admittance", tmp_path, temp_c=27.0)
    assert passed(done)
    assert figures["phase_error_deg"] == pytest.approx(79.654 - 75.691, abs=0.01)


def test_admittance_off_drift_reported(tmp_path):
    write_transient(tmp_path, "cal", 10e3, 1 / demod.R_CAL, clocks=True)
    shifted = (OFFSETS[0], OFFSETS[1], OFFSETS[2] + 6e-6, OFFSETS[3])
    write_transient(tmp_path, "el", 10e3, electrode_admittance(10e3, 27.0), offsets=shifted, clocks=True)
    join_sequence(tmp_path, ("cal", "el"))
    done, figures = run_post("admittance", tmp_path)
    assert passed(done)
    assert figures["off_drift_uv"] == pytest.approx(6.0, abs=0.01)


def test_admittance_output_off_drift_over_limit_is_reported(tmp_path):
    write_transient(tmp_path, "cal", 10e3, 1 / demod.R_CAL, clocks=True)
    shifted = (OFFSETS[0], OFFSETS[1], OFFSETS[2], OFFSETS[3] + 25e-6)
    write_transient(tmp_path, "el", 10e3, electrode_admittance(10e3, 27.0), offsets=shifted, clocks=True)
    join_sequence(tmp_path, ("cal", "el"))
    done, figures = run_post("admittance", tmp_path)
    assert passed(done)
    assert figures["off_drift_uv"] == pytest.approx(25.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01
    assert figures["magnitude_error_pct"] < 0.01 and figures["phase_error_deg"] < 0.01


@pytest.mark.parametrize("cal_offset, el_offset, expected", [
    ( 0.4e-3,   0.408e-3,  400.0),
    ( 0.408e-3, 0.4e-3,    408.0),
    (-0.4e-3,  -0.4e-3,   -400.0),
])
def test_admittance_input_offset_known_answer(tmp_path, cal_offset, el_offset, expected):
    write_transient(tmp_path, "cal", 10e3, 1 / demod.R_CAL, input_offset=cal_offset, clocks=True)
    write_transient(tmp_path, "el", 10e3, electrode_admittance(10e3, 27.0),
                    input_offset=el_offset, seed=2, clocks=True)
    join_sequence(tmp_path, ("cal", "el"))
    done, figures = run_post("admittance", tmp_path)
    assert passed(done)
    assert figures["input_offset_uv"] == pytest.approx(expected, abs=0.01)
    assert figures["input_offset_drift_uv"] == pytest.approx(
        abs(el_offset - cal_offset) * 1e6, abs=0.01)


@pytest.mark.parametrize("cal_offset, el_offset", [(0.4e-3, 0.415e-3), (0.415e-3, 0.4e-3)])
def test_admittance_input_offset_drift_fails(tmp_path, cal_offset, el_offset):
    write_transient(tmp_path, "cal", 10e3, 1 / demod.R_CAL, input_offset=cal_offset, clocks=True)
    write_transient(tmp_path, "el", 10e3, electrode_admittance(10e3, 27.0),
                    input_offset=el_offset, seed=2, clocks=True)
    join_sequence(tmp_path, ("cal", "el"))
    done, _ = run_post("admittance", tmp_path)
    assert failed(done, "input_offset_drift_uv = 15.000", "'cal' and 'el'")


@pytest.mark.parametrize("column", ["v(xdut.sense)", "v(vcmp)", "v(xdut.ck4)", "v(xdut.loqb)"])
def test_admittance_missing_input_column_fails(admittance_run, column):
    drop_column(admittance_run, column)
    done, _ = run_post("admittance", admittance_run)
    assert failed(done, "tran_sequence.txt", column)


@pytest.mark.parametrize("column", ["v(xdut.loi)", "v(xdut.loqb)"])
def test_admittance_stopped_lo_fails(admittance_run, column):
    path = admittance_run / "tran_sequence.txt"
    header = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    data[:, header.index(column)] = 0.0
    np.savetxt(path, data, fmt="% .12e", header=" ".join(header), comments=" ")
    done, _ = run_post("admittance", admittance_run)
    assert failed(done, "v(xdut.ck4)", "no LO clock rises")


def test_admittance_missing_waveform_fails(admittance_run):
    (admittance_run / "tran_sequence.txt").unlink()
    done, _ = run_post("admittance", admittance_run)
    assert failed(done, "tran_sequence.txt")


def test_admittance_garbled_waveform_fails(admittance_run):
    with open(admittance_run / "tran_sequence.txt", "a") as handle:
        handle.write(" 1.0e+00  nan" + "  0" * 10 + "\n")
    done, _ = run_post("admittance", admittance_run)
    assert failed(done, "tran_sequence.txt", "NaN")


def test_admittance_missing_plan_fails(admittance_run):
    log = admittance_run / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True)
                           if not line.startswith("el_on_start_s")))
    done, _ = run_post("admittance", admittance_run)
    assert failed(done, "el_on_start_s")


def test_admittance_window_outside_data_fails(admittance_run):
    with open(admittance_run / "run.log", "a") as log:
        log.write("cal_cycles = 1.5000000000e+01\n")
    done, _ = run_post("admittance", admittance_run)
    assert failed(done, "cal_cycles")

    log_text = (admittance_run / "run.log").read_text().replace(
        "cal_cycles = 1.5000000000e+01\n", "")
    log_text = "".join(line if not line.startswith("cal_on_start_s") else
                       "cal_on_start_s = 1.0e+00\n" for line in log_text.splitlines(True))
    (admittance_run / "run.log").write_text(log_text)
    done, _ = run_post("admittance", admittance_run)
    assert failed(done, "'cal'", "not inside")


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_TEMP"])
def test_admittance_missing_environment_fails(admittance_run, missing):
    done, _ = run_post("admittance", admittance_run, **{missing: None})
    assert failed(done, missing)


@pytest.mark.parametrize("text", ["warm", "nan", "inf", " "])
def test_environment_number_refuses_garbled_values(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(DataError, match="SIGNOFF_VDD"):
        posts.number("SIGNOFF_VDD")


def test_environment_number_reads_a_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", " 1.62 ")
    assert posts.number("SIGNOFF_VDD") == 1.62


def test_admittance_empty_folder_fails(tmp_path):
    done, _ = run_post("admittance", tmp_path)
    assert failed(done, "run.log")


# --------------------------------------------------------------------------
# band
# --------------------------------------------------------------------------

def band_run(folder, low_error, high_error, input_offsets=None, temp_c=27.0):
    """Electrode errors (gain, degrees) at 100 Hz and 100 kHz.

    input_offsets maps a label to its own input offset. The 100 kHz plan
    names its switch-on, the electrode's wait at temp_c ahead of the window.
    """
    input_offsets = input_offsets or {}
    for edge, f, (gain, extra) in (("lo", 100.0, low_error), ("hi", 100e3, high_error)):
        wait = electrode.switch_on_wait(f, temp_c) if edge == "hi" else None
        write_transient(folder, f"cal_{edge}", f, 1 / demod.R_CAL, wait=wait,
                        input_offset=input_offsets.get(f"cal_{edge}", INPUT_OFFSET))
        write_transient(folder, f"el_{edge}", f, electrode_admittance(f, temp_c, gain, extra),
                        input_offset=input_offsets.get(f"el_{edge}", INPUT_OFFSET), seed=3,
                        wait=wait)
    return folder


@pytest.mark.parametrize("temp_c, wait", [(27.0, 1.427), (0.0, 2.847)])
def test_band_waits_the_electrode_at_its_temperature(tmp_path, temp_c, wait):
    done, figures = run_post("band", band_run(tmp_path, (1, 0), (1.02, 1.5), temp_c=temp_c),
                             temp_c=temp_c)
    assert passed(done)
    assert figures["wait_100k_periods"] == pytest.approx(wait, rel=2e-3)
    assert figures["magnitude_error_100k_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["phase_error_100k_deg"] == pytest.approx(1.5, abs=0.01)



def test_band_plan_without_switch_on_fails(tmp_path):
    band_run(tmp_path, (1, 0), (1, 0))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("el_hi_switch_on_s", "el_hi_on_start_s"))
    done, _ = run_post("band", tmp_path)
    assert failed(done, "el_hi_switch_on_s")


@pytest.mark.parametrize("low, high", [
    ((1.04, 0.5), (0.99, -2.5)),
    ((0.99, -2.5), (1.04, 0.5)),
])
def test_band_worst_in_either_order(tmp_path, low, high):
    done, figures = run_post("band", band_run(tmp_path, low, high))
    assert passed(done)
    assert figures["magnitude_error_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(2.5, abs=0.01)
    assert figures["magnitude_error_100_pct"] == pytest.approx(abs(low[0] - 1) * 100, abs=0.01)
    assert figures["phase_error_100_deg"] == pytest.approx(abs(low[1]), abs=0.01)
    assert figures["magnitude_error_100k_pct"] == pytest.approx(abs(high[0] - 1) * 100, abs=0.01)
    assert figures["phase_error_100k_deg"] == pytest.approx(abs(high[1]), abs=0.01)
    analytic = electrode_admittance(100e3, 27.0)
    assert figures["phase_100k_deg"] == pytest.approx(
        math.degrees(cmath.phase(analytic)) + high[1], abs=0.01)
    assert figures["off_drift_uv"] < 0.01
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01


def test_band_output_off_drift_over_limit_is_reported(tmp_path):
    band_run(tmp_path, (1, 0), (1, 0))
    shifted = (OFFSETS[0] - 11e-6, OFFSETS[1], OFFSETS[2], OFFSETS[3])
    write_transient(tmp_path, "cal_hi", 100e3, 1 / demod.R_CAL, offsets=shifted,
                    wait=electrode.switch_on_wait(100e3, 27.0))
    done, figures = run_post("band", tmp_path)
    assert passed(done)
    assert figures["off_drift_uv"] == pytest.approx(11.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01
    assert figures["magnitude_error_pct"] < 0.01 and figures["phase_error_deg"] < 0.01


@pytest.mark.parametrize("steps_uv", [(0, 3, 6, 12), (12, 6, 3, 0)])
def test_band_input_offset_drift_fails(tmp_path, steps_uv):
    labels = ("cal_lo", "el_lo", "cal_hi", "el_hi")
    offsets = {label: INPUT_OFFSET + step * 1e-6 for label, step in zip(labels, steps_uv)}
    done, _ = run_post("band", band_run(tmp_path, (1, 0), (1, 0), offsets))
    assert failed(done, "input_offset_drift_uv = 12.000", "'cal_lo' and 'el_hi'")


def test_band_missing_input_column_fails(tmp_path):
    band_run(tmp_path, (1, 0), (1, 0))
    write_transient(tmp_path, "cal_hi", 100e3, 1 / demod.R_CAL, names=NAMES[:-1],
                    wait=electrode.switch_on_wait(100e3, 27.0))
    done, _ = run_post("band", tmp_path)
    assert failed(done, "tran_cal_hi.txt", "v(vcmp)")


def test_band_wrong_frequency_fails(tmp_path):
    for label in ("cal_lo", "el_lo"):
        write_transient(tmp_path, label, 1e3, 1 / demod.R_CAL)
    for label in ("cal_hi", "el_hi"):
        write_transient(tmp_path, label, 100e3, 1 / demod.R_CAL,
                        wait=electrode.switch_on_wait(100e3, 27.0))
    done, _ = run_post("band", tmp_path)
    assert failed(done, "1000 Hz", "not 100 Hz")


def test_band_missing_transient_fails(tmp_path):
    band_run(tmp_path, (1, 0), (1, 0))
    (tmp_path / "tran_el_lo.txt").unlink()
    done, _ = run_post("band", tmp_path)
    assert failed(done, "tran_el_lo.txt")


# --------------------------------------------------------------------------
# testmode
# --------------------------------------------------------------------------

def reference_admittances(f=10e3):
    omega = 2 * np.pi * f
    return 1 / 200e3, 1 / (5e3 + 1 / (1j * omega * 40e-12))


def test_testmode_positive_phase(tmp_path):
    rref, cref = reference_admittances()
    write_transient(tmp_path, "rref", 10e3, rref, clocks=True)
    write_transient(tmp_path, "cref", 10e3, cref, seed=4, clocks=True)
    join_sequence(tmp_path, ("cref", "rref"))
    done, figures = run_post("testmode", tmp_path)
    assert passed(done)
    expected = math.degrees(math.atan(1 / (2 * np.pi * 10e3 * 40e-12 * 5e3)))
    assert expected == pytest.approx(89.28, abs=0.01)
    assert figures["mim_minus_resistor_deg"] == pytest.approx(expected, abs=0.01)
    assert figures["off_drift_uv"] < 0.01
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01


def test_testmode_output_off_drift_over_limit_is_reported(tmp_path):
    rref, cref = reference_admittances()
    write_transient(tmp_path, "rref", 10e3, rref, clocks=True)
    shifted = (OFFSETS[0], OFFSETS[1] + 15e-6, OFFSETS[2], OFFSETS[3])
    write_transient(tmp_path, "cref", 10e3, cref, offsets=shifted, clocks=True)
    join_sequence(tmp_path, ("cref", "rref"))
    done, figures = run_post("testmode", tmp_path)
    assert passed(done)
    assert figures["off_drift_uv"] == pytest.approx(15.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01
    assert figures["mim_minus_resistor_deg"] == pytest.approx(89.28, abs=0.01)


@pytest.mark.parametrize("rref_offset, cref_offset", [(0.4e-3, 0.385e-3), (0.385e-3, 0.4e-3)])
def test_testmode_input_offset_drift_fails(tmp_path, rref_offset, cref_offset):
    rref, cref = reference_admittances()
    write_transient(tmp_path, "rref", 10e3, rref, input_offset=rref_offset, clocks=True)
    write_transient(tmp_path, "cref", 10e3, cref, input_offset=cref_offset, seed=4, clocks=True)
    join_sequence(tmp_path, ("cref", "rref"))
    done, _ = run_post("testmode", tmp_path)
    assert failed(done, "input_offset_drift_uv = 15.000", "'cref' and 'rref'")


def test_testmode_missing_input_column_fails(tmp_path):
    rref, cref = reference_admittances()
    write_transient(tmp_path, "rref", 10e3, rref, clocks=True)
    write_transient(tmp_path, "cref", 10e3, cref, seed=4, clocks=True)
    join_sequence(tmp_path, ("cref", "rref"))
    drop_column(tmp_path, "v(xdut.sense)")
    done, _ = run_post("testmode", tmp_path)
    assert failed(done, "tran_sequence.txt", "v(xdut.sense)")


def test_testmode_missing_waveform_fails(tmp_path):
    rref, _ = reference_admittances()
    write_transient(tmp_path, "rref", 10e3, rref, clocks=True)
    join_sequence(tmp_path, ("rref",))
    done, _ = run_post("testmode", tmp_path)
    assert failed(done, "cref")
