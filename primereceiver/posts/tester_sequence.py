# ==========================================================================
# tester_sequence.py   Test-mode phase in both orders from one run
# ==========================================================================
"""Phase of C_REF against R_REF in both orders of the tester's sequence.

Windows of tran_sequence.txt, in time: rref (R_REF selected), cref (C_REF
selected after R_REF) and rref_again (R_REF selected after C_REF), each
with its excitation-off window ahead of its on window, on the divider's
logic view, whose LO clocks are checked against CK4 in every window. C_REF first pairs
cref with rref_again, R_REF first pairs rref with cref.
"""

from primereceiver import demod, posts
from primereceiver.waveforms import DataError, read_figures

LABELS = ("rref", "cref", "rref_again")
ORDER = tuple((label, kind) for label in LABELS for kind in ("off", "on"))


def check_order(plan):
    """Refuse windows that overlap or leave the sequence's order."""
    windows = []
    for label, kind in ORDER:
        start = plan[f"{label}_{kind}_start_s"]
        cycles = demod.whole_cycles(plan[f"{label}_cycles"])
        windows.append((f"{label} {kind}", start, start + cycles / plan[f"{label}_frequency_hz"]))

    for (first, _, end), (second, start, _) in zip(windows, windows[1:]):
        if start < end * (1 - 1e-9):
            raise DataError(f"window '{second}' starts at {start:.6g} s, before "
                            f"window '{first}' ends at {end:.6g} s")


def sequence_figures(transients):
    """Both orders' phases and the off figures of all three windows."""
    off = posts.off_figures(transients)
    posts.common_frequency(transients)

    signals = {label: transients[label].signal for label in LABELS}
    for label, signal in signals.items():
        if signal == 0:
            raise ValueError(f"window '{label}' gave no signal above its excitation-off result")

    return [
        ("mim_minus_resistor_deg",            posts.degrees(signals["cref"] / signals["rref_again"])),
        ("mim_minus_resistor_rref_first_deg", posts.degrees(signals["cref"] / signals["rref"])),
        *off,
    ]


def measure():
    directory = posts.run_directory()
    transients = posts.measure(directory, LABELS, waveform="sequence", clocks=True)
    check_order(read_figures(directory / "run.log",
                             [f"{label}_{item}" for label in LABELS for item in posts.PLAN]))
    return sequence_figures(transients)


if __name__ == "__main__":
    posts.main(measure)
