# ==========================================================================
# test_electrode.py   Randles cell values and its bench subcircuit
# ==========================================================================

import cmath
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from primereceiver import electrode
from primereceiver.waveforms import read_figures

ROOT = Path(__file__).resolve().parent.parent
SUBCIRCUIT = ROOT / "benches" / "electrode.sp"


def degrees(value):
    return math.degrees(cmath.phase(complex(value)))


# --------------------------------------------------------------------------
# Element values
# --------------------------------------------------------------------------

def test_water_permittivity_table_points():
    assert electrode.water_permittivity(0.0) == pytest.approx(87.74)
    assert electrode.water_permittivity(25.0) == pytest.approx(78.30, abs=0.01)


def test_diffuse_layer_from_debye_length():
    temp_c = 25.0
    kelvin = temp_c + 273.15
    permittivity = electrode.water_permittivity(temp_c) * 8.8541878128e-12
    ions = 0.1 * 1000 * 6.02214076e23
    debye = math.sqrt(permittivity * 1.380649e-23 * kelvin
                      / (2 * ions * 1.602176634e-19**2))
    assert debye == pytest.approx(0.961e-9, rel=2e-3)
    diffuse = permittivity / debye * 40e-6 * 40e-6
    stern = 0.20 * 40e-6 * 40e-6
    expected = 1 / (1 / stern + 1 / diffuse)
    assert electrode.elements(temp_c).c_dl == pytest.approx(expected, rel=1e-9)


def test_values_at_27c():
    cell = electrode.elements(27.0)
    assert cell.c_dl == pytest.approx(250e-12, rel=2e-3)
    assert cell.r_ct == pytest.approx(517e3, rel=1e-3)
    assert cell.r_s == pytest.approx(8.3e3, rel=5e-3)


def test_spreading_resistance_at_25c():
    radius = 40e-6 / math.sqrt(math.pi)
    assert electrode.elements(25.0).r_s == pytest.approx(1 / (4 * 1.289 * radius), rel=1e-12)


def test_charge_transfer_follows_absolute_temperature():
    ratio = electrode.elements(70.0).r_ct / electrode.elements(0.0).r_ct
    assert ratio == pytest.approx(343.15 / 273.15, rel=1e-12)


@pytest.mark.parametrize("freq, temp_c, magnitude, phase_deg", [
    (10e3,  27.0, 64.7e3, -75.7),
    (100e3, 27.0, 10.5e3, None),
    (100e3, 70.0, 8.1e3,  None),
])
def test_impedance_figures(freq, temp_c, magnitude, phase_deg):
    z = complex(electrode.impedance(freq, temp_c))
    assert abs(z) == pytest.approx(magnitude, abs=0.05e3)
    if phase_deg is not None:
        assert degrees(z) == pytest.approx(phase_deg, abs=0.05)


def test_impedance_limits_and_admittance():
    cell = electrode.elements(27.0)
    z = electrode.impedance(np.array([1e-3, 1e12]), 27.0)
    assert z[0] == pytest.approx(cell.r_s + cell.r_ct, rel=1e-6)
    assert z[1] == pytest.approx(cell.r_s, rel=1e-6)
    assert electrode.admittance(1e4, 27.0) == pytest.approx(1 / electrode.impedance(1e4, 27.0))


@pytest.mark.parametrize("temp_c", [-1.0, 101.0])
def test_temperature_outside_fit_raises(temp_c):
    with pytest.raises(ValueError, match="outside"):
        electrode.elements(temp_c)


# --------------------------------------------------------------------------
# Bench subcircuit
# --------------------------------------------------------------------------

def test_committed_subcircuit_matches_generator():
    assert SUBCIRCUIT.read_text() == electrode.subcircuit()


def test_generated_file_starts_with_notice():
    first = electrode.subcircuit().splitlines()[0]
    assert "python3 -m primereceiver.electrode" in first and "not edit" in first


DECK = """electrode subcircuit check
.include {subcircuit}
Vdrive RE  0 dc 0 ac 1
Vpad   WE  0 dc 0
Xcell  WE  RE electrode
.temp {temp}
.control
set num_threads=1
ac lin 1 10k 10k
let z_10k_ohm = mag(v(re)/i(vpad))
let z_10k_deg = 180/pi*ph(v(re)/i(vpad))
print z_10k_ohm z_10k_deg
ac lin 1 100k 100k
let z_100k_ohm = mag(v(re)/i(vpad))
let z_100k_deg = 180/pi*ph(v(re)/i(vpad))
print z_100k_ohm z_100k_deg
.endc
.end
"""


@pytest.mark.parametrize("temp_c", [0.0, 27.0, 70.0])
def test_ngspice_matches_python(tmp_path, temp_c):
    deck = tmp_path / "electrode_check.sp"
    deck.write_text(DECK.format(subcircuit=SUBCIRCUIT, temp=temp_c))
    log = tmp_path / "run.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                              stdout=handle, stderr=subprocess.STDOUT)
    assert done.returncode == 0, log.read_text()
    assert "error" not in log.read_text().lower()

    figures = read_figures(log, ["z_10k_ohm", "z_10k_deg", "z_100k_ohm", "z_100k_deg"])
    for freq, tag in ((10e3, "10k"), (100e3, "100k")):
        z = complex(electrode.impedance(freq, temp_c))
        assert figures[f"z_{tag}_ohm"] == pytest.approx(abs(z), rel=1e-4)
        assert figures[f"z_{tag}_deg"] == pytest.approx(degrees(z), rel=1e-4)


# --------------------------------------------------------------------------
# Temperature coefficients of the subcircuit
# --------------------------------------------------------------------------

@pytest.mark.parametrize("temp_c", [0.0, 27.0, 70.0])
def test_fit_exact_at_corner_temperatures(temp_c):
    exact, fit = electrode.elements(temp_c), electrode.fitted(temp_c)
    for name in ("c_dl", "r_ct", "r_s"):
        assert getattr(fit, name) == pytest.approx(getattr(exact, name), rel=1e-9)


def test_fit_departure_between_corners_as_stated():
    worst = {"c_dl": 0.0, "r_ct": 0.0, "r_s": 0.0}
    for temp_c in range(0, 71):
        exact, fit = electrode.elements(temp_c), electrode.fitted(temp_c)
        for name in worst:
            error = abs(getattr(fit, name) / getattr(exact, name) - 1)
            worst[name] = max(worst[name], error)
    assert worst["c_dl"] < 1e-5 and worst["r_ct"] < 1e-5
    assert 0.10 < worst["r_s"] < 0.17


def test_fit_catches_a_wrong_corner():
    nominal, tc1, tc2 = electrode.temperature_coefficients(
        lambda t: electrode.elements(t).r_s)
    d = 0.0 - electrode.TNOM
    assert nominal * (1 + tc1 * d + tc2 * d * d) == pytest.approx(16448.1, rel=1e-4)
    assert nominal * (1 - tc1 * d + tc2 * d * d) != pytest.approx(16448.1, rel=0.1)


def test_fit_residue_is_written_as_zero():
    # R_CT is linear in T, so its tc2 must not carry the fit's residue
    assert electrode._rounded(-6.1e-20, electrode.TC2_STEP) == 0
    assert electrode._rounded(5.9e-20, electrode.TC2_STEP) == 0
    assert "tc2=0\n" in electrode.subcircuit().split("Rct", 1)[1]


def test_rounding_keeps_real_coefficients():
    assert electrode._rounded(-3.15057986277e-07, electrode.TC2_STEP) == pytest.approx(-3.15057986277e-07, rel=1e-9)
    assert electrode._rounded(0.00333166749958, electrode.TC1_STEP) == pytest.approx(0.00333166749958, rel=1e-11)
