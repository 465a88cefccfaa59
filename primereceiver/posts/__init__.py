# ==========================================================================
# __init__.py   Bench post-processing scripts
# ==========================================================================
"""Shared steps of the bench post-processing scripts.

A deck writes tran_LABEL.txt for each transient, with the four outputs,
v(xdut.sense) and v(vcmp), and prints its plan into run.log as
LABEL_frequency_hz, LABEL_off_start_s, LABEL_on_start_s and LABEL_cycles.
Both windows last LABEL_cycles periods. A deck that runs several labelled
measurements in one transient writes one file for all of them. A deck on
the divider's logic view also writes CK4 and the four LO clocks, which are
checked over every window.
"""

import cmath
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from primereceiver import demod, electrode
from primereceiver.startup import rising_edges
from primereceiver.waveforms import DataError, read_figures, read_wrdata

PLAN = ("frequency_hz", "off_start_s", "on_start_s", "cycles")
CLOCK = "v(xdut.ck4)"
LO = ("v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)")
RATIO = 4


@dataclass(frozen=True)
class Transient:
    frequency: float
    on: complex
    off: complex
    input_offset: float

    @property
    def signal(self):
        return self.on - self.off


# --------------------------------------------------------------------------
# Environment
# --------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise DataError(f"{name} is not set")
    return value


def run_directory():
    directory = Path(setting("SIGNOFF_DIR"))
    if not directory.is_dir():
        raise DataError(f"SIGNOFF_DIR {directory} is not a folder")
    return directory


def number(name):
    text = setting(name)
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{name} '{text}' is not a number")
    return value


def temperature():
    return number("SIGNOFF_TEMP")


# --------------------------------------------------------------------------
# Measurement
# --------------------------------------------------------------------------

def lo_sequence(t, clock, clocks, frequency, start, stop, vdd):
    """Number of rising clock edges in [start, stop), each checked to be
    followed within half a clock period by the rising edge of exactly one of
    clocks, taken in their cyclic order.

    For the LO clocks in the order LOI, LOQ, LOIB, LOQB this holds only if
    each of them rises on every fourth clock edge. clocks maps names to
    waveforms, and the clock runs at RATIO times frequency.
    """
    if not (frequency > 0 and stop > start):
        raise ValueError(f"no window to check ({start:g} to {stop:g} s at {frequency:g} Hz)")
    half = 1 / (2 * RATIO * frequency)
    names = list(clocks)
    clock_edges = rising_edges(t, clock, vdd / 2)
    inside = np.nonzero((clock_edges >= start) & (clock_edges < stop))[0]
    if len(inside) < RATIO:
        raise ValueError(f"{len(inside)} clock edges from {start:.6g} to {stop:.6g} s, "
                         f"fewer than {RATIO}")

    owner = {}
    for position, name in enumerate(names):
        for edge in rising_edges(t, clocks[name], vdd / 2):
            index = int(np.searchsorted(clock_edges, edge)) - 1
            if index < inside[0] or index > inside[-1]:
                continue
            if edge - clock_edges[index] > half:
                raise ValueError(f"{name} rises at {edge:.6g} s, more than half a clock "
                                 "period after the last clock edge")
            if index in owner:
                raise ValueError(f"{names[owner[index]]} and {name} both rise after the "
                                 f"clock edge at {clock_edges[index]:.6g} s")
            owner[index] = position

    first = owner.get(int(inside[0]))
    for step, index in enumerate(inside):
        if index not in owner:
            raise ValueError(f"no LO clock rises after the clock edge at "
                             f"{clock_edges[index]:.6g} s")
        if owner[index] != (first + step) % len(names):
            raise ValueError(f"{names[owner[index]]} rises out of order after the clock "
                             f"edge at {clock_edges[index]:.6g} s")
    return len(inside)


def check_lo(wave, frequency, windows, vdd):
    """Check the LO clocks of wave against CK4 over each (start, stop) window."""
    for start, stop in windows:
        try:
            lo_sequence(wave["time"], wave[CLOCK], {name: wave[name] for name in LO},
                        frequency, start, stop, vdd)
        except ValueError as error:
            raise DataError(f"LO against {CLOCK}: {error}") from None


def measure(directory, labels, waveform=None, clocks=False, waits=None):
    """Demodulate the off and on windows of each labelled transient.

    The booster's input offset is averaged over the off window. With
    waveform given, every label is read from tran_WAVEFORM.txt. With clocks,
    the LO clocks must divide CK4 by four over every window. waits maps a
    label to the periods discarded after its excitation switches on; such a
    label's plan gives LABEL_switch_on_s in place of LABEL_on_start_s.
    """
    waits = waits or {}
    unknown = set(waits) - set(labels)
    if unknown:
        raise ValueError(f"waits name no transient of this bench: {sorted(unknown)}")
    names = [f"{label}_{item}" for label in labels for item in PLAN
             if not (label in waits and item == "on_start_s")]
    names += [f"{label}_switch_on_s" for label in waits]
    plan = read_figures(directory / "run.log", names)
    vdd = number("SIGNOFF_VDD") if clocks else None

    columns = ("time",) + demod.OUTPUTS + demod.INPUT_OFFSET
    if clocks:
        columns += (CLOCK,) + LO
    shared = None if waveform is None else read_wrdata(
        directory / f"tran_{waveform}.txt", columns)

    transients = {}
    for label in labels:
        frequency = plan[f"{label}_frequency_hz"]
        cycles = demod.whole_cycles(plan[f"{label}_cycles"])
        wave = shared if shared is not None else read_wrdata(
            directory / f"tran_{label}.txt", columns)
        off_start = plan[f"{label}_off_start_s"]
        try:
            if label in waits:
                on_start = demod.settled_start(plan[f"{label}_switch_on_s"], frequency,
                                               waits[label])
            else:
                on_start = plan[f"{label}_on_start_s"]
            off = demod.demodulate(wave, frequency, off_start, cycles)
            on = demod.demodulate(wave, frequency, on_start, cycles)
            offset = demod.input_offset(wave, frequency, off_start, cycles)
        except ValueError as error:
            raise DataError(f"transient '{label}': {error}") from None
        if clocks:
            check_lo(wave, frequency, [(start, start + cycles / frequency)
                                       for start in (off_start, on_start)], vdd)
        transients[label] = Transient(frequency, on, off, offset)
    return transients


def off_figures(transients):
    """Output off drift, input offset drift and first input offset, in uV.

    OffDriftError is raised when two input offsets differ by more than the
    limit. The output off drift is reported only.
    """
    offsets = {label: run.input_offset for label, run in transients.items()}
    input_drift = demod.check_input_offset_drift(offsets)
    output_drift, _ = demod.off_drift({label: run.off for label, run in transients.items()})
    return [
        ("off_drift_uv",          output_drift * 1e6),
        ("input_offset_drift_uv", input_drift * 1e6),
        ("input_offset_uv",       next(iter(offsets.values())) * 1e6),
    ]


def common_frequency(transients, expected=None):
    """The one frequency of all transients, which must equal expected if given."""
    frequencies = {label: run.frequency for label, run in transients.items()}
    reference = next(iter(frequencies.values())) if expected is None else expected
    for label, frequency in frequencies.items():
        if not math.isclose(frequency, reference, rel_tol=1e-6):
            raise DataError(f"transient '{label}' runs at {frequency:g} Hz, "
                            f"not {reference:g} Hz")
    return reference


def degrees(value):
    return math.degrees(cmath.phase(value))


def calibrated(electrode, calibration):
    return demod.admittance(electrode.on, calibration.on, electrode.off, calibration.off)


def electrode_figures(transients, temp_c):
    """Calibrated electrode admittance of transients el and cal against the
    analytic Randles cell at temp_c, as the figures that benches print."""
    measured = calibrated(transients["el"], transients["cal"])
    analytic = complex(electrode.admittance(transients["el"].frequency, temp_c))
    magnitude_error, phase_error = errors(measured, analytic)
    return [
        ("magnitude_error_pct",    magnitude_error),
        ("phase_error_deg",        phase_error),
        ("magnitude_us",           abs(measured) * 1e6),
        ("phase_deg",              degrees(measured)),
        ("analytic_magnitude_us",  abs(analytic) * 1e6),
        ("analytic_phase_deg",     degrees(analytic)),
    ]


def errors(measured, analytic):
    """Magnitude error in % and phase error in degrees, both unsigned."""
    magnitude = 100 * abs(abs(measured) / abs(analytic) - 1)
    phase = abs(degrees(measured / analytic))
    return magnitude, phase


# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

def main(measurement):
    """Print the figures that measurement() returns, or fail with a message."""
    name = Path(sys.argv[0]).stem if sys.argv and sys.argv[0] else "post"
    try:
        figures = measurement()
    except (DataError, demod.OffDriftError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures:
        print(f"{figure} = {value:.6e}")
