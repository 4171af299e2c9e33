#!/usr/bin/env python3
# Impulse-response figures

import math
import os
import sys

import numpy as np

COLUMNS = ("time", "vout", "vin", "p1")
BASELINE_S = 1e-6
RESPONSE_S = 5e-6
TAIL_S = 0.5e-6
FLATNESS = 0.03
PERIOD_SPREAD = 0.02
SEARCH_HZ = (100e3, 10e6)
GRID_POINTS = 2000
PILOT_HZ = 1e6
REJECTION_HZ = (250e3, 4e6)


class MeasurementError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into columns."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    # drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # check the header
    names = [name.lower() for name in lines[0].split()]
    if not names or _is_number(names[0]):
        raise MeasurementError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasurementError(
            f"{path}: header repeats a vector name, so the file was not written with wr_singlescale")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)}")

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path} has a header but no data")

    data = np.array(rows)
    return {name: data[:, names.index(name)] for name in COLUMNS}


def sample_phase1(time, vout, vin, p1):
    """Return the end-of-phase-1 instants and vout and vin there."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase from row to row")
    high = np.max(p1)
    if high <= 0:
        raise MeasurementError("p1 never goes high")

    # find falling crossings of half the high level
    threshold = 0.5 * high
    above = p1 >= threshold
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (p1[falls] - threshold) / (p1[falls] - p1[falls + 1])
    instants = time[falls] + fraction * (time[falls + 1] - time[falls])
    if len(instants) < 2:
        raise MeasurementError(f"too few samples: p1 falls {len(instants)} times")

    return instants, np.interp(instants, time, vout), np.interp(instants, time, vin)


def find_impulse(inputs):
    """Return the index and size of the single input sample that stands out."""
    preceding = np.cumsum(inputs)[:-1] / np.arange(1, len(inputs))
    differences = inputs[1:] - preceding
    largest = np.max(np.abs(differences))
    standing = np.nonzero(np.abs(differences) > 0.5 * largest)[0]
    if largest == 0 or len(standing) != 1:
        raise MeasurementError(
            f"input is not an impulse ({len(standing) if largest else 0} samples stand out)")
    index = int(standing[0]) + 1
    return index, float(differences[index - 1])


def frequency_response(h, period, frequencies):
    """Evaluate sum h[n] exp(-j 2 pi f n T) directly at each frequency."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    phase = -2j * np.pi * period * np.outer(frequencies, np.arange(len(h)))
    return np.exp(phase) @ h


def _magnitude(h, period, frequency):
    return abs(frequency_response(h, period, frequency)[0])


def _bisect_level(h, period, low, high, level, iterations=60):
    # low and high bracket the crossing, with |H| below level at exactly one of them
    low_below = _magnitude(h, period, low) <= level
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if (_magnitude(h, period, middle) <= level) == low_below:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _refine_peak(h, period, low, high, iterations=80):
    # golden-section search for the largest |H| between low and high
    ratio = (math.sqrt(5) - 1) / 2
    left = high - ratio * (high - low)
    right = low + ratio * (high - low)
    left_value = _magnitude(h, period, left)
    right_value = _magnitude(h, period, right)
    for _ in range(iterations):
        if left_value < right_value:
            low, left, left_value = left, right, right_value
            right = low + ratio * (high - low)
            right_value = _magnitude(h, period, right)
        else:
            high, right, right_value = right, left, left_value
            left = high - ratio * (high - low)
            left_value = _magnitude(h, period, left)
    return 0.5 * (low + high)


def response_figures(h, period):
    """Centre, bandwidth, gain, rejection and tail of an impulse response h at period T."""
    # search the peak on a coarse grid, then finely
    grid = np.geomspace(*SEARCH_HZ, GRID_POINTS)
    magnitude = np.abs(frequency_response(h, period, grid))
    best = int(np.argmax(magnitude))
    centre = _refine_peak(h, period, grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
    if _magnitude(h, period, centre) < magnitude[best]:
        centre = grid[best]
    peak = _magnitude(h, period, centre)

    # find the -3 dB points on each side of the peak
    level = peak / math.sqrt(2)
    lower = np.nonzero(magnitude[:best] <= level)[0]
    upper = np.nonzero(magnitude[best + 1:] <= level)[0]
    if len(lower) == 0 or len(upper) == 0:
        raise MeasurementError(
            "-3 dB points are not both inside "
            f"{SEARCH_HZ[0] / 1e3:g} kHz to {SEARCH_HZ[1] / 1e3:g} kHz")
    below = lower[-1]
    above = best + 1 + upper[0]
    lower_edge = _bisect_level(h, period, grid[below], min(grid[below + 1], centre), level)
    upper_edge = _bisect_level(h, period, max(grid[above - 1], centre), grid[above], level)

    # check the output polarity at the peak
    phase = math.degrees(np.angle(frequency_response(h, period, centre)[0]))
    if abs(phase) > 90:
        raise MeasurementError(
            f"output is inverted against the input (phase {phase:.1f} deg at the peak)")

    # compare the pilot with both sides of the band
    pilot, low_side, high_side = np.abs(
        frequency_response(h, period, [PILOT_HZ, *REJECTION_HZ]))
    rejection = min(20 * math.log10(pilot / low_side), 20 * math.log10(pilot / high_side))

    # compare the last 0.5 us with the largest sample
    tail_count = int(round(TAIL_S / period))
    tail = np.max(np.abs(h[-tail_count:]))
    if tail == 0:
        raise MeasurementError("response tail is exactly zero, which no simulated filter gives")

    return {
        "f0_khz": centre / 1e3,
        "bw_khz": (upper_edge - lower_edge) / 1e3,
        "peak_gain_db": 20 * math.log10(peak),
        "rejection_db": rejection,
        "tail_db": 20 * math.log10(tail / np.max(np.abs(h))),
    }


def impulse_response(time, vout, vin, p1):
    """Response per volt of input from the impulse on, its sample period and the baseline."""
    instants, outputs, inputs = sample_phase1(time, vout, vin, p1)
    n0, x0 = find_impulse(inputs)

    # take the windows before and after the impulse
    period = float(np.median(np.diff(instants)))
    before = int(round(BASELINE_S / period))
    length = int(round(RESPONSE_S / period))
    if n0 < before:
        raise MeasurementError(
            f"only {n0 * period * 1e6:.2f} us of samples before the impulse, 1 us needed")
    if len(outputs) - n0 < length:
        raise MeasurementError(
            f"only {(len(outputs) - n0) * period * 1e6:.2f} us of samples from the impulse on, "
            "5 us needed")

    # check that phase 1 ends once a period over both windows
    window = instants[n0 - before:n0 + length]
    intervals = np.diff(window)
    period = (window[-1] - window[0]) / (len(window) - 1)
    spread = np.max(np.abs(intervals - period)) / period
    if spread > PERIOD_SPREAD:
        raise MeasurementError(
            f"phase-1 ends are not periodic: an interval is {100 * spread:.1f} % off the mean")

    # subtract the baseline and check that it is flat
    baseline_samples = outputs[n0 - before:n0]
    baseline = float(np.mean(baseline_samples))
    response = outputs[n0:n0 + length] - baseline
    largest = np.max(np.abs(response))
    if largest == 0:
        raise MeasurementError("output does not respond to the impulse")
    deviation = np.max(np.abs(baseline_samples - baseline))
    if deviation >= FLATNESS * largest:
        raise MeasurementError(
            f"baseline is not flat: it moves {1e3 * deviation:.3f} mV against a response "
            f"peak of {1e3 * largest:.3f} mV ({100 * deviation / largest:.1f} %, "
            f"{100 * FLATNESS:g} % allowed)")

    return response / x0, period, baseline


def analyse(time, vout, vin, p1):
    """Figures of one impulse-response record, as a dict."""
    h, period, baseline = impulse_response(time, vout, vin, p1)
    figures = response_figures(h, period)
    figures["baseline_mv"] = 1e3 * baseline
    return figures


def measure(path):
    """Figures of the wrdata file at path, as a dict of name to value."""
    record = read_wrdata(path)
    return analyse(record["time"], record["vout"], record["vin"], record["p1"])


def command_line(arguments, program, default_name, figures_of):
    """Print the figures of one run file, or a plain message and exit 1"""
    if len(arguments) > 1:
        print(f"usage: {program} [FILE]", file=sys.stderr)
        return 2

    # signoff starts a post script in the project root and names the run folder
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_name)
    path = arguments[0] if arguments else default

    try:
        figures = figures_of(path)
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {round(value, 4) + 0.0:.4f}")
    return 0


def main(arguments):
    return command_line(arguments, "response_post", "response.dat", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
