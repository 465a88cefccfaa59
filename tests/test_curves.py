# ==========================================================================
# test_curves.py   Datasheet curve readers and plot scripts
# ==========================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from primereceiver import curves
from primereceiver.waveforms import DataError
from test_demod import R_LOAD
from test_posts_compression_offset import AMPLITUDES, write_compression

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

CORNER_LINES = {"tt": "* run at tt, 1.8 V, 27 C",
                "ss": "* run at ss, 1.62 V, 0 C, res high, cap high",
                "ff": "* run at ff, 1.98 V, 70 C, res low, cap low"}


# --------------------------------------------------------------------------
# Synthetic signoff sim folders
# --------------------------------------------------------------------------

def run_folder(out, bench, corner, cells="curves_cells_extracted.spice"):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(CORNER_LINES[corner] + "\n.end\n")
    shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


def sweep_runs(out, bench, case, name, corners=curves.CORNERS):
    for corner in corners:
        shutil.copy(CASES / case, run_folder(out, bench, corner) / name)
    return out


def draw(script, out, png):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / script), str(out), str(png)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


# --------------------------------------------------------------------------
# Value at a frequency
# --------------------------------------------------------------------------

def test_power_law_between_grid_points():
    frequency = np.array([1e3, 7e4, 1.4e5, 1e6])
    assert curves.at_frequency(frequency, 3.7e-3 * frequency, 1e5) == pytest.approx(370.0, rel=1e-9)
    assert curves.at_frequency(frequency, 250 / np.sqrt(frequency), 1e4) == pytest.approx(2.5, rel=1e-9)


def test_linear_in_log_frequency():
    frequency = np.array([100.0, 1e3, 1e4, 1e6])
    phase = 10 + 15 * np.log10(frequency / 100)
    assert curves.at_frequency(frequency, phase, 1e5, logarithmic=False) == pytest.approx(55.0)


def test_grid_point_is_returned_as_is():
    frequency = np.array([1e4, 1e5, 1e6])
    assert curves.at_frequency(frequency, [37.0, 371.09, 3144.0], 1e5) == pytest.approx(371.09, rel=1e-12)


@pytest.mark.parametrize("frequency, values, target, message", [
    ([1e3, 1e4],      [1.0, 2.0],        1e5, "outside the sweep"),
    ([1e4, 1e3],      [1.0, 2.0],        5e3, "rising"),
    ([0.0, 1e3],      [1.0, 2.0],        5e2, "rising"),
    ([1e3, 1e4],      [1.0, -2.0],       5e3, "positive"),
    ([1e3, 1e4],      [1.0, math.nan],   5e3, "NaN"),
    ([1e3],           [1.0],             1e3, "two points"),
])
def test_bad_sweeps_fail(frequency, values, target, message):
    with pytest.raises(ValueError, match=message):
        curves.at_frequency(frequency, values, target)


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

def test_runs_read_in_corner_order(tmp_path):
    sweep_runs(tmp_path, "plot_input_impedance", "curves_zin.txt", "zin.txt")
    runs = curves.read_runs(tmp_path, "plot_input_impedance",
                            curves.sweep_reader("zin.txt", ("zin_ohm", "zin_phase_deg")))
    assert [run.corner for run in runs] == ["tt", "ss", "ff"]
    assert runs[1].label == "ss, 1.62 V, 0 C, res high, cap high"
    assert runs[2].data["zin_ohm"][-1] == pytest.approx(3700.0)
    assert runs[0].data["frequency"][0] == pytest.approx(100.0)


def test_missing_corner_fails(tmp_path):
    sweep_runs(tmp_path, "plot_noise", "curves_noise.txt", "noise.txt", corners=("tt", "ff"))
    with pytest.raises(DataError, match="no run folder for corner ss"):
        curves.read_runs(tmp_path, "plot_noise", curves.sweep_reader("noise.txt", ("input_noise_pa",)))


@pytest.mark.parametrize("case, message", [
    ("curves_garbled.txt",      "2 values for 3 columns"),
    ("ngspice_wrdata.txt",      "not 'frequency'"),
    ("curves_noise.txt",        "missing column"),
])
def test_garbled_sweep_fails(tmp_path, case, message):
    sweep_runs(tmp_path, "plot_input_impedance", case, "zin.txt")
    with pytest.raises(DataError, match=message):
        curves.read_runs(tmp_path, "plot_input_impedance",
                         curves.sweep_reader("zin.txt", ("zin_ohm", "zin_phase_deg")))


def test_missing_sweep_fails(tmp_path):
    sweep_runs(tmp_path, "plot_noise", "curves_noise.txt", "noise.txt")
    (tmp_path / "spec" / "plot_noise" / "ss" / "noise.txt").unlink()
    with pytest.raises(DataError, match="cannot be read"):
        curves.read_runs(tmp_path, "plot_noise", curves.sweep_reader("noise.txt", ("input_noise_pa",)))


def test_deck_of_another_corner_fails(tmp_path):
    sweep_runs(tmp_path, "plot_noise", "curves_noise.txt", "noise.txt")
    (tmp_path / "spec" / "plot_noise" / "ff" / "run.sp").write_text(CORNER_LINES["ss"] + "\n")
    with pytest.raises(DataError, match="run at 'ss', in the folder of 'ff'"):
        curves.read_runs(tmp_path, "plot_noise", curves.sweep_reader("noise.txt", ("input_noise_pa",)))


def test_deck_without_corner_line_fails(tmp_path):
    sweep_runs(tmp_path, "plot_noise", "curves_noise.txt", "noise.txt")
    (tmp_path / "spec" / "plot_noise" / "tt" / "run.sp").write_text("plot_noise: a title\n")
    with pytest.raises(DataError, match="not '\\* run at CORNER"):
        curves.read_runs(tmp_path, "plot_noise", curves.sweep_reader("noise.txt", ("input_noise_pa",)))


def test_schematic_tia_fails(tmp_path):
    folder = run_folder(tmp_path, "plot_noise", "tt", cells="curves_cells_schematic_tia.spice")
    with pytest.raises(DataError, match="tia not extracted"):
        curves.require_extracted(folder / "cells.spice")
    curves.require_extracted(CASES / "curves_cells_extracted.spice")


# --------------------------------------------------------------------------
# Compression curve
# --------------------------------------------------------------------------

def test_compression_knee(tmp_path):
    # Flat to 3 uA, then 1 dB down for every 3 uA more: 1 dB at 6 uA
    curve = curves.read_compression(write_compression(tmp_path))
    assert curve.reached
    assert curve.p1db_ua == pytest.approx(6.0, abs=0.02)
    assert list(curve.amplitude_ua) == sorted(AMPLITUDES)
    small_mv = curve.output_mv[0]
    assert small_mv == pytest.approx(2 / math.pi * R_LOAD * 0.5e-6 * 1e3, rel=1e-3)
    assert curve.ideal_mv(7.0) == pytest.approx(small_mv * 14, rel=1e-9)
    assert curve.output_mv[-1] / curve.ideal_mv(8.5) == pytest.approx(10 ** (-5.5 / 3 / 20), rel=1e-3)


def test_compression_in_either_order():
    amplitude = [0.5, 3.0, 6.0, 9.0]
    output = [0.5, 3.0, 6.0 * 10 ** (-1 / 20), 9.0 * 10 ** (-2 / 20)]
    forward = curves.compression_curve(amplitude, output)
    backward = curves.compression_curve(amplitude[::-1], output[::-1])
    assert forward.p1db_ua == pytest.approx(6.0)
    assert backward.p1db_ua == pytest.approx(6.0)
    assert list(backward.amplitude_ua) == amplitude
    assert list(backward.output_mv) == pytest.approx(output)


def test_compression_never_reached_is_a_bound():
    curve = curves.compression_curve([0.5, 2.0, 4.0], [0.5, 2.0, 4.0])
    assert not curve.reached
    assert curve.p1db_ua == pytest.approx(4.0)


def test_compression_missing_waveform_fails(tmp_path):
    write_compression(tmp_path)
    (tmp_path / "tran_a4.txt").unlink()
    with pytest.raises(DataError, match="tran_a4.txt: cannot be read"):
        curves.read_compression(tmp_path)


# --------------------------------------------------------------------------
# Plot scripts
# --------------------------------------------------------------------------

def test_impedance_plot(tmp_path):
    out = sweep_runs(tmp_path / "runs", "plot_input_impedance", "curves_zin.txt", "zin.txt")
    result = draw("input_impedance.py", out, tmp_path / "zin.png")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("zin_100k_ohm = 370.0, zin_100k_phase_deg = 55.00") == 3
    picture = (tmp_path / "zin.png").read_bytes()
    assert picture[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"Drawn by doc/plots/input_impedance.py" in picture


def test_noise_plot(tmp_path):
    out = sweep_runs(tmp_path / "runs", "plot_noise", "curves_noise.txt", "noise.txt")
    result = draw("input_noise.py", out, tmp_path / "noise.png")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("input_noise_10k_pa = 2.500") == 3
    assert (tmp_path / "noise.png").stat().st_size > 0


def test_compression_plot(tmp_path):
    out = tmp_path / "runs"
    for corner in curves.CORNERS:
        write_compression(run_folder(out, "plot_compression", corner))
    result = draw("compression.py", out, tmp_path / "compression.png")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("input_p1db_ua = 6.0") == 3
    assert (tmp_path / "compression.png").stat().st_size > 0


@pytest.mark.parametrize("script, bench, case, name, line", [
    ("input_impedance.py", "plot_input_impedance", "curves_garbled.txt",       "zin.txt",   11),
    ("input_noise.py",     "plot_noise",           "curves_noise_garbled.txt", "noise.txt", 9),
])
def test_plot_of_garbled_run_fails(tmp_path, script, bench, case, name, line):
    out = sweep_runs(tmp_path / "runs", bench, case, name)
    result = draw(script, out, tmp_path / "plot.png")
    assert result.returncode == 1
    assert f"{name}:{line}: 2 values" in result.stderr
    assert not (tmp_path / "plot.png").exists()


def test_plot_of_missing_run_fails(tmp_path):
    result = draw("compression.py", tmp_path / "none", tmp_path / "plot.png")
    assert result.returncode == 1
    assert "no run folder for corner tt" in result.stderr
    assert not (tmp_path / "plot.png").exists()
