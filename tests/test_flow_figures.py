# ==========================================================================
# test_flow_figures.py   Divider flow slack and route violations
# ==========================================================================

from pathlib import Path

import pytest

from primereceiver import flow_figures
from primereceiver.flow_figures import FigureError

CASES = Path(__file__).parent / "cases"
SLOW = CASES / "flow_timing_slow.txt"
FAST = CASES / "flow_timing_fast.txt"


def corner_file(tmp_path, text, name="corner.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# --------------------------------------------------------------------------
# Slack
# --------------------------------------------------------------------------

def test_corner_figures_read_exactly():
    assert flow_figures.read_corner(FAST) == {
        "setup_slack_ns": pytest.approx(1250.222034175108, abs=1e-12),
        "hold_slack_ns": pytest.approx(0.2405397060728868, abs=1e-12)}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_the_smallest_in_either_order(order):
    read = {"slow": flow_figures.read_corner(SLOW), "fast": flow_figures.read_corner(FAST)}
    worst = flow_figures.worst_slack({name: read[name] for name in order})
    assert worst["setup_slack_ns"] == (pytest.approx(1250.222034175108), "fast")
    assert worst["hold_slack_ns"] == (pytest.approx(0.2405397060728868), "fast")


def test_worst_setup_and_hold_may_come_from_different_corners():
    worst = flow_figures.worst_slack({
        "slow": {"setup_slack_ns": 3.0, "hold_slack_ns": 0.9},
        "fast": {"setup_slack_ns": 7.0, "hold_slack_ns": 0.2}})
    assert worst == {"setup_slack_ns": (3.0, "slow"), "hold_slack_ns": (0.2, "fast")}


def test_negative_slack_is_kept_with_its_sign():
    worst = flow_figures.worst_slack({
        "slow": {"setup_slack_ns": -0.5, "hold_slack_ns": 0.1},
        "fast": {"setup_slack_ns": 2.0, "hold_slack_ns": -0.02}})
    assert worst["setup_slack_ns"][0] == -0.5
    assert worst["hold_slack_ns"][0] == -0.02


def test_no_corner_fails():
    with pytest.raises(FigureError, match="no corner"):
        flow_figures.worst_slack({})


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot be read"):
        flow_figures.read_corner(tmp_path / "timing_fast.txt")


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns 2.5\n", "no hold_slack_ns"),
    ("", "no setup_slack_ns, hold_slack_ns"),
    ("setup_slack_ns 2.5\nhold_slack_ns fast\n", "not a number"),
    ("setup_slack_ns 2.5\nhold_slack_ns nan\n", "hold_slack_ns is nan"),
    ("setup_slack_ns 2.5\nhold_slack_ns 0.2\nhold_slack_ns 0.3\n", "given twice"),
    ("setup_slack_ns = 2.5\nhold_slack_ns 0.2\n", "unreadable line"),
    ("worst slack 2.5\n", "unreadable line"),
])
def test_garbled_corner_file_fails(tmp_path, text, message):
    with pytest.raises(FigureError, match=message):
        flow_figures.read_corner(corner_file(tmp_path, text))


# --------------------------------------------------------------------------
# Route violations
# --------------------------------------------------------------------------

def test_clean_route_counts_zero():
    assert flow_figures.route_violations(CASES / "flow_route.json",
                                         CASES / "flow_route_drc.rpt") == 0


def test_two_listed_violations_count_two():
    assert flow_figures.route_violations(CASES / "flow_route_two.json",
                                         CASES / "flow_route_drc_two.rpt") == 2


@pytest.mark.parametrize("metrics, report", [
    ("flow_route.json", "flow_route_drc_two.rpt"),
    ("flow_route_two.json", "flow_route_drc.rpt"),
])
def test_count_and_report_that_disagree_fail(metrics, report):
    with pytest.raises(FigureError, match="lists"):
        flow_figures.route_violations(CASES / metrics, CASES / report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot be read"):
        flow_figures.route_violations(CASES / "flow_route.json", tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__net": 14}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": false}',
    '[0]',
    '{"detailedroute__route__drc_errors": 0',
    '',
])
def test_garbled_metrics_fail(tmp_path, text):
    with pytest.raises(FigureError):
        flow_figures.route_violations(corner_file(tmp_path, text, "5_2_route.json"),
                                      CASES / "flow_route_drc.rpt")


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def test_command_prints_the_figures(capsys):
    code = flow_figures.main(["--corner", f"slow={SLOW}", "--corner", f"fast={FAST}",
                              "--metrics", str(CASES / "flow_route.json"),
                              "--drc", str(CASES / "flow_route_drc.rpt")])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns_slow = 1250.8711",
        "hold_slack_ns_slow = 0.8085",
        "setup_slack_ns_fast = 1250.2220",
        "hold_slack_ns_fast = 0.2405",
        "setup_slack_ns = 1250.2220",
        "hold_slack_ns = 0.2405",
        "route_violations = 0",
    ]


def test_command_fails_on_a_missing_corner_and_prints_no_figure(tmp_path, capsys):
    code = flow_figures.main(["--corner", f"slow={SLOW}",
                              "--corner", f"fast={tmp_path / 'timing_fast.txt'}",
                              "--metrics", str(CASES / "flow_route.json"),
                              "--drc", str(CASES / "flow_route_drc.rpt")])
    assert code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot be read" in captured.err


def test_command_refuses_a_repeated_corner(capsys):
    code = flow_figures.main(["--corner", f"slow={SLOW}", "--corner", f"slow={FAST}",
                              "--metrics", str(CASES / "flow_route.json"),
                              "--drc", str(CASES / "flow_route_drc.rpt")])
    assert code == 1
    assert capsys.readouterr().out == ""
