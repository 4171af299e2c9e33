# Trim-margin bench

import json
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks
import design
import filter as model
import margin
import trim_map

IDEAL = ROOT / "tests" / "cases" / "model" / "ideal.json"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_TEMP", "SIGNOFF_VCM")


def spread(first, ratio=1.005):
    """The ideal corner with G rising by a fixed ratio from code to code"""
    corner = model.load_corner(IDEAL)
    return replace(corner, gain_by_code=[first * ratio ** code for code in range(model.CODES)])


def test_margins_of_a_known_spread():
    star = design.ideal().gain
    first, last = 1.25, 1.25 * 1.005 ** 15
    print(f"G* {star:.5f} between {first:.5f} and {last:.5f}")
    figures = margin.margins(spread(first), default_code=4)
    assert figures["gain_star"] == pytest.approx(star, rel=1e-5)
    assert figures["trim_margin_down_pct"] == pytest.approx(100 * (star / first - 1), abs=1e-3)
    assert figures["trim_margin_down_pct"] == pytest.approx(2.889, abs=0.01)
    assert figures["trim_margin_up_pct"] == pytest.approx(100 * (1 - star / last), abs=1e-3)
    assert figures["trim_margin_up_pct"] == pytest.approx(4.528, abs=0.01)
    assert figures["gain_default"] == pytest.approx(1.25 * 1.005 ** 4, rel=1e-12)
    assert figures["gain_code0"] == first and figures["gain_code15"] == pytest.approx(last, rel=1e-12)


def test_margin_beyond_the_reach_is_negative():
    print("G at code 0 above G* gives a negative downward margin")
    figures = margin.margins(spread(1.30))
    print(f"  {figures['trim_margin_down_pct']:.3f} % down, {figures['trim_margin_up_pct']:.3f} % up")
    assert figures["trim_margin_down_pct"] == pytest.approx(100 * (design.ideal().gain / 1.30 - 1), abs=1e-3)
    assert figures["trim_margin_down_pct"] < 0 < figures["trim_margin_up_pct"]


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    print("without the corner's environment the bench exits non-zero")
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert margin.main() == 1
    assert "SIGNOFF_" in capsys.readouterr().err


def test_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    print("a header that ngspice cannot open stops the bench with a non-zero exit")
    values = dict(SIGNOFF_HEADER=str(tmp_path / "absent.spice"), SIGNOFF_NETLIST=str(tmp_path / "absent.spice"),
                  SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27",
                  SIGNOFF_VCM="0.25")
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    assert margin.main() == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "margin:" in error
    assert not (tmp_path / "corner.json").exists()


def test_garbled_corner_file_fails(monkeypatch, tmp_path, capsys):
    print("a corner file without gains stops the bench with a non-zero exit")
    data = json.loads(IDEAL.read_text())
    del data["gain_by_code"]
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    monkeypatch.setattr(margin.blocks, "environment", lambda: {})
    monkeypatch.setattr(margin.blocks, "write_corner", lambda env, codes: (data, path))
    assert margin.main() == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "gain_by_code" in error


def test_bench_reads_the_end_codes_and_the_default():
    print(f"the margin bench simulates G at codes {margin.CODES}")
    assert margin.CODES == tuple(sorted({0, trim_map.DEFAULT_CODE, model.CODES - 1}))


def test_run_of_one_code_starts_at_that_code():
    print("a phase-gain run of code 15 alone holds every trim pin high from the start")
    pins, inputs, stop = blocks.schedule(1.2, (15,))
    assert all(points == [(0.0, 1.2)] for points in pins)
    assert stop == pytest.approx((blocks.WARMUP_PERIODS + 2 * blocks.PERIODS_PER_LEVEL) * blocks.PERIOD)
    print("  and the sixteen-code run starts at code 0 and steps one code at a time")
    pins, _, stop = blocks.schedule(1.2)
    assert all(points[0] == (0.0, 0.0) for points in pins)
    assert stop == pytest.approx((blocks.WARMUP_PERIODS + 16 * 2 * blocks.PERIODS_PER_LEVEL) * blocks.PERIOD)


def test_run_that_jumps_codes_is_refused(tmp_path):
    print("a phase-gain run from code 4 straight to code 15 is refused before it simulates")
    with pytest.raises(blocks.BlockError, match="more than one code"):
        blocks.phase_gain(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, (0, 4, 15))
    assert not any(tmp_path.iterdir())
