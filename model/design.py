"""Capacitor design point of the filter"""

import math
import sys
from functools import lru_cache
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import hz
from gain_codes import GAIN_BY_CODE

# Amplifier gain at code 8, typical corner
GAIN_CODE8 = GAIN_BY_CODE[8]

# Parasitics absorbed into the branches (estimates, half circuit, F)
PARASITICS = dict(
    plate_r1=5.5e-15,
    plate_rf=40e-15,
    plate_r2=3.0e-15,
    node_x=27e-15,
    node_y=25e-15,
    c_y_out=45e-15,
    c_y_src=24e-15,
    source_gain=0.7,
)

# Fixed capacitors, the others are solved
C2 = 2.0e-12
C3 = 0.30e-12
CR2 = 35e-15


def ideal():
    """Total branch capacitances that put H(z) on 1 MHz, 500 kHz and 0 dB"""
    return hz.design_for(base=hz.Design(c2=C2, c3=C3, cr2=CR2, gain=GAIN_CODE8))


def compensate(total, parasitics):
    """Drawn values: each branch less the parasitics in parallel with it

    The amplifier's input two-port is bootstrapped, so its capacitance to
    the output counts (1 - G) times and that to the pair source
    (1 - source gain) times.
    """
    p = parasitics
    y_equivalent = (p["node_y"] + (1 - total.gain) * p["c_y_out"]
                    + (1 - p["source_gain"]) * p["c_y_src"])
    return replace(
        total,
        c1=total.c1 - p["node_x"],
        c3=total.c3 - y_equivalent,
        cr1=total.cr1 - p["plate_r1"],
        crf=total.crf - p["plate_rf"],
        cr2=total.cr2 - p["plate_r2"],
        **p,
    )


@lru_cache(maxsize=None)
def design():
    """Drawn capacitor values with the parasitics they absorb"""
    return compensate(ideal(), PARASITICS)


if __name__ == "__main__":
    d = design()
    fig = hz.figures(d)
    for name in ("c1", "c2", "c3", "cr1", "cr2", "crf"):
        print(f"{name} = {getattr(d, name) * 1e15:.2f} fF")
    print(f"f0 = {fig.f0 / 1e3:.2f} kHz, bw = {fig.bw / 1e3:.2f} kHz, peak = {fig.peak_db:.3f} dB")
