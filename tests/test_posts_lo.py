# ==========================================================================
# test_posts_lo.py   LO count check of the logic-view benches
# ==========================================================================

import numpy as np
import pytest

from primereceiver import posts
from primereceiver.waveforms import DataError

F   = 10e3
T   = 1 / F
VDD = 1.8

# LO edges lag the CK4 edge that makes them by 0.5 ns
DELAY = 0.5e-9


# --------------------------------------------------------------------------
# Synthetic clocks
# --------------------------------------------------------------------------

def square(t, rises, high):
    """0 to VDD square wave, high for `high` seconds from each rise."""
    wave = np.zeros_like(t)
    for rise in rises:
        wave[(t >= rise) & (t < rise + high)] = VDD
    return wave


def clocks(t_stop=4 * T, divided_rises=None):
    """Time, CK4 and the four LO clocks of a Johnson counter released at 0."""
    clock_rises = np.arange(0.1 * T, t_stop, T / 4)
    edges = np.concatenate((clock_rises, clock_rises + DELAY, clock_rises + T / 8))
    t = np.unique(np.concatenate((np.linspace(0, t_stop, 4001), edges - 1e-12, edges + 1e-12)))
    rises = divided_rises or {
        name: clock_rises[index::4] + DELAY
        for index, name in enumerate(("loi", "loq", "loib", "loqb"))
    }
    waves = {name: square(t, rises[name], T / 2) for name in ("loi", "loq", "loib", "loqb")}
    return t, square(t, clock_rises, T / 8), waves


# --------------------------------------------------------------------------
# lo_sequence
# --------------------------------------------------------------------------

def test_counter_known_answer():
    t, clock, waves = clocks()
    assert posts.lo_sequence(t, clock, waves, F, 1 * T, 2 * T, VDD) == 4
    assert posts.lo_sequence(t, clock, waves, F, 0.5 * T, 3.5 * T, VDD) == 12


def test_swapped_quadrature_fails():
    t, clock, waves = clocks()
    swapped = {"loi": waves["loi"], "loq": waves["loib"], "loib": waves["loq"], "loqb": waves["loqb"]}
    with pytest.raises(ValueError, match="out of order"):
        posts.lo_sequence(t, clock, swapped, F, T, 2 * T, VDD)


def test_missing_edge_fails():
    t, clock, waves = clocks()
    clock_rises = np.arange(0.1 * T, 4 * T, T / 4)
    rises = {name: clock_rises[index::4] + DELAY
             for index, name in enumerate(("loi", "loq", "loib", "loqb"))}
    rises["loi"] = np.delete(rises["loi"], 1)
    t, clock, waves = clocks(divided_rises=rises)
    with pytest.raises(ValueError, match="no LO clock rises"):
        posts.lo_sequence(t, clock, waves, F, T, 2 * T, VDD)


def test_counting_twice_fails():
    t, clock, waves = clocks()
    waves["loi"] = square(t, np.arange(0.1 * T, 4 * T, T / 4) + DELAY, T / 8)
    with pytest.raises(ValueError, match="both rise"):
        posts.lo_sequence(t, clock, waves, F, T, 2 * T, VDD)


def test_late_edge_fails():
    t, clock, waves = clocks()
    clock_rises = np.arange(0.1 * T, 4 * T, T / 4)
    rises = {name: clock_rises[index::4] + DELAY
             for index, name in enumerate(("loi", "loq", "loib", "loqb"))}
    rises["loq"] = rises["loq"] + 0.2 * T
    t, clock, waves = clocks(divided_rises=rises)
    with pytest.raises(ValueError, match="more than half a clock period"):
        posts.lo_sequence(t, clock, waves, F, T, 2 * T, VDD)


def test_stopped_counter_fails():
    t, clock, waves = clocks()
    waves = {name: np.zeros_like(t) for name in waves}
    with pytest.raises(ValueError, match="no LO clock rises"):
        posts.lo_sequence(t, clock, waves, F, T, 2 * T, VDD)


@pytest.mark.parametrize("start, stop", [(T, T), (2 * T, T), (T, 1.5 * T)])
def test_window_too_short_fails(start, stop):
    t, clock, waves = clocks()
    with pytest.raises(ValueError):
        posts.lo_sequence(t, clock, waves, F, start, stop, VDD)


def test_check_lo_names_the_clock():
    t, clock, waves = clocks()
    wave = {"time": t, posts.CLOCK: clock}
    wave.update({f"v(xdut.{name})": value for name, value in waves.items()})
    posts.check_lo(wave, F, [(T, 2 * T), (2.5 * T, 3.5 * T)], VDD)
    wave["v(xdut.loqb)"] = np.zeros_like(t)
    with pytest.raises(DataError, match="v\\(xdut.ck4\\)"):
        posts.check_lo(wave, F, [(T, 2 * T)], VDD)
