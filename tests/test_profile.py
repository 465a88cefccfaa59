# ==========================================================================
# test_profile.py   Bench cost from a run folder
# ==========================================================================

import pytest

from primereceiver import profile
from primereceiver.waveforms import DataError


def write(path, rows, names=("time", "v(outip)")):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_points_and_simulated_time_add_over_transients(tmp_path):
    write(tmp_path / "tran_cal.txt", [(0, 1), (1e-6, 2), (3e-6, 3)])
    write(tmp_path / "tran_el.txt", [(0, 1), (2e-6, 2)])
    points, simulated = profile.transient_cost(tmp_path)
    assert points == 5
    assert simulated == pytest.approx(5e-6, rel=1e-9)


def test_sweeps_and_other_files_left_out(tmp_path):
    write(tmp_path / "tran_el.txt", [(0, 1), (2e-6, 2)])
    write(tmp_path / "ac.txt", [(1e3, 1), (1e4, 2), (1e5, 3)], names=("frequency", "v(x)"))
    (tmp_path / "run.log").write_text("time = 3\n")
    assert profile.transient_cost(tmp_path) == (2, pytest.approx(2e-6))


def test_two_files_of_one_transient_counted_once(tmp_path):
    write(tmp_path / "tran_p0.txt", [(0, 1), (1e-6, 2), (3e-6, 3)])
    write(tmp_path / "tran_clocks.txt", [(0, 0), (1e-6, 1.8), (3e-6, 0)], names=("time", "v(loi)"))
    write(tmp_path / "tran_p90.txt", [(0, 1), (1e-6, 2), (4e-6, 3)])
    points, simulated = profile.transient_cost(tmp_path)
    assert points == 6
    assert simulated == pytest.approx(7e-6, rel=1e-9)


def test_no_transients_costs_nothing(tmp_path):
    assert profile.transient_cost(tmp_path) == (0, 0.0)


def test_garbled_transient_fails(tmp_path):
    (tmp_path / "tran_el.txt").write_text("time v(outip)\n0 1\n1e-6 x\n")
    with pytest.raises(DataError):
        profile.transient_cost(tmp_path)


def test_backwards_time_fails(tmp_path):
    write(tmp_path / "tran_el.txt", [(0, 1), (2e-6, 2), (1e-6, 3)])
    with pytest.raises(DataError):
        profile.transient_cost(tmp_path)


def test_table_rows():
    text = profile.table([{"bench": "testmode", "cpu_s": 102.04, "wall_s": 110.0,
                           "points": 10221, "simulated_ms": 0.8}])
    assert text.splitlines()[1].split() == ["testmode", "102.0", "110.0", "10221", "0.800"]
