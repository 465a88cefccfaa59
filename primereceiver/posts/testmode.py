# ==========================================================================
# testmode.py   Phase of C_REF against R_REF in test mode
# ==========================================================================
"""Phase of the C_REF current minus that of the R_REF current.

Windows of tran_sequence.txt: cref (C_REF selected) and then rref (R_REF
selected), in one transient on the divider's logic view. No calibration is
needed because both share the channel's gain and phase.
"""

from primereceiver import posts


def reference_figures(transients):
    """mim_minus_resistor_deg and the off figures of transients rref and cref."""
    off = posts.off_figures(transients)
    posts.common_frequency(transients)

    rref, cref = transients["rref"].signal, transients["cref"].signal
    if rref == 0 or cref == 0:
        raise ValueError("a reference gave no signal above its excitation-off result")

    return [
        ("mim_minus_resistor_deg", posts.degrees(cref / rref)),
        *off,
    ]


def measure():
    directory = posts.run_directory()
    return reference_figures(posts.measure(directory, ("cref", "rref"),
                                           waveform="sequence", clocks=True))


if __name__ == "__main__":
    posts.main(measure)
