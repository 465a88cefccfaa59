# ==========================================================================
# test_startup_ramp.py   Ready time after supply ramps, a stall and dips
# ==========================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from primereceiver import startup
from test_posts import failed, run_post

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
FREQUENCY = 10e3
PERIOD = 1 / FREQUENCY
CK4_PERIOD = PERIOD / 4
STEP = 0.2e-6
EDGE = 1e-6
AFTER = 0.8e-3
NAMES = ["time", "v(vdd)", "v(refin)", "v(elec)", "v(xdut.xtia.pbf)", "v(xdut.dr)", "i(vdd)",
         "v(xdut.ck4)", "v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)",
         "v(xdut.pon)", "v(xdut.xbias.det)", "v(xdut.xbias.ready)", "v(xdut.xsquare.por)"]

FINAL = {"v(elec)": 1.25, "v(xdut.xtia.pbf)": 0.6, "v(xdut.dr)": 0.9}
CURRENT = 37e-6
TAU = 100e-6 / np.log(100)

WINDOW, DIP_START = 50e-6, 250e-6
DIPS = {"dip_1us": 352e-6, "dip_10us": 361e-6}
FIRST_RELEASE = 12.5e-6
JUDGED = 550e-6
RESTORED = 160e-6


# --------------------------------------------------------------------------
# Synthetic waveforms
# --------------------------------------------------------------------------

def clock(t, rises, width):
    """VDD high for width from each rise, with linear edges of EDGE centred
    on the nominal times, so interpolated crossings are exact."""
    level = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((rise + width - t) / EDGE + 0.5, 0, 1)
        level = np.maximum(level, np.minimum(up, down))
    return VDD * level


def settling(t, start, final, jump=0.1):
    """final less jump until start, then within 1 mV from start + 100 us"""
    return final - jump * np.exp(-np.clip(t - start, 0, None) / TAU)


def lo_clocks(t, ck4_rises, releases):
    """Johnson counter from CK4: LOI rises 1 us after the first CK4 edge
    that follows each release and every fourth edge after it; LOQ, LOIB
    and LOQB follow one CK4 edge apart."""
    columns = {}
    for offset, name in enumerate(("v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)")):
        rises = []
        for number, release in enumerate(releases):
            stop = releases[number + 1] if number + 1 < len(releases) else np.inf
            counted = ck4_rises[(ck4_rises > release) & (ck4_rises < stop)]
            rises += list(counted[offset::4] + 1e-6)
        columns[name] = clock(t, np.array(rises), PERIOD / 2)
    return columns


def ramp_record(ramp, clock_start, node_starts, supply_start, pon_fall, fire=0.75,
                ac_start=0.0):
    """A ramp record with a known time for each criterion. The nodes settle
    to 1 mV 100 us after their start, and the supply current reaches its
    final value at supply_start."""
    t = np.arange(0, ramp + AFTER + STEP / 2, STEP)
    rising = VDD * np.clip(t / ramp, 0, 1)
    ck4_rises = np.arange(clock_start - 1e-6, t[-1], CK4_PERIOD)
    wave = {"time": t, "v(vdd)": rising,
            "v(refin)": 0.9 + 0.1 * np.sin(2 * np.pi * 4 * FREQUENCY * (t - ac_start)) * (t >= ac_start),
            "i(vdd)": -np.where(t < supply_start, 20e-6, CURRENT),
            "v(xdut.ck4)": clock(t, ck4_rises, CK4_PERIOD / 2),
            "v(xdut.pon)": np.where(t < pon_fall, rising, 0.0),
            "v(xdut.xbias.det)": np.where((t < 0.1 * ramp) | (t >= fire * ramp), rising, 0.0),
            "v(xdut.xbias.ready)": np.where(t < pon_fall - 100e-6, 0.0, rising),
            "v(xdut.xsquare.por)": np.where(t < clock_start - 20e-6, rising, 0.0)}
    for column, final in FINAL.items():
        wave[column] = settling(t, node_starts.get(column, 0.0), final)
    wave.update(lo_clocks(t, ck4_rises, [clock_start - 2e-6]))
    return wave


def dip_record(end, missing=(), restore=True, drift=0.0):
    """A dip record from the operating point. The dip runs from 250 us to
    end. CK4 skips the edges in missing. After the
    return, PBF settles at 150 us, DR at 300 us and the supply current at
    348 us for the 1 us return and 349 us for the 10 us one (window means on
    a 10 us grid), the pad at 10 us. PON falls at
    290 us, the squarer's POR at 100 us."""
    low = end + JUDGED
    back = np.ceil((low + 5e-6 - FIRST_RELEASE) * FREQUENCY) / FREQUENCY + FIRST_RELEASE
    t = np.arange(0, back + RESTORED + STEP / 2, STEP)
    supply = np.where((t > DIP_START) & (t < end), 1.2, VDD)
    in_dip = (t > DIP_START) & (t < end)

    ck4_rises = np.arange(FIRST_RELEASE + 16.5e-6, t[-1], CK4_PERIOD)
    ck4_rises = np.array(sorted(set(np.round(ck4_rises, 9)) - set(np.round(missing, 9))))
    releases = [FIRST_RELEASE, back] if restore else [FIRST_RELEASE]

    ripple = np.where(((t / PERIOD) % 1.0) < 0.5, 5e-6, -5e-6)
    current = np.where(t < DIP_START, CURRENT,
                       np.where(t < end, 20e-6, np.where(t < end + 248e-6, 30e-6, CURRENT)))
    wave = {"time": t, "v(vdd)": supply,
            "v(refin)": 0.9 + 0.1 * np.sin(2 * np.pi * 4 * FREQUENCY * t),
            "i(vdd)": -(current + ripple),
            "v(xdut.ck4)": clock(t, ck4_rises, CK4_PERIOD / 2),
            "v(xdut.pon)": np.where((t > DIP_START + 2e-6) & (t < end + 290e-6), supply, 0.0),
            "v(xdut.xbias.det)": np.where(in_dip, 0.0, supply),
            "v(xdut.xbias.ready)": np.where((t > DIP_START) & (t < end + 40e-6), 0.0, supply),
            "v(xdut.xsquare.por)": np.where((t > DIP_START + 1e-6) & (t < end + 100e-6), supply, 0.0),
            "v(elec)": FINAL["v(elec)"] + np.where((t > DIP_START) & (t < end + 10e-6), 5e-3, 0.0)}
    for column, start in (("v(xdut.xtia.pbf)", end + 50e-6), ("v(xdut.dr)", end + 200e-6)):
        settled = settling(t, start, FINAL[column]) + drift
        wave[column] = np.where(t <= DIP_START, FINAL[column], settled)
    wave.update(lo_clocks(t, ck4_rises, releases))
    return wave, low, back


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

def write_record(folder, label, wave):
    np.savetxt(folder / f"tran_{label}.txt", np.column_stack([wave[n] for n in NAMES]),
               fmt="% .12e", header=" ".join(NAMES), comments=" ")


def write_log(folder, ends, dips):
    with open(folder / "run.log", "w") as log:
        log.write(f"startup_ramp_frequency_hz = {FREQUENCY:.10e}\n")
        log.write(f"dip_window_s = {WINDOW:.10e}\ndip_start_s = {DIP_START:.10e}\n")
        for label, end in ends.items():
            log.write(f"{label}_end_s = {end:.10e}\n")
        for label, (low, back) in dips.items():
            log.write(f"{label}_low_s = {low:.10e}\n{label}_back_s = {back:.10e}\n")


def known_run(folder, dip_changes=None):
    """Ramps with a different latest criterion, times from the end of the
    ramp: 1 us: PBF at 600 us, 1 ms: DR at 300 us, stall: supply at 250 us.
    Both dips: supply current at 348 and 349 us."""
    ramps = {
        "ramp_1us": (1e-6, ramp_record(1e-6, 101e-6, {"v(xdut.xtia.pbf)": 501e-6,
                                                      "v(xdut.dr)": 201e-6}, 301e-6, 651e-6)),
        "ramp_1ms": (1e-3, ramp_record(1e-3, 1.05e-3, {"v(xdut.xtia.pbf)": 1.1e-3,
                                                       "v(xdut.dr)": 1.2e-3}, 1.15e-3, 1.25e-3)),
        "stall": (1.02e-3, ramp_record(1.02e-3, 1.04e-3, {"v(xdut.xtia.pbf)": 1.07e-3,
                                                          "v(xdut.dr)": 1.08e-3}, 1.17e-3,
                                       1.2e-3, ac_start=1.02e-3)),
    }
    ends = {}
    for label, (end, wave) in ramps.items():
        write_record(folder, label, wave)
        ends[label] = end
    dips = {}
    for label, end in DIPS.items():
        wave, low, back = dip_record(end, **(dip_changes or {}).get(label, {}))
        write_record(folder, label, wave)
        ends[label] = end
        dips[label] = (low, back)
    write_log(folder, ends, dips)


# --------------------------------------------------------------------------
# Ready times against the settled channel
# --------------------------------------------------------------------------

def test_ready_times_from_the_end_of_each_record(tmp_path):
    known_run(tmp_path)
    done, figures = run_post("startup_ramp", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["ready_ramp_1us_us"] == pytest.approx(600, abs=1)
    assert figures["ready_ramp_1ms_us"] == pytest.approx(300, abs=1)
    assert figures["supply_stall_us"] == pytest.approx(250, abs=0.5)
    assert figures["ready_stall_us"] == pytest.approx(250, abs=0.5)
    for label, ready in (("dip_1us", 348), ("dip_10us", 349)):
        assert figures[f"ready_{label}_us"] == pytest.approx(ready, abs=0.5)
        assert figures[f"pbf_{label}_us"] == pytest.approx(150, abs=1)
        assert figures[f"dr_{label}_us"] == pytest.approx(300, abs=1)
        assert figures[f"pad_{label}_us"] == pytest.approx(10, abs=0.3)
        assert figures[f"pon_{label}_us"] == pytest.approx(290, abs=0.3)
        assert figures[f"squarer_por_{label}_us"] == pytest.approx(100, abs=0.3)
        assert figures[f"squarer_por_fired_{label}"] == 1
        assert figures[f"ck4_per_lo_{label}"] == 4


def test_settled_channel_from_the_operating_point(tmp_path):
    known_run(tmp_path)
    done, figures = run_post("startup_ramp", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["final_dr_v"] == pytest.approx(0.9, abs=1e-9)
    assert figures["final_pbf_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["final_pad_v"] == pytest.approx(1.25, abs=1e-9)
    # The ripple of whole periods averages out
    assert figures["final_supply_ua"] == pytest.approx(37, rel=1e-3)


def test_criterion_times_of_the_ramps(tmp_path):
    known_run(tmp_path)
    done, figures = run_post("startup_ramp", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["pbf_ramp_1us_us"] == pytest.approx(600, abs=1)
    assert figures["dr_ramp_1us_us"] == pytest.approx(300, abs=1)
    assert figures["dr_ramp_1ms_us"] == pytest.approx(300, abs=1)
    assert figures["pbf_ramp_1ms_us"] == pytest.approx(200, abs=1)
    assert figures["pon_ramp_1us_us"] == pytest.approx(650, abs=0.3)
    assert figures["squarer_por_ramp_1ms_us"] == pytest.approx(30, abs=0.3)
    assert figures["ck4_per_lo_ramp_1ms"] == 4
    # The stall's clocks count from the end of the last ramp, where REFIN starts
    assert figures["clocks_stall_us"] == pytest.approx(20 + 75 + 100, abs=0.5)
    # DET rises at three quarters of the 1 ms ramp, not at its early fall
    assert figures["detector_1ms_v"] == pytest.approx(0.75 * VDD, abs=0.01)
    assert figures["detector_margin_v"] == pytest.approx(0.25 * VDD, abs=0.01)


def test_node_off_its_operating_point_fails(tmp_path):
    # DR settles flat but 2 mV off the operating point: a final value taken
    # from the record's own end would pass it
    known_run(tmp_path, {"dip_10us": {"drift": 2e-3}})
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "dip_10us", "mV from its final value")


@pytest.mark.parametrize("late, early", [("v(xdut.xtia.pbf)", "v(xdut.dr)"),
                                         ("v(xdut.dr)", "v(xdut.xtia.pbf)")])
def test_ready_takes_the_latest_criterion(late, early):
    from primereceiver.posts import startup_ramp
    wave = ramp_record(1e-3, 1.02e-3, {late: 1.4e-3, early: 1.1e-3}, 1.05e-3, 1.45e-3)
    final = {"pad": 1.25, "pbf": 0.6, "dr": 0.9, "supply": CURRENT}
    ready, times = startup_ramp.ready_times(wave["time"], wave, VDD, FREQUENCY, final, 1e-3)
    labels = {"v(xdut.xtia.pbf)": "pbf", "v(xdut.dr)": "dr"}
    assert ready == pytest.approx(500e-6, abs=1e-6)
    assert times[labels[late]] == pytest.approx(500e-6, abs=1e-6)
    assert times[labels[early]] == pytest.approx(200e-6, abs=1e-6)


# --------------------------------------------------------------------------
# LO phase across a dip
# --------------------------------------------------------------------------

def test_missed_ck4_edge_lags_the_lo_by_90_degrees(tmp_path):
    # The CK4 edge at 279 us is lost in the dip; RESET_N restores the phase
    known_run(tmp_path, {"dip_1us": {"missing": [279e-6]}})
    done, figures = run_post("startup_ramp", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["phase_shift_dip_1us_deg"] == pytest.approx(90, abs=0.05)
    assert figures["phase_restored_dip_1us_deg"] == pytest.approx(0, abs=0.05)
    assert figures["phase_shift_dip_10us_deg"] == pytest.approx(0, abs=0.05)


def test_three_missed_ck4_edges_lead_the_lo_by_90_degrees(tmp_path):
    known_run(tmp_path, {"dip_10us": {"missing": [279e-6, 304e-6, 329e-6]}})
    done, figures = run_post("startup_ramp", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["phase_shift_dip_10us_deg"] == pytest.approx(-90, abs=0.05)
    assert figures["phase_restored_dip_10us_deg"] == pytest.approx(0, abs=0.05)


def test_phase_left_without_reset_stays_shifted(tmp_path):
    known_run(tmp_path, {"dip_1us": {"missing": [279e-6, 304e-6], "restore": False}})
    done, figures = run_post("startup_ramp", tmp_path)
    assert done.returncode == 0, done.stderr
    assert abs(figures["phase_shift_dip_1us_deg"]) == pytest.approx(180, abs=0.05)
    assert figures["phase_restored_dip_1us_deg"] == pytest.approx(180, abs=0.05)


def test_lo_phase_known_delay():
    t = np.arange(0, 1e-3, STEP)
    reference = 0.9 + 0.1 * np.sin(2 * np.pi * 4 * FREQUENCY * t)
    def phase(delay):
        lo = clock(t, np.arange(100e-6 + delay, 1e-3, PERIOD), PERIOD / 2)
        return startup.window_phase(t, lo, reference, FREQUENCY, VDD / 2, 0.9, 0, 1e-3)

    # A later LO edge is a positive phase, one CK4 period is 90 degrees
    base = phase(0)
    for delay, expected in ((5e-6, 18.0), (25e-6, 90.0), (30e-6, 108.0), (-2e-6, -7.2)):
        assert startup.wrap_degrees(phase(delay) - base) == pytest.approx(expected, abs=0.02)


def test_phase_averages_across_zero():
    assert startup.mean_phase([359.0, 1.0]) in (pytest.approx(0, abs=1e-9),
                                                pytest.approx(360, abs=1e-9))
    assert startup.wrap_degrees(270.0) == -90.0
    assert startup.wrap_degrees(-180.0) == 180.0


def test_reference_at_the_wrong_rate_fails():
    t = np.arange(0, 1e-3, STEP)
    reference = 0.9 + 0.1 * np.sin(2 * np.pi * 2 * FREQUENCY * t)
    lo = clock(t, np.arange(100e-6, 1e-3, PERIOD), PERIOD / 2)
    with pytest.raises(ValueError, match="quarter"):
        startup.window_phase(t, lo, reference, FREQUENCY, VDD / 2, 0.9, 0, 1e-3)


def test_lo_stopped_after_the_return_fails(tmp_path):
    known_run(tmp_path)
    wave, low, back = dip_record(DIPS["dip_1us"])
    t = wave["time"]
    for name in ("v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)"):
        wave[name] = np.where((t > DIP_START) & (t < back), 0.0, wave[name])
    write_record(tmp_path, "dip_1us", wave)
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "dip_1us")


# --------------------------------------------------------------------------
# Failing records
# --------------------------------------------------------------------------

def test_pon_that_never_falls_fails(tmp_path):
    known_run(tmp_path)
    write_record(tmp_path, "ramp_1ms",
                 ramp_record(1e-3, 1.05e-3, {}, 1.15e-3, pon_fall=1.0))
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "ramp_1ms", "never falls")


def test_pon_that_does_not_fire_in_the_dip_fails(tmp_path):
    known_run(tmp_path)
    wave, _, _ = dip_record(DIPS["dip_10us"])
    wave["v(xdut.pon)"] = np.zeros_like(wave["time"])
    write_record(tmp_path, "dip_10us", wave)
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "dip_10us", "PON does not fire")


def test_lo_clock_at_half_rate_fails(tmp_path):
    known_run(tmp_path)
    wave = ramp_record(1e-3, 1.05e-3, {}, 1.15e-3, 1.25e-3)
    wave["v(xdut.loqb)"] = clock(wave["time"], np.arange(1.125e-3, 1.6e-3, 2 * PERIOD), PERIOD)
    write_record(tmp_path, "ramp_1ms", wave)
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "ramp_1ms", "CK4 periods")


def test_missing_record_fails(tmp_path):
    known_run(tmp_path)
    (tmp_path / "tran_stall.txt").unlink()
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "tran_stall.txt")


def test_missing_dip_record_fails(tmp_path):
    known_run(tmp_path)
    (tmp_path / "tran_dip_10us.txt").unlink()
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "tran_dip_10us.txt")


def test_garbled_record_fails(tmp_path):
    known_run(tmp_path)
    shutil.copy(CASES / "wrdata_text.txt", tmp_path / "tran_dip_1us.txt")
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "tran_dip_1us.txt")


def test_garbled_log_fails(tmp_path):
    known_run(tmp_path)
    (tmp_path / "run.log").write_text("startup_ramp_frequency_hz = 1e4\nramp_1ms_end_s = nan\n")
    done, _ = run_post("startup_ramp", tmp_path)
    assert failed(done, "run.log")


def run_with_plan_line(folder, line, changed):
    """Post run on the known records with one plan line of run.log changed."""
    known_run(folder)
    log = folder / "run.log"
    text = log.read_text()
    assert line in text
    log.write_text(text.replace(line, changed))
    return run_post("startup_ramp", folder)


def test_record_that_ends_before_the_ramp_fails(tmp_path):
    done, _ = run_with_plan_line(tmp_path, "ramp_1ms_end_s = 1.0000000000e-03",
                                 "ramp_1ms_end_s = 5.0000000000e-03")
    assert failed(done, "outside the record")


def test_settled_window_of_part_periods_fails(tmp_path):
    done, _ = run_with_plan_line(tmp_path, "dip_window_s = 5.0000000000e-05",
                                 "dip_window_s = 6.0000000000e-05")
    assert failed(done, "whole number")
