# Trim map tests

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


def bandwidth_at(code, ratio):
    """Model bandwidth at the typical corner with every G scaled by ratio"""
    d = model.design(TYPICAL, code)
    return hz.figures(replace(d, gain=d.gain * ratio)).bw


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
    strict=True, reason="listed miss: G 4 % above typical lies beyond the 2.3 % of downward reach "
    "from the default code, which sits low because every spread of G seen is a fall")


@pytest.mark.parametrize("ratio", [0.95, 0.96, 0.975, 0.99, 1.0, 1.01, 1.02,
                                   pytest.param(1.04, marks=BEYOND_REACH)])
def test_residual_inside_the_window(ratio):
    print(f"G at {ratio:.3f} of typical, typical steps")
    measured = bandwidth_at(trim.DEFAULT_CODE, ratio)
    code = trim.code_for(measured)
    after = bandwidth_at(code, ratio)
    print(f"{measured / 1e3:.1f} kHz at code {trim.DEFAULT_CODE}, {after / 1e3:.1f} kHz at code {code}")
    assert abs(after / 500e3 - 1) < 0.06


def test_bandwidth_outside_the_map_fails():
    print("an oscillating or dead filter has no code")
    with pytest.raises(ValueError):
        trim.code_for(1e3)
    with pytest.raises(ValueError):
        trim.code_for(5e6)
