# ==========================================================================
# tester_sequence.py   Test-mode phase from the tester's one-run sequence
# ==========================================================================
"""Phase of C_REF against R_REF with TESTCAP switched within one transient.

Windows of tran_sequence.txt: cref (C_REF selected) and then rref (R_REF
selected), each with its excitation-off window ahead of its on window.
"""

from primereceiver import demod, posts
from primereceiver.posts.testmode import reference_figures
from primereceiver.waveforms import DataError, read_figures

ORDER = (("cref", "off"), ("cref", "on"), ("rref", "off"), ("rref", "on"))


def check_order(plan):
    """Refuse windows that overlap or leave the procedure's order."""
    windows = []
    for label, kind in ORDER:
        start = plan[f"{label}_{kind}_start_s"]
        cycles = demod.whole_cycles(plan[f"{label}_cycles"])
        windows.append((f"{label} {kind}", start, start + cycles / plan[f"{label}_frequency_hz"]))

    for (first, _, end), (second, start, _) in zip(windows, windows[1:]):
        if start < end * (1 - 1e-9):
            raise DataError(f"window '{second}' starts at {start:.6g} s, before "
                            f"window '{first}' ends at {end:.6g} s")


def measure():
    directory = posts.run_directory()
    labels = ("cref", "rref")
    transients = posts.measure(directory, labels, waveform="sequence")
    check_order(read_figures(directory / "run.log",
                             [f"{label}_{item}" for label in labels for item in posts.PLAN]))
    return reference_figures(transients)


if __name__ == "__main__":
    posts.main(measure)
