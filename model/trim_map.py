"""Trim code from the bandwidth measured at the default code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trim_table import CODES, DEFAULT_CODE, EDGES_KHZ


def code_for(bandwidth):
    """The published code for a bandwidth (Hz) measured at the default code"""
    khz = bandwidth / 1e3
    if not EDGES_KHZ[0] <= khz <= EDGES_KHZ[-1]:
        raise ValueError(f"bandwidth {khz:.1f} kHz lies outside the trim map "
                         f"({EDGES_KHZ[0]:.1f} to {EDGES_KHZ[-1]:.1f} kHz)")
    for k, code in enumerate(CODES):
        if khz < EDGES_KHZ[k + 1]:
            return code
    return CODES[-1]
