#!/usr/bin/env python3
"""Plot the measured filter response against the model, for the datasheet"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import design
import hz
import response_post


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_response.py TRIM_RUN_FOLDER OUTPUT_PNG", file=sys.stderr)
        return 2
    folder, target = Path(arguments[0]), Path(arguments[1])

    # the trimmed run, or the untrimmed one where the default code stood
    source = folder / "trimmed" / "response.dat"
    if not source.exists():
        source = folder / "untrimmed" / "response.dat"

    # sample the transistor run and form its impulse response
    record = response_post.read_wrdata(source)
    instants, outputs, inputs = response_post.sample_phase1(
        record["time"], record["vout"], record["vin"], record["p1"])
    n0, x0 = response_post.find_impulse(inputs)
    period = float(np.median(np.diff(instants)))
    before = int(round(response_post.BASELINE_S / period))
    length = int(round(response_post.RESPONSE_S / period))
    h = (outputs[n0:n0 + length] - np.mean(outputs[n0 - before:n0])) / x0

    # compare with the model at the design point
    frequencies = np.geomspace(100e3, 10e6, 400)
    measured = 20 * np.log10(np.abs(response_post.frequency_response(h, period, frequencies)))
    model = 20 * np.log10(np.abs(hz.response(design.design(), frequencies)))

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequencies / 1e6, measured, label="transistors, trimmed")
    axis.semilogx(frequencies / 1e6, model, "--", label="H(z) model, design point")
    axis.axhline(-3.0103, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-30, 3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_response: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
