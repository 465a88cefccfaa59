# ==========================================================================
# test_waveforms.py   ngspice wrdata and log readers
# ==========================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from primereceiver.waveforms import DataError, read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"
OUTPUTS = ("time", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)")


# --------------------------------------------------------------------------
# wrdata
# --------------------------------------------------------------------------

def test_reads_ngspice_wrdata():
    wave = read_wrdata(CASES / "ngspice_wrdata.txt", OUTPUTS)
    assert list(wave) == list(OUTPUTS)
    assert len(wave["time"]) == 59
    assert wave["time"][0] == 0 and wave["time"][-1] == pytest.approx(1e-4)
    assert wave["v(outqp)"][0] == pytest.approx(-1e-3)
    assert wave["v(outip)"][1] == pytest.approx(6.2831848938e-07)
    assert np.all(wave["v(outin)"] == 0)


def test_column_names_are_lower_case(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text(" TIME  V(OUTIP)\n 0 1\n 1e-6 2\n")
    wave = read_wrdata(path, ("time", "v(outip)"))
    assert wave["v(outip)"].tolist() == [1.0, 2.0]


@pytest.mark.parametrize("case, message", [
    ("wrdata_empty.txt",          "empty"),
    ("wrdata_text.txt",           "non-numeric"),
    ("wrdata_nan.txt",            "NaN"),
    ("wrdata_backwards.txt",      "time does not increase"),
    ("wrdata_repeated_time.txt",  "time does not increase"),
    ("wrdata_short_row.txt",      "4 values for 5 columns"),
    ("wrdata_no_names.txt",       "not 'time'"),
    ("wrdata_two_scales.txt",     "repeated column"),
    ("wrdata_no_outqn.txt",       "v(outqn)"),
    ("no_such_file.txt",          "cannot be read"),
])
def test_bad_wrdata_raises(case, message):
    with pytest.raises(DataError, match=re.escape(message)):
        read_wrdata(CASES / case, OUTPUTS)


def test_single_point_raises(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" time v(outip)\n 0 1\n")
    with pytest.raises(DataError, match="fewer than two"):
        read_wrdata(path)


# --------------------------------------------------------------------------
# Log figures
# --------------------------------------------------------------------------

def test_reads_ngspice_print_lines():
    figures = read_figures(CASES / "ngspice_run.log",
                           ["sample_frequency_hz", "sample_on_start_s", "sample_cycles"])
    assert figures == {"sample_frequency_hz": 1e4, "sample_on_start_s": 5e-5,
                       "sample_cycles": 1.0}


def test_all_figures_skip_other_lines():
    figures = read_figures(CASES / "ngspice_run.log")
    assert figures["sample_off_start_s"] == 0.0
    assert "TEMP" not in figures and "v(a)" not in figures


def test_absent_figure_raises():
    with pytest.raises(DataError, match="sample_period_s"):
        read_figures(CASES / "ngspice_run.log", ["sample_cycles", "sample_period_s"])


@pytest.mark.parametrize("name, message", [
    ("plan_cycles",     "different values"),
    ("plan_on_start_s", "not a finite number"),
    ("v(a)",            "no line"),
])
def test_garbled_figure_raises(name, message):
    with pytest.raises(DataError, match=message):
        read_figures(CASES / "run_garbled.log", [name])


def test_missing_log_raises(tmp_path):
    with pytest.raises(DataError, match="cannot be read"):
        read_figures(tmp_path / "run.log", ["anything"])
