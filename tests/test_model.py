# ==========================================================================
# test_model.py   Channel model equations and parameter file
# ==========================================================================

import cmath
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from primereceiver import demod, electrode, model
from primereceiver.model import ParameterError, Parameters

CASES = Path(__file__).parent / "cases"
F_PLAN = 10e3
T_RESET = 2.125 / F_PLAN
FAR = 1e15          # Hz, a pole that never acts
FOUR_KT = 4 * model.BOLTZMANN * (27 + model.ZERO_CELSIUS)


def ideal(**changes):
    """Channel with no poles, no Zin, no delay and no noise, R_L = 82 kOhm."""
    values = {field.name: 0.0 for field in dataclasses.fields(Parameters)}
    values.update(
        temperature=27.0, supply=1.8,
        open_loop_impedance=10e3, open_loop_pole=FAR,
        booster_gain=1e12, booster_pole=FAR, booster_second_pole=FAR,
        d_resistance=1.0, d_pole=FAR, leg_transconductance=1.0, mirror_pole=FAR,
        bias_current=5e-6, large_signal_frequency=100e3,
        load_resistance=82e3, output_pole=FAR,
        conversion_efficiency=1.0, lo_frequency=F_PLAN,
        bias_filter_pole=1e3, replica_filter_pole=1e3, bias_loop_pole=1e3,
        replica_loop_pole=1e3,
    )
    values.update(changes)
    return Parameters(**values)


def degrees(value):
    return math.degrees(cmath.phase(complex(value)))


# --------------------------------------------------------------------------
# Input stage
# --------------------------------------------------------------------------

def test_zin_is_open_loop_over_one_plus_loop_gain():
    p = ideal(open_loop_impedance=10e3, booster_gain=99.0)
    assert complex(model.input_impedance(p, 1e3)) == pytest.approx(100.0, rel=1e-9)


def test_zin_of_one_pole_booster_is_inductive():
    # GBW 1 MHz: at 100 kHz Zin is near R f / GBW = 1 kOhm, leading by 84 deg
    p = ideal(open_loop_impedance=10e3, booster_gain=1000.0, booster_pole=1e3)
    zin = complex(model.input_impedance(p, 100e3))
    expected = 10e3 / (1 + 1000 / (1 + 100j))
    assert zin == pytest.approx(expected, rel=1e-9)
    assert abs(zin) == pytest.approx(994.0, rel=1e-3)
    assert degrees(zin) == pytest.approx(83.7, abs=0.1)


def test_second_booster_pole_adds_phase_lag():
    p = ideal(booster_gain=1000.0, booster_pole=1e3, booster_second_pole=1e6)
    gain = complex(model.booster_gain(p, 1e6))
    assert degrees(gain) == pytest.approx(-90 + math.degrees(math.atan(1e-3)) - 45, abs=1e-6)


# --------------------------------------------------------------------------
# Current path
# --------------------------------------------------------------------------

def test_d_pole_gives_45_degrees_at_its_frequency():
    p = ideal(d_resistance=48e3, d_pole=600e3)
    value = complex(model.d_transfer(p, 600e3))
    assert degrees(value) == pytest.approx(-45.0, abs=1e-9)
    assert abs(value) == pytest.approx(48e3 / math.sqrt(2), rel=1e-12)


def test_current_transfer_multiplies_d_and_mirror():
    p = ideal(d_resistance=50e3, d_pole=500e3, leg_transconductance=2e-5, mirror_pole=5e6)
    k = complex(model.current_transfer(p, 10e3))
    assert abs(k) == pytest.approx(1.0, rel=1e-3)
    assert degrees(k) == pytest.approx(-math.degrees(math.atan(0.02) + math.atan(0.002)), abs=1e-9)


def test_large_signal_term_scales_with_amplitude_and_frequency_squared():
    p = ideal(large_signal_real=-0.04, large_signal_imag=0.01)
    at_bias = complex(model.current_transfer(p, 100e3, amplitude=5e-6))
    assert at_bias == pytest.approx(1 - 0.04 + 0.01j, rel=1e-9)
    half = complex(model.current_transfer(p, 50e3, amplitude=2.5e-6))
    assert half == pytest.approx(1 + (-0.04 + 0.01j) / 16, rel=1e-9)


# --------------------------------------------------------------------------
# Mixers and LO
# --------------------------------------------------------------------------

def test_reference_edge_is_the_first_after_the_release():
    assert model.reference_edge(F_PLAN, T_RESET) == pytest.approx(2.25 / F_PLAN)
    assert model.reference_edge(F_PLAN, 2.25 / F_PLAN + 1e-9) == pytest.approx(2.5 / F_PLAN)


def test_conversion_gain_is_two_over_pi_load():
    p = ideal(load_resistance=82e3)
    assert model.conversion_gain(p) == pytest.approx(2 / math.pi * 82e3, rel=1e-12)


@pytest.mark.parametrize("phase_deg", [0.0, 30.0, -75.7, 150.0])
def test_bench_plan_reads_current_phase(phase_deg):
    # With no delay the plan puts LOI where V = (2/pi) R_L A exp(j phi)
    p = ideal()
    current = 1e-6 * cmath.exp(1j * math.radians(phase_deg))
    phase_i, phase_q = model.lo_phases(p, F_PLAN, T_RESET)
    value = complex(model.demodulate(p, current, phase_i, phase_q))
    assert value == pytest.approx(2 / math.pi * 82e3 * current, rel=1e-9)


def test_demodulate_matches_switched_loads_and_demod():
    # Outputs of a physical quad: the leg current pulls down the output that
    # its LO selects. The whole-cycle average of demod must give the model.
    p = ideal(lo_delay=0.93e-6)
    phase_deg, amplitude, r_load = -14.3, 0.3e-6, 82e3
    period = 1 / F_PLAN
    t = np.linspace(0, 9 * period, 9 * 4000 + 1)
    edge = model.reference_edge(F_PLAN, T_RESET) + p.lo_delay
    loi = np.where(((t - edge) / period) % 1 < 0.5, 1.0, -1.0)
    loq = np.where(((t - edge) / period - 0.25) % 1 < 0.5, 1.0, -1.0)
    i = amplitude * np.cos(2 * np.pi * F_PLAN * t + math.radians(phase_deg))
    wave = {"time": t, "v(outip)": -r_load * i * loi / 2, "v(outin)": r_load * i * loi / 2,
            "v(outqp)": -r_load * i * loq / 2, "v(outqn)": r_load * i * loq / 2}
    measured = demod.demodulate(wave, F_PLAN, 7 * period, 2)

    phase_i, phase_q = model.lo_phases(p, F_PLAN, T_RESET)
    current = amplitude * cmath.exp(1j * math.radians(phase_deg))
    assert complex(model.demodulate(p, current, phase_i, phase_q)) == pytest.approx(measured, rel=2e-3)


def test_lo_delay_turns_raw_phase_forward():
    admittance = 1 / 50e3
    early = model.raw_phase(ideal(), F_PLAN, admittance, T_RESET)
    late = model.raw_phase(ideal(lo_delay=1e-6), F_PLAN, admittance, T_RESET)
    assert early == pytest.approx(-90.0, abs=1e-6)
    assert late - early == pytest.approx(3.6, abs=1e-6)


def test_raw_phase_of_electrode_with_d_pole():
    p = ideal(d_pole=100e3)
    admittance = complex(electrode.admittance(F_PLAN, 27.0))
    source = 1 / admittance + model.R_EXCITATION
    expected = -90 - degrees(source) - math.degrees(math.atan(0.1))
    assert model.raw_phase(p, F_PLAN, admittance, T_RESET) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(-20.03, abs=0.01)


def test_lo_phases_refuse_another_frequency():
    with pytest.raises(ValueError, match="measured at 10000 Hz"):
        model.lo_phases(ideal(), 20e3, T_RESET)


def test_quadrature_error_shows_in_q_output():
    p = ideal(quadrature_error=0.5)
    phase_i, phase_q = model.lo_phases(p, F_PLAN, T_RESET)
    value = complex(model.demodulate(p, 1e-6, phase_i, phase_q))
    gain = 2 / math.pi * 82e3 * 1e-6
    assert value.real == pytest.approx(gain, rel=1e-9)
    assert -value.imag == pytest.approx(-gain * math.sin(math.radians(0.5)), rel=1e-9)


# --------------------------------------------------------------------------
# Calibration
# --------------------------------------------------------------------------

def test_calibration_leaves_the_zin_error():
    # Zin = 1 kOhm real: Y = (R_cal + Zin + R_exc) / (1/Y + Zin + R_exc) / R_cal
    p = ideal(open_loop_impedance=1e3, booster_gain=0.0)
    admittance = 1 / 10e3
    measured = complex(model.calibrated_admittance(p, 1e3, admittance))
    series = 1e3 / (1 + 1j * 2 * math.pi * 1e3 * model.C_PAD * 1e3) + model.R_EXCITATION
    expected = (50e3 + series) / (10e3 + series) / 50e3
    assert measured == pytest.approx(expected, rel=1e-9)
    assert abs(measured) * 10e3 - 1 == pytest.approx(-0.0734, abs=1e-4)


def test_calibration_resistor_tolerance_passes_straight_through():
    p = ideal()
    # A resistor 1 % above its value draws 1 % less current, so Y reads 1 % high
    magnitude, phase = model.calibrated_error(p, 10e3, r_cal_true=50e3 * 1.01)
    source = 1 / complex(electrode.admittance(10e3, 27.0)) + model.R_EXCITATION
    expected = (50.5e3 + model.R_EXCITATION) / 50e3 / (source * complex(electrode.admittance(10e3, 27.0)))
    assert float(magnitude) == pytest.approx(100 * (abs(expected) - 1), abs=1e-6)
    assert float(magnitude) == pytest.approx(1.0, abs=0.03)
    assert float(phase) == pytest.approx(degrees(expected), abs=1e-6)


def test_worst_band_error_picks_the_largest_of_either_sign():
    p = ideal(open_loop_impedance=10e3, booster_gain=1000.0, booster_pole=1e3)
    frequencies = [100.0, 100e3, 1e3]
    magnitude, phase = model.calibrated_error(p, np.array(frequencies))
    worst = model.worst_band_error(p, frequencies)
    assert worst == (pytest.approx(np.max(np.abs(magnitude))), pytest.approx(np.max(np.abs(phase))))
    assert worst == model.worst_band_error(p, frequencies[::-1])
    assert worst[0] > 1.0


# --------------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------------

def quiet(**changes):
    """No electrode noise (tiny admittance), loads at 1e18 Ohm."""
    return ideal(load_resistance=1e18, **changes)


def test_noise_groups_add_in_power():
    p = quiet(current_source_noise_white=1e-24, diode_noise_white=4e-24)
    noise = model.input_noise(p, 10e3, 1e-18)
    assert float(noise) == pytest.approx(math.sqrt(5) * 1e-12, rel=1e-3)


def test_flicker_level_is_given_at_one_kilohertz():
    p = quiet(diode_noise_flicker=9e-24)
    assert float(model.input_noise(p, 1e3, 1e-18)) == pytest.approx(3e-12, rel=1e-3)
    assert float(model.input_noise(p, 100.0, 1e-18)) == pytest.approx(3e-12 * math.sqrt(10), rel=1e-3)


def test_booster_noise_drives_the_source_admittance():
    # e_n = 100 nV/rtHz into 10 uS gives 1 pA/rtHz, besides the VCM resistor
    p = quiet(booster_noise_white=1e-14)
    noise = float(model.input_noise(p, 100.0, 1e-5))
    vcm = FOUR_KT * model.R_VCM * 1e-10
    electrode_noise = FOUR_KT * 1e-5
    assert noise == pytest.approx(math.sqrt(1e-24 + vcm + electrode_noise), rel=1e-3)


def test_electrode_noise_is_four_kt_re_y():
    admittance = complex(electrode.admittance(10e3, 27.0))
    terms = model.noise_terms(quiet(), 10e3, admittance)
    assert float(terms["electrode"]) == pytest.approx(FOUR_KT * admittance.real, rel=1e-12)


def test_load_noise_is_referred_through_r_l():
    p = ideal()
    terms = model.noise_terms(p, 10e3, 1e-18)
    assert float(terms["mixer_loads"]) == pytest.approx(2 * FOUR_KT / 82e3, rel=1e-12)


def test_filtered_group_passes_half_power_at_its_pole():
    p = quiet(bias_noise_filtered_white=2e-24, bias_filter_pole=700.0)
    assert float(model.input_noise(p, 700.0, 1e-18)) == pytest.approx(1e-12, rel=1e-3)


def test_loop_part_passes_a_quarter_where_both_poles_meet():
    p = quiet(replica_noise_loop_white=4e-24, replica_filter_pole=500.0, replica_loop_pole=500.0)
    terms = model.noise_terms(p, 500.0, 1e-18)
    assert float(terms["replica"]) == pytest.approx(1e-24, rel=1e-9)
    assert float(model.noise_terms(p, 5.0, 1e-18)["replica"]) == pytest.approx(4e-28, rel=1e-2)


def odd_harmonic_sum(f, limit=model.HARMONIC_LIMIT):
    return sum(1 / n ** 2 for n in range(1, int(limit / f) + 1, 2))


def test_clocked_noise_folds_odd_harmonics():
    p = quiet(current_source_noise_white=1e-24)
    clocked = model.clocked_noise(p, 10e3, 1e-18)
    assert clocked == pytest.approx(1e-12 * math.sqrt(odd_harmonic_sum(10e3)), rel=1e-6)
    assert odd_harmonic_sum(10e3) == pytest.approx(math.pi ** 2 / 8, abs=0.006)


def test_clocked_load_noise_is_pi_squared_over_eight_of_one_phase():
    p = ideal(load_resistance=82e3)
    one_phase = float(model.noise_terms(p, 10e3, 1e-18)["mixer_loads"])
    clocked = model.clocked_noise(p, 10e3, 1e-18) ** 2 - 0.0
    electrode_free = clocked - FOUR_KT * 1e-18 * odd_harmonic_sum(10e3)
    assert electrode_free == pytest.approx(one_phase * math.pi ** 2 / 8, rel=1e-6)


def test_min_admittance_for_known_noise_and_time(monkeypatch):
    monkeypatch.setattr(model, "clocked_noise", lambda p, f, y: 2e-12)
    p = ideal()
    assert model.min_admittance(p, 10e3, 1.0) == pytest.approx(2e-12 / 20e-3, rel=1e-12)
    assert model.min_admittance(p, 10e3, 0.01) == pytest.approx(1e-9, rel=1e-12)
    assert model.bandwidth(0.01) == pytest.approx(50.0)


def test_dynamic_range_for_known_noise(monkeypatch):
    monkeypatch.setattr(model, "clocked_noise", lambda p, f, y: 1e-12)
    p = ideal(bias_current=5e-6)
    expected = 20 * math.log10(model.compression_ratio() * 5e-6 / 1e-12)
    assert model.dynamic_range_db(p, 10e3, 1.0) == pytest.approx(expected, rel=1e-12)


# --------------------------------------------------------------------------
# Compression
# --------------------------------------------------------------------------

def numeric_clipped_gain(ratio, points=20000):
    angle = (np.arange(points) + 0.5) * 2 * np.pi / points
    current = np.maximum(1 + ratio * np.cos(angle), 0.0)
    return 2 * np.mean(current * np.cos(angle)) / ratio


@pytest.mark.parametrize("ratio", [0.5, 1.0, 1.2, 1.5, 2.0, 4.0])
def test_clipped_gain_matches_numeric_fundamental(ratio):
    assert model.clipped_gain(ratio) == pytest.approx(numeric_clipped_gain(ratio), abs=1e-6)


def test_clipped_gain_known_point():
    # x = 2: t_c = 120 deg, b1 = (sqrt(3) + 2 (2 pi/3 - sqrt(3)/4)) / pi
    expected = (math.sqrt(3) + 2 * (2 * math.pi / 3 - math.sqrt(3) / 4)) / math.pi / 2
    assert model.clipped_gain(2.0) == pytest.approx(expected, rel=1e-12)


def test_compression_point_drops_one_db():
    ratio = model.compression_ratio()
    assert 20 * math.log10(numeric_clipped_gain(ratio)) == pytest.approx(-1.0, abs=1e-4)
    assert model.compression_amplitude(ideal(bias_current=5e-6)) == pytest.approx(ratio * 5e-6)
    assert 1.4 < ratio < 1.6


# --------------------------------------------------------------------------
# Parameter file
# --------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    p = ideal(lo_delay=0.9e-6, quadrature_error=-0.002)
    model.save_parameters(p, tmp_path / "p.json", corner="tt")
    assert model.load_parameters(tmp_path / "p.json") == p
    document = json.loads((tmp_path / "p.json").read_text())
    assert document["corner"] == "tt"
    assert document["parameters"]["lo_delay"] == {"value": 0.9e-6, "unit": "s"}
    assert document["parameters"]["booster_noise_white"]["unit"] == "V^2/Hz"


def test_committed_case_loads():
    p = model.load_parameters(CASES / "model_parameters.json")
    assert p.load_resistance == pytest.approx(82008.78, rel=1e-6)


def edited(tmp_path, change):
    document = json.loads((CASES / "model_parameters.json").read_text())
    change(document["parameters"])
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(document))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("d_pole"),                                   "'d_pole' is missing"),
    (lambda d: d["d_pole"].update(value="fast"),                  "'d_pole' is not a number"),
    (lambda d: d["d_pole"].update(value=None),                    "'d_pole' is not a number"),
    (lambda d: d["d_pole"].update(value=True),                    "'d_pole' is not a number"),
    (lambda d: d["d_pole"].update(unit="kHz"),                    "in 'kHz', not 'Hz'"),
    (lambda d: d["d_pole"].pop("unit"),                           "needs a value and a unit"),
    (lambda d: d["d_pole"].update(value=-1.0),                    "must be above zero"),
    (lambda d: d.update(spare={"value": 1.0, "unit": "1"}),       "unknown parameter(s) spare"),
])
def test_bad_parameter_raises(tmp_path, change, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        model.load_parameters(edited(tmp_path, change))


def test_nan_parameter_raises(tmp_path):
    text = (CASES / "model_parameters.json").read_text()
    path = tmp_path / "nan.json"
    path.write_text(re.sub(r'("d_pole": \{\s*"value": )[^,]+', r"\1NaN", text))
    with pytest.raises(ParameterError, match="'d_pole' is not a number"):
        model.load_parameters(path)


@pytest.mark.parametrize("case, message", [
    ("model_parameters_garbled.json",  "not JSON"),
    ("model_parameters_no_table.json", "no 'parameters' table"),
    ("no_such_parameters.json",        "cannot be read"),
])
def test_unreadable_parameter_file_raises(case, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        model.load_parameters(CASES / case)


# --------------------------------------------------------------------------
# Switch-on transient within a plan
# --------------------------------------------------------------------------

def test_switched_average_matches_numeric_integral():
    period, tau = 10e-6, 4e-6
    t = np.linspace(70e-6, 90e-6, 400001)
    edge = 23.4e-6
    sign = np.where(((t - edge) / period) % 1 < 0.5, 1.0, -1.0)
    numeric = np.trapezoid(np.exp(-(t - 60e-6) / tau) * sign, t) / 20e-6
    assert model.switched_average(tau, 60e-6, 70e-6, 90e-6, edge, period) == pytest.approx(numeric, rel=1e-4)


def test_switch_on_output_matches_a_solved_randles_cell():
    # The cell's double layer integrated step by step from rest at t_on,
    # driven through R_S + R_exc, and demodulated by the plan's square waves
    temp_c, f = 0.0, 100e3
    p = ideal(temperature=temp_c, open_loop_impedance=1e-6)
    cell = electrode.elements(temp_c)
    period, series = 1 / f, cell.r_s + model.R_EXCITATION
    t = np.linspace(6 * period, 9 * period, 300001)
    step = t[1] - t[0]
    drive = 20e-3 * np.sin(2 * np.pi * f * (t - 6 * period))
    voltage = np.zeros_like(t)
    for n in range(len(t) - 1):
        current = (drive[n] - voltage[n]) / series
        slope = (current - voltage[n] / cell.r_ct) / cell.c_dl
        guess = voltage[n] + step * slope
        current_next = (drive[n + 1] - guess) / series
        slope_next = (current_next - guess / cell.r_ct) / cell.c_dl
        voltage[n + 1] = voltage[n] + step * (slope + slope_next) / 2
    current = (drive - voltage) / series

    omega = 2 * np.pi * f
    admittance = 1 / (series + 1 / (1 / cell.r_ct + 1j * omega * cell.c_dl))
    steady = np.real(-1j * 20e-3 * admittance * np.exp(1j * omega * (t - 6 * period)))
    edge = model.reference_edge(f, 2.125 * period)
    window = t >= 7 * period
    outputs = []
    for shift in (0, period / 4):
        sign = np.where(((t - edge - shift) / period) % 1 < 0.5, 1.0, -1.0)
        outputs.append(-82e3 * np.trapezoid(((current - steady) * sign)[window], t[window]) / (2 * period))
    expected = complex(outputs[0], -outputs[1])
    measured = model.switch_on_output(p, f)
    assert abs(measured - expected) < 2e-3 * abs(expected)
    assert abs(expected) > 1e-4


def test_switch_on_output_fades_with_a_late_window():
    p = ideal(temperature=0.0)
    early = model.switch_on_output(p, 100e3)
    late = model.switch_on_output(p, 100e3, model.Plan(start=9.0))
    assert abs(late) < abs(early) * math.exp(-2 * 10e-6 / 4.2e-6)
