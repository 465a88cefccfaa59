# ==========================================================================
# test_startup_ramp.py   Ready time after supply ramps
# ==========================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from primereceiver import startup
from primereceiver.posts import startup_ramp
from test_posts import failed, run_post

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
FREQUENCY = 10e3
AFTER = 1.1e-3
STEP = 0.2e-6
NAMES = ["time", "v(elec)", "v(xdut.xtia.pbf)", "v(xdut.dr)", "i(vdd)", "v(xdut.ck4)",
         "v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)", "v(xdut.pon)",
         "v(xdut.xbias.det)", "v(xdut.xsquare.por)"]


# --------------------------------------------------------------------------
# Synthetic records
# --------------------------------------------------------------------------

def square(t, period, first_rise, high=VDD, duty=0.5):
    phase = ((t - first_rise) / period) % 1.0
    return np.where((t >= first_rise) & (phase < duty), high, 0.0)


def step_settling(t, start, tau, final, jump):
    """final, with jump decaying from start at tau; jump/1000 at tau ln 1000."""
    return final - jump * np.exp(-np.clip(t - start, 0, None) / tau) * (t >= 0)


def record(ramp, clock_start, pbf_start, dr_start, supply_start, pon_fall=None, fire=0.75):
    """One ramp's record with a known time for each criterion.

    Clocks: LOQB rises last, so the second rising edge over the four comes
    1.75 periods of f after clock_start. PBF and DR settle to 1 mV 100 us
    after their start (tau ln 100 with a 0.1 V jump). The supply current
    steps at supply_start, and its mean over one period of f is within 1 %
    from 97.8 us later, at the next window end on a 10 us grid. PON follows
    the supply up and falls at pon_fall, by default 50 us after PBF settles.
    DET follows the supply at first, falls to 0 V at a tenth of the ramp and
    rises to the supply at the fraction fire of the ramp. The squarer's POR
    falls 20 us before the clocks start.
    """
    pon_fall = pbf_start + 150e-6 if pon_fall is None else pon_fall
    t = np.arange(0, ramp + AFTER + STEP / 2, STEP)
    period = 1 / FREQUENCY
    tau = 100e-6 / np.log(100)
    # The divider's outputs follow CK4's rising edges by 1 us
    ck4 = square(t, period / 4, clock_start - period / 4 - 1e-6)
    wave = {
        "time": t,
        "v(elec)": 1.25 + np.zeros_like(t),
        "v(xdut.xtia.pbf)": step_settling(t, pbf_start, tau, 0.6, 0.1),
        "v(xdut.dr)": step_settling(t, dr_start, tau, 0.9, 0.1),
        "i(vdd)": -np.where(t < supply_start, 20e-6, 37e-6),
        "v(xdut.ck4)": ck4,
        "v(xdut.loi)": square(t, period, clock_start),
        "v(xdut.loq)": square(t, period, clock_start + period / 4),
        "v(xdut.loib)": square(t, period, clock_start + period / 2),
        "v(xdut.loqb)": square(t, period, clock_start - period / 4 + period),
        "v(xdut.pon)": np.where(t < pon_fall, VDD * np.clip(t / ramp, 0, 1), 0.0),
        "v(xdut.xbias.det)": np.where((t < 0.1 * ramp) | (t >= fire * ramp),
                                      VDD * np.clip(t / ramp, 0, 1), 0.0),
        "v(xdut.xsquare.por)": np.where(t < clock_start - 20e-6, VDD * np.clip(t / ramp, 0, 1), 0.0),
    }
    return wave


def write_run(folder, records, ramps=None):
    ramps = ramps or {"1us": 1e-6, "10us": 10e-6, "1ms": 1e-3}
    for label, wave in records.items():
        np.savetxt(folder / f"tran_ramp_{label}.txt", np.column_stack([wave[n] for n in NAMES]),
                   fmt="% .12e", header=" ".join(NAMES), comments=" ")
    with open(folder / "run.log", "w") as log:
        log.write(f"startup_ramp_frequency_hz = {FREQUENCY:.10e}\n")
        for label, ramp in ramps.items():
            log.write(f"ramp_{label}_s = {ramp:.10e}\n")


def known_run(folder):
    """Each ramp with a different latest criterion, times from the end of the ramp:
    1 us: PBF at 600 us, 10 us: supply at 450 us, 1 ms: DR at 300 us."""
    records = {
        "1us": record(1e-6, 1e-6 + 100e-6, 1e-6 + 500e-6, 1e-6 + 200e-6, 1e-6 + 300e-6),
        "10us": record(10e-6, 10e-6 + 100e-6, 10e-6 + 50e-6, 10e-6 + 60e-6, 10e-6 + 350e-6),
        "1ms": record(1e-3, 1e-3 + 50e-6, 1e-3 + 100e-6, 1e-3 + 200e-6, 1e-3 + 150e-6),
    }
    write_run(folder, records)


# --------------------------------------------------------------------------
# Ready time from the end of each ramp
# --------------------------------------------------------------------------

def test_ready_times_from_the_end_of_each_ramp(tmp_path):
    known_run(tmp_path)
    done, figures = run_post("startup_ramp", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["ready_1us_us"] == pytest.approx(600, abs=1)
    assert figures["ready_10us_us"] == pytest.approx(450, abs=1)
    assert figures["ready_1ms_us"] == pytest.approx(300, abs=1)


def test_criterion_times_from_the_end_of_the_ramp(tmp_path):
    known_run(tmp_path)
    done, figures = run_post("startup_ramp", tmp_path)
    assert done.returncode == 0, done.stderr
    # Second rising edge of LOQB, 1.75 periods after the clocks start
    assert figures["clocks_1ms_us"] == pytest.approx(50 + 175, abs=0.5)
    assert figures["pbf_1ms_us"] == pytest.approx(200, abs=1)
    assert figures["dr_1ms_us"] == pytest.approx(300, abs=1)
    assert figures["supply_1ms_us"] == pytest.approx(250, abs=1)
    assert figures["supply_10us_us"] == pytest.approx(450, abs=1)
    assert figures["pad_1ms_us"] < -900
    for label in ("1us", "10us", "1ms"):
        assert figures[f"ck4_per_lo_{label}"] == 4
    assert figures["squarer_por_1ms_us"] == pytest.approx(30, abs=0.2)
    # PON falls 50 us after PBF settles, within one 0.2 us step
    assert figures["pon_1us_us"] == pytest.approx(650, abs=0.2)
    assert figures["pon_1ms_us"] == pytest.approx(250, abs=0.2)
    # DET rises at three quarters of each ramp, not at its early fall. The
    # 1 us ramp has only five samples.
    for label in ("10us", "1ms"):
        assert figures[f"detector_{label}_v"] == pytest.approx(0.75 * VDD, abs=0.01)


def test_pon_that_never_falls_fails(tmp_path):
    known_run(tmp_path)
    wave = record(10e-6, 10e-6 + 100e-6, 10e-6 + 50e-6, 10e-6 + 60e-6, 10e-6 + 350e-6,
                  pon_fall=1.0)
    write_run(tmp_path, {"10us": wave})
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "ramp 10us", "never falls")


@pytest.mark.parametrize("late, early", [("pbf", "dr"), ("dr", "pbf")])
def test_ready_takes_the_latest_criterion(late, early):
    starts = {late: 1e-3 + 400e-6, early: 1e-3 + 100e-6}
    wave = record(1e-3, 1e-3 + 20e-6, starts["pbf"], starts["dr"], 1e-3 + 50e-6)
    ready, times = startup_ramp.ramp_times(wave["time"], wave, VDD, FREQUENCY, 1e-3)
    assert ready == pytest.approx(500e-6, abs=1e-6)
    assert times[late] == pytest.approx(500e-6, abs=1e-6)
    assert times[early] == pytest.approx(200e-6, abs=1e-6)


# --------------------------------------------------------------------------
# Divider count
# --------------------------------------------------------------------------

def test_divider_ratio_counts_clock_periods():
    t = np.arange(0, 1e-3, 0.1e-6)
    clock = square(t, 25e-6, 10e-6)
    assert startup.divider_ratio(t, clock, square(t, 100e-6, 10.5e-6), VDD) == 4
    assert startup.divider_ratio(t, clock, square(t, 50e-6, 10.5e-6), VDD) == 2


def test_divider_ratio_with_edges_before_the_clock_crossing():
    t = np.arange(0, 1e-3, 0.1e-6)
    clock = square(t, 25e-6, 10e-6)
    for lead in (0.05e-6, -0.05e-6):
        divided = square(t, 100e-6, 10e-6 - lead)
        assert startup.divider_ratio(t, clock, divided, VDD) == 4


def test_divider_ratio_leaves_out_the_ramp_edge():
    t = np.arange(0, 1e-3, 0.1e-6)
    clock = square(t, 25e-6, 10e-6)
    divided = np.where(t < 2e-6, VDD * t / 2e-6, square(t, 100e-6, 60.5e-6))
    assert startup.divider_ratio(t, clock, divided, VDD) == 4


def test_divider_that_never_runs_fails():
    t = np.arange(0, 1e-3, 0.1e-6)
    with pytest.raises(ValueError, match="needs 3"):
        startup.divider_ratio(t, square(t, 25e-6, 10e-6), np.zeros_like(t), VDD)


def test_divider_miscount_fails():
    t = np.arange(0, 1e-3, 0.1e-6)
    clock = square(t, 25e-6, 10e-6)
    divided = np.where(t < 510e-6, square(t, 100e-6, 10.5e-6), square(t, 125e-6, 535.5e-6))
    with pytest.raises(ValueError, match="not one number"):
        startup.divider_ratio(t, clock, divided, VDD)


def test_lo_clock_at_half_rate_fails(tmp_path):
    known_run(tmp_path)
    wave = record(1e-3, 1e-3 + 50e-6, 1e-3 + 100e-6, 1e-3 + 200e-6, 1e-3 + 150e-6)
    wave["v(xdut.loqb)"] = square(wave["time"], 2 / FREQUENCY, 1e-3 + 125e-6)
    write_run(tmp_path, {"1ms": wave})
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "ramp 1ms", "CK4 periods")


# --------------------------------------------------------------------------
# Missing and garbled inputs
# --------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    known_run(tmp_path)
    (tmp_path / "tran_ramp_10us.txt").unlink()
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "tran_ramp_10us.txt")


def test_garbled_record_fails(tmp_path):
    known_run(tmp_path)
    shutil.copy(CASES / "wrdata_text.txt", tmp_path / "tran_ramp_1ms.txt")
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "tran_ramp_1ms.txt")


def test_garbled_log_fails(tmp_path):
    known_run(tmp_path)
    (tmp_path / "run.log").write_text("startup_ramp_frequency_hz = 1e4\nramp_1ms_s = nan\n")
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "run.log")


def test_record_that_ends_before_the_ramp_fails(tmp_path):
    known_run(tmp_path)
    write_run(tmp_path, {}, ramps={"1us": 1e-6, "10us": 10e-6, "1ms": 5e-3})
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "outside the record")
