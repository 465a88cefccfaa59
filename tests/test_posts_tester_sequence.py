# ==========================================================================
# test_posts_tester_sequence.py   Test-mode post, both orders in one run
# ==========================================================================

import cmath
import math

import numpy as np
import pytest

from primereceiver import demod, posts
from primereceiver.posts.tester_sequence import LABELS
from primereceiver.waveforms import DataError
from test_demod import VCM, mixer_outputs, time_grid
from test_posts import (CHANNEL, CLOCK_NAMES, EXCITE, LO_DELAY, NAMES, OFFSETS, INPUT_OFFSET,
                        clock_waves, failed, passed, reference_admittances, run_post)

F = 10e3
T = 1 / F

# Plan of the bench in periods: (label, off start, excitation on, on start, excitation off)
SEQUENCE = (("rref", 1, 2, 3, 4), ("cref", 5, 6, 7, 8), ("rref_again", 9, 10, 11, math.inf))
CYCLES   = 1
T_STOP   = 12

# Output offsets move at each TESTCAP change, to tell the off windows apart
SEGMENT_SHIFTS = ((0.0, 0.0, 0.0, 0.0), (40e-6, -25e-6, 0.0, 60e-6), (10e-6, 15e-6, -30e-6, 5e-6))

C_REF_FIRST = "mim_minus_resistor_deg"
R_REF_FIRST = "mim_minus_resistor_rref_first_deg"


# --------------------------------------------------------------------------
# Synthetic sequence
# --------------------------------------------------------------------------

def turned(admittance, degrees):
    return admittance * cmath.exp(1j * math.radians(degrees))


def sequence_admittances(rref=None, cref=None, rref_again=None):
    """Admittance of each window, R_REF and C_REF of the references unless given."""
    r_nominal, c_nominal = reference_admittances(F)
    return {"rref":       r_nominal if rref is None else rref,
            "cref":       c_nominal if cref is None else cref,
            "rref_again": r_nominal if rref_again is None else rref_again}


def sequence_current(admittances):
    """Pad current of each window while its excitation is on, through the channel."""
    def current(t):
        total = np.zeros_like(t)
        for label, _, start, _, stop in SEQUENCE:
            value = EXCITE * admittances[label] * CHANNEL
            wave = abs(value) * np.cos(2 * np.pi * F * t + cmath.phase(value))
            total += np.where((t >= start * T) & (t < stop * T), wave, 0.0)
        return total
    return current


def segment(t):
    """Index of the TESTCAP setting in force at each time."""
    changes = np.array([stop for *_, stop in SEQUENCE[:-1]]) * T
    return np.searchsorted(changes, t, side="right")


def write_sequence(folder, admittances=None, input_offsets=None, plan=None,
                   names=NAMES + CLOCK_NAMES, stuck=None):
    """Write tran_sequence.txt of the three windows and the bench's plan lines.

    input_offsets gives the booster's input offset of each window, in time order."""
    admittances = admittances or sequence_admittances()
    input_offsets = input_offsets or (INPUT_OFFSET,) * len(SEQUENCE)
    t = time_grid(F, T_STOP * T, points_per_cycle=150, lo_delay=LO_DELAY, seed=5)
    gates = np.array([edge for _, _, start, _, stop in SEQUENCE for edge in (start, stop)
                      if edge < T_STOP]) * T
    t = np.unique(np.concatenate((t, gates - 1e-9 * T, gates + 1e-9 * T)))
    index = segment(t)

    wave = mixer_outputs(t, F, sequence_current(admittances), lo_delay=LO_DELAY,
                         offsets=OFFSETS)
    shifts = np.array(SEGMENT_SHIFTS)[index]
    for column, name in enumerate(demod.OUTPUTS):
        wave[name] = wave[name] + shifts[:, column]

    excited = np.zeros_like(t, dtype=bool)
    for _, _, start, _, stop in SEQUENCE:
        excited |= (t >= start * T) & (t < stop * T)
    offset = np.array(input_offsets)[index]
    wave["v(xdut.sense)"] = (VCM + offset + 30e-6 * np.sin(2 * np.pi * F * t + 0.7)
                             + np.where(excited, 0.2e-3, 0.0))
    wave["v(vcmp)"] = np.full_like(t, VCM)
    wave.update(clock_waves(t, F))
    if stuck:
        wave[stuck] = np.where(t > 6 * T, 0.0, wave[stuck])

    np.savetxt(folder / "tran_sequence.txt", np.column_stack([wave[n] for n in names]),
               fmt="% .10e", header=" ".join(names), comments=" ")

    plan = plan or {label: (off, on) for label, off, _, on, _ in SEQUENCE}
    with open(folder / "run.log", "w") as log:
        for label, (off, on) in plan.items():
            for name, value in (("frequency_hz", F), ("off_start_s", off * T),
                                ("on_start_s", on * T), ("cycles", CYCLES)):
                log.write(f"{label}_{name} = {value:.10e}\n")
    return folder


def mim_phase():
    rref, cref = reference_admittances(F)
    return math.degrees(cmath.phase(cref / rref))


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_sequence_labels_follow_the_bench():
    assert LABELS == tuple(label for label, *_ in SEQUENCE)


def test_sequence_known_phase_both_orders(tmp_path):
    done, figures = run_post("tester_sequence", write_sequence(tmp_path))
    assert passed(done)
    assert mim_phase() == pytest.approx(89.28, abs=0.01)
    assert figures[C_REF_FIRST] == pytest.approx(89.28, abs=0.01)
    assert figures[R_REF_FIRST] == pytest.approx(89.28, abs=0.01)
    assert figures["off_drift_uv"] == pytest.approx(70.0, abs=0.01)
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01


@pytest.mark.parametrize("turned_label, c_first, r_first", [
    ("rref", 89.28, 89.28 - 3.4),
    ("rref_again", 89.28 - 3.4, 89.28),
])
def test_sequence_orders_pair_the_right_windows(tmp_path, turned_label, c_first, r_first):
    rref, _ = reference_admittances(F)
    admittances = sequence_admittances(**{turned_label: turned(rref, 3.4)})
    done, figures = run_post("tester_sequence", write_sequence(tmp_path, admittances))
    assert passed(done)
    assert figures[C_REF_FIRST] == pytest.approx(c_first, abs=0.01)
    assert figures[R_REF_FIRST] == pytest.approx(r_first, abs=0.01)


@pytest.mark.parametrize("extra_deg", [-35.0, 120.0])
def test_sequence_follows_the_cref_phase(tmp_path, extra_deg):
    _, cref = reference_admittances(F)
    admittances = sequence_admittances(cref=2 * turned(cref, extra_deg))
    done, figures = run_post("tester_sequence", write_sequence(tmp_path, admittances))
    assert passed(done)
    expected = (89.28 + extra_deg + 180) % 360 - 180
    assert figures[C_REF_FIRST] == pytest.approx(expected, abs=0.01)
    assert figures[R_REF_FIRST] == pytest.approx(expected, abs=0.01)


def test_sequence_swapped_references_read_negative(tmp_path):
    rref, cref = reference_admittances(F)
    admittances = sequence_admittances(rref=cref, cref=rref, rref_again=cref)
    done, figures = run_post("tester_sequence", write_sequence(tmp_path, admittances))
    assert passed(done)
    assert figures[C_REF_FIRST] == pytest.approx(-89.28, abs=0.01)
    assert figures[R_REF_FIRST] == pytest.approx(-89.28, abs=0.01)


def test_sequence_shares_one_waveform(tmp_path):
    write_sequence(tmp_path)
    transients = posts.measure(tmp_path, LABELS, waveform="sequence")
    rref, cref, again = (transients[label] for label in LABELS)
    assert abs(rref.off - cref.off) == pytest.approx(math.hypot(65e-6, 60e-6), rel=1e-4)
    assert abs(cref.off - again.off) == pytest.approx(math.hypot(70e-6, 25e-6), rel=1e-4)
    assert abs(cref.signal) / abs(rref.signal) == pytest.approx(
        abs(reference_admittances(F)[1]) * 200e3, rel=1e-4)
    assert again.signal == pytest.approx(rref.signal, rel=1e-4)


# --------------------------------------------------------------------------
# Booster input offset between the windows
# --------------------------------------------------------------------------

@pytest.mark.parametrize("offsets, pair", [
    ((0.4e-3, 0.412e-3, 0.406e-3), "'rref' and 'cref'"),
    ((0.406e-3, 0.4e-3, 0.412e-3), "'cref' and 'rref_again'"),
    ((0.412e-3, 0.406e-3, 0.4e-3), "'rref' and 'rref_again'"),
])
def test_sequence_input_offset_drift_fails(tmp_path, offsets, pair):
    write_sequence(tmp_path, input_offsets=offsets)
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "input_offset_drift_uv = 12.000", pair)


def test_sequence_input_offset_drift_known_answer(tmp_path):
    write_sequence(tmp_path, input_offsets=(0.4e-3, 0.407e-3, 0.403e-3))
    done, figures = run_post("tester_sequence", tmp_path)
    assert passed(done)
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_offset_drift_uv"] == pytest.approx(7.0, abs=0.01)


# --------------------------------------------------------------------------
# Plans and files that must fail
# --------------------------------------------------------------------------

@pytest.mark.parametrize("plan, words", [
    ({"rref": (5, 7), "cref": (1, 3), "rref_again": (9, 11)}, ["'cref off'", "'rref on'"]),
    ({"rref": (1, 3), "cref": (7, 5), "rref_again": (9, 11)}, ["'cref on'", "'cref off'"]),
    ({"rref": (1, 3), "cref": (5, 7), "rref_again": (7.5, 11)}, ["'rref_again off'", "'cref on'"]),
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
        handle.write(" 2.0e-03  nan" + "  0" * 10 + "\n")
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "tran_sequence.txt", "NaN")


@pytest.mark.parametrize("column", ["v(outqn)", "v(xdut.sense)", "v(xdut.loib)"])
def test_sequence_missing_column_fails(tmp_path, column):
    write_sequence(tmp_path, names=[name for name in NAMES + CLOCK_NAMES if name != column])
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "tran_sequence.txt", column)


@pytest.mark.parametrize("line", ["cref_off_start_s", "rref_cycles", "rref_again_on_start_s"])
def test_sequence_missing_plan_line_fails(tmp_path, line):
    write_sequence(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("".join(text for text in log.read_text().splitlines(True)
                           if not text.startswith(line)))
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, line)


def test_sequence_window_outside_data_fails(tmp_path):
    plan = {"rref": (1, 3), "cref": (5, 7), "rref_again": (9, 12)}
    done, _ = run_post("tester_sequence", write_sequence(tmp_path, plan=plan))
    assert failed(done, "'rref_again'", "not inside")


def test_sequence_garbled_plan_fails(tmp_path):
    write_sequence(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("rref_again_frequency_hz = 1.0000000000e+04",
                                           "rref_again_frequency_hz = warm"))
    done, _ = run_post("tester_sequence", tmp_path)
    assert failed(done, "rref_again_frequency_hz")


def test_sequence_measure_refuses_missing_file(tmp_path):
    write_sequence(tmp_path)
    with pytest.raises(DataError, match="tran_other.txt"):
        posts.measure(tmp_path, LABELS, waveform="other")


@pytest.mark.parametrize("stuck", ["v(xdut.loq)", "v(xdut.ck4)"])
def test_sequence_with_a_stopped_clock_fails(tmp_path, stuck):
    done, _ = run_post("tester_sequence", write_sequence(tmp_path, stuck=stuck))
    assert failed(done, "LO")
