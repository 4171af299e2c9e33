# Trim map tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import trim_map as trim
from gain_codes import GAIN_BY_CODE


def test_design_bandwidth_keeps_the_default_code():
    print(f"500 kHz at code {trim.DEFAULT_CODE} stays at code {trim.DEFAULT_CODE}")
    assert trim.code_for(500e3) == trim.DEFAULT_CODE


def test_code_rises_with_the_measured_bandwidth():
    print("a wider untrimmed bandwidth means a low G, so a higher code")
    codes = [trim.code_for(khz * 1e3) for khz in np.linspace(380, 640, 27)]
    assert all(b >= a for a, b in zip(codes, codes[1:]))
    assert codes[0] < trim.DEFAULT_CODE < codes[-1]


BEYOND_REACH = pytest.mark.xfail(
    strict=True, reason="listed miss: G 4 % above design lies beyond the 2.3 % of downward reach "
    "from the default code, which sits low because every spread of G seen is a fall")


@pytest.mark.parametrize("ratio", [0.94, 0.95, 0.96, 0.975, 0.99, 1.0, 1.01, 1.02,
                                   pytest.param(1.04, marks=BEYOND_REACH)])
def test_residual_inside_the_window(ratio):
    print(f"G at {ratio:.3f} of design, typical steps")
    measured = trim.bandwidth_at(ratio)
    code = trim.code_for(measured)
    after = trim.bandwidth_at(round(ratio * GAIN_BY_CODE[code] / GAIN_BY_CODE[trim.DEFAULT_CODE], 6))
    assert abs(after / 500e3 - 1) < 0.06


def test_bandwidth_outside_the_map_fails():
    print("an oscillating or dead filter has no code")
    with pytest.raises(ValueError):
        trim.code_for(1e3)
    with pytest.raises(ValueError):
        trim.code_for(5e6)
