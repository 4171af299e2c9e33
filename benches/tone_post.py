#!/usr/bin/env python3
# Pilot-tone gain

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from response_post import MeasurementError, command_line, read_wrdata, sample_phase1

PILOT_HZ = 1e6
WINDOW_S = (3e-6, 5e-6)
LEAST_SAMPLES = 150


def amplitude(instants, values, frequency):
    """Amplitude of the tone at frequency, by a least-squares fit with offset"""
    phase = 2 * math.pi * frequency * instants
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, residual, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


def analyse(time, vout, vin, p1, window=WINDOW_S, frequency=PILOT_HZ):
    """Gain of the sampled output against the sampled input, in dB"""
    instants, outputs, inputs = sample_phase1(time, vout, vin, p1)

    # keep the samples inside the window
    inside = (instants >= window[0]) & (instants <= window[1])
    if np.count_nonzero(inside) < LEAST_SAMPLES:
        raise MeasurementError(
            f"only {np.count_nonzero(inside)} samples between {window[0] * 1e6:g} us "
            f"and {window[1] * 1e6:g} us, {LEAST_SAMPLES} needed")

    # fit the pilot on both sides
    a_in = amplitude(instants[inside], inputs[inside], frequency)
    a_out = amplitude(instants[inside], outputs[inside], frequency)
    if a_in <= 0:
        raise MeasurementError("the input carries no pilot")
    if a_out <= 0:
        raise MeasurementError("the output carries no pilot")
    return {"gain_db": 20 * math.log10(a_out / a_in), "input_mv": 1e3 * a_in}


def measure(path):
    """Figures of the wrdata file at path"""
    record = read_wrdata(path)
    return analyse(record["time"], record["vout"], record["vin"], record["p1"])


def main(arguments):
    return command_line(arguments, "tone_post", "tone.dat", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
