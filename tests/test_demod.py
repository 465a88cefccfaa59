# ==========================================================================
# test_demod.py   Demodulation on synthetic mixer outputs
# ==========================================================================

import cmath
import math
import re

import numpy as np
import pytest

from primereceiver import demod, electrode
from primereceiver.waveforms import DataError

F_TEST    = 10e3
R_LOAD    = 82e3
EXCITE    = 20e-3
COMMON    = 1.2
VCM       = 1.25

# LOI centred on the phase reference, so a current A cos(wt + phi) gives
# V = (2/pi) R A exp(j phi) before calibration.
CENTRED = -0.25


# --------------------------------------------------------------------------
# Synthetic lock-in
# --------------------------------------------------------------------------

def time_grid(f, t_stop, points_per_cycle=400, lo_delay=0.0, seed=1):
    """Jittered grid with points either side of each LO edge, as breakpoints give."""
    rng = np.random.default_rng(seed)
    count = int(round(t_stop * f * points_per_cycle))
    step = t_stop / count
    t = np.linspace(0.0, t_stop, count + 1)
    t[1:-1] += rng.uniform(-0.4, 0.4, count - 1) * step
    edges = (lo_delay + np.arange(-8, int(4 * f * t_stop) + 8) / 4) / f
    edges = edges[(edges > step) & (edges < t_stop - step)]
    return np.unique(np.concatenate((t, edges - 1e-6 * step, edges + 1e-6 * step)))


def lo_signs(t, f, lo_delay):
    """Signs of LOI and LOQ in the divider's order.

    LOI is high for half a period from lo_delay (in periods), and LOQ rises
    a quarter period after LOI.
    """
    loi = np.where((t * f - lo_delay) % 1.0 < 0.5, 1.0, -1.0)
    loq = np.where((t * f - lo_delay - 0.25) % 1.0 < 0.5, 1.0, -1.0)
    return loi, loq


def tone(amplitude, phase_deg, f, start=0.0):
    def current(t):
        wave = amplitude * np.cos(2 * np.pi * f * t + math.radians(phase_deg))
        return np.where(t >= start, wave, 0.0)
    return current


def mixer_outputs(t, f, current, lo_delay=CENTRED, offsets=(0, 0, 0, 0),
                  r_load=R_LOAD, lo_order=1):
    """Double-balanced mixer outputs, R i(t) sign(LO) split across each pair.

    lo_order = -1 makes LOQ lead instead, the wrong order for this divider.
    """
    loi, loq = lo_signs(t, f, lo_delay)
    if lo_order < 0:
        _, loq = lo_signs(t, f, lo_delay - 0.5)
    i = current(t)
    vi, vq = r_load * i * loi, r_load * i * loq
    return {
        "time":     t,
        "v(outip)": COMMON + offsets[0] + vi / 2,
        "v(outin)": COMMON + offsets[1] - vi / 2,
        "v(outqp)": COMMON + offsets[2] + vq / 2,
        "v(outqn)": COMMON + offsets[3] - vq / 2,
    }


def booster_inputs(t, f, offset, excite_start=np.inf, excite_shift=0.2e-3):
    """v(xdut.sense) and v(vcmp) of a booster with the given input offset.

    Sense carries 30 uV of ripple at f, which only whole cycles remove, and
    moves by excite_shift once the excitation starts, so an average over
    the on window would read the wrong offset.
    """
    ripple = 30e-6 * np.sin(2 * np.pi * f * t + 0.7)
    shift = np.where(t >= excite_start, excite_shift, 0.0)
    return {
        "v(xdut.sense)": VCM + offset + ripple + shift,
        "v(vcmp)":       np.full_like(t, VCM),
    }


def expected_output(amplitude, phase_deg, r_load=R_LOAD):
    return 2 / np.pi * r_load * amplitude * cmath.exp(1j * math.radians(phase_deg))


# --------------------------------------------------------------------------
# Whole-cycle average
# --------------------------------------------------------------------------

def test_average_of_ramp_is_exact_on_jittered_grid():
    t = time_grid(F_TEST, 12 / F_TEST, points_per_cycle=37)
    start = 1.2345e-4
    mean = demod.cycle_average(t, 3 * t + 1, F_TEST, start, 5)
    assert mean == pytest.approx(3 * (start + 2.5 / F_TEST) + 1, rel=1e-12)


def test_average_removes_whole_cycles_of_a_tone():
    t = time_grid(F_TEST, 12 / F_TEST, points_per_cycle=200, seed=7)
    x = 0.4 + 0.3 * np.sin(2 * np.pi * F_TEST * t + 0.9)
    assert demod.cycle_average(t, x, F_TEST, 1.37e-4, 10) == pytest.approx(0.4, abs=1e-6)


def test_window_ending_on_last_point_is_accepted():
    t = time_grid(F_TEST, 10 / F_TEST)
    assert demod.cycle_average(t, np.ones_like(t), F_TEST, 0.0, 10) == pytest.approx(1.0)


@pytest.mark.parametrize("start, cycles, message", [
    (2e-4,   2.5,  "whole"),
    (2e-4,   0,    "whole"),
    (-1e-5,  2,    "not inside"),
    (9e-4,   2,    "not inside"),
])
def test_bad_window_raises(start, cycles, message):
    t = time_grid(F_TEST, 10 / F_TEST)
    with pytest.raises(ValueError, match=message):
        demod.cycle_average(t, np.ones_like(t), F_TEST, start, cycles)


def test_sparse_window_raises():
    t = np.linspace(0, 10 / F_TEST, 41)
    with pytest.raises(ValueError, match="time points"):
        demod.cycle_average(t, np.ones_like(t), F_TEST, 0.0, 10)


# --------------------------------------------------------------------------
# Phase and amplitude
# --------------------------------------------------------------------------

@pytest.mark.parametrize("phase_deg", [60.0, -120.0, 150.0, -30.0])
def test_known_phase_and_amplitude(phase_deg):
    amplitude = 0.31e-6
    t = time_grid(F_TEST, 12 / F_TEST)
    wave = mixer_outputs(t, F_TEST, tone(amplitude, phase_deg, F_TEST))
    output = demod.demodulate(wave, F_TEST, 1 / F_TEST, 10)
    assert math.degrees(cmath.phase(output)) == pytest.approx(phase_deg, abs=0.01)
    assert abs(output) == pytest.approx(2 / np.pi * R_LOAD * amplitude, rel=1e-4)


def test_positive_phase_gives_positive_imaginary_part():
    t = time_grid(F_TEST, 12 / F_TEST)
    wave = mixer_outputs(t, F_TEST, tone(1e-6, 60.0, F_TEST))
    output = demod.demodulate(wave, F_TEST, 1 / F_TEST, 10)
    assert output.real > 0 and output.imag > 0
    assert output.imag / output.real == pytest.approx(math.sqrt(3), rel=1e-4)


def test_wrong_lo_order_conjugates():
    t = time_grid(F_TEST, 12 / F_TEST)
    wave = mixer_outputs(t, F_TEST, tone(1e-6, 60.0, F_TEST), lo_order=-1)
    output = demod.demodulate(wave, F_TEST, 1 / F_TEST, 10)
    assert math.degrees(cmath.phase(output)) == pytest.approx(-60.0, abs=0.01)


def test_missing_output_raises():
    t = time_grid(F_TEST, 12 / F_TEST)
    wave = mixer_outputs(t, F_TEST, tone(1e-6, 0.0, F_TEST))
    del wave["v(outqn)"]
    with pytest.raises(DataError, match="v\\(outqn\\)"):
        demod.demodulate(wave, F_TEST, 1 / F_TEST, 10)


# --------------------------------------------------------------------------
# Off subtraction and calibration
# --------------------------------------------------------------------------

def test_unequal_offsets_are_removed():
    offsets = (1.3e-3, -0.4e-3, 0.7e-3, 2.1e-3)
    t = time_grid(F_TEST, 24 / F_TEST)
    on_start = 13 / F_TEST
    wave = mixer_outputs(t, F_TEST, tone(0.5e-6, 35.0, F_TEST, start=on_start),
                         offsets=offsets)
    off = demod.demodulate(wave, F_TEST, 1 / F_TEST, 10)
    on = demod.demodulate(wave, F_TEST, on_start, 10)
    assert off.real == pytest.approx(1.7e-3, rel=1e-6)
    assert off.imag == pytest.approx(1.4e-3, rel=1e-6)
    assert on - off == pytest.approx(expected_output(0.5e-6, 35.0), rel=1e-4)


def _on_and_off(current_amplitude, phase_deg, offsets, lo_delay, channel):
    """On and off outputs of one transient through a channel of complex gain."""
    gain, lag_deg = abs(channel), math.degrees(cmath.phase(channel))
    on_start = 13 / F_TEST
    t = time_grid(F_TEST, 24 / F_TEST, lo_delay=lo_delay)
    current = tone(gain * current_amplitude, phase_deg + lag_deg, F_TEST, start=on_start)
    wave = mixer_outputs(t, F_TEST, current, lo_delay=lo_delay, offsets=offsets)
    return (demod.demodulate(wave, F_TEST, on_start, 10),
            demod.demodulate(wave, F_TEST, 1 / F_TEST, 10))


CHANNEL = 0.93 * cmath.exp(-1j * math.radians(14.0))


def test_calibration_against_resistor_gives_known_admittance():
    cal_on, cal_off = _on_and_off(EXCITE / demod.R_CAL, 0.0, (1e-3, 0, 0, 0.5e-3),
                                  0.137, CHANNEL)
    el_on, el_off = _on_and_off(EXCITE / 100e3, 0.0, (1e-3, 0, 0, 0.5e-3), 0.137, CHANNEL)
    admittance = demod.admittance(el_on, cal_on, el_off, cal_off)
    assert admittance == pytest.approx(10e-6 + 0j, rel=1e-4)


def test_calibration_gives_electrode_admittance():
    target = complex(electrode.admittance(F_TEST, 27.0))
    offsets = (-2e-3, 1e-3, 0.3e-3, -0.8e-3)
    cal_on, cal_off = _on_and_off(EXCITE / demod.R_CAL, 0.0, offsets, 0.61, CHANNEL)
    el_on, el_off = _on_and_off(EXCITE * abs(target), math.degrees(cmath.phase(target)),
                                offsets, 0.61, CHANNEL)
    admittance = demod.admittance(el_on, cal_on, el_off, cal_off)
    assert abs(admittance) == pytest.approx(abs(target), rel=1e-4)
    assert math.degrees(cmath.phase(admittance)) == pytest.approx(
        math.degrees(cmath.phase(target)), abs=0.01)
    assert math.degrees(cmath.phase(admittance)) > 70


def test_one_shared_off_result():
    off = 0.5 + 0.5j
    assert demod.admittance(3 + 2j, 1 + 1j, off) == pytest.approx(
        (2.5 + 1.5j) / (0.5 + 0.5j) / demod.R_CAL)


def test_zero_calibration_signal_raises():
    with pytest.raises(ValueError, match="calibration"):
        demod.admittance(1 + 1j, 0.2j, 0.2j)


# --------------------------------------------------------------------------
# Booster input offset
# --------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_input_offset_known_answer(offset):
    t = time_grid(F_TEST, 24 / F_TEST)
    wave = {"time": t, **booster_inputs(t, F_TEST, offset, excite_start=12.5 / F_TEST)}
    assert demod.input_offset(wave, F_TEST, 1 / F_TEST, 10) == pytest.approx(offset, abs=1e-9)
    assert demod.input_offset(wave, F_TEST, 13 / F_TEST, 10) == pytest.approx(
        offset + 0.2e-3, abs=1e-9)


def test_input_offset_needs_whole_cycles():
    t = time_grid(F_TEST, 12 / F_TEST)
    wave = {"time": t, **booster_inputs(t, F_TEST, 0.4e-3)}
    with pytest.raises(ValueError, match="whole"):
        demod.input_offset(wave, F_TEST, 1 / F_TEST, 2.5)


@pytest.mark.parametrize("column", ["v(xdut.sense)", "v(vcmp)"])
def test_input_offset_missing_column_raises(column):
    t = time_grid(F_TEST, 12 / F_TEST)
    wave = {"time": t, **booster_inputs(t, F_TEST, 0.4e-3)}
    del wave[column]
    with pytest.raises(DataError, match=re.escape(column)):
        demod.input_offset(wave, F_TEST, 1 / F_TEST, 10)


# --------------------------------------------------------------------------
# Excitation-off agreement
# --------------------------------------------------------------------------

def test_input_offset_drift_within_limit():
    offsets = {"cal": 0.4e-3, "el": 0.4e-3 + 8e-6}
    assert demod.check_input_offset_drift(offsets) == pytest.approx(8e-6)


@pytest.mark.parametrize("offsets, pair", [
    ({"cal": 0.0, "el": 12e-6},                  "'cal' and 'el'"),
    ({"cal": 12e-6, "el": 0.0},                  "'cal' and 'el'"),
    ({"a": 0.0, "b": -4e-6, "c": 11e-6},         "'b' and 'c'"),
    ({"c": 11e-6, "b": -4e-6, "a": 0.0},         "'c' and 'b'"),
])
def test_input_offset_drift_over_limit_raises(offsets, pair):
    with pytest.raises(demod.OffDriftError,
                       match=f"input_offset_drift_uv = 1[25].000 .*{pair}"):
        demod.check_input_offset_drift(offsets)


@pytest.mark.parametrize("offsets", [
    {"x": 0.4e-3, "y": 0.4e-3 + 2e-6, "z": 0.4e-3 - 7e-6},
    {"x": 0.4e-3 - 7e-6, "y": 0.4e-3 + 2e-6, "z": 0.4e-3},
])
def test_input_offset_drift_picks_largest_in_either_order(offsets):
    assert demod.input_offset_drift(offsets)[0] == pytest.approx(9e-6)


def test_input_offset_drift_needs_two_transients():
    with pytest.raises(ValueError, match="two"):
        demod.input_offset_drift({"el": 0.4e-3})


def test_off_drift_value():
    offsets = {"cal": complex(1e-3, -2e-3), "el": complex(1e-3 + 8e-6, -2e-3)}
    assert demod.off_drift(offsets) == (pytest.approx(8e-6), "VI of 'cal' and 'el'")


@pytest.mark.parametrize("offsets, part, pair", [
    ({"cal": 0j, "el": complex(3e-6, 12e-6)},             "VQ", "'cal' and 'el'"),
    ({"cal": 0j, "el": complex(12e-6, 3e-6)},             "VI", "'cal' and 'el'"),
    ({"a": 0j, "b": complex(4e-6, 0), "c": complex(15e-6, 0)}, "VI", "'a' and 'c'"),
    ({"c": complex(15e-6, 0), "b": complex(4e-6, 0), "a": 0j}, "VI", "'c' and 'a'"),
])
def test_off_drift_over_limit_is_reported(offsets, part, pair):
    drift, worst = demod.off_drift(offsets)
    assert drift == pytest.approx(12e-6 if len(offsets) == 2 else 15e-6)
    assert worst == f"{part} of {pair}"


@pytest.mark.parametrize("offsets", [
    {"x": 0j, "y": complex(2e-6, 0), "z": complex(9e-6, 0)},
    {"x": complex(9e-6, 0), "y": complex(2e-6, 0), "z": 0j},
])
def test_off_drift_picks_largest_in_either_order(offsets):
    assert demod.off_drift(offsets)[0] == pytest.approx(9e-6)


def test_off_drift_needs_two_transients():
    with pytest.raises(ValueError, match="two"):
        demod.off_drift({"el": 0j})


# --------------------------------------------------------------------------
# Wait after switch-on
# --------------------------------------------------------------------------

def randles_switch_on(amplitude, f, start, temp_c):
    """Current of the Randles cell at temp_c for a sine of amplitude that
    starts at a rising zero crossing at start, with the double layer
    uncharged: the steady tone plus its decaying switch-on transient."""
    cell = electrode.elements(temp_c)
    omega = 2 * np.pi * f
    tau = electrode.switch_on_time_constant(temp_c)
    inner = 1 / (1 / cell.r_ct + 1j * omega * cell.c_dl)
    ratio = inner / (cell.r_s + inner)

    def current(t):
        age = np.maximum(t - start, 0.0)
        drive = amplitude * np.sin(omega * age)
        steady = np.imag(amplitude * ratio * np.exp(1j * omega * age))
        start_value = np.imag(amplitude * ratio)
        layer = steady - start_value * np.exp(-age / tau)
        return np.where(t >= start, (drive - layer) / cell.r_s, 0.0)
    return current


def test_switch_on_time_constant_known_answer():
    # C_DL (250.1 pF) with R_S (8.28 kOhm) parallel R_CT (517 kOhm) at 27 C
    assert electrode.switch_on_time_constant(27.0) == pytest.approx(2.038e-6, rel=2e-3)


def test_switch_on_wait_in_periods():
    assert electrode.switch_on_wait(100e3, 27.0) == pytest.approx(1.427, rel=2e-3)
    assert electrode.switch_on_wait(100e3, 0.0) == pytest.approx(2.847, rel=2e-3)
    assert electrode.switch_on_wait(10e3, 27.0) == pytest.approx(0.1427, rel=2e-3)
    assert electrode.switch_on_wait(100e3, 27.0, time_constants=1) == pytest.approx(
        0.2038, rel=2e-3)


@pytest.mark.parametrize("frequency", [0.0, -1.0, math.nan])
def test_switch_on_wait_needs_a_frequency(frequency):
    with pytest.raises(ValueError, match="not positive"):
        electrode.switch_on_wait(frequency, 27.0)


@pytest.mark.parametrize("temp_c", [0.0, 27.0])
def test_wait_after_switch_on_removes_the_transient(temp_c):
    f = 100e3
    start = 2 / f
    wait = electrode.switch_on_wait(f, temp_c)
    t = time_grid(f, start + (math.ceil(wait) + 2) / f, points_per_cycle=4000)
    wave = mixer_outputs(t, f, randles_switch_on(EXCITE, f, start, temp_c))
    steady = mixer_outputs(t, f, randles_switch_on(EXCITE, f, -1e3, temp_c))
    reference = demod.demodulate(steady, f, start + 1 / f, 1)

    early = demod.demodulate_after(wave, f, start, 0.25, 1)
    settled = demod.demodulate_after(wave, f, start, wait, 1)
    assert abs(cmath.phase(early / reference)) > math.radians(1.0)
    assert abs(settled / reference - 1) < 1e-3
    assert abs(cmath.phase(settled / reference)) < math.radians(0.02)
    assert abs(reference) == pytest.approx(
        abs(electrode.admittance(f, temp_c)) * EXCITE * R_LOAD * 2 / math.pi, rel=1e-5)


def test_wait_is_counted_from_switch_on_in_periods():
    f = 10e3
    t = time_grid(f, 5 / f)
    wave = mixer_outputs(t, f, tone(1e-6, 30.0, f, start=2 / f))
    assert demod.demodulate_after(wave, f, 2 / f, 1.0, 1) == pytest.approx(
        demod.demodulate(wave, f, 3 / f, 1))
    assert abs(demod.demodulate_after(wave, f, 0.0, 1.0, 1)) < 1e-9


@pytest.mark.parametrize("wait", [-0.25, math.nan, math.inf])
def test_bad_wait_after_switch_on_raises(wait):
    f = 10e3
    t = time_grid(f, 5 / f)
    wave = mixer_outputs(t, f, tone(1e-6, 30.0, f))
    with pytest.raises(ValueError, match="wait"):
        demod.demodulate_after(wave, f, 1 / f, wait, 1)
