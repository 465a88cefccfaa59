# ==========================================================================
# test_posts_compression_offset.py   Compression and offset posts
# ==========================================================================

import math

import numpy as np
import pytest

from primereceiver.posts.compression import compression_point, relative_gain_db
from test_demod import R_LOAD, booster_inputs, mixer_outputs, time_grid, tone
from test_posts import failed, passed, run_post

NAMES        = ["time", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)",
                "v(xdut.sense)", "v(vcmp)"]
OUTPUT_NAMES = NAMES[:5]
LO_DELAY     = 0.29
CYCLES       = 2
OFFSETS      = (1.1e-3, -0.6e-3, 0.4e-3, 1.7e-3)
INPUT_OFFSET = 0.4e-3

# Gain flat to 3 uA, then falling 1 dB every 3 uA, so exactly 1 dB down at
# 6 uA. Linear interpolation is exact on this response.
AMPLITUDES = (0.5, 2.5, 4.0, 5.5, 7.0, 8.5)


def knee_drop_db(amplitude):
    return -max(amplitude - 3.0, 0.0) / 3.0


# --------------------------------------------------------------------------
# Synthetic run folders
# --------------------------------------------------------------------------

def write_wave(path, wave, names=NAMES):
    np.savetxt(path, np.column_stack([wave[name] for name in names]),
               fmt="% .10e", header=" ".join(names), comments=" ")


def write_compression(folder, amplitudes=AMPLITUDES, drops_db=None, f=100e3,
                      phases_deg=None, offsets=OFFSETS, shifted=None, moved=None,
                      names=NAMES):
    """One transient aN for each amplitude, with an off window ahead of the tone.

    drops_db defaults to the knee response, phases_deg to a lag that grows
    with amplitude, shifted moves the output offsets of one label by 25 uV
    and moved the input offset of one label by 25 uV.
    """
    if drops_db is None:
        drops_db = [knee_drop_db(amplitude) for amplitude in amplitudes]
    if phases_deg is None:
        phases_deg = [84.0 - 4.0 * amplitude for amplitude in amplitudes]
    period = 1 / f
    off_start, excite_start, on_start = 1 * period, 3.5 * period, 5 * period
    t_stop = on_start + CYCLES * period

    with open(folder / "run.log", "a") as log:
        for n, (amplitude, drop, phase) in enumerate(zip(amplitudes, drops_db, phases_deg), 1):
            label = f"a{n}"
            current = amplitude * 1e-6 * 10 ** (drop / 20)
            own = offsets if label != shifted else (offsets[0] + 25e-6,) + offsets[1:]
            input_offset = INPUT_OFFSET + (25e-6 if label == moved else 0.0)
            t = time_grid(f, t_stop, points_per_cycle=150, lo_delay=LO_DELAY, seed=n)
            wave = mixer_outputs(t, f, tone(current, phase, f, start=excite_start),
                                 lo_delay=LO_DELAY, offsets=own)
            wave.update(booster_inputs(t, f, input_offset, excite_start))
            write_wave(folder / f"tran_{label}.txt", wave, names)
            for name, value in (("amplitude_ua", amplitude), ("frequency_hz", f),
                                ("off_start_s", off_start), ("on_start_s", on_start),
                                ("cycles", CYCLES)):
                log.write(f"{label}_{name} = {value:.10e}\n")
    return folder


def write_offset(folder, offsets=OFFSETS, f=10e3, start_cycles=2, cycles=CYCLES):
    """Excitation off, with a 2f ripple that only whole cycles remove."""
    period = 1 / f
    t_stop = (start_cycles + CYCLES) * period
    t = time_grid(f, t_stop, points_per_cycle=150, lo_delay=LO_DELAY, seed=5)
    wave = mixer_outputs(t, f, tone(0.3e-6, 20.0, 2 * f),
                         lo_delay=LO_DELAY, offsets=offsets)
    write_wave(folder / "tran_off.txt", wave, OUTPUT_NAMES)
    with open(folder / "run.log", "a") as log:
        for name, value in (("frequency_hz", f), ("start_s", start_cycles * period),
                            ("cycles", cycles)):
            log.write(f"{name} = {value:.10e}\n")
    return folder


def edit_log(folder, old, new):
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


# --------------------------------------------------------------------------
# Compression point
# --------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_point_on_knee_in_either_order(order):
    amplitudes = np.array(AMPLITUDES)[::order]
    magnitudes = amplitudes * 10 ** (np.array([knee_drop_db(a) for a in amplitudes]) / 20)
    point, reached = compression_point(amplitudes, magnitudes)
    assert reached
    assert point == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_point_takes_first_crossing(order):
    amplitudes = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    drops = np.array([0.0, -0.5, -1.5, -0.5, -2.0, -3.0])
    magnitudes = 3.7 * amplitudes * 10 ** (drops / 20)
    point, reached = compression_point(amplitudes[::order], magnitudes[::order])
    assert reached
    assert point == pytest.approx(2.5, abs=1e-9)


def test_point_without_compression_is_the_largest_amplitude():
    point, reached = compression_point([0.5, 5.0, 2.5], [1.0, 10.0, 5.0])
    assert not reached
    assert point == 5.0


def test_gain_expansion_is_not_compression():
    point, reached = compression_point([1.0, 2.0], [1.0, 2 * 10 ** (1.5 / 20)])
    assert not reached and point == 2.0


@pytest.mark.parametrize("amplitudes, magnitudes, message", [
    ([1.0],            [1.0],            "two amplitudes"),
    ([1.0, 1.0],       [1.0, 0.9],       "repeat"),
    ([0.0, 1.0],       [1.0, 1.0],       "positive"),
    ([1.0, 2.0],       [1.0, 0.0],       "positive"),
    ([1.0, 2.0],       [1.0, np.nan],    "positive"),
    ([1.0, 2.0, 3.0],  [1.0, 2.0],       "equal"),
])
def test_point_rejects_bad_input(amplitudes, magnitudes, message):
    with pytest.raises(ValueError, match=message):
        compression_point(amplitudes, magnitudes)


def test_relative_gain_is_against_smallest_amplitude():
    amplitudes, gain_db = relative_gain_db([4.0, 1.0, 2.0], [2.0, 1.0, 1.0])
    assert amplitudes.tolist() == [1.0, 2.0, 4.0]
    assert gain_db == pytest.approx([0.0, -6.0206, -6.0206], abs=1e-4)


# --------------------------------------------------------------------------
# compression post
# --------------------------------------------------------------------------

def test_compression_known_point(tmp_path):
    done, figures = run_post("compression", write_compression(tmp_path))
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)
    assert figures["small_signal_gain_kohm"] == pytest.approx(2 / math.pi * R_LOAD / 1e3, rel=1e-3)
    assert figures["largest_drop_db"] == pytest.approx(5.5 / 3, abs=2e-3)
    assert figures["off_drift_uv"] < 0.01
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01
    assert "lower bound" not in done.stderr


def test_compression_labels_in_falling_order(tmp_path):
    amplitudes = AMPLITUDES[::-1]
    write_compression(tmp_path, amplitudes=amplitudes)
    done, figures = run_post("compression", tmp_path)
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_compression_first_crossing_in_either_order(tmp_path, order):
    amplitudes = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0)[::order]
    drops = (0.0, -0.5, -1.5, -0.5, -2.0, -3.0)[::order]
    write_compression(tmp_path, amplitudes=amplitudes, drops_db=drops)
    done, figures = run_post("compression", tmp_path)
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(2.5, abs=2e-3)


def test_compression_lower_bound_is_stated(tmp_path):
    write_compression(tmp_path, drops_db=[0.0, -0.1, -0.2, -0.3, -0.5, -0.8])
    done, figures = run_post("compression", tmp_path)
    assert passed(done)
    assert figures["input_p1db_ua"] == 8.5
    assert "lower bound" in done.stderr
    assert figures["largest_drop_db"] == pytest.approx(0.8, abs=2e-3)


def test_compression_without_offset_removal_would_differ(tmp_path):
    # 5 mV of offset is a fifth of the smallest signal, so a post that
    # skipped the off window would move the point well away from 6 uA.
    write_compression(tmp_path, offsets=(5e-3, 0.0, 0.0, -5e-3))
    done, figures = run_post("compression", tmp_path)
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)


def test_compression_wrong_frequency_fails(tmp_path):
    done, _ = run_post("compression", write_compression(tmp_path, f=10e3))
    assert failed(done, "10000 Hz", "not 100000 Hz")


def test_compression_output_off_drift_over_limit_is_reported(tmp_path):
    done, figures = run_post("compression", write_compression(tmp_path, shifted="a4"))
    assert passed(done)
    assert figures["off_drift_uv"] == pytest.approx(25.0, abs=0.01)
    assert figures["input_offset_drift_uv"] < 0.01
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)


@pytest.mark.parametrize("moved", ["a1", "a6"])
def test_compression_input_offset_drift_fails(tmp_path, moved):
    done, _ = run_post("compression", write_compression(tmp_path, moved=moved))
    assert failed(done, "input_offset_drift_uv = 25.000", f"'{moved}'")


@pytest.mark.parametrize("column", ["v(xdut.sense)", "v(vcmp)"])
def test_compression_missing_input_column_fails(tmp_path, column):
    names = [name for name in NAMES if name != column]
    done, _ = run_post("compression", write_compression(tmp_path, names=names))
    assert failed(done, "tran_a1.txt", column)


def test_compression_missing_waveform_fails(tmp_path):
    write_compression(tmp_path)
    (tmp_path / "tran_a3.txt").unlink()
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "tran_a3.txt")


def test_compression_garbled_waveform_fails(tmp_path):
    write_compression(tmp_path)
    with open(tmp_path / "tran_a2.txt", "a") as handle:
        handle.write(" 1.0e+00  nan  0  0  0  0  0\n")
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "tran_a2.txt", "NaN")


def test_compression_waveform_without_amplitude_fails(tmp_path):
    write_compression(tmp_path)
    edit_log(tmp_path, "a5_amplitude_ua = 7.0000000000e+00\n", "")
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "a5")


def test_compression_garbled_amplitude_fails(tmp_path):
    write_compression(tmp_path)
    edit_log(tmp_path, "a2_amplitude_ua = 2.5000000000e+00", "a2_amplitude_ua = 2.5e+00x")
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "a2_amplitude_ua")


def test_compression_missing_plan_fails(tmp_path):
    write_compression(tmp_path)
    edit_log(tmp_path, "a6_on_start_s", "a6_on_begin_s")
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "a6_on_start_s")


def test_compression_one_transient_fails(tmp_path):
    write_compression(tmp_path, amplitudes=(2.5,))
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "two amplitudes")


def test_compression_repeated_amplitude_fails(tmp_path):
    write_compression(tmp_path, amplitudes=(0.5, 2.5, 2.5, 5.5, 7.0, 8.5))
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "repeat")


def test_compression_empty_folder_fails(tmp_path):
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "run.log")


def test_compression_no_amplitudes_fails(tmp_path):
    (tmp_path / "run.log").write_text("ngspice finished\n")
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "aN_amplitude_ua")


def test_compression_missing_environment_fails(tmp_path):
    done, _ = run_post("compression", write_compression(tmp_path), SIGNOFF_DIR=None)
    assert failed(done, "SIGNOFF_DIR")


# --------------------------------------------------------------------------
# offset post
# --------------------------------------------------------------------------

@pytest.mark.parametrize("offsets, expected_i, expected_q", [
    ((1.1e-3, -0.6e-3, 0.4e-3, 1.7e-3),  1.7, -1.3),
    ((-0.6e-3, 1.1e-3, 1.7e-3, 0.4e-3), -1.7,  1.3),
])
def test_offset_signed(tmp_path, offsets, expected_i, expected_q):
    done, figures = run_post("offset", write_offset(tmp_path, offsets=offsets))
    assert passed(done)
    assert figures["output_offset_mv"] == pytest.approx(expected_i, abs=1e-4)
    assert figures["output_offset_q_mv"] == pytest.approx(expected_q, abs=1e-4)


def test_offset_missing_waveform_fails(tmp_path):
    write_offset(tmp_path)
    (tmp_path / "tran_off.txt").unlink()
    done, _ = run_post("offset", tmp_path)
    assert failed(done, "tran_off.txt")


def test_offset_garbled_waveform_fails(tmp_path):
    write_offset(tmp_path)
    with open(tmp_path / "tran_off.txt", "a") as handle:
        handle.write(" 1.0e+00  0  0  inf  0\n")
    done, _ = run_post("offset", tmp_path)
    assert failed(done, "tran_off.txt", "infinite")


def test_offset_missing_plan_fails(tmp_path):
    write_offset(tmp_path)
    edit_log(tmp_path, "start_s", "begin_s")
    done, _ = run_post("offset", tmp_path)
    assert failed(done, "start_s")


@pytest.mark.parametrize("cycles, message", [(1.5, "whole"), (3, "not inside")])
def test_offset_bad_window_fails(tmp_path, cycles, message):
    done, _ = run_post("offset", write_offset(tmp_path, cycles=cycles))
    assert failed(done, message)


def test_offset_empty_folder_fails(tmp_path):
    done, _ = run_post("offset", tmp_path)
    assert failed(done, "run.log")


# --------------------------------------------------------------------------
# compression post, one transient whose amplitude rises in steps
# --------------------------------------------------------------------------

def write_stepped(folder, amplitudes=AMPLITUDES, f=100e3, offsets=OFFSETS):
    """Amplitude n from 2n periods, measured over [2n + 1, 2n + 2), as the
    deck plans it, on the knee response. Each step starts at a zero crossing,
    as the deck's sine sources do, so the current has no jump."""
    period = 1 / f
    t = time_grid(f, (2 * len(amplitudes) + 2) * period, points_per_cycle=150,
                  lo_delay=LO_DELAY, seed=9)
    current = np.zeros_like(t)
    with open(folder / "run.log", "a") as log:
        for n, amplitude in enumerate(amplitudes, 1):
            start, stop = 2 * n * period, (2 * n + 2) * period
            scaled = amplitude * 1e-6 * 10 ** (knee_drop_db(amplitude) / 20)
            current += tone(scaled, -90.0, f, start)(t) * (t < stop)
            for name, value in (("amplitude_ua", amplitude), ("frequency_hz", f),
                                ("off_start_s", period), ("on_start_s", start + period),
                                ("cycles", 1)):
                log.write(f"a{n}_{name} = {value:.10e}\n")
    wave = mixer_outputs(t, f, lambda _: current, lo_delay=LO_DELAY, offsets=offsets)
    wave.update(booster_inputs(t, f, INPUT_OFFSET, 2.25 * period))
    write_wave(folder / "tran_steps.txt", wave)
    return folder


def test_stepped_compression_known_point(tmp_path):
    done, figures = run_post("compression", write_stepped(tmp_path))
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)
    assert figures["largest_drop_db"] == pytest.approx(5.5 / 3, abs=2e-3)
    assert figures["input_offset_uv"] == pytest.approx(400.0, abs=0.01)


def test_stepped_compression_in_falling_order(tmp_path):
    done, figures = run_post("compression", write_stepped(tmp_path, amplitudes=AMPLITUDES[::-1]))
    assert passed(done)
    assert figures["input_p1db_ua"] == pytest.approx(6.0, abs=2e-3)


def test_stepped_and_single_files_together_fail(tmp_path):
    write_stepped(tmp_path)
    (tmp_path / "tran_a1.txt").write_text((tmp_path / "tran_steps.txt").read_text())
    done, _ = run_post("compression", tmp_path)
    assert failed(done, "both")


def test_stepped_file_garbled_fails(tmp_path):
    write_stepped(tmp_path)
    path = tmp_path / "tran_steps.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done, _ = run_post("compression", tmp_path)
    assert failed(done)
