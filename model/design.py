"""Capacitor design point of the filter"""

import math
import sys
from dataclasses import replace
from functools import lru_cache
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import hz
from gain_codes import GAIN_BY_CODE

# Trim code that the filter powers up at, and the amplifier gain there at
# the typical corner as the filter sees it. The settled gain at the end of
# phase 1 differs from the static gain of the linearity bench by the factor
# fitted to a whole-filter run.
DEFAULT_CODE = 4
GAIN_FACTOR = 0.98736
GAIN_DEFAULT = GAIN_BY_CODE[DEFAULT_CODE] * GAIN_FACTOR

# Parasitics absorbed into the branches (half circuit, F). The CRf and CR2
# plates, the capacitance on X and the wiring from X to Y and between the
# halves of Y come from the model bench's capacitance run on the extracted
# filter at tt. The gain factor, the capacitance on Y and the CR1 plate are
# fitted to the whole-filter impulse response of the extracted filter at tt
# at the default code (f0 963.3 kHz, bw 565.0 kHz, peak -2.15 dB, with the
# arrays drawn for the previous values). The capacitance from Y to the output
# is the output-to-input capacitance of the linearity bench (101 fF), and the
# pair's share of the input comes from the operating point of the first
# amplifier.
PARASITICS = dict(
    plate_r1=14.0e-15,
    plate_rf=97.1e-15,
    plate_r2=7.5e-15,
    node_x=236.4e-15,
    node_y=106.0e-15,
    c_y_out=101e-15,
    c_y_src=38.4e-15,
    source_gain=0.7,
)

# Wiring in parallel with the floating capacitors, which the drawn arrays of
# C2 and C3 give up: X to Y in each half, and YP to YN (as a half-circuit C3)
WIRING_XY = 92.6e-15
WIRING_YY = 30.0e-15

# Fixed capacitors, the others are solved
C2 = 2.0e-12
C3 = 0.30e-12
CR2 = 35e-15


def ideal():
    """Total branch capacitances that put H(z) on 1 MHz, 500 kHz and 0 dB"""
    return hz.design_for(base=hz.Design(c2=C2, c3=C3, cr2=CR2, gain=GAIN_DEFAULT))


def compensate(total, parasitics):
    """Drawn values: each branch less the parasitics in parallel with it

    C2 and C3 here include the wiring beside them, which the arrays give up
    (WIRING_XY and WIRING_YY).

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


def fit(drawn, f0, bw, peak_db, iterations=20):
    """Effective gain and plate parasitics that make H(z) match a transistor run

    The drawn capacitors stay as simulated. The fit moves G (the settled
    gain in the filter differs from the static gain of the amplifier bench),
    the capacitance on Y (the centre frequency, through the amplifier's
    input, the least known part) and the CR1 plate (the peak).
    """
    names = ("gain", "node_y", "plate_r1")
    goal = np.array([math.log(f0), math.log(bw), peak_db / 20 * math.log(10)])
    x = np.array([drawn.gain, drawn.node_y, drawn.plate_r1])
    scale = np.array([0.01 * drawn.gain, 1e-15, 1e-15])

    def error(values):
        fig = hz.figures(replace(drawn, **dict(zip(names, values))))
        return np.array([math.log(fig.f0), math.log(fig.bw), fig.peak_db / 20 * math.log(10)]) - goal

    for _ in range(iterations):
        e = error(x)
        if np.max(np.abs(e)) < 1e-5:
            return replace(drawn, **dict(zip(names, x)))
        jac = np.column_stack([error(x + scale * np.eye(3)[k]) - e for k in range(3)])
        x = x - scale * np.linalg.solve(jac, e)
    raise RuntimeError("the fit did not converge")
