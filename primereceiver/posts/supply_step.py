# ==========================================================================
# supply_step.py   Calibrated admittance after a supply step
# ==========================================================================
"""Electrode admittance against its analytic value, measured after a supply
step that follows the calibration.

Transients: cal (50 kOhm bench resistor at the pad, corner supply) and el
(electrode, supply stepped at step_s). The el windows of the plan lie after
the step. el_before_start_s opens one more excitation-off window before it,
and the booster input offset there is held against the calibration's,
because the step itself moves the input offset through the booster's supply
rejection.
"""

from primereceiver import demod, posts
from primereceiver.waveforms import DataError, read_figures, read_wrdata


def offset_before_step(directory, frequency):
    plan = read_figures(directory / "run.log", ("el_before_start_s", "el_cycles"))
    wave = read_wrdata(directory / "tran_el.txt", ("time",) + demod.INPUT_OFFSET)
    try:
        return demod.input_offset(wave, frequency, plan["el_before_start_s"],
                                  demod.whole_cycles(plan["el_cycles"]))
    except ValueError as error:
        raise DataError(f"transient 'el' before the step: {error}") from None


def measure():
    directory = posts.run_directory()
    temp_c = posts.temperature()
    transients = posts.measure(directory, ("cal", "el"))
    frequency = posts.common_frequency(transients)

    # Input offsets at one supply, before and after the step
    before = offset_before_step(directory, frequency)
    calibration = transients["cal"].input_offset
    input_drift = demod.check_input_offset_drift({"cal": calibration, "el before the step": before})
    output_drift, _ = demod.off_drift({label: run.off for label, run in transients.items()})
    step_shift = transients["el"].input_offset - before

    return posts.electrode_figures(transients, temp_c) + [
        ("off_drift_uv",            output_drift * 1e6),
        ("input_offset_drift_uv",   input_drift * 1e6),
        ("input_offset_uv",         calibration * 1e6),
        ("input_offset_step_uv",    step_shift * 1e6),
    ]


if __name__ == "__main__":
    posts.main(measure)
