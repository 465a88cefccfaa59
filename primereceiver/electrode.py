# ==========================================================================
# electrode.py   Randles cell of the sensing electrode
# ==========================================================================
"""Randles cell of the 40 um square electrode in 100 mM 1:1 salt.

Run as a module to write the bench subcircuit:
python3 -m primereceiver.electrode > benches/electrode.sp
"""

import math
import sys
from dataclasses import dataclass

import numpy as np

# --------------------------------------------------------------------------
# Constants (SI)
# --------------------------------------------------------------------------

CHARGE              = 1.602176634e-19       # C
BOLTZMANN           = 1.380649e-23          # J/K
VACUUM_PERMITTIVITY = 8.8541878128e-12      # F/m
AVOGADRO            = 6.02214076e23         # 1/mol
ZERO_CELSIUS        = 273.15                # K

AREA                = 40e-6 * 40e-6         # m^2
STERN_CAPACITANCE   = 0.20                  # F/m^2 (20 uF/cm^2)
SALT_MOLAR          = 100.0                 # mol/m^3 (100 mM, 1:1)
EXCHANGE_CURRENT    = 50e-9                 # A
CONDUCTIVITY_25C    = 1.289                 # S/m
CONDUCTIVITY_TC     = 0.0191                # 1/K, linear about 25 C

# Malmberg and Maryott, "Dielectric constant of water from 0 to 100 C",
# J. Res. Natl. Bur. Stand. 56 (1956), fit in Celsius, valid 0 to 100 C.
WATER_PERMITTIVITY = (87.740, -0.40008, 9.398e-4, -1.410e-6)
TEMPERATURE_RANGE  = (0.0, 100.0)

# Coefficients shared by the Python model and the subcircuit
STERN_TOTAL  = STERN_CAPACITANCE * AREA
DIFFUSE_COEF = AREA * math.sqrt(2 * CHARGE**2 * VACUUM_PERMITTIVITY
                                * SALT_MOLAR * AVOGADRO / BOLTZMANN)
CHARGE_TRANSFER_COEF = BOLTZMANN / (CHARGE * EXCHANGE_CURRENT)
SPREADING_COEF = 4 * CONDUCTIVITY_25C * math.sqrt(AREA / math.pi)

COMMAND = "python3 -m primereceiver.electrode > benches/electrode.sp"


@dataclass(frozen=True)
class Randles:
    c_dl: float
    r_ct: float
    r_s: float


def _check_temperature(temp_c):
    low, high = TEMPERATURE_RANGE
    if not low <= temp_c <= high:
        raise ValueError(f"temperature {temp_c} C is outside the water "
                         f"permittivity fit ({low:g} to {high:g} C)")


def water_permittivity(temp_c):
    _check_temperature(temp_c)
    value = 0.0
    for coefficient in reversed(WATER_PERMITTIVITY):
        value = coefficient + temp_c * value
    return value


def elements(temp_c):
    """Element values at temp_c (Celsius)."""
    kelvin = temp_c + ZERO_CELSIUS
    diffuse = DIFFUSE_COEF * math.sqrt(water_permittivity(temp_c) / kelvin)
    c_dl = 1 / (1 / STERN_TOTAL + 1 / diffuse)
    r_ct = CHARGE_TRANSFER_COEF * kelvin
    r_s = 1 / (SPREADING_COEF * (1 + CONDUCTIVITY_TC * (temp_c - 25)))
    return Randles(c_dl, r_ct, r_s)


def impedance(freq, temp_c):
    """Complex impedance in ohms from WE to RE at freq (Hz)."""
    cell = elements(temp_c)
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return cell.r_s + 1 / (1 / cell.r_ct + 1j * omega * cell.c_dl)


def admittance(freq, temp_c):
    """Complex admittance in siemens from WE to RE at freq (Hz)."""
    return 1 / impedance(freq, temp_c)


# --------------------------------------------------------------------------
# Switch-on transient
# --------------------------------------------------------------------------

# exp(-7) leaves 0.09 % of the switch-on transient
SWITCH_ON_TIME_CONSTANTS = 7


def switch_on_time_constant(temp_c):
    """Time constant in seconds of the current's switch-on transient with
    the far side driven and the pad held: C_DL with R_S and R_CT in parallel."""
    cell = elements(temp_c)
    return cell.c_dl * cell.r_s * cell.r_ct / (cell.r_s + cell.r_ct)


def switch_on_wait(freq, temp_c, time_constants=SWITCH_ON_TIME_CONSTANTS):
    """Periods of freq to discard after the excitation starts."""
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency {freq} is not positive")
    return time_constants * switch_on_time_constant(temp_c) * freq


# --------------------------------------------------------------------------
# Bench subcircuit
# --------------------------------------------------------------------------

def _number(value):
    return f"{value:.12g}"


# The fit leaves floating-point residue (about 1e-20 on R_CT's tc2, which is
# zero because R_CT is linear in T) that differs between machines and numpy
# builds. Each coefficient is rounded to a step far below what it changes over
# the 0 to 70 C range (under 1e-12 of the value), so the file is the same
# everywhere.
TC1_STEP = 1e-15
TC2_STEP = 1e-17


def _rounded(value, step):
    value = round(value / step) * step
    return 0.0 if value == 0 else value


# The simulator turns any value expression that holds temper into a
# behavioural source, which for C_DL cuts the time step tenfold. The elements
# are therefore plain, with tc1 and tc2 about TNOM fitted to the exact values
# at the corner temperatures, where the fit is exact.
TNOM         = 27.0
FIT_POINTS   = (0.0, 70.0)


def temperature_coefficients(values):
    """tc1, tc2 of value(T) = value(TNOM) (1 + tc1 d + tc2 d^2), d = T - TNOM,
    exact at TNOM and at both FIT_POINTS; values maps Celsius to the value."""
    nominal = values(TNOM)
    rows = [[t - TNOM, (t - TNOM) ** 2] for t in FIT_POINTS]
    ratios = [values(t) / nominal - 1 for t in FIT_POINTS]
    tc1, tc2 = np.linalg.solve(np.array(rows), np.array(ratios))
    return nominal, _rounded(float(tc1), TC1_STEP), _rounded(float(tc2), TC2_STEP)


def fitted(temp_c):
    """Element values as the subcircuit gives them at temp_c (Celsius)."""
    d = temp_c - TNOM
    result = {}
    for name in ("c_dl", "r_ct", "r_s"):
        nominal, tc1, tc2 = temperature_coefficients(
            lambda t, name=name: getattr(elements(t), name))
        result[name] = nominal * (1 + tc1 * d + tc2 * d * d)
    return Randles(**result)


def subcircuit():
    def element(name):
        return temperature_coefficients(lambda t: getattr(elements(t), name))

    c_dl, r_ct, r_s = element("c_dl"), element("r_ct"), element("r_s")
    rule = "* " + "=" * 74
    lines = [
        f"* Generated by '{COMMAND}'. Do not edit by hand.",
        rule,
        "* electrode.sp   Randles cell of the sensing electrode",
        rule,
        "",
        f"* Values at {TNOM:g} C with temperature coefficients about it, exact at",
        f"* {FIT_POINTS[0]:g}, {TNOM:g} and {FIT_POINTS[1]:g} C. Between those, R_S departs from the physics",
        "* by up to 17 % and C_DL and R_CT by under 0.001 %.",
        ".subckt electrode WE RE",
        "",
        "* double layer, Stern and Gouy-Chapman in series",
        f"Cdl  WE  dl  {_number(c_dl[0])}  tc1={_number(c_dl[1])}  tc2={_number(c_dl[2])}",
        "",
        "* charge transfer",
        f"Rct  WE  dl  {_number(r_ct[0])}  tc1={_number(r_ct[1])}  tc2={_number(r_ct[2])}",
        "",
        "* spreading resistance of the solution",
        f"Rs   dl  RE  {_number(r_s[0])}  tc1={_number(r_s[1])}  tc2={_number(r_s[2])}",
        "",
        ".ends electrode",
    ]
    return "\n".join(lines) + "\n"


def main():
    sys.stdout.write(subcircuit())


if __name__ == "__main__":
    main()
