# ==========================================================================
# admittance.py   Calibrated electrode admittance at one frequency
# ==========================================================================
"""Electrode admittance against its analytic value, after calibration.

Windows of tran_sequence.txt: cal (50 kOhm bench resistor at the pad) and
then el (electrode), in one transient on the divider's logic view.
"""

from primereceiver import posts


def measure():
    directory = posts.run_directory()
    temp_c = posts.temperature()
    transients = posts.measure(directory, ("cal", "el"), waveform="sequence", clocks=True)
    off = posts.off_figures(transients)
    posts.common_frequency(transients)
    return posts.electrode_figures(transients, temp_c) + off


if __name__ == "__main__":
    posts.main(measure)
