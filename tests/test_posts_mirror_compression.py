# ==========================================================================
# test_posts_mirror_compression.py   Mirror leg compression post
# ==========================================================================

import math

import numpy as np
import pytest

from primereceiver.posts.mirror_compression import fundamental
from test_demod import time_grid
from test_posts import failed, passed, run_post

NAMES      = ["time", "v(osi)", "v(osq)"]
F          = 100e3
VDD        = 1.8
R_LOAD     = 82e3
BIAS       = 5e-6
START      = 2 / F
CYCLES     = 2
AMPLITUDES = (0.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0)


def knee_drop_db(amplitude, knee):
    """Flat to the knee, then 1 dB down for every 3 uA, so 1 dB at knee + 3."""
    return -max(amplitude - knee, 0.0) / 3.0


# --------------------------------------------------------------------------
# Synthetic run folder
# --------------------------------------------------------------------------

def load_voltage(t, amplitude_ua, drop_db, phase_deg):
    """Load voltage of a leg, with a second harmonic that the fundamental ignores."""
    peak = amplitude_ua * 1e-6 * 10 ** (drop_db / 20)
    angle = 2 * np.pi * F * t + math.radians(phase_deg)
    current = BIAS + peak * np.sin(angle) + 0.1 * peak * np.cos(2 * angle)
    return VDD - R_LOAD * current


def write_run(folder, knees=(3.0, 3.0), amplitudes=AMPLITUDES, f=F, names=NAMES):
    with open(folder / "run.log", "a") as log:
        for n, amplitude in enumerate(amplitudes, 1):
            label = f"a{n}"
            t = time_grid(f, START + CYCLES / f, points_per_cycle=300, seed=n)
            columns = [t] + [load_voltage(t, amplitude, knee_drop_db(amplitude, knee),
                                          -3.0 * amplitude)
                             for knee in knees]
            np.savetxt(folder / f"tran_{label}.txt", np.column_stack(columns),
                       fmt="% .10e", header=" ".join(names), comments=" ")
            for name, value in (("amplitude_ua", amplitude), ("frequency_hz", f),
                                ("start_s", START), ("cycles", CYCLES)):
                log.write(f"{label}_{name} = {value:.10e}\n")
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# --------------------------------------------------------------------------
# Fundamental
# --------------------------------------------------------------------------

def test_fundamental_is_the_peak_amplitude():
    t = time_grid(F, 4 / F, points_per_cycle=300, seed=3)
    x = 1.3 + 0.37 * np.sin(2 * np.pi * F * t + 0.4) + 0.05 * np.sin(4 * np.pi * F * t)
    assert fundamental(t, x, F, START, CYCLES) == pytest.approx(0.37, rel=1e-4)


def test_fundamental_needs_whole_cycles_inside_the_data():
    t = time_grid(F, 3 / F, points_per_cycle=300)
    with pytest.raises(ValueError, match="not inside"):
        fundamental(t, np.sin(2 * np.pi * F * t), F, START, CYCLES)


# --------------------------------------------------------------------------
# Post
# --------------------------------------------------------------------------

def test_known_point(tmp_path):
    done, figures = run_post("mirror_compression", write_run(tmp_path))
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)
    assert figures["isi_p1db_ua"] == pytest.approx(6.0, abs=2e-3)
    assert figures["small_signal_gain_kohm"] == pytest.approx(82.0, rel=1e-3)


@pytest.mark.parametrize("knees, worst", [((2.0, 3.0), "isi"), ((3.0, 2.0), "isq")])
def test_worst_leg_in_either_order(tmp_path, knees, worst):
    done, figures = run_post("mirror_compression", write_run(tmp_path, knees=knees))
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(5.0, abs=2e-3)
    assert figures[f"{worst}_p1db_ua"] == pytest.approx(5.0, abs=2e-3)
    other = {"isi": "isq", "isq": "isi"}[worst]
    assert figures[f"{other}_p1db_ua"] == pytest.approx(6.0, abs=2e-3)


def test_point_out_of_reach_fails(tmp_path):
    write_run(tmp_path, knees=(3.0, 6.0))
    assert failed(run_post("mirror_compression", tmp_path)[0], "isq", "not reached")


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "tran_a5.txt").unlink()
    assert failed(run_post("mirror_compression", tmp_path)[0], "tran_a5.txt")


def test_missing_leg_fails(tmp_path):
    write_run(tmp_path, knees=(3.0,), names=NAMES[:2])
    assert failed(run_post("mirror_compression", tmp_path)[0], "v(osq)")


def test_garbled_amplitude_fails(tmp_path):
    write_run(tmp_path)
    edit(tmp_path / "run.log", "a3_amplitude_ua = 3.0000000000e+00", "a3_amplitude_ua = nan")
    assert failed(run_post("mirror_compression", tmp_path)[0], "a3_amplitude_ua")


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "tran_a2.txt").read_text().splitlines()
    lines[40] = lines[40].rsplit(maxsplit=1)[0] + " volt"
    (tmp_path / "tran_a2.txt").write_text("\n".join(lines) + "\n")
    assert failed(run_post("mirror_compression", tmp_path)[0], "tran_a2.txt", "non-numeric")


def test_wrong_frequency_fails(tmp_path):
    write_run(tmp_path, f=10e3)
    assert failed(run_post("mirror_compression", tmp_path)[0], "not 100000 Hz")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    assert failed(run_post("mirror_compression", tmp_path)[0], "aN_amplitude_ua")
