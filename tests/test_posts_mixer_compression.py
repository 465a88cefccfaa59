# ==========================================================================
# test_posts_mixer_compression.py   Mixer compression post
# ==========================================================================

import math

import numpy as np
import pytest

from test_demod import CENTRED, R_LOAD, mixer_outputs, time_grid, tone
from test_posts import failed, passed, run_post

NAMES      = ["time", "v(outp)", "v(outn)"]
AMPLITUDES = (0.5, 2.0, 3.5, 5.0, 6.0, 7.0, 8.0)
OFFSETS    = (1.1e-3, -0.6e-3)
PHASE      = 18.0
CYCLES     = 2


def knee_drop_db(amplitude):
    """Flat to 3 uA, then 1 dB down every 3 uA, so exactly 1 dB at 6 uA."""
    return -max(amplitude - 3.0, 0.0) / 3.0


# --------------------------------------------------------------------------
# Synthetic run folder
# --------------------------------------------------------------------------

def write_run(folder, amplitudes=AMPLITUDES, drops_db=None, f=100e3,
              offsets=OFFSETS, own_offsets=None, names=NAMES):
    """One transient aN for each amplitude, off window ahead of the tone.

    own_offsets maps a label to output offsets of its own.
    """
    if drops_db is None:
        drops_db = [knee_drop_db(amplitude) for amplitude in amplitudes]
    own_offsets = own_offsets or {}
    period = 1 / f
    off_start, excite_start, on_start = 1 * period, 3.5 * period, 5 * period
    t_stop = on_start + CYCLES * period

    with open(folder / "run.log", "a") as log:
        for n, (amplitude, drop) in enumerate(zip(amplitudes, drops_db), 1):
            label = f"a{n}"
            current = amplitude * 1e-6 * 10 ** (drop / 20)
            both = own_offsets.get(label, offsets)
            t = time_grid(f, t_stop, points_per_cycle=150, lo_delay=CENTRED, seed=n)
            wave = mixer_outputs(t, f, tone(current, PHASE, f, start=excite_start),
                                 offsets=(*both, 0.0, 0.0))
            wave["v(outp)"], wave["v(outn)"] = wave["v(outip)"], wave["v(outin)"]
            np.savetxt(folder / f"tran_{label}.txt",
                       np.column_stack([wave[name] for name in names]),
                       fmt="% .10e", header=" ".join(names), comments=" ")
            for name, value in (("amplitude_ua", amplitude), ("frequency_hz", f),
                                ("off_start_s", off_start), ("on_start_s", on_start),
                                ("cycles", CYCLES)):
                log.write(f"{label}_{name} = {value:.10e}\n")
    return folder


def edit_log(folder, old, new):
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_known_point_and_gain(tmp_path):
    done, figures = run_post("mixer_compression", write_run(tmp_path))
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)
    gain = 2 / math.pi * R_LOAD * math.cos(math.radians(PHASE)) / 1e3
    assert figures["small_signal_gain_kohm"] == pytest.approx(gain, rel=1e-3)
    assert figures["largest_drop_db"] == pytest.approx(5.0 / 3, abs=2e-3)
    assert figures["output_off_mv"] == pytest.approx(1.7, abs=1e-3)


def test_swapped_outputs_give_negative_offset(tmp_path):
    write_run(tmp_path, offsets=OFFSETS[::-1])
    done, figures = run_post("mixer_compression", tmp_path)
    assert passed(done)
    assert figures["output_off_mv"] == pytest.approx(-1.7, abs=1e-3)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)


def test_offset_is_removed(tmp_path):
    # 10 mV is half the smallest signal, so adding the off window instead of
    # taking it away would move the point far from 6 uA
    write_run(tmp_path, offsets=(5e-3, -5e-3))
    done, figures = run_post("mixer_compression", tmp_path)
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)
    assert figures["output_off_mv"] == pytest.approx(10.0, abs=1e-3)


def test_labels_in_falling_order(tmp_path):
    write_run(tmp_path, amplitudes=AMPLITUDES[::-1])
    done, figures = run_post("mixer_compression", tmp_path)
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_first_crossing_in_either_order(tmp_path, order):
    amplitudes = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0)[::order]
    drops = (0.0, -0.5, -1.5, -0.5, -2.0, -3.0)[::order]
    write_run(tmp_path, amplitudes=amplitudes, drops_db=drops)
    done, figures = run_post("mixer_compression", tmp_path)
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(2.5, abs=2e-3)


@pytest.mark.parametrize("label", ["a1", "a7"])
def test_largest_offset_is_reported_wherever_it_is(tmp_path, label):
    write_run(tmp_path, own_offsets={label: (-2.0e-3, 0.4e-3)})
    done, figures = run_post("mixer_compression", tmp_path)
    assert passed(done)
    assert figures["output_off_mv"] == pytest.approx(-2.4, abs=1e-3)


# --------------------------------------------------------------------------
# Runs that must fail
# --------------------------------------------------------------------------

def test_point_beyond_largest_amplitude_fails(tmp_path):
    write_run(tmp_path, drops_db=[0.0, -0.1, -0.2, -0.3, -0.4, -0.6, -0.8])
    done, _ = run_post("mixer_compression", tmp_path)
    assert failed(done, "0.800 dB", "beyond the largest amplitude")


def test_wrong_frequency_fails(tmp_path):
    done, _ = run_post("mixer_compression", write_run(tmp_path, f=10e3))
    assert failed(done, "10000 Hz", "not 100000 Hz")


@pytest.mark.parametrize("column", ["v(outp)", "v(outn)"])
def test_missing_output_column_fails(tmp_path, column):
    names = [name for name in NAMES if name != column]
    done, _ = run_post("mixer_compression", write_run(tmp_path, names=names))
    assert failed(done, "tran_a1.txt", column)


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "tran_a4.txt").unlink()
    done, _ = run_post("mixer_compression", tmp_path)
    assert failed(done, "tran_a4.txt")


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path)
    with open(tmp_path / "tran_a2.txt", "a") as handle:
        handle.write(" 1.0e+00  nan  0\n")
    done, _ = run_post("mixer_compression", tmp_path)
    assert failed(done, "tran_a2.txt", "NaN")


def test_garbled_amplitude_fails(tmp_path):
    write_run(tmp_path)
    edit_log(tmp_path, "a2_amplitude_ua = 2.0000000000e+00", "a2_amplitude_ua = 2.0e+00x")
    done, _ = run_post("mixer_compression", tmp_path)
    assert failed(done, "a2_amplitude_ua")


def test_missing_plan_fails(tmp_path):
    write_run(tmp_path)
    edit_log(tmp_path, "a6_off_start_s", "a6_off_begin_s")
    done, _ = run_post("mixer_compression", tmp_path)
    assert failed(done, "a6_off_start_s")


def test_window_outside_data_fails(tmp_path):
    write_run(tmp_path)
    edit_log(tmp_path, "a3_cycles = 2.0000000000e+00", "a3_cycles = 4.0000000000e+00")
    done, _ = run_post("mixer_compression", tmp_path)
    assert failed(done, "'a3'", "not inside")


def test_one_transient_fails(tmp_path):
    done, _ = run_post("mixer_compression", write_run(tmp_path, amplitudes=(2.0,)))
    assert failed(done, "two amplitudes")


def test_empty_folder_fails(tmp_path):
    done, _ = run_post("mixer_compression", tmp_path)
    assert failed(done, "run.log")


def test_missing_environment_fails(tmp_path):
    done, _ = run_post("mixer_compression", write_run(tmp_path), SIGNOFF_DIR=None)
    assert failed(done, "SIGNOFF_DIR")
