"""Tests of the table helpers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import tables  # noqa: E402


def test_interpolate_known_line():
    assert tables.interpolate([0.0, 1.0, 3.0], [10.0, 20.0, 60.0], 2.0) == pytest.approx(40.0)
    assert tables.interpolate([0.0, 1.0], [10.0, 20.0], 1.5) is None


def test_crossing_finds_each_direction():
    time_points = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert tables.crossing(time_points, values, 0.25, True, -1.0) == pytest.approx(0.25)
    assert tables.crossing(time_points, values, 0.25, False, -1.0) == pytest.approx(2.75)
    with pytest.raises(RuntimeError):
        tables.crossing(time_points, values, 2.0, True, -1.0)


def test_empty_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep i(vprobe)\n")
    with pytest.raises(RuntimeError):
        tables.read_columns(str(path))


def test_empty_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "TABLE_DIR", str(tmp_path))
    with pytest.raises(RuntimeError):
        tables.write_table("empty.csv", ["a"], [])
