# ==========================================================================
# test_posts_tester_sequence.py   One-transient test-mode post
# ==========================================================================

import cmath
import math

import numpy as np
import pytest

from primereceiver import demod, posts
from primereceiver.waveforms import DataError
from test_demod import VCM, mixer_outputs, time_grid
from test_posts import (CHANNEL, EXCITE, LO_DELAY, NAMES, OFFSETS, INPUT_OFFSET,
                        failed, passed, reference_admittances, run_post)

F = 10e3
T = 1 / F

# Plan of the bench in periods: (label, off start, excitation on, on start, excitation off)
SEQUENCE = (("cref", 1, 2, 3, 4), ("rref", 5, 6, 7, math.inf))
CYCLES   = 1
T_STOP   = 8

# Output and input offsets move when TESTCAP switches, to tell the off windows apart
SWITCH_SHIFT = (40e-6, -25e-6, 0.0, 60e-6)


# --------------------------------------------------------------------------
# Synthetic sequence
# --------------------------------------------------------------------------

def sequence_current(admittances):
    """Pad current of each reference while its excitation is on, through the channel."""
    by_label = dict(zip(("rref", "cref"), admittances))

    def current(t):
        total = np.zeros_like(t)
        for label, _, start, _, stop in SEQUENCE:
            value = EXCITE * by_label[label] * CHANNEL
            wave = abs(value) * np.cos(2 * np.pi * F * t + cmath.phase(value))
            total += np.where((t >= start * T) & (t < stop * T), wave, 0.0)
        return total
    return current


def write_sequence(folder, admittances=None, input_offsets=(INPUT_OFFSET, INPUT_OFFSET),
                   plan=None, names=NAMES):
    """Write tran_sequence.txt of both references and the bench's plan lines.

    input_offsets are those of R_REF and C_REF, in that order."""
    admittances = admittances or reference_admittances(F)
    t = time_grid(F, T_STOP * T, points_per_cycle=150, lo_delay=LO_DELAY, seed=5)
    gates = np.array([edge for _, _, start, _, stop in SEQUENCE for edge in (start, stop)
                      if edge < T_STOP]) * T
    t = np.unique(np.concatenate((t, gates - 1e-9 * T, gates + 1e-9 * T)))
    switched = t >= SEQUENCE[0][4] * T

    wave = mixer_outputs(t, F, sequence_current(admittances), lo_delay=LO_DELAY,
                         offsets=OFFSETS)
    for name, shift in zip(demod.OUTPUTS, SWITCH_SHIFT):
        wave[name] = wave[name] + np.where(switched, shift, 0.0)

    excited = np.zeros_like(t, dtype=bool)
    for _, _, start, _, stop in SEQUENCE:
        excited |= (t >= start * T) & (t < stop * T)
    offset = np.where(switched, input_offsets[0], input_offsets[1])
    wave["v(xdut.sense)"] = (VCM + offset + 30e-6 * np.sin(2 * np.pi * F * t + 0.7)
                             + np.where(excited, 0.2e-3, 0.0))
    wave["v(vcmp)"] = np.full_like(t, VCM)

    np.savetxt(folder / "tran_sequence.txt", np.column_stack([wave[n] for n in names]),
               fmt="% .10e", header=" ".join(names), comments=" ")

    plan = plan or {label: (off, on) for label, off, _, on, _ in SEQUENCE}
    with open(folder / "run.log", "w") as log:
        for label, (off, on) in plan.items():
            for name, value in (("frequency_hz", F), ("off_start_s", off * T),
                                ("on_start_s", on * T), ("cycles", CYCLES)):
                log.write(f"{label}_{name} = {value:.10e}\n")
    return folder


def mim_phase(admittances=None):
    rref, cref = admittances or reference_admittances(F)
    return math.degrees(cmath.phase(cref / rref))


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_sequence_known_phase(tmp_path):
    done, figures = run_post("tester_sequence", write_sequence(tmp_path))
    assert passed(done)
    assert mim_phase() == pytest.approx(89.28, abs=0.01)
    assert figures["mim_minus_resistor_deg"] == pytest.approx(89.28, abs=0.01)
    assert figures["off_drift_uv"] == pytest.approx(65.0, abs=0.01)
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01


@pytest.mark.parametrize("extra_deg", [-35.0, 120.0])
def test_sequence_follows_the_cref_phase(tmp_path, extra_deg):
    rref, cref = reference_admittances(F)
    admittances = (rref, 2 * cref * cmath.exp(1j * math.radians(extra_deg)))
    done, figures = run_post("tester_sequence", write_sequence(tmp_path, admittances))
    assert passed(done)
    assert figures["mim_minus_resistor_deg"] == pytest.approx(
        (89.28 + extra_deg + 180) % 360 - 180, abs=0.01)


def test_sequence_swapped_references_read_negative(tmp_path):
    rref, cref = reference_admittances(F)
    done, figures = run_post("tester_sequence", write_sequence(tmp_path, (cref, rref)))
    assert passed(done)
    assert figures["mim_minus_resistor_deg"] == pytest.approx(-89.28, abs=0.01)


def test_sequence_shares_one_waveform(tmp_path):
    write_sequence(tmp_path)
    transients = posts.measure(tmp_path, ("rref", "cref"), waveform="sequence")
    rref, cref = transients["rref"], transients["cref"]
    assert abs(rref.off - cref.off) == pytest.approx(math.hypot(65e-6, 60e-6), rel=1e-4)
    assert abs(cref.signal) / abs(rref.signal) == pytest.approx(
        abs(reference_admittances(F)[1]) * 200e3, rel=1e-4)


# --------------------------------------------------------------------------
# Booster input offset between the references
# --------------------------------------------------------------------------

@pytest.mark.parametrize("rref_offset, cref_offset", [(0.4e-3, 0.412e-3), (0.412e-3, 0.4e-3)])
def test_sequence_input_offset_drift_fails(tmp_path, rref_offset, cref_offset):
    write_sequence(tmp_path, input_offsets=(rref_offset, cref_offset))
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "input_offset_drift_uv = 12.000", "'cref' and 'rref'")


def test_sequence_input_offset_drift_known_answer(tmp_path):
    write_sequence(tmp_path, input_offsets=(0.407e-3, 0.4e-3))
    done, figures = run_post("tester_sequence", tmp_path)
    assert passed(done)
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_offset_drift_uv"] == pytest.approx(7.0, abs=0.01)


# --------------------------------------------------------------------------
# Plans and files that must fail
# --------------------------------------------------------------------------

@pytest.mark.parametrize("plan, words", [
    ({"cref": (5, 7), "rref": (1, 3)}, ["'rref off'", "'cref on'"]),
    ({"cref": (3, 1), "rref": (5, 7)}, ["'cref on'", "'cref off'"]),
    ({"cref": (1, 3), "rref": (3.5, 7)}, ["'rref off'", "'cref on'"]),
])
def test_sequence_plan_out_of_order_fails(tmp_path, plan, words):
    done, _ = run_post("tester_sequence", write_sequence(tmp_path, plan=plan))
    assert failed(done, *words)


def test_sequence_missing_waveform_fails(tmp_path):
    write_sequence(tmp_path)
    (tmp_path / "tran_sequence.txt").unlink()
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "tran_sequence.txt")


def test_sequence_per_label_files_are_not_read(tmp_path):
    write_sequence(tmp_path)
    (tmp_path / "tran_sequence.txt").rename(tmp_path / "tran_rref.txt")
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "tran_sequence.txt")


def test_sequence_garbled_waveform_fails(tmp_path):
    write_sequence(tmp_path)
    with open(tmp_path / "tran_sequence.txt", "a") as handle:
        handle.write(" 2.0e-03  nan  0  0  0  0  0\n")
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "tran_sequence.txt", "NaN")


@pytest.mark.parametrize("column", ["v(outqn)", "v(xdut.sense)"])
def test_sequence_missing_column_fails(tmp_path, column):
    write_sequence(tmp_path, names=[name for name in NAMES if name != column])
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "tran_sequence.txt", column)


@pytest.mark.parametrize("line", ["cref_off_start_s", "rref_cycles"])
def test_sequence_missing_plan_line_fails(tmp_path, line):
    write_sequence(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("".join(text for text in log.read_text().splitlines(True)
                           if not text.startswith(line)))
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, line)


def test_sequence_window_outside_data_fails(tmp_path):
    done, _ = run_post("tester_sequence",
                       write_sequence(tmp_path, plan={"cref": (1, 3), "rref": (5, 8)}))
    assert failed(done, "'rref'", "not inside")


def test_sequence_garbled_plan_fails(tmp_path):
    write_sequence(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("cref_frequency_hz = 1.0000000000e+04",
                                           "cref_frequency_hz = warm"))
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "cref_frequency_hz")


def test_sequence_measure_refuses_missing_file(tmp_path):
    write_sequence(tmp_path)
    with pytest.raises(DataError, match="tran_other.txt"):
        posts.measure(tmp_path, ("rref", "cref"), waveform="other")
