# ==========================================================================
# offset.py   Mixer output offset with the excitation off
# ==========================================================================
"""Demodulated I and Q outputs with no signal at the pad, signed, in mV.

The deck writes tran_off.txt and prints frequency_hz, start_s and cycles.
"""

from primereceiver import demod, posts
from primereceiver.waveforms import read_figures, read_wrdata

PLAN = ("frequency_hz", "start_s", "cycles")


def measure():
    directory = posts.run_directory()
    plan = read_figures(directory / "run.log", PLAN)
    cycles = demod.whole_cycles(plan["cycles"])
    wave = read_wrdata(directory / "tran_off.txt", ("time",) + demod.OUTPUTS)

    # demodulate() returns VI - jVQ
    output = demod.demodulate(wave, plan["frequency_hz"], plan["start_s"], cycles)
    return [
        ("output_offset_mv",   output.real * 1e3),
        ("output_offset_q_mv", -output.imag * 1e3),
    ]


if __name__ == "__main__":
    posts.main(measure)
