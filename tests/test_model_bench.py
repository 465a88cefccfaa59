# ==========================================================================
# test_model_bench.py   Readers and fits of the model's command bench
# ==========================================================================

import cmath
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from primereceiver import model, model_bench, posts
from primereceiver.model_bench import BenchError
from primereceiver.waveforms import DataError
from test_demod import CENTRED, mixer_outputs, time_grid, tone
from test_posts import clock_waves

CASES = Path(__file__).parent / "cases"
F_PLAN = model_bench.FREQUENCY
PERIOD = 1 / F_PLAN


def write_columns(path, names, columns):
    """wrdata layout: one header line of names, then one row a point."""
    data = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<22}" for name in names)]
    lines += [" " + " ".join(f"{value: .15e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def write_complex(path, frequency, vectors):
    names, columns = ["frequency"], [frequency]
    for name, value in vectors.items():
        names += [name, name]
        columns += [np.real(value), np.imag(value)]
    write_columns(path, names, columns)


# --------------------------------------------------------------------------
# Runs side by side, with a stand-in ngspice
# --------------------------------------------------------------------------

# The stand-in copies its deck's first line into the log and exits with the
# code that the deck's second line names.
FAKE_NGSPICE = """#!/bin/sh
head -n 1 "$2"
exit "$(sed -n 2p "$2")"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return tmp_path


def test_simulate_runs_every_deck(fake_ngspice):
    model_bench.simulate(fake_ngspice, {"one": "Circuit: one\n0\n", "two": "Circuit: two\n0\n"})
    assert (fake_ngspice / "one.log").read_text() == "Circuit: one\n"
    assert (fake_ngspice / "two.log").read_text() == "Circuit: two\n"


@pytest.mark.parametrize("failing", ["one", "two"])
def test_simulate_fails_on_either_exit_code(fake_ngspice, failing):
    decks = {name: f"Circuit: {name}\n{3 if name == failing else 0}\n" for name in ("one", "two")}
    with pytest.raises(BenchError, match=f"{failing}: ngspice exited with 3"):
        model_bench.simulate(fake_ngspice, decks)


def test_simulate_fails_on_an_error_in_a_log(fake_ngspice):
    decks = {"one": "Circuit: one\n0\n", "two": "tran simulation(s) aborted\n0\n"}
    with pytest.raises(BenchError, match="two"):
        model_bench.simulate(fake_ngspice, decks)


# --------------------------------------------------------------------------
# ngspice logs
# --------------------------------------------------------------------------

def test_clean_log_passes():
    model_bench.check_log((CASES / "model_ngspice_clean.log").read_text(), "clock")


def test_error_line_fails():
    with pytest.raises(BenchError, match="no such plot named noise1"):
        model_bench.check_log((CASES / "model_ngspice_error.log").read_text(), "front")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-5",
    "tran simulation(s) aborted",
    "Warning from checkvalid: vector xc.cg is not available or has zero length.",
])
def test_other_failures_fail(line):
    with pytest.raises(BenchError):
        model_bench.check_log(f"Circuit: x\n{line}\n", "deck")


# --------------------------------------------------------------------------
# Frequency tables
# --------------------------------------------------------------------------

def test_reads_ac_table():
    table = model_bench.read_table(CASES / "model_ac.txt", ("zin", "legs"))
    assert table["frequency"].tolist() == pytest.approx([10.0, 12.58925411794167, 15.84893192461114])
    assert table["zin"][0] == pytest.approx(4.638472438128328 + 0.03726593016712756j)
    assert table["zin_open"][0].real == pytest.approx(14942.99763269672)
    assert np.iscomplexobj(table["transimpedance"])


@pytest.mark.parametrize("case, message", [
    ("model_ac_no_legs.txt",  "missing column(s) legs"),
    ("model_ac_garbled.txt",  "non-numeric"),
    ("ngspice_wrdata.txt",    "not 'frequency'"),
    ("wrdata_empty.txt",      "empty"),
    ("no_such_table.txt",     "cannot be read"),
])
def test_bad_table_raises(case, message):
    with pytest.raises(DataError, match=re.escape(message)):
        model_bench.read_table(CASES / case, ("zin", "legs"))


def test_short_row_raises(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" frequency zin zin\n 10 1 2\n 20 1\n")
    with pytest.raises(DataError):
        model_bench.read_table(path, ("zin",))


# --------------------------------------------------------------------------
# Noise tables
# --------------------------------------------------------------------------

def test_noise_totals_keep_elements_only():
    table = model_bench.read_table(CASES / "model_noise.txt", ("onoise_spectrum",))
    totals = model_bench.noise_elements(table)
    assert sorted(totals) == ["onoise.m.xc.xtia.x0.msky130_fd_pr__pfet_01v8",
                              "onoise_r.xc.rvcm", "onoise_r.xel.rs", "onoise_rexc"]
    assert totals["onoise_r.xel.rs"][2] == pytest.approx(1.5e-8)
    assert table["frequency"].tolist() == [100.0, 1000.0, 10000.0]


def test_noise_totals_must_add_up():
    table = model_bench.read_table(CASES / "model_noise_unbalanced.txt", ("onoise_spectrum",))
    with pytest.raises(DataError, match="does not add up"):
        model_bench.noise_elements(table)


def test_noise_table_needs_spectrum():
    table = model_bench.read_table(CASES / "model_noise.txt", ())
    table.pop("onoise_spectrum")
    with pytest.raises(DataError, match="lacks onoise_spectrum"):
        model_bench.noise_elements(table)


@pytest.mark.parametrize("name, tokens", [
    ("onoise.m.xc.xtia.x84.msky130_fd_pr__nfet_01v8", ["xc", "xtia", "x84"]),
    ("onoise_r.xc.xmixi.x1.x0.rbody",                 ["xc", "xmixi", "x1", "x0", "rbody"]),
    ("onoise_r.xel.rct",                              ["xel", "rct"]),
    ("onoise_rexc",                                   ["rexc"]),
])
def test_element_path(name, tokens):
    assert model_bench.element_path(name) == tokens


def test_element_path_refuses_other_vectors():
    with pytest.raises(DataError):
        model_bench.element_path("inoise_spectrum")


# --------------------------------------------------------------------------
# Netlist roles
# --------------------------------------------------------------------------

def test_tia_roles_from_gates_and_filter_chains():
    cells = model_bench.read_subcircuits(CASES / "model_tia.spice")
    roles = model_bench.tia_roles(cells["tia"])
    assert roles == {
        "x0": "current_source", "x1": "common_gate", "x2": "bias", "x4": "replica",
        "x5": "bias", "x6": "bias", "x7": "replica", "x8": "replica", "x9": "replica",
        "x10": "diode", "x11": "replica", "x12": "booster", "x13": "booster",
        "x14": "booster", "x15": "other", "x16": "other",
    }
    assert cells["tia"]["x3"][0] == "cap"


def test_groups_sum_power_of_the_closed_copy():
    totals = {
        "onoise.m.xc.xtia.x0.msky130_fd_pr__pfet_01v8": np.array([3.0]),
        "onoise.m.xc.xtia.x4.msky130_fd_pr__pfet_01v8": np.array([4.0]),
        "onoise.m.xo.xtia.x0.msky130_fd_pr__pfet_01v8": np.array([9.0]),
        "onoise_r.xc.rvcm":                             np.array([2.0]),
        "onoise_r.xel.rs":                              np.array([1.0]),
        "onoise_r.xel.rct":                             np.array([1.0]),
    }
    roles = {"xtia": {"x0": "current_source", "x4": "current_source"},
             "xmirror": {}, "xmixi": {}}
    groups = model_bench.grouped_noise(totals, roles)
    assert groups == {"current_source": pytest.approx([25.0]), "vcm_source": pytest.approx([4.0]),
                      "electrode": pytest.approx([2.0])}


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------

FREQUENCIES = np.geomspace(10, 10e6, 61)


def test_fit_pole_known_answer():
    response = 48e3 / (1 + 1j * FREQUENCIES / 650e3)
    dc, pole = model_bench.fit_pole(FREQUENCIES, response)
    assert dc == pytest.approx(48e3, rel=1e-9)
    assert pole == pytest.approx(650e3, rel=1e-9)


def test_fit_pole_refuses_a_zero():
    response = 48e3 * (1 + 1j * FREQUENCIES / 650e3)
    with pytest.raises(DataError, match="one pole"):
        model_bench.fit_pole(FREQUENCIES, response)


def test_fit_booster_known_answer():
    opened = 15e3 / (1 + 1j * FREQUENCIES / 2e6)
    gain = 3200 / ((1 + 1j * FREQUENCIES / 1.25e3) * (1 + 1j * FREQUENCIES / 6e6))
    a0, slow, fast = model_bench.fit_booster(FREQUENCIES, opened / (1 + gain), opened)
    assert (a0, slow, fast) == (pytest.approx(3200, rel=1e-6), pytest.approx(1.25e3, rel=1e-6),
                                pytest.approx(6e6, rel=1e-6))


def test_fit_noise_known_answer():
    f = np.geomspace(100, 100e3, 16)
    levels, residual = model_bench.fit_noise(f, 1e-24 + 3e-24 * 1e3 / f)
    assert levels == [pytest.approx(1e-24, rel=1e-6), pytest.approx(3e-24, rel=1e-6)]
    assert residual < 1e-6


def test_fit_filtered_noise_finds_the_poles():
    # Poles on the search grid, so the fit is exact
    f = np.geomspace(100, 100e3, 16)
    filter_pole, loop_pole = model_bench.FILTER_POLES[20], model_bench.LOOP_POLES[10]
    low = 1 / (1 + (f / filter_pole) ** 2)
    high = (f / loop_pole) ** 2 / (1 + (f / loop_pole) ** 2)
    density = 5e-25 + 4e-23 * low + 2e-22 * low * high * 1e3 / f
    levels = model_bench.fit_filtered_noise(f, density)
    assert levels[6] == pytest.approx(filter_pole) and levels[7] == pytest.approx(loop_pole)
    assert levels[:6] == pytest.approx([5e-25, 0, 4e-23, 0, 0, 2e-22], rel=1e-6, abs=1e-30)


def test_fit_noise_refuses_negative_density():
    with pytest.raises(DataError, match="negative"):
        model_bench.fit_noise(np.array([1e2, 1e3]), np.array([1e-24, -1e-24]))


# --------------------------------------------------------------------------
# Block runs on synthetic outputs
# --------------------------------------------------------------------------

def test_front_parameters_known_answer(tmp_path):
    f = FREQUENCIES
    opened = 15e3 / (1 + 1j * f / 2e6)
    gain = 3200 / ((1 + 1j * f / 1.25e3) * (1 + 1j * f / 6e6))
    d_node = 48e3 / (1 + 1j * f / 650e3)
    legs = d_node * 2e-5 / (1 + 1j * f / 4.5e6)
    write_complex(tmp_path / "ac.txt", f, {
        "zin": opened / (1 + gain), "zin_open": opened, "d_node": d_node, "legs": legs,
        "transimpedance": -82e3 * legs / (1 + 1j * f / 950e3)})
    (tmp_path / "model_front.log").write_text(
        "pad_offset_mv = 1.1e-01\nleg_dc_ua = 4.8\nreplica_dc_ua = 4.8\noutput_dc_v = 1.4\n")

    values, measured = model_bench.front_parameters(tmp_path)
    expected = dict(open_loop_impedance=15e3, open_loop_pole=2e6, booster_gain=3200,
                    booster_pole=1.25e3, booster_second_pole=6e6, d_resistance=48e3,
                    d_pole=650e3, leg_transconductance=2e-5, mirror_pole=4.5e6,
                    bias_current=4.8e-6 / 0.96, load_resistance=82e3, output_pole=950e3)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-4), name
    assert measured["pad_offset_mv"] == pytest.approx(0.11)


def test_front_parameters_need_the_log(tmp_path):
    write_complex(tmp_path / "ac.txt", FREQUENCIES, {
        name: np.ones_like(FREQUENCIES) for name in
        ("zin", "zin_open", "d_node", "legs", "transimpedance")})
    with pytest.raises(DataError, match="cannot be read"):
        model_bench.front_parameters(tmp_path)


def clock_wave(delay, skew=0.0, phase_deg=-14.0, amplitude=0.3e-6, r_load=82e3):
    """Clock run of an ideal quad: LO edges 1 ns long, LOI from the plan's
    reference edge plus delay, LOQ a quarter period later plus skew. The
    switching falls midway through each edge, 0.5 ns after its start."""
    edge = model.reference_edge(F_PLAN, model_bench.RESET_PERIODS * PERIOD) + delay
    corners = np.concatenate([edge + np.arange(-5, 15) * PERIOD / 2,
                              edge + skew + PERIOD / 4 + np.arange(-5, 15) * PERIOD / 2])
    t = np.concatenate([np.linspace(0, 9 * PERIOD, 9 * 2000 + 1), corners, corners + 1e-9])
    t = np.unique(np.round(t, 13))
    t = t[(t >= 0) & (t <= 9 * PERIOD)]

    def clock(start):
        phase = ((t - start) / PERIOD) % 1.0
        ramp = np.clip(phase * PERIOD / 1e-9, 0, 1)
        fall = np.clip((phase - 0.5) * PERIOD / 1e-9, 0, 1)
        return 1.8 * np.where(phase < 0.5, ramp, 1 - fall)

    on = t > model_bench.ON_PERIODS * PERIOD
    signal = np.where(on, amplitude * np.cos(2 * np.pi * F_PLAN * t + math.radians(phase_deg)), 0)
    leg_s, leg_r = 5e-6 + signal, np.full_like(t, 5e-6)
    wave = {"time": t}
    for name, start in (("i", edge), ("q", edge + PERIOD / 4 + skew)):
        lo = clock(start)
        lob = 1.8 - lo
        wave[f"v(lo{name})"], wave[f"v(lo{name}b)"] = lo, lob
        high = lo > lob
        wave[f"v(out{name}p)"] = 1.8 - r_load * np.where(high, leg_s, leg_r)
        wave[f"v(out{name}n)"] = 1.8 - r_load * np.where(high, leg_r, leg_s)
        wave[f"i(vps{name})"], wave[f"i(vpr{name})"] = -leg_s, -leg_r
    return wave


def write_wave(path, wave):
    names = list(wave)
    write_columns(path, names, [wave[name] for name in names])


def test_clock_parameters_known_answer(tmp_path):
    write_wave(tmp_path / "clock.txt", clock_wave(delay=0.93e-6))
    values = model_bench.clock_parameters(tmp_path, 82e3)
    assert values["lo_delay"] == pytest.approx(0.93e-6 + 0.5e-9, abs=0.2e-9)
    assert values["quadrature_error"] == pytest.approx(0.0, abs=2e-3)
    assert values["conversion_efficiency"] == pytest.approx(1.0, abs=2e-3)
    assert values["conversion_phase"] == pytest.approx(0.0, abs=0.05)
    assert abs(values["output_offset_i"]) < 1e-9


def test_clock_parameters_see_q_lag(tmp_path):
    write_wave(tmp_path / "clock.txt", clock_wave(delay=0.5e-6, skew=100e-9))
    values = model_bench.clock_parameters(tmp_path, 82e3)
    assert values["quadrature_error"] == pytest.approx(0.36, abs=1e-3)
    assert values["lo_delay"] == pytest.approx(0.5e-6 + 0.5e-9, abs=0.2e-9)


def test_clock_parameters_need_every_column(tmp_path):
    wave = clock_wave(delay=0.5e-6)
    wave.pop("i(vprq)")
    write_wave(tmp_path / "clock.txt", wave)
    with pytest.raises(DataError, match="i\\(vprq\\)"):
        model_bench.clock_parameters(tmp_path, 82e3)


def test_large_signal_parameters_known_answer(tmp_path):
    f = model_bench.LARGE_SIGNAL_FREQUENCY
    t = np.linspace(0, 9 / f, 9 * 800 + 1)
    beta = complex(-0.04, -0.02)
    wave = {"time": t}
    for copy, probe, amplitude in (("xe", "vprobe", 1.94e-6), ("xk", "vprobk", 0.4e-6)):
        gain = 0.98 * cmath.exp(-0.17j) * (1 + beta * (amplitude / 5e-6) ** 2)
        pad = amplitude * np.cos(2 * np.pi * f * t + 0.3)
        leg = abs(gain) * amplitude * np.cos(2 * np.pi * f * t + 0.3 + cmath.phase(gain))
        wave[f"i({probe})"] = pad
        wave[f"i(v.{copy}.vpsi)"] = -(5e-6 + leg)
        wave[f"i(v.{copy}.vpri)"] = np.full_like(t, -5e-6)
    write_wave(tmp_path / "large.txt", wave)
    values = model_bench.large_signal_parameters(tmp_path, 5e-6)
    assert complex(values["large_signal_real"], values["large_signal_imag"]) == pytest.approx(beta, rel=1e-3)


def channel_wave(t, current, lo_delay=CENTRED):
    """Channel outputs with the CK4 and LO clocks of the divider's logic view."""
    wave = mixer_outputs(t, F_PLAN, current, lo_delay=lo_delay)
    wave.update(clock_waves(t, F_PLAN, lo_delay=lo_delay, vdd=1.8))
    return wave


@pytest.mark.parametrize("phase_deg", [-11.95, 75.7, -150.0])
def test_channel_phase_known_answer(tmp_path, phase_deg):
    start = model_bench.ON_PERIODS * PERIOD
    t = time_grid(F_PLAN, 9 * PERIOD, points_per_cycle=4000, lo_delay=CENTRED)
    write_wave(tmp_path / "channel.txt", channel_wave(t, tone(0.3e-6, phase_deg, F_PLAN, start=start)))
    assert model_bench.channel_phase(tmp_path, 1.8) == pytest.approx(phase_deg, abs=0.02)


def test_channel_phase_needs_a_signal(tmp_path):
    t = time_grid(F_PLAN, 9 * PERIOD, lo_delay=CENTRED)
    write_wave(tmp_path / "channel.txt", channel_wave(t, lambda t: 0 * t))
    with pytest.raises(DataError, match="no electrode signal"):
        model_bench.channel_phase(tmp_path, 1.8)


@pytest.mark.parametrize("column", [posts.CLOCK, posts.LO[1]])
def test_channel_phase_needs_the_lo_clocks(tmp_path, column):
    start = model_bench.ON_PERIODS * PERIOD
    t = time_grid(F_PLAN, 9 * PERIOD, lo_delay=CENTRED)
    wave = channel_wave(t, tone(0.3e-6, 10.0, F_PLAN, start=start))
    del wave[column]
    write_wave(tmp_path / "channel.txt", wave)
    with pytest.raises(DataError, match="missing column"):
        model_bench.channel_phase(tmp_path, 1.8)


def test_channel_phase_refuses_a_stopped_lo(tmp_path):
    start = model_bench.ON_PERIODS * PERIOD
    t = time_grid(F_PLAN, 9 * PERIOD, lo_delay=CENTRED)
    wave = channel_wave(t, tone(0.3e-6, 10.0, F_PLAN, start=start))
    wave[posts.LO[2]] = np.zeros_like(t)
    write_wave(tmp_path / "channel.txt", wave)
    with pytest.raises(DataError, match="no LO clock rises"):
        model_bench.channel_phase(tmp_path, 1.8)


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.main([])
    assert stop.value.code == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_refuses_an_unknown_argument(capsys):
    with pytest.raises(SystemExit) as stop:
        model_bench.main(["--tight"])
    assert stop.value.code == 2
    assert "usage" in capsys.readouterr().err


def test_channel_deck_runs_the_logic_view():
    text = model_bench.deck_text(model_bench.CHANNEL_DECK, "header.spice", "cells.spice")
    assert re.search(r"^xdut .* receiver_logic$", text, re.MULTILINE)
    assert "cells/divider_logic.spice" in text
    assert "rtl/cosim/build.sh" in text
    assert text.count("\ntran ") == 1
    for name in (posts.CLOCK, *posts.LO):
        assert name in text.split("wrdata channel.txt")[1].splitlines()[0]


def test_tight_channel_deck_is_ten_times_tighter():
    text = model_bench.deck_text(model_bench.CHANNEL_DECK, "header.spice", "cells.spice")
    tight = model_bench.tighten(text)
    assert "reltol=1e-05 abstol=1e-14 vntol=1e-08" in tight
    assert f"let t_max = (period/{model_bench.CHANNEL_STEPS_A_PERIOD})/10" in tight
