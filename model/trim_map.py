"""Trim code from the bandwidth measured at the default code"""

import math
import sys
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import design
import hz
from gain_codes import GAIN_BY_CODE

DEFAULT_CODE = design.DEFAULT_CODE
TARGET_BW = 500e3
RATIO_RANGE = (0.85, 1.115)


@lru_cache(maxsize=None)
def bandwidth_at(ratio):
    """Model bandwidth with G at ratio times its design value"""
    d = design.design()
    return hz.figures(d.with_gain(d.gain * ratio)).bw


def gain_ratio_for(bandwidth):
    """G over its design value that explains a measured bandwidth"""
    low, high = RATIO_RANGE
    if not bandwidth_at(high) < bandwidth < bandwidth_at(low):
        raise ValueError(f"bandwidth {bandwidth / 1e3:.1f} kHz lies outside the trim map")
    for _ in range(50):
        mid = 0.5 * (low + high)
        if bandwidth_at(round(mid, 6)) > bandwidth:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def code_for(bandwidth):
    """The code whose gain step brings the bandwidth nearest to 500 kHz

    The only input is the bandwidth measured at the default code. The step
    from the default code to each other code is the typical one.
    """
    ratio = gain_ratio_for(bandwidth)
    base = GAIN_BY_CODE[DEFAULT_CODE]

    def miss(code):
        moved = ratio * GAIN_BY_CODE[code] / base
        return abs(math.log(bandwidth_at(round(moved, 6)) / TARGET_BW))

    return min(range(16), key=miss)


if __name__ == "__main__":
    for khz in (330, 400, 450, 480, 500, 520, 550, 600, 700):
        print(f"{khz} kHz -> code {code_for(khz * 1e3)}")
