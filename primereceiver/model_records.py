# ==========================================================================
# model_records.py   Model records from the corner parameter files
# ==========================================================================
"""Records of the band, linearity, noise and calibration from the model.

python3 -m primereceiver.model_records MODEL_RUNS BAND_RUNS OUTPUT

MODEL_RUNS is the --out folder of `signoff sim ... model`, which holds
spec/model/CORNER/model_parameters.json, and BAND_RUNS that of the band
bench, whose post.log gives the transistor points at 100 Hz and 100 kHz.
"""

import math
import sys
from pathlib import Path

import numpy as np

from primereceiver import electrode, model
from primereceiver.model_bench import BAND, BAND_POINTS, PARAMETER_FILE
from primereceiver.waveforms import DataError, read_figures

CORNERS = ("tt", "ss", "ff")
COMMAND = "make model"

BAND_FREQUENCIES   = (100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3)
AMPLITUDES_UA      = (0.5, 1.0, 2.0, 2.5, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0)
NOISE_FREQUENCIES  = (100, 300, 1e3, 3e3, 10e3, 30e3, 100e3)
INTEGRATION_TIMES  = (1e-3, 10e-3, 100e-3, 1.0, 10.0)
RECORD_FREQUENCIES = (100.0, 10e3, 100e3)
TOLERANCES_PCT     = (-5.0, -1.0, -0.1, 0.1, 1.0, 5.0)
CAL_RESISTORS      = (10e3, 20e3, 50e3, 100e3, 200e3)
BAND_EDGES         = (("100", 100.0), ("100k", 100e3))


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def load_corners(model_runs):
    """{corner: Parameters} from the model bench's run folders."""
    folder = Path(model_runs) / "spec" / "model"
    return {corner: model.load_parameters(folder / corner / PARAMETER_FILE)
            for corner in CORNERS}


def band_points(band_runs, parameters):
    """Signed transistor errors at the band edges, {corner: {f: (%, deg)}},
    from the band bench's measured admittance against the analytic cell."""
    points = {}
    for corner, p in parameters.items():
        log = Path(band_runs) / "spec" / "band" / corner / "post.log"
        names = [f"{kind}_{suffix}_{unit}" for suffix, _ in BAND_EDGES
                 for kind, unit in (("magnitude", "us"), ("phase", "deg"))]
        figures = read_figures(log, names)
        points[corner] = {}
        for suffix, frequency in BAND_EDGES:
            analytic = complex(electrode.admittance(frequency, p.temperature))
            magnitude = figures[f"magnitude_{suffix}_us"] * 1e-6
            phase = figures[f"phase_{suffix}_deg"]
            points[corner][frequency] = (100 * (magnitude / abs(analytic) - 1),
                                         (phase - math.degrees(math.atan2(analytic.imag, analytic.real))
                                          + 180) % 360 - 180)
    return points


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def table(heading, rows):
    """reStructuredText simple table, columns sized to their widest entry."""
    cells = [list(heading)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def hertz(value):
    if value >= 1e6:
        return f"{value / 1e6:g} MHz"
    if value >= 1e3:
        return f"{value / 1e3:g} kHz"
    return f"{value:g} Hz"


def seconds(value):
    return f"{value * 1e3:g} ms" if value < 1 else f"{value:g} s"


def section(number, title, text, body):
    heading = f"{number} {title}"
    return f"{heading}\n{'-' * len(heading)}\n\n{text}\n\n{body}\n"


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

def parameter_record(parameters):
    rows = []
    names = [
        ("open_loop_impedance",   "R_open = 1/gm_CG + R_force", 1e-3, "kOhm", 3),
        ("open_loop_pole",        "f_x, node X with the loop open", 1e-6, "MHz", 3),
        ("booster_gain",          "A0, booster loop gain at DC", 1, "", 0),
        ("booster_pole",          "f_b", 1e-3, "kHz", 3),
        ("booster_second_pole",   "f_2", 1e-6, "MHz", 3),
        ("d_resistance",          "R_D, v(D) over pad current", 1e-3, "kOhm", 2),
        ("d_pole",                "f_D, D pole", 1e-3, "kHz", 1),
        ("leg_transconductance",  "g_leg, leg current over v(D)", 1e6, "uS", 3),
        ("mirror_pole",           "f_m, mirror pole", 1e-6, "MHz", 2),
        ("bias_current",          "I_B referred to the pad", 1e6, "uA", 3),
        ("load_resistance",       "R_L", 1e-3, "kOhm", 2),
        ("output_pole",           "f_o, output pole", 1e-3, "kHz", 0),
        ("conversion_efficiency", "conversion gain over (2/pi) R_L", 1, "", 5),
        ("conversion_phase",      "mixer conversion phase", 1, "deg", 4),
        ("lo_delay",              "LO delay after the reference edge, 10 kHz", 1e9, "ns", 1),
        ("quadrature_error",      "LOQ lag beyond 90 deg, 10 kHz", 1, "deg", 4),
        ("large_signal_real",     "beta at 100 kHz, real part", 1, "", 4),
        ("large_signal_imag",     "beta at 100 kHz, imaginary part", 1, "", 4),
    ]
    for name, label, scale, unit, digits in names:
        values = [f"{getattr(parameters[c], name) * scale:.{digits}f}" for c in CORNERS]
        rows.append([label, unit] + values)
    return table(("Parameter", "Unit") + CORNERS, rows)


def derived_record(parameters):
    rows = []
    for label, function in (
        ("Zin at 10 kHz (Ohm)", lambda p: abs(complex(model.input_impedance(p, 10e3)))),
        ("Zin at 100 kHz (Ohm)", lambda p: abs(complex(model.input_impedance(p, 100e3)))),
        ("Zin phase at 100 kHz (deg)",
         lambda p: math.degrees(np.angle(complex(model.input_impedance(p, 100e3))))),
        ("current transfer phase at 10 kHz (deg)",
         lambda p: math.degrees(np.angle(complex(model.current_transfer(p, 10e3))))),
        ("current transfer phase at 100 kHz (deg)",
         lambda p: math.degrees(np.angle(complex(model.current_transfer(p, 100e3))))),
    ):
        rows.append([label] + [f"{function(parameters[c]):.3f}" for c in CORNERS])
    return table(("Figure",) + CORNERS, rows)


def band_record(parameters, points):
    rows = []
    for frequency in BAND_FREQUENCIES:
        row = [hertz(frequency)]
        for corner in CORNERS:
            magnitude, phase = model.calibrated_error(parameters[corner], frequency)
            row += [f"{float(magnitude):+.3f}", f"{float(phase):+.3f}"]
        rows.append(row)
    sweep = np.geomspace(*BAND, BAND_POINTS)
    worst = ["worst, 100 Hz to 100 kHz"]
    for corner in CORNERS:
        magnitude, phase = model.worst_band_error(parameters[corner], sweep)
        worst += [f"{magnitude:.3f}", f"{phase:.3f}"]
    rows.append(worst)
    for frequency in (100.0, 100e3):
        row = [f"model in the plan, {hertz(frequency)}"]
        for corner in CORNERS:
            magnitude, phase = model.calibrated_error_in_plan(parameters[corner], frequency)
            row += [f"{magnitude:+.3f}", f"{phase:+.3f}"]
        rows.append(row)
        row = [f"band bench, {hertz(frequency)}"]
        for corner in CORNERS:
            magnitude, phase = points[corner][frequency]
            row += [f"{magnitude:+.3f}", f"{phase:+.3f}"]
        rows.append(row)
    heading = ("Frequency",) + tuple(f"{c} {unit}" for c in CORNERS for unit in ("%", "deg"))
    return table(heading, rows)


def linearity_record(parameters):
    rows = []
    for amplitude in AMPLITUDES_UA:
        row = [f"{amplitude:g}"]
        for corner in CORNERS:
            ratio = amplitude * 1e-6 / parameters[corner].bias_current
            row.append(f"{20 * math.log10(model.clipped_gain(ratio)):.3f}")
        rows.append(row)
    rows.append(["1 dB point (uA)"] + [f"{model.compression_amplitude(parameters[c]) * 1e6:.2f}"
                                        for c in CORNERS])
    return table(("Amplitude (uA)",) + tuple(f"{c} (dB)" for c in CORNERS), rows)


def high_frequency_record(parameters):
    rows = []
    for label, admittance in (("electrode", None), ("50 kOhm", 1 / model.R_CAL)):
        for frequency in (10e3, 100e3):
            row = [label, hertz(frequency)]
            for corner in CORNERS:
                p = parameters[corner]
                source = model.electrode_admittance(p, frequency) if admittance is None else admittance
                current = abs(complex(model.pad_current(p, frequency, source)))
                change = (model.current_transfer(p, frequency, current)
                          / model.current_transfer(p, frequency)) - 1
                change = complex(change)
                row += [f"{current * 1e6:.3f}", f"{100 * (abs(1 + change) - 1):+.3f}"]
            rows.append(row)
    heading = ("Source", "f") + tuple(f"{c} {unit}" for c in CORNERS for unit in ("uA", "gain %"))
    return table(heading, rows)


def noise_record(parameters):
    rows = []
    for frequency in NOISE_FREQUENCIES:
        row = [hertz(frequency)]
        for corner in CORNERS:
            p = parameters[corner]
            admittance = model.electrode_admittance(p, frequency)
            row += [f"{float(model.input_noise(p, frequency, admittance)) * 1e12:.3f}",
                    f"{model.clocked_noise(p, frequency, admittance) * 1e12:.3f}"]
        rows.append(row)
    heading = ("Frequency",) + tuple(f"{c} {kind}" for c in CORNERS for kind in ("one phase", "clocked"))
    return table(heading, rows)


def noise_breakdown(parameters):
    terms = {corner: model.noise_terms(parameters[corner], 10e3,
                                       model.electrode_admittance(parameters[corner], 10e3))
             for corner in CORNERS}
    rows = []
    for name in sorted(terms["tt"], key=lambda n: -float(terms["ff"][n])):
        rows.append([name.replace("_", " ")] +
                    [f"{math.sqrt(float(terms[c][name])) * 1e12:.3f}" for c in CORNERS])
    rows.append(["root sum of squares"] +
                [f"{math.sqrt(sum(float(v) for v in terms[c].values())) * 1e12:.3f}" for c in CORNERS])
    return table(("Source",) + tuple(f"{c} (pA/rtHz)" for c in CORNERS), rows)


def resolution_record(parameters):
    rows = []
    for frequency in RECORD_FREQUENCIES:
        for time in INTEGRATION_TIMES:
            row = [hertz(frequency), seconds(time), f"{model.bandwidth(time):g}"]
            for corner in CORNERS:
                p = parameters[corner]
                row += [f"{model.min_admittance(p, frequency, time) * 1e9:.4g}",
                        f"{model.dynamic_range_db(p, frequency, time):.1f}"]
            rows.append(row)
    heading = ("f", "Average", "Bandwidth (Hz)") + tuple(
        f"{c} {unit}" for c in CORNERS for unit in ("Y_min (nS)", "range (dB)"))
    return table(heading, rows)


def tolerance_record(parameters):
    rows = []
    for tolerance in TOLERANCES_PCT:
        row = [f"{tolerance:+g}"]
        for corner in CORNERS:
            p = parameters[corner]
            magnitude, phase = model.calibrated_error(p, 100e3, r_cal_true=model.R_CAL * (1 + tolerance / 100))
            row += [f"{float(magnitude):+.3f}", f"{float(phase):+.3f}"]
        rows.append(row)
    heading = ("Resistor error (%)",) + tuple(f"{c} {unit}" for c in CORNERS for unit in ("%", "deg"))
    return table(heading, rows)


def resistor_record(parameters):
    rows = []
    for resistance in CAL_RESISTORS:
        row = [f"{resistance / 1e3:g}"]
        for corner in CORNERS:
            magnitude, phase = model.calibrated_error(parameters[corner], 100e3, r_cal=resistance)
            row += [f"{float(magnitude):+.3f}", f"{float(phase):+.3f}"]
        rows.append(row)
    heading = ("R_cal (kOhm)",) + tuple(f"{c} {unit}" for c in CORNERS for unit in ("%", "deg"))
    return table(heading, rows)


def document(parameters, points, model_runs, band_runs):
    rule = ".. " + "=" * 74
    intro = (
        f"Every figure below comes from the model (primereceiver/model.py) with the "
        f"parameters that the model bench measured at each corner on the extracted tia, "
        f"mirror and mixer and the schematic input_select, ref_squarer, divider and bias "
        f"(`signoff sim signoff/primereceiver.toml model --corner tt,ss,ff --samples 0 "
        f"--out {model_runs}`), except the rows marked as band bench, which come from "
        f"`signoff sim signoff/primereceiver.toml band --corner tt,ss,ff --samples 0 "
        f"--out {band_runs}` on the same netlists. The excitation is 20 mV peak and the "
        f"electrode is the analytic Randles cell at the corner temperature."
    )
    parts = [
        rule,
        f".. Generated by '{COMMAND}' (python3 -m primereceiver.model_records). Do not edit by hand.",
        rule,
        "",
        "Model records",
        "=============",
        "",
        intro,
        "",
        section(1, "Parameters", "The parameters of each corner are listed below.",
                parameter_record(parameters)),
        section(2, "Input impedance and current path",
                "The model's input impedance and current transfer follow.",
                derived_record(parameters)),
        section(3, "Calibrated admittance across the band",
                "The table gives the signed magnitude (%) and phase (deg) error of the electrode "
                "admittance after a one-point calibration against 50 kOhm at the same frequency, "
                "in steady state. The worst row covers 301 frequencies spaced evenly in log from "
                "100 Hz to 100 kHz. The rows of the model in the plan add the electrode's own "
                "switch-on transient that the band bench's window, one period after the "
                "excitation starts, still holds, with the LO delay of 10 kHz at both edges.",
                band_record(parameters, points)),
        section(4, "Linearity",
                "The common-gate branch carries I_B plus the signal and stops at zero current, "
                "which sets the gain of the fundamental against the input amplitude below.",
                linearity_record(parameters)),
        "The current path's gain change for the band's own signal currents, against a small "
        "signal at the same frequency, is listed below.\n\n" + high_frequency_record(parameters) + "\n",
        section(5, "Noise",
                "The input-referred current noise with the electrode as the source is given with "
                "the mixers in one phase, as ngspice's .noise sees it, and for the switching "
                "channel, which also takes the odd harmonics up to 1 MHz. Both are pA/rtHz.",
                noise_record(parameters)),
        "The sources at 10 kHz with the mixers in one phase are listed below.\n\n"
        + noise_breakdown(parameters) + "\n",
        section(6, "Minimum detectable admittance and dynamic range",
                "Y_min is the admittance whose in-phase output equals the noise after averaging "
                "over the given time, with 20 mV of excitation. The range is the 1 dB compression "
                "amplitude over that noise.",
                resolution_record(parameters)),
        section(7, "Calibration",
                "The error at 100 kHz when the calibration resistor differs from the 50 kOhm that "
                "the calculation assumes is listed below.",
                tolerance_record(parameters)),
        "The error at 100 kHz for other calibration resistor values, each exact, follows.\n\n"
        + resistor_record(parameters) + "\n",
    ]
    return "\n".join(parts)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m primereceiver.model_records MODEL_RUNS BAND_RUNS OUTPUT",
              file=sys.stderr)
        return 2
    model_runs, band_runs, output = arguments
    try:
        parameters = load_corners(model_runs)
        points = band_points(band_runs, parameters)
        text = document(parameters, points, model_runs, band_runs)
    except (model.ParameterError, DataError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
