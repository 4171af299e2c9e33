# Trim map tests

import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import filter as model
import hz
import trim_map as trim
import trim_table

TYPICAL = model.load_corner(ROOT / "model" / "corner_tt.json")


def load_generator():
    """The map's generator; the script shares its module name with the model's map, so load it by path"""
    spec = importlib.util.spec_from_file_location("trim_map_script", ROOT / "scripts" / "trim_map.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


CORNER_NAMES = load_generator().corner_names()


# The model of the drawn filter puts the typical part at 412.6 kHz at the
# default code, 14.3 % narrower than the transistors (agreement bench at tt),
# so the map gives it code 1 and a part above typical runs out of downward reach.
MODEL_OFFSET = pytest.mark.xfail(
    strict=True, reason="listed miss: the model of the drawn filter puts the typical part at code 1, "
    "so the map has no downward reach left for a part above typical")


def bandwidth_at(code, ratio, corner=TYPICAL):
    """Model bandwidth at a corner (typical unless named) with every G scaled by ratio"""
    d = model.design(corner, code)
    return hz.figures(replace(d, gain=d.gain * ratio)).bw


@MODEL_OFFSET
def test_typical_bandwidth_keeps_the_default_code():
    measured = bandwidth_at(trim.DEFAULT_CODE, 1.0)
    print(f"the typical part, {measured / 1e3:.1f} kHz at code {trim.DEFAULT_CODE}, keeps its code")
    assert trim.code_for(measured) == trim.DEFAULT_CODE


def test_code_rises_with_the_measured_bandwidth():
    print("a wider untrimmed bandwidth means a low G, so a higher code")
    codes = [trim.code_for(khz * 1e3) for khz in np.linspace(380, 640, 27)]
    assert all(b >= a for a, b in zip(codes, codes[1:]))
    assert codes[0] < trim.DEFAULT_CODE < codes[-1]


def test_table_is_ordered():
    print("edges rise and every band has one code")
    assert all(b > a for a, b in zip(trim_table.EDGES_KHZ, trim_table.EDGES_KHZ[1:]))
    assert len(trim_table.CODES) == len(trim_table.EDGES_KHZ) - 1


BEYOND_REACH = pytest.mark.xfail(
    strict=True, reason="listed miss: G 4 % above typical lies beyond the 2.5 % of downward reach "
    "from the default code, which sits low because every spread of G seen is a fall")


@pytest.mark.parametrize("ratio", [0.95, 0.96, 0.975, 0.99, 1.0, 1.01,
                                   pytest.param(1.02, marks=MODEL_OFFSET),
                                   pytest.param(1.04, marks=BEYOND_REACH)])
def test_residual_inside_the_window(ratio):
    print(f"G at {ratio:.3f} of typical, typical steps")
    measured = bandwidth_at(trim.DEFAULT_CODE, ratio)
    code = trim.code_for(measured)
    after = bandwidth_at(code, ratio)
    print(f"{measured / 1e3:.1f} kHz at code {trim.DEFAULT_CODE}, {after / 1e3:.1f} kHz at code {code}")
    assert abs(after / 500e3 - 1) < 0.06


OUT_OF_REACH = {(1.0125, "slow"), (1.025, "tt"), (1.025, "slow"), (1.025, "fast")}


@pytest.mark.parametrize("name", CORNER_NAMES)
@pytest.mark.parametrize("ratio", [0.975, 0.9875, 1.0, 1.0125, 1.025])
def test_residual_inside_the_window_at_every_corner(name, ratio, request):
    if (ratio, name) in OUT_OF_REACH:
        request.applymarker(MODEL_OFFSET)
    corner = model.load_corner(ROOT / "model" / f"corner_{name}.json")
    print(f"G at {ratio:.4f} of the {name} corner's (about three sigma of G's mismatch at the ends), "
          "that corner's steps")
    measured = bandwidth_at(trim.DEFAULT_CODE, ratio, corner)
    code = trim.code_for(measured)
    after = bandwidth_at(code, ratio, corner)
    print(f"{measured / 1e3:.1f} kHz at code {trim.DEFAULT_CODE}, {after / 1e3:.1f} kHz at code {code}")
    assert abs(after / 500e3 - 1) < 0.06


def test_generator_refuses_a_missing_corner_file(tmp_path):
    print("the map is not written when a corner of the limits has no corner file")
    generator = load_generator()
    table = tmp_path / "trim_table.py"
    assert generator.main(["--corners", str(tmp_path), "--output", str(table),
                           "--include", str(tmp_path / "default_code.spice")]) == 1
    assert not table.exists()


def test_bandwidth_outside_the_map_fails():
    print("an oscillating or dead filter has no code")
    with pytest.raises(ValueError):
        trim.code_for(1e3)
    with pytest.raises(ValueError):
        trim.code_for(5e6)


def test_generator_writes_the_default_code_for_the_decks(tmp_path):
    print("the map generator writes the table and the decks' include with the same default code")
    generator = load_generator()

    table, include = tmp_path / "trim_table.py", tmp_path / "default_code.spice"
    assert generator.main(["--output", str(table), "--include", str(include)]) == 0
    lines = include.read_text().splitlines()
    assert lines[0].startswith("* generated by scripts/trim_map.py")
    assert lines[1:] == [f".param default_code={generator.DEFAULT_CODE}"]
    assert f"DEFAULT_CODE = {generator.DEFAULT_CODE}" in table.read_text().splitlines()


def test_published_include_matches_the_map():
    print("benches/default_code.spice holds the published default code")
    lines = (ROOT / "benches" / "default_code.spice").read_text().splitlines()
    assert f".param default_code={trim_table.DEFAULT_CODE}" in lines
