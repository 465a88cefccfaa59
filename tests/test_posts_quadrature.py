# ==========================================================================
# test_posts_quadrature.py   I/Q angle at the outputs, and its post
# ==========================================================================

import cmath
import math

import numpy as np
import pytest

from primereceiver import demod
from test_clocks import johnson, wave
from test_posts import run_post, write_transient

F = 100e3


def outputs(phase_deg, theta=37.0, error=0.0, gain_i=1e-3, gain_q=1e-3, q_sign=1):
    """VI - jVQ for an excitation at phase_deg, Q leading I by 90 + error."""
    vi = gain_i * math.cos(math.radians(phase_deg + theta))
    vq = q_sign * gain_q * math.cos(math.radians(phase_deg + theta + 90 + error))
    return complex(vi, -vq)


# --------------------------------------------------------------------------
# Angle between the I and Q responses
# --------------------------------------------------------------------------

@pytest.mark.parametrize("error", [0.7, -0.7, 0.0, 12.5])
def test_known_error_with_its_sign(error):
    found = demod.output_quadrature_error(outputs(0, error=error), outputs(-90, error=error))
    assert found == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("theta", [-160.0, 0.0, 75.7])
def test_channel_phase_does_not_enter(theta):
    found = demod.output_quadrature_error(outputs(0, theta, 0.4), outputs(-90, theta, 0.4))
    assert found == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("gains", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_unequal_channel_gains_do_not_enter(gains):
    gain_i, gain_q = gains
    found = demod.output_quadrature_error(outputs(0, error=0.3, gain_i=gain_i, gain_q=gain_q),
                                          outputs(-90, error=0.3, gain_i=gain_i, gain_q=gain_q))
    assert found == pytest.approx(0.3, abs=1e-9)


def test_swapped_q_clocks_read_180_degrees():
    found = demod.output_quadrature_error(outputs(0, q_sign=-1), outputs(-90, q_sign=-1))
    assert abs(found) == pytest.approx(180, abs=1e-9)


def test_silent_channel_fails():
    with pytest.raises(ValueError, match="no signal"):
        demod.output_quadrature_error(outputs(0, gain_q=0), outputs(-90, gain_q=0))


def test_non_finite_signal_fails():
    with pytest.raises(ValueError, match="finite"):
        demod.output_quadrature_error(complex(math.nan, 0), outputs(-90))


# --------------------------------------------------------------------------
# Post script on synthetic run folders
# --------------------------------------------------------------------------

CLOCKS_PLAN = ("clocks_frequency_hz = 1.0000000000e+05\n"
               "clocks_start_s = 1.0000000000e-05\n"
               "clocks_cycles = 3.0000000000e+00\n")


def write_clocks(folder, lag_deg=90.5):
    columns = wave(johnson(lag_deg), points=20000)
    names = list(columns)
    np.savetxt(folder / "tran_clocks.txt", np.column_stack([columns[name] for name in names]),
               fmt="% .10e", header=" ".join(names), comments=" ")
    with open(folder / "run.log", "a") as log:
        log.write(CLOCKS_PLAN)


def write_run(folder, lag_deg=90.0):
    write_clocks(folder)
    source = 1 / 50e3
    write_transient(folder, "p0", F, source)
    write_transient(folder, "p90", F, source * cmath.exp(-1j * math.radians(lag_deg)))


def test_post_reads_zero_for_a_true_90_degree_shift(tmp_path):
    write_run(tmp_path)
    done, figures = run_post("quadrature", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["quadrature_error_deg"] < 0.05
    assert figures["lo_quadrature_error_deg"] == pytest.approx(0.5, abs=0.03)


@pytest.mark.parametrize("lag", [88.0, 92.0])
def test_post_sees_a_wrong_shift_with_its_sign(tmp_path, lag):
    # a source that lags by 92 degrees reads as Q leading I by 92 degrees
    write_run(tmp_path, lag)
    done, figures = run_post("quadrature", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["quadrature_signed_deg"] == pytest.approx(lag - 90, abs=0.05)
    assert figures["quadrature_error_deg"] == pytest.approx(2.0, abs=0.05)


def test_post_without_second_transient_fails(tmp_path):
    write_clocks(tmp_path)
    write_transient(tmp_path, "p0", F, 1 / 50e3)
    done, figures = run_post("quadrature", tmp_path)
    assert done.returncode != 0
    assert "quadrature_error_deg" not in figures


def test_post_with_garbled_clocks_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "tran_clocks.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    done, _ = run_post("quadrature", tmp_path)
    assert done.returncode != 0
    assert "non-numeric" in done.stderr


def test_post_without_run_directory_fails(tmp_path):
    done, _ = run_post("quadrature", tmp_path / "absent")
    assert done.returncode != 0
