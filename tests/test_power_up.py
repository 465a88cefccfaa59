# ==========================================================================
# test_power_up.py   Tester plan and clock lag after power-up
# ==========================================================================

import math

import numpy as np
import pytest

from primereceiver import power_up, power_up_bench
from primereceiver.waveforms import DataError

F  = 10e3
FR = 4 * F
VDD = 1.8


# --------------------------------------------------------------------------
# Synthetic CK4
# --------------------------------------------------------------------------

def square(edges, stop, high=VDD, rise=20e-9, duty=0.5):
    """Clock that rises at each of edges and falls duty of a REFIN period later."""
    time = [0.0]
    level = [0.0]
    for edge in edges:
        for start, low, top in ((edge, 0.0, high), (edge + duty / FR, high, 0.0)):
            time += [start - rise / 2, start + rise / 2]
            level += [low, top]
    time.append(stop)
    level.append(0.0)
    return np.array(time), np.array(level)


def lagging_clock(lag_deg, delay=0.0, start=0.0, stop=1e-3, duty=0.5):
    """Rising edges lag_deg of REFIN behind REFIN's rising mean crossings,
    lag_deg a number or a function of time."""
    lag = lag_deg if callable(lag_deg) else (lambda t: lag_deg)
    crossings = delay + np.arange(math.ceil((start - delay) * FR) + 1,
                                  math.floor((stop - delay) * FR) - 1) / FR
    edges = [t + lag(t) / (360 * FR) for t in crossings]
    return square(edges, stop, duty=duty)


# --------------------------------------------------------------------------
# Plan
# --------------------------------------------------------------------------

def test_plan_starts_at_the_first_crossing_at_or_after_ready():
    plan = power_up.sequence_plan(1e-3, 0.0, F)
    assert plan.crossing == pytest.approx(1e-3)
    assert plan.reset == pytest.approx(1.0125e-3)
    assert plan.first_on == pytest.approx(1.225e-3)
    assert plan.switch == pytest.approx(1.4e-3)
    assert plan.second_on == pytest.approx(1.625e-3)
    assert plan.stop == pytest.approx(1.725e-3)
    with pytest.raises(AttributeError):
        plan.third_on


def test_plan_follows_the_time_base():
    plan = power_up.sequence_plan(1e-3, 30e-6, F)
    assert plan.crossing == pytest.approx(1.03e-3)
    later = power_up.sequence_plan(1.031e-3, 30e-6, F)
    assert later.crossing == pytest.approx(1.13e-3)


@pytest.mark.parametrize("ready, delay, frequency", [
    (-1e-3, 0.0, F), (1e-3, 0.0, 0.0), (math.nan, 0.0, F), (1e-3, math.inf, F)])
def test_plan_refuses_bad_input(ready, delay, frequency):
    with pytest.raises(ValueError):
        power_up.sequence_plan(ready, delay, frequency)


def test_delay_puts_the_release_on_the_phase():
    delay = power_up.reference_delay(100e-6, FR, 90)
    assert delay == pytest.approx(18.75e-6)
    for phase in power_up.PHASES:
        delay = power_up.reference_delay(312.9e-6, FR, phase)
        assert 0 <= delay < 1 / FR
        assert power_up.reference_phase(312.9e-6, FR, delay) == pytest.approx(phase, abs=1e-6)


def test_reference_phase_quarter_turns():
    assert power_up.reference_phase(0.25 / FR, FR, 0.0) == pytest.approx(90)
    assert power_up.reference_phase(0.75 / FR, FR, 0.0) == pytest.approx(270)


@pytest.mark.parametrize("release, reference", [(-1e-6, FR), (1e-3, 0.0), (math.nan, FR)])
def test_delay_refuses_bad_input(release, reference):
    with pytest.raises(ValueError):
        power_up.reference_delay(release, reference, 0.0)


# --------------------------------------------------------------------------
# Release
# --------------------------------------------------------------------------

def test_release_is_the_last_fall():
    time = np.array([0, 10e-6, 11e-6, 20e-6, 21e-6, 300e-6, 301e-6, 1e-3])
    por = np.array([0, 0, VDD, VDD, VDD, VDD, 0, 0])
    assert power_up.release_time(time, por, VDD) == pytest.approx(300.5e-6)


def test_release_refuses_a_rising_power_on_signal():
    time = np.array([0, 300e-6, 301e-6, 1e-3])
    with pytest.raises(ValueError):
        power_up.release_time(time, np.array([0, 0, VDD, VDD]), VDD)


# --------------------------------------------------------------------------
# Lag
# --------------------------------------------------------------------------

def test_lag_of_late_edges_is_positive():
    time, clock = lagging_clock(10.0, delay=7e-6)
    edges, lags = power_up.edge_lags(time, clock, VDD, FR, 7e-6)
    assert np.allclose(lags, 10.0, atol=1e-6)
    assert power_up.window_lag(edges, lags, 0.2e-3, 0.3e-3) == pytest.approx(2.5)

    time, clock = lagging_clock(-10.0, delay=7e-6)
    edges, lags = power_up.edge_lags(time, clock, VDD, FR, 7e-6)
    assert power_up.window_lag(edges, lags, 0.2e-3, 0.3e-3) == pytest.approx(-2.5)


def test_lag_folds_around_the_given_centre():
    # Edges 170 degrees late and 170 degrees early in turn, short high times
    time, clock = lagging_clock(lambda t: 170.0 if round(t * FR) % 2 else -170.0, duty=0.02)
    edges, lags = power_up.edge_lags(time, clock, VDD, FR, 0.0)
    assert power_up.window_lag(edges, lags, 0.2e-3, 0.3e-3, around=180.0) == pytest.approx(45.0)


def test_window_takes_edges_by_their_crossing():
    # Edges on either side of the crossings that bound the window
    time, clock = lagging_clock(lambda t: 1.0 if round(t * FR) % 2 else -1.0)
    crossings, lags = power_up.edge_lags(time, clock, VDD, FR, 0.0)
    assert power_up.window_lag(crossings, lags, 0.2e-3, 0.3e-3) == pytest.approx(0.0)
    assert power_up.window_lag(crossings, lags, 0.225e-3, 0.325e-3) == pytest.approx(0.0)


def test_window_needs_four_edges():
    time, clock = lagging_clock(5.0)
    edges, lags = power_up.edge_lags(time, clock, VDD, FR, 0.0)
    with pytest.raises(ValueError, match="fewer than"):
        power_up.window_lag(edges, lags, 0.2e-3, 0.27e-3)


def test_lag_refuses_garbled_waveforms():
    time, clock = lagging_clock(5.0)
    broken = clock.copy()
    broken[10] = math.nan
    with pytest.raises(ValueError):
        power_up.edge_lags(time, broken, VDD, FR, 0.0)
    with pytest.raises(ValueError):
        power_up.edge_lags(time[::-1], clock, VDD, FR, 0.0)
    with pytest.raises(ValueError):
        power_up.edge_lags(time, clock[:-1], VDD, FR, 0.0)


def test_turn_is_the_second_window_less_the_first():
    # 8 degrees of REFIN a ms, 2 degrees of f a ms; the windows lie 0.4 ms apart
    plan = power_up.sequence_plan(1e-3, 0.0, F)
    time, clock = lagging_clock(lambda t: 8e3 * t, stop=2e-3)
    edges, lags = power_up.edge_lags(time, clock, VDD, FR, 0.0)
    assert power_up.sequence_turn(edges, lags, plan) == pytest.approx(0.8, abs=1e-3)

    time, clock = lagging_clock(lambda t: -8e3 * t, stop=2e-3)
    edges, lags = power_up.edge_lags(time, clock, VDD, FR, 0.0)
    assert power_up.sequence_turn(edges, lags, plan) == pytest.approx(-0.8, abs=1e-3)


# --------------------------------------------------------------------------
# Choice of release phase
# --------------------------------------------------------------------------

def test_estimate_sign_by_order():
    assert power_up.estimated_phase(89.12, "cref_first", 1.19) == pytest.approx(87.93)
    assert power_up.estimated_phase(89.12, "rref_first", -1.13) == pytest.approx(87.99)
    with pytest.raises(ValueError):
        power_up.estimated_phase(89.12, "both", 1.0)


def test_lowest_phase_for_each_order():
    turns = {0.0: -1.13, 90.0: 0.02, 180.0: 1.19, 270.0: 0.65}
    assert power_up.lowest_phases(turns) == {"cref_first": 180.0, "rref_first": 0.0}
    reversed_turns = dict(reversed(list(turns.items())))
    assert power_up.lowest_phases(reversed_turns) == {"cref_first": 180.0, "rref_first": 0.0}
    swapped = {phase: -turn for phase, turn in turns.items()}
    assert power_up.lowest_phases(swapped) == {"cref_first": 0.0, "rref_first": 180.0}


@pytest.mark.parametrize("turns", [{}, {0.0: math.nan, 90.0: 1.0}])
def test_lowest_phase_refuses_bad_input(turns):
    with pytest.raises(ValueError):
        power_up.lowest_phases(turns)


# --------------------------------------------------------------------------
# Bench files
# --------------------------------------------------------------------------

def test_sequence_values_follow_the_plan_and_order():
    plan = power_up.sequence_plan(1e-3, 5e-6, F)
    ramp = power_up_bench.HISTORIES["ramp_1us"]
    values = power_up_bench.sequence_values(ramp, VDD, 5e-6, plan, cref_first=True)
    assert values["cap_first"] == 1
    assert values["trst"] == pytest.approx(plan.reset)
    assert values["tcap"] == pytest.approx(plan.switch) == values["toff_1"]
    assert values["ton_2"] == pytest.approx(plan.second_start)
    assert values["t_stop"] == pytest.approx(plan.stop)
    assert power_up_bench.sequence_values(ramp, VDD, 5e-6, plan, cref_first=False)["cap_first"] == 0


def test_supply_points_of_a_dip():
    values = power_up_bench.supply_values(power_up_bench.HISTORIES["dip_10us"], VDD)
    assert values["rise"] == pytest.approx(1e-6)
    assert [values[f"v{number}"] for number in range(1, 6)] == [VDD, VDD, 1.2, 1.2, VDD]
    assert values["t3"] == pytest.approx(3.002e-3)
    assert values["t5"] - values["t4"] == pytest.approx(10e-6)
    assert power_up_bench.ready_time(power_up_bench.HISTORIES["dip_10us"]) == \
        pytest.approx(values["t5"] + 2e-3)


def test_supply_points_are_padded_at_the_supply():
    values = power_up_bench.supply_values(power_up_bench.HISTORIES["stall"], VDD)
    assert [values[f"v{number}"] for number in range(1, 6)] == [1.3, 1.3, VDD, VDD, VDD]
    times = [values[f"t{number}"] for number in range(1, 6)]
    assert times[2] == pytest.approx(1.02e-3)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("history", [
    (),
    ((1e-6, None),) * 6,
    ((0.0, None),),
    ((1e-3, 1.3), (1e-4, None)),
    ((1e-6, None), (1e-3, 1.2)),
])
def test_supply_points_refuse_bad_histories(history):
    with pytest.raises(ValueError):
        power_up_bench.supply_values(history, VDD)


def test_top_deck_reads_the_corner_netlist(tmp_path):
    deck = power_up_bench.top_deck("title", "sequence.sp", tmp_path / "h.spice",
                                   tmp_path / "n.spice", channel=True)
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert lines[1] == f'.include "{tmp_path / "h.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "n.spice"}"'
    assert any(line.endswith('divider_logic.spice"') for line in lines)
    assert lines[-1] == ".end"


def test_squarer_file_garbled_or_missing_fails(tmp_path):
    with pytest.raises(DataError):
        power_up_bench.read_squarer(tmp_path, VDD, 0.0)
    (tmp_path / "tran_squarer.txt").write_text(" time v(ck4)\n 0 0\n 1e-6 1.8\n")
    with pytest.raises(DataError):
        power_up_bench.read_squarer(tmp_path, VDD, 0.0)


def write_sequence(folder, plan, lead_deg, stuck=None):
    """tran_sequence.txt with CK4 edges lead_deg of REFIN (a number or a
    function of time) ahead of REFIN's crossings, and the LO clocks that a
    Johnson counter makes of them."""
    lead = lead_deg if callable(lead_deg) else (lambda t: lead_deg)
    stop = plan.stop + 1e-6
    crossings = np.arange(1, math.floor(stop * FR)) / FR
    edges = np.array([t - lead(t) / (360 * FR) for t in crossings])
    time = np.unique(np.concatenate([np.linspace(0, stop, 20001)] +
                                    [edges + step for step in (-1e-9, 1e-9, 10e-9, 12e-9)]))
    columns = {"v(xdut.ck4)": np.zeros_like(time)}
    for edge in edges:
        columns["v(xdut.ck4)"][(time >= edge) & (time < edge + 0.5 / FR)] = VDD
    names = ("v(xdut.loi)", "v(xdut.loq)", "v(xdut.loib)", "v(xdut.loqb)")
    for position, name in enumerate(names):
        level = np.zeros_like(time)
        if name != stuck:
            for edge in edges[position::4]:
                level[(time >= edge + 11e-9) & (time < edge + 11e-9 + 2 / FR)] = VDD
        columns[name] = level
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / "tran_sequence.txt", rows, fmt="% .15e",
               header=" ".join(("time",) + tuple(columns)), comments=" ")


def test_clock_check_holds_while_edges_cross_the_reference(tmp_path):
    # CK4 leads at the first on window's start and lags at its end, so the
    # window from the crossing holds three CK4 edges
    plan = power_up.sequence_plan(0.1e-3, 0.0, F)
    middle = plan.first_on + 0.5 / F
    for index, lead_deg in enumerate((lambda t: 1.0 if t < middle else -1.0,
                                      lambda t: -1.0 if t < middle else 1.0)):
        folder = tmp_path / str(index)
        folder.mkdir()
        write_sequence(folder, plan, lead_deg)
        power_up_bench.check_clocks(folder, plan, VDD)


def test_clock_check_fails_a_stuck_clock(tmp_path):
    plan = power_up.sequence_plan(0.1e-3, 0.0, F)
    write_sequence(tmp_path, plan, 1.0, stuck="v(xdut.loq)")
    with pytest.raises(DataError):
        power_up_bench.check_clocks(tmp_path, plan, VDD)


# --------------------------------------------------------------------------
# Squarer runs
# --------------------------------------------------------------------------

def write_squarer(folder, lag_deg, offset_v, delay, release=300e-6, stop=10.001e-3):
    """tran_squarer.txt with the release at release, CK4 lagging lag_deg of
    REFIN (a function of time) and IN offset_v (a function of time) above VB."""
    folder.mkdir(parents=True)
    crossings = delay + np.arange(1, math.floor((stop - delay) * FR) - 1) / FR
    edges = np.array([t + lag_deg(t) / (360 * FR) for t in crossings])
    time = np.unique(np.concatenate([np.linspace(0, stop, 40001), [release, release + 1e-7]] +
                                    [edges + step for step in (-1e-9, 1e-9)] +
                                    [edges + 0.5 / FR + step for step in (-1e-9, 1e-9)]))
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 0.5 / FR)] = VDD
    por = np.where(time <= release, VDD, 0.0)
    vb = np.full_like(time, 0.7)
    rows = np.column_stack((time, clock, por, vb + offset_v(time), vb))
    np.savetxt(folder / "tran_squarer.txt", rows, fmt="% .15e",
               header="time v(ck4) v(xsquare.por) v(xsquare.in) v(xsquare.vb)", comments=" ")


def test_squarer_figures_take_the_largest_left_over_phases(tmp_path):
    # Lag and offset decay with 1 ms towards 10 degrees and 2 mV; the phase
    # at 180 degrees starts furthest off, and below its settled value
    ramp = power_up_bench.HISTORIES["ramp_1us"]
    start = {0.0: 4.0, 90.0: 1.0, 180.0: -12.0, 270.0: 8.0}
    delays = {}
    for phase, initial in start.items():
        delay = power_up.reference_delay(300e-6, FR, phase)
        delays["ramp_1us", phase] = delay
        write_squarer(tmp_path / f"squarer_ramp_1us_{phase:.0f}",
                      lambda t, a=initial: 10.0 + a * math.exp(-t / 1e-3),
                      lambda t, a=initial: 2e-3 + 1e-3 * a * np.exp(-t / 1e-3), delay)
    figures, turns, left = power_up_bench.squarer_figures(tmp_path, VDD, "ramp_1us", ramp, delays)
    figures = dict(figures)

    # A quarter of the REFIN lag over the period of f from 2 ms
    expected = -12.0 / 4 * math.exp(-2.05e-3 / 1e-3)
    assert figures["lag_left_ramp_1us_2ms_deg"] == pytest.approx(expected, rel=0.02)
    assert figures["input_mean_left_ramp_1us_2ms_mv"] == pytest.approx(4 * expected, rel=0.02)
    assert left == pytest.approx(-12.0 / 4 * math.exp(-5.05), rel=0.02)
    assert figures["release_ramp_1us_90_us"] == pytest.approx(300.05, abs=0.1)
    assert figures["release_phase_ramp_1us_90_deg"] == pytest.approx(90, abs=2)

    # The turn of the 180 degree phase is the largest and positive
    assert max(turns, key=turns.get) == 180.0
    assert min(turns, key=turns.get) == 270.0
