#!/usr/bin/env python3
"""Plot the gain of the trim bench's last impulse response"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np

import response_post
import trim_map

FREQUENCIES = np.geomspace(50e3, 20e6, 800)
CODE_LINE = re.compile(r"(?m)^code\s*=\s*(\S+)\s*$")
DPI = 120


class PlotError(Exception):
    pass


def chosen_run(folder):
    """The response file that the trim bench judged, its code and whether it was trimmed

    The bench keeps the untrimmed run as the trimmed one when the map returns
    the default code, and then writes no trimmed folder.
    """
    log = folder / "command.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error}") from None
    found = CODE_LINE.findall(text)
    if len(found) != 1:
        raise PlotError(f"{log} prints the code {len(found)} times, once expected")
    try:
        code = int(found[0])
    except ValueError:
        raise PlotError(f"{log}: code = {found[0]} is not a trim code") from None
    if not 0 <= code <= 15:
        raise PlotError(f"{log}: code = {code} is not a trim code")
    trimmed = code != trim_map.DEFAULT_CODE
    return folder / ("trimmed" if trimmed else "untrimmed") / "response.dat", code, trimmed


def gain_db(path, frequencies=FREQUENCIES):
    """Gain in dB at each frequency of the impulse response in a run file, and its figures"""
    record = response_post.read_wrdata(path)
    h, period, _ = response_post.impulse_response(record["time"], record["vout"], record["vin"], record["p1"])
    magnitude = np.abs(response_post.frequency_response(h, period, frequencies))
    if np.any(magnitude <= 0):
        raise PlotError(f"{path}: the response has no gain at some frequency")
    return 20 * np.log10(magnitude), response_post.response_figures(h, period)


def draw(path, frequencies, gain, figures, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.semilogx(frequencies / 1e6, gain, color="tab:blue")
    axis.axhline(figures["peak_gain_db"] - 3.0103, color="grey", linewidth=0.5)
    axis.set_title(f"{title}: f0 {figures['f0_khz']:.1f} kHz, bandwidth {figures['bw_khz']:.1f} kHz, "
                   f"peak {figures['peak_gain_db']:.2f} dB", fontsize=9)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(max(float(np.min(gain)), -40.0) - 2, float(np.max(gain)) + 3)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the trim bench's folder at one corner")
    parser.add_argument("output", type=Path, help="PNG file to write")
    options = parser.parse_args(arguments)

    try:
        # pick the run that the bench judged
        source, code, trimmed = chosen_run(options.run)
        state = "trimmed" if trimmed else "untrimmed, the default code stands"
        print(f"response_plot: reading {source} (code {code}, {state})", flush=True)

        # gain from the impulse response
        gain, figures = gain_db(source)
    except (PlotError, response_post.MeasurementError) as error:
        print(f"response_plot: {error}", file=sys.stderr)
        return 1

    label = "trimmed" if trimmed else "default code"
    draw(options.output, FREQUENCIES, gain, figures, f"{options.run.name}, code {code} ({label})")
    print(f"response_plot: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
