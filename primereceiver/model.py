# ==========================================================================
# model.py   Behavioural model of the receiver channel
# ==========================================================================
"""Small-signal model of the channel with parameters from its block runs.

Phasors use the cosine convention: A cos(wt + phi) is A exp(j phi). The
bench drives the far side of the source with a sine that starts at a whole
number of periods, so the excitation phasor is -j times its amplitude.
"""

import cmath
import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from primereceiver import electrode

# --------------------------------------------------------------------------
# Constants of the benches (SI)
# --------------------------------------------------------------------------

BOLTZMANN         = electrode.BOLTZMANN
ZERO_CELSIUS      = electrode.ZERO_CELSIUS
EXCITATION        = 20e-3     # V peak at the electrode's far side
R_EXCITATION      = 10.0      # ohm, excitation source resistance
R_VCM             = 10e3      # ohm, bench resistor in series with VCM
C_PAD             = 1e-12     # F, pad capacitance of the benches
R_CAL             = 50e3      # ohm, calibration resistor
COMPRESSION_DB    = 1.0
HARMONIC_LIMIT    = 1e6       # Hz, highest LO harmonic counted in the clocked noise
FLICKER_REFERENCE = 1e3       # Hz, where the flicker densities are given

# Noise groups fitted from .noise. "input" groups reach the mixer through the
# D pole and the mirror like the signal, "output" groups enter after them.
# A "voltage" group is a density at the booster's input that drives the
# sensed admittance, and a "filtered" group adds parts behind a bias filter
# and the booster loop.
NOISE_GROUPS = {
    "booster":        ("input",  "voltage"),
    "input_select":   ("input",  "voltage"),
    "current_source": ("input",  "current"),
    "common_gate":    ("input",  "current"),
    "diode":          ("input",  "current"),
    "bias":           ("input",  "filtered"),
    "other":          ("input",  "current"),
    "signal_legs":    ("output", "current"),
    "replica":        ("output", "filtered"),
    "mixer_switches": ("output", "current"),
}


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    temperature:              float   # C
    supply:                   float   # V
    open_loop_impedance:      float   # ohm, 1/gm_CG + R_force
    open_loop_pole:           float   # Hz, node X with the loop open
    booster_gain:             float   # DC loop gain A0
    booster_pole:             float   # Hz
    booster_second_pole:      float   # Hz
    d_resistance:             float   # ohm, v(D) over the pad current at DC
    d_pole:                   float   # Hz
    leg_transconductance:     float   # S, leg current difference over v(D)
    mirror_pole:              float   # Hz
    bias_current:             float   # A, common-gate branch
    large_signal_real:        float   # gain change per (amplitude / I_B)^2 at f_ls
    large_signal_imag:        float
    large_signal_frequency:   float   # Hz
    load_resistance:          float   # ohm
    output_pole:              float   # Hz
    conversion_efficiency:    float   # conversion gain over 2/pi R_L
    conversion_phase:         float   # deg
    output_offset_i:          float   # V
    output_offset_q:          float   # V
    lo_frequency:             float   # Hz at which the LO was measured
    lo_delay:                 float   # s, LOI fundamental after the reference edge
    quadrature_error:         float   # deg, LOQ lag beyond 90
    booster_noise_white:              float   # V^2/Hz
    booster_noise_flicker:            float   # V^2/Hz at 1 kHz
    input_select_noise_white:         float   # V^2/Hz
    input_select_noise_flicker:       float
    current_source_noise_white:       float   # A^2/Hz, input referred
    current_source_noise_flicker:     float   # A^2/Hz at 1 kHz
    common_gate_noise_white:          float
    common_gate_noise_flicker:        float
    diode_noise_white:                float
    diode_noise_flicker:              float
    bias_noise_white:                 float
    bias_noise_flicker:               float
    bias_noise_filtered_white:        float
    bias_noise_filtered_flicker:      float
    bias_noise_loop_white:            float
    bias_noise_loop_flicker:          float
    bias_filter_pole:                 float   # Hz
    bias_loop_pole:                   float   # Hz
    other_noise_white:                float
    other_noise_flicker:              float
    signal_legs_noise_white:          float
    signal_legs_noise_flicker:        float
    replica_noise_white:              float
    replica_noise_flicker:            float
    replica_noise_filtered_white:     float
    replica_noise_filtered_flicker:   float
    replica_noise_loop_white:         float
    replica_noise_loop_flicker:       float
    replica_filter_pole:              float
    replica_loop_pole:                float
    mixer_switches_noise_white:       float
    mixer_switches_noise_flicker:     float


UNIT_OF = {
    "temperature":            "C",
    "supply":                 "V",
    "open_loop_impedance":    "Ohm",
    "open_loop_pole":         "Hz",
    "booster_gain":           "1",
    "booster_pole":           "Hz",
    "booster_second_pole":    "Hz",
    "d_resistance":           "Ohm",
    "d_pole":                 "Hz",
    "leg_transconductance":   "S",
    "mirror_pole":            "Hz",
    "bias_current":           "A",
    "large_signal_real":      "1",
    "large_signal_imag":      "1",
    "large_signal_frequency": "Hz",
    "load_resistance":        "Ohm",
    "output_pole":            "Hz",
    "conversion_efficiency":  "1",
    "conversion_phase":       "deg",
    "output_offset_i":        "V",
    "output_offset_q":        "V",
    "lo_frequency":           "Hz",
    "lo_delay":               "s",
    "quadrature_error":       "deg",
}


def _unit(name):
    if name in UNIT_OF:
        return UNIT_OF[name]
    if name.endswith(("_filter_pole", "_loop_pole")):
        return "Hz"
    group = name.split("_noise_")[0]
    return "V^2/Hz" if NOISE_GROUPS[group][1] == "voltage" else "A^2/Hz"


UNITS = {field.name: _unit(field.name) for field in fields(Parameters)}

# Parameters that must be above zero for the equations to hold
POSITIVE = ("open_loop_impedance", "open_loop_pole", "booster_gain", "booster_pole", "booster_second_pole",
            "d_resistance", "d_pole", "leg_transconductance", "mirror_pole", "bias_current",
            "large_signal_frequency", "load_resistance", "output_pole",
            "conversion_efficiency", "lo_frequency", "bias_filter_pole", "replica_filter_pole",
            "bias_loop_pole", "replica_loop_pole")


def save_parameters(parameters, path, corner=""):
    entries = {name: {"value": getattr(parameters, name), "unit": unit}
               for name, unit in UNITS.items()}
    text = json.dumps({"corner": corner, "parameters": entries}, indent=1)
    Path(path).write_text(text + "\n", encoding="utf-8")


def load_parameters(path):
    """Parameters from a file that save_parameters wrote; ParameterError otherwise."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ParameterError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ParameterError(f"{path}: not a text file") from None
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(document, dict) or not isinstance(document.get("parameters"), dict):
        raise ParameterError(f"{path}: no 'parameters' table")

    entries = document["parameters"]
    values = {}
    for name, unit in UNITS.items():
        entry = entries.get(name)
        if entry is None:
            raise ParameterError(f"{path}: parameter '{name}' is missing")
        if not isinstance(entry, dict) or "value" not in entry or "unit" not in entry:
            raise ParameterError(f"{path}: parameter '{name}' needs a value and a unit")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ParameterError(f"{path}: parameter '{name}' is not a number ({value!r})")
        if entry["unit"] != unit:
            raise ParameterError(f"{path}: parameter '{name}' is in '{entry['unit']}', "
                                 f"not '{unit}'")
        values[name] = float(value)

    unknown = sorted(set(entries) - set(UNITS))
    if unknown:
        raise ParameterError(f"{path}: unknown parameter(s) {', '.join(unknown)}")
    for name in POSITIVE:
        if not values[name] > 0:
            raise ParameterError(f"{path}: parameter '{name}' must be above zero")
    return Parameters(**values)


def kelvin(parameters):
    return parameters.temperature + ZERO_CELSIUS


# --------------------------------------------------------------------------
# Input stage
# --------------------------------------------------------------------------

def booster_gain(p, f):
    """Loop gain of the booster, A(f) = A0 / ((1 + jf/f_b)(1 + jf/f_2))."""
    f = np.asarray(f, dtype=float)
    return p.booster_gain / ((1 + 1j * f / p.booster_pole) * (1 + 1j * f / p.booster_second_pole))


def open_loop_impedance(p, f):
    """Pad impedance with the loop open, (1/gm_CG + R_force) / (1 + jf/f_x)."""
    return p.open_loop_impedance / (1 + 1j * np.asarray(f, dtype=float) / p.open_loop_pole)


def input_impedance(p, f):
    """Zin(f) = Z_open(f) / (1 + A(f))."""
    return open_loop_impedance(p, f) / (1 + booster_gain(p, f))


def pad_impedance(p, f):
    """Zin in parallel with the bench's pad capacitance."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / (1 / input_impedance(p, f) + 1j * omega * C_PAD)


def pad_current(p, f, admittance, excitation=EXCITATION):
    """Pad current phasor for a source of the given admittance, driven from its
    far side through R_EXCITATION: I = -j E / (1/Y + R_exc + Z_pad)."""
    return -1j * excitation / (1 / admittance + R_EXCITATION + pad_impedance(p, f))


# --------------------------------------------------------------------------
# Current path
# --------------------------------------------------------------------------

def d_transfer(p, f):
    """v(D) over pad current, R_D / (1 + jf/f_D)."""
    return p.d_resistance / (1 + 1j * np.asarray(f, dtype=float) / p.d_pole)


def leg_transfer(p, f):
    """Signal less replica leg current over v(D), g_leg / (1 + jf/f_m)."""
    return p.leg_transconductance / (1 + 1j * np.asarray(f, dtype=float) / p.mirror_pole)


def current_transfer(p, f, amplitude=0.0):
    """Leg current difference over pad current. The mixers see the signal
    leg less the replica leg, so the replica path's share is in g_leg.

    k(f, a) = R_D g_leg / ((1 + jf/f_D)(1 + jf/f_m)) (1 + beta (f/f_ls)^2 (a/I_B)^2).
    The poles follow the instantaneous current, so a large signal near the
    top of the band passes with less gain. beta is measured at f_ls.
    """
    f = np.asarray(f, dtype=float)
    beta = complex(p.large_signal_real, p.large_signal_imag)
    large = 1 + beta * (f / p.large_signal_frequency) ** 2 * (amplitude / p.bias_current) ** 2
    return d_transfer(p, f) * leg_transfer(p, f) * large


def transfer_dc(p):
    return p.d_resistance * p.leg_transconductance


# --------------------------------------------------------------------------
# Mixers and LO
# --------------------------------------------------------------------------

def conversion_gain(p):
    """Square-wave conversion gain, (2/pi) R_L times the measured efficiency."""
    return 2 / math.pi * p.load_resistance * p.conversion_efficiency


def reference_edge(frequency, t_reset):
    """First rising crossing of the 4f reference after the RESET_N release.
    The reference sine rises through its mean at t = 0."""
    step = 1 / (4 * frequency)
    return math.floor(t_reset / step + 1) * step


def lo_phases(p, frequency, t_reset):
    """Fundamental phases of the I and Q switching in radians.

    LOI rises on the first CK4 edge after the release and the switching
    follows the reference edge by lo_delay, so
    phi_I = -w (t_edge + lo_delay) - pi/2 and phi_Q = phi_I - pi/2 - epsilon.
    """
    if not math.isclose(frequency, p.lo_frequency, rel_tol=1e-6):
        raise ValueError(f"the LO delay was measured at {p.lo_frequency:g} Hz, "
                         f"not {frequency:g} Hz")
    omega = 2 * math.pi * frequency
    phase_i = -omega * (reference_edge(frequency, t_reset) + p.lo_delay) - math.pi / 2
    phase_q = phase_i - math.pi / 2 - math.radians(p.quadrature_error)
    return phase_i, phase_q


def demodulate(p, leg_current, phase_i, phase_q):
    """Averaged output VI - jVQ for a leg current difference phasor.

    A leg current raises the drop across the load that its switch selects,
    so VI = -(2/pi) R_L Re(c exp(-j phi_I)) with c the current turned by the
    mixer's own conversion phase, and VQ likewise with phi_Q.
    """
    current = np.asarray(leg_current, dtype=complex) * cmath.exp(1j * math.radians(p.conversion_phase))
    gain = conversion_gain(p)
    vi = -gain * np.real(current * np.exp(-1j * phase_i))
    vq = -gain * np.real(current * np.exp(-1j * phase_q))
    return vi - 1j * vq


# --------------------------------------------------------------------------
# Predictions
# --------------------------------------------------------------------------

def raw_output(p, f, admittance, phase_i, phase_q, excitation=EXCITATION):
    """Excitation-on less excitation-off output for a source at the pad."""
    current = pad_current(p, f, admittance, excitation)
    leg = current_transfer(p, f, np.abs(current)) * current
    return demodulate(p, leg, phase_i, phase_q)


def raw_phase(p, frequency, admittance, t_reset, excitation=EXCITATION):
    """Phase in degrees that the channel reads before calibration, at the
    LO frequency of the parameters and the bench's reset time."""
    phase_i, phase_q = lo_phases(p, frequency, t_reset)
    value = complex(raw_output(p, frequency, admittance, phase_i, phase_q, excitation))
    return math.degrees(cmath.phase(value))


def electrode_admittance(p, f):
    return electrode.admittance(f, p.temperature)


def calibrated_admittance(p, f, admittance, r_cal=R_CAL, r_cal_true=None,
                          excitation=EXCITATION):
    """(V_el - V_off) / (V_cal - V_off) / r_cal, with the calibration resistor's
    true value r_cal_true (default r_cal) at the pad.

    The quadrature error measured at lo_frequency is applied at every f, with
    the LO at its nominal phase.
    """
    r_true = r_cal if r_cal_true is None else r_cal_true
    phase_i = -math.pi / 2
    phase_q = phase_i - math.pi / 2 - math.radians(p.quadrature_error)
    v_el = raw_output(p, f, admittance, phase_i, phase_q, excitation)
    v_cal = raw_output(p, f, 1 / r_true, phase_i, phase_q, excitation)
    return v_el / v_cal / r_cal


def calibrated_error(p, f, **options):
    """Signed magnitude error in % and phase error in degrees of the electrode
    admittance after one-point calibration at the same frequency."""
    analytic = electrode_admittance(p, f)
    ratio = calibrated_admittance(p, f, analytic, **options) / analytic
    return 100 * (np.abs(ratio) - 1), np.degrees(np.angle(ratio))


# --------------------------------------------------------------------------
# Switch-on of the electrode within a bench's plan
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """Timing of a bench transient in periods of f: RESET_N release,
    excitation on, start and length of the averaging window."""
    reset:   float = 2.125
    on:      float = 6.0
    start:   float = 7.0
    cycles:  int   = 2


def switched_average(tau, t_zero, start, end, edge, period):
    """Average over [start, end) of exp(-(t - t_zero)/tau) s(t), where the
    square wave s is +1 for half a period from each edge + n period."""
    first = edge + math.floor((start - edge) / (period / 2)) * period / 2
    cuts = [start] + [first + k * period / 2
                      for k in range(1, int((end - first) / (period / 2)) + 2)
                      if start < first + k * period / 2 < end] + [end]
    total = 0.0
    for a, b in zip(cuts[:-1], cuts[1:]):
        sign = 1.0 if ((0.5 * (a + b) - edge) / period) % 1 < 0.5 else -1.0
        total += sign * tau * (math.exp(-(a - t_zero) / tau) - math.exp(-(b - t_zero) / tau))
    return total / (end - start)


def switch_on_output(p, f, plan=Plan(), excitation=EXCITATION):
    """Output that the electrode's own switch-on transient leaves in the
    plan's window.

    The excitation starts at a zero crossing with the double layer at rest,
    so the electrode current carries v_C,ss(t_on) / R_ser exp(-(t - t_on)/tau)
    besides its steady state, with R_ser = R_S + R_exc and
    tau = C_DL (R_CT || R_ser). The current path passes it at its DC gain,
    and each mixer multiplies it by its LO's square wave. The LO is taken to
    follow the reference edge by lo_delay at every frequency.
    """
    cell = electrode.elements(p.temperature)
    omega = 2 * math.pi * f
    period = 1 / f
    double_layer = 1 / (1 / cell.r_ct + 1j * omega * cell.c_dl)
    series = cell.r_s + R_EXCITATION
    current = -1j * excitation / (series + complex(pad_impedance(p, f)) + double_layer)
    start_level = (current * double_layer).real / series
    tau = cell.c_dl * cell.r_ct * series / (cell.r_ct + series)

    t_on, start = plan.on * period, plan.start * period
    end = start + plan.cycles * period
    edge_i = reference_edge(f, plan.reset * period) + p.lo_delay
    edge_q = edge_i + period / 4 + math.radians(p.quadrature_error) / omega
    gain = -p.load_resistance * p.conversion_efficiency * transfer_dc(p) * start_level
    vi = gain * switched_average(tau, t_on, start, end, edge_i, period)
    vq = gain * switched_average(tau, t_on, start, end, edge_q, period)
    return complex(vi, -vq)


def calibrated_error_in_plan(p, f, plan=Plan(), excitation=EXCITATION):
    """calibrated_error for the electrode measured within a bench's plan,
    whose window also holds the electrode's switch-on transient. The
    resistor stores no charge and leaves none."""
    analytic = complex(electrode_admittance(p, f))
    omega = 2 * math.pi * f
    phase_i = -omega * (reference_edge(f, plan.reset / f) + p.lo_delay) - math.pi / 2
    phase_q = phase_i - math.pi / 2 - math.radians(p.quadrature_error)
    v_el = complex(raw_output(p, f, analytic, phase_i, phase_q, excitation))
    v_el += switch_on_output(p, f, plan, excitation)
    v_cal = complex(raw_output(p, f, 1 / R_CAL, phase_i, phase_q, excitation))
    ratio = v_el / v_cal / R_CAL / analytic
    return 100 * (abs(ratio) - 1), math.degrees(cmath.phase(ratio))


def worst_band_error(p, frequencies):
    """Largest unsigned magnitude (%) and phase (deg) error over frequencies."""
    magnitude, phase = calibrated_error(p, np.asarray(frequencies, dtype=float))
    return float(np.max(np.abs(magnitude))), float(np.max(np.abs(phase)))


# --------------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------------

def group_noise(p, group, f):
    """Density of one group at f.

    S(f) = S_w + S_1k (1 kHz / f). A filtered group adds the part that
    passes its bias filter, (S_fw + S_f1k (1 kHz / f)) L(f) with
    L = 1 / (1 + (f/f_c)^2), and the part that the booster loop also lets
    through only above f_h, (S_lw + S_l1k (1 kHz / f)) L(f) H(f) with
    H = (f/f_h)^2 / (1 + (f/f_h)^2).
    """
    f = np.asarray(f, dtype=float)
    flicker = FLICKER_REFERENCE / f

    def level(name):
        return getattr(p, f"{group}_noise_{name}")

    density = level("white") + level("flicker") * flicker
    if NOISE_GROUPS[group][1] == "filtered":
        low = 1 / (1 + (f / getattr(p, f"{group}_filter_pole")) ** 2)
        ratio = (f / getattr(p, f"{group}_loop_pole")) ** 2
        high = ratio / (1 + ratio)
        density = density + (level("filtered_white") + level("filtered_flicker") * flicker) * low
        density = density + (level("loop_white") + level("loop_flicker") * flicker) * low * high
    return density


def sensed_admittance(p, f, admittance):
    """Admittance that a voltage at the booster's input drives current into:
    the source through R_EXCITATION, and the pad capacitance."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / (1 / admittance + R_EXCITATION) + 1j * omega * C_PAD


def load_noise(p):
    """Both loads' thermal noise at the output, 2 * 4kT R_L, V^2/Hz."""
    return 2 * 4 * BOLTZMANN * kelvin(p) * p.load_resistance


def noise_terms(p, f, admittance):
    """Input-referred densities (A^2/Hz) of every source with the mixers in one
    phase, as ngspice's .noise sees them. Returns {name: array}.

    A voltage group and the VCM resistor drive the sensed admittance Y_s,
    the electrode gives 4kT Re(Y), the loads 2 * 4kT / R_L over k^2, and an
    output group is divided by the current path's response |k(f)/k0|^2.
    """
    f = np.asarray(f, dtype=float)
    four_kt = 4 * BOLTZMANN * kelvin(p)
    sensed = np.abs(sensed_admittance(p, f, admittance)) ** 2
    shaping = np.abs(transfer_dc(p) / current_transfer(p, f)) ** 2

    terms = {
        "vcm_source":  four_kt * R_VCM * sensed,
        "electrode":   four_kt * np.real(admittance) * np.ones_like(f),
        "mixer_loads": load_noise(p) / (p.load_resistance * np.abs(current_transfer(p, f))) ** 2,
    }
    for group, (side, kind) in NOISE_GROUPS.items():
        density = group_noise(p, group, f)
        if kind == "voltage":
            density = density * sensed
        if side == "output":
            density = density * shaping
        terms[group] = density
    return terms


def input_noise(p, f, admittance):
    """Input-referred current noise with the mixers in one phase, A/rtHz:
    i_n^2 = (e_n^2 + 4kT R_VCM) |Y_s|^2 + 4kT Re(Y) + 2 4kT / (R_L k^2) + the
    current groups."""
    return np.sqrt(sum(noise_terms(p, f, admittance).values()))


def clocked_noise(p, f, admittance, harmonic_limit=HARMONIC_LIMIT):
    """Input-referred noise of the switching channel at f, A/rtHz.

    The square-wave LO takes noise from every odd harmonic n f with weight
    1/n^2 against the signal at f, each through the current path's response
    there. The loads' noise lands on the averaged output directly, where the
    average of a white density S_v over T has the variance S_v / 2T against
    S / T for an input density S, so it is referred as S_v / (2 G^2) with the
    conversion gain G = (2/pi) R_L k.
    """
    f = float(f)
    signal = abs(complex(current_transfer(p, f)))
    total = 0.0
    n = 1
    while n == 1 or n * f <= harmonic_limit:
        terms = noise_terms(p, n * f, admittance)
        terms.pop("mixer_loads")
        front = float(sum(terms.values()))
        gain = abs(complex(current_transfer(p, n * f))) / signal
        total += front * gain ** 2 / n ** 2
        n += 2
    loads = load_noise(p) / (2 * (conversion_gain(p) * signal) ** 2)
    return math.sqrt(total + loads)


def min_admittance(p, f, integration_time, excitation=EXCITATION):
    """Admittance whose in-phase output equals the noise after averaging over
    integration_time, in S: sqrt(S_n / T) / E."""
    noise = clocked_noise(p, f, electrode_admittance(p, f))
    return noise / math.sqrt(integration_time) / excitation


def bandwidth(integration_time):
    """Noise bandwidth of a whole-cycle average over integration_time, 1/(2T)."""
    return 1 / (2 * integration_time)


# --------------------------------------------------------------------------
# Compression
# --------------------------------------------------------------------------

def clipped_gain(ratio):
    """Fundamental gain of the common-gate branch for an input amplitude of
    ratio times I_B. The branch current I_B (1 + x cos t) stops at zero, so
    for x > 1 it conducts over |t| < t_c = arccos(-1/x) and
    b1 = (2 sin t_c + x (t_c + sin t_c cos t_c)) / pi."""
    x = float(ratio)
    if x < 0:
        raise ValueError("amplitude ratio must not be negative")
    if x <= 1:
        return 1.0
    angle = math.acos(-1 / x)
    fundamental = (2 * math.sin(angle) + x * (angle + math.sin(angle) * math.cos(angle))) / math.pi
    return fundamental / x


def compression_ratio(drop_db=COMPRESSION_DB):
    """Input amplitude over I_B at which the fundamental falls by drop_db."""
    target = 10 ** (-drop_db / 20)
    return brentq(lambda x: clipped_gain(x) - target, 1.0, 1e3, xtol=1e-12)


def compression_amplitude(p, drop_db=COMPRESSION_DB):
    """Input current amplitude at drop_db compression, A."""
    return compression_ratio(drop_db) * p.bias_current


def dynamic_range_db(p, f, integration_time):
    """Compression amplitude over the noise after averaging, in dB."""
    noise = clocked_noise(p, f, electrode_admittance(p, f)) / math.sqrt(integration_time)
    return 20 * math.log10(compression_amplitude(p) / noise)
