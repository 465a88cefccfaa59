# ==========================================================================
# test_tighten.py   Deck copies at ten times tighter tolerances
# ==========================================================================

import pytest

from primereceiver import tighten

DECK = """title
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.1
.control
let period = 1/10e3
let t_max = period/100
reset
option reltol=1e-4 abstol=1e-13 vntol=1e-7
tran $&t_max 1m 0 $&t_max
.endc
"""


def test_every_triple_and_step_ten_times_smaller():
    text = tighten.tighten(DECK)
    assert ".options reltol=0.0001 abstol=1e-13 vntol=1e-07 trtol=0.1" in text
    assert "option reltol=1e-05 abstol=1e-14 vntol=1e-08" in text
    assert "let t_max = (period/100)/10" in text
    assert "reltol=1e-3" not in text and "period/100\n" not in text


def test_trtol_and_other_lines_kept():
    text = tighten.tighten(DECK)
    assert "trtol=0.1" in text
    assert "tran $&t_max 1m 0 $&t_max" in text


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("let t_max = period/100\n", ""), "t_max"),
    (DECK.replace(" abstol=1e-12", "").replace(" abstol=1e-13", ""), "reltol"),
    (DECK.replace("reltol=1e-3", "reltol=fast"), "not a number"),
    (DECK.replace("vntol=1e-6", "vntol=0"), "not positive"),
])
def test_deck_without_settings_refused(deck, message):
    with pytest.raises(ValueError, match=message):
        tighten.tighten(deck)


def test_command_fails_on_missing_deck(tmp_path):
    assert tighten.main(["tighten", str(tmp_path / "none.sp"), str(tmp_path / "copy.sp")]) == 1
    assert not (tmp_path / "copy.sp").exists()


def test_breakpoint_step_is_tightened_too():
    deck = ".options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=0.1\nlet t_max = p_lo/100\nlet t_step = p_hi/400\n"
    text = tighten.tighten(deck)
    assert "let t_max = (p_lo/100)/10" in text
    assert "let t_step = (p_hi/400)/10" in text
