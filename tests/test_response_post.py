# Impulse-response post script tests

import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "response_post.py"

_spec = importlib.util.spec_from_file_location("response_post", SCRIPT)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

PERIOD = 10e-9
SUPPLY = 1.2
AMPLITUDE = 0.4
LEAD_IN = 150
CYCLES = 700

# Measurement error allowed on the reference, a tenth of each specification window
F0_TOLERANCE = 0.002
BW_TOLERANCE = 0.006
GAIN_TOLERANCE_DB = 0.1
DB_TOLERANCE = 0.05

# Clock and pulse corners, as fractions of the period
PHASE1 = ([0.0, 0.02, 0.03, 0.475, 0.485, 1.0], [0, 0, 1, 1, 0, 0])
PHASE2 = ([0.0, 0.52, 0.53, 0.975, 0.985, 1.0], [0, 0, 1, 1, 0, 0])
SETTLE_START, SETTLE_END, SETTLE_TAU = 0.02, 0.475, 0.04


def bandpass(f0=1e6, q=2.0, period=PERIOD):
    """Bilinear transform of a s / (s^2 + a s + w0^2), prewarped at f0, as (b, a)."""
    w0 = 2 * math.pi * f0
    k = w0 / math.tan(w0 * period / 2)
    damping = w0 / q
    d0 = k * k + damping * k + w0 * w0
    numerator = np.array([damping * k, 0.0, -damping * k]) / d0
    denominator = np.array([d0, 2 * w0 * w0 - 2 * k * k, k * k - damping * k + w0 * w0]) / d0
    return numerator, denominator


def impulse_response(coefficients, count):
    numerator, denominator = coefficients
    response = np.zeros(count)
    for n in range(count):
        feedback = sum(denominator[i] * response[n - i] for i in range(1, len(denominator)) if n >= i)
        response[n] = (numerator[n] if n < len(numerator) else 0.0) - feedback
    return response


def exact_response(coefficients, frequencies, period=PERIOD):
    """|H| of the rational H(z) on the unit circle."""
    numerator, denominator = coefficients
    z = np.exp(-2j * np.pi * np.asarray(frequencies) * period)
    return np.abs(np.polyval(numerator[::-1], z) / np.polyval(denominator[::-1], z))


def truncated_sides(h, period=PERIOD):
    """Attenuation at 250 kHz and 4 MHz against 1 MHz of the first 5 us of h."""
    z = np.exp(2j * np.pi * np.array([1e6, 250e3, 4e6]) * period)
    pilot, low_side, high_side = np.abs(np.polyval(h[:int(round(5e-6 / period))][::-1], z))
    return {"low_side_db": 20 * math.log10(pilot / low_side),
            "high_side_db": 20 * math.log10(pilot / high_side)}


def exact_figures(f0=1e6, q=2.0, period=PERIOD):
    """Centre, bandwidth and rejection of the prewarped bilinear band-pass, from the prototype."""
    w0 = 2 * math.pi * f0
    k = w0 / math.tan(w0 * period / 2)
    edges = [w0 * (math.sqrt(1 + 1 / (4 * q * q)) + sign / (2 * q)) for sign in (-1, 1)]
    digital = [2 * math.atan(edge / k) / period / (2 * math.pi) for edge in edges]
    pilot, low_side, high_side = exact_response(bandpass(f0, q, period), [1e6, 250e3, 4e6], period)
    return {
        "f0_khz": f0 / 1e3,
        "bw_khz": (digital[1] - digital[0]) / 1e3,
        "peak_gain_db": 0.0,
        "low_side_db": 20 * math.log10(pilot / low_side),
        "high_side_db": 20 * math.log10(pilot / high_side),
    }


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")


def time_grid(cycles, period, seed):
    """Uneven steps with a breakpoint at every clock and pulse corner."""
    corners = sorted(set(PHASE1[0] + PHASE2[0] + [0.01, 0.49, 0.50, 0.60, 0.61]))
    generator = np.random.default_rng(seed)
    random = generator.uniform(0, 1, (cycles, 12))
    fractions = np.concatenate([np.tile(corners[:-1], (cycles, 1)), random], axis=1)
    times = (np.arange(cycles)[:, None] + fractions) * period
    return np.unique(np.append(times.ravel(), cycles * period))


def record(path, h=None, *, gain=1.0, amplitude=AMPLITUDE, offset=0.0, input_offset=0.0,
           drift=None, clock=PHASE1, pulses=(LEAD_IN,), wide=False, cycles=CYCLES,
           period=PERIOD, seed=1, columns=("time", "vout", "vin", "p1")):
    """Write a synthetic filter run and return its path.

    The output y[n] = offset + gain * amplitude * h[n - n0] settles during phase 1
    of cycle n and holds through phase 2. The input pulse covers exactly one phase 1,
    or with wide also the phase 2 before it.
    """
    if h is None:
        h = impulse_response(bandpass(period=period), cycles)
    time = time_grid(cycles, period, seed)
    cycle = np.minimum((time // period).astype(int), cycles - 1)
    fraction = time / period - cycle

    # build the clock
    p1 = SUPPLY * np.interp(fraction, *clock)

    # build the input pulses
    vin = np.full_like(time, input_offset)
    for start in pulses:
        rise = start - 0.4 if wide else start
        corners = np.array([rise, rise + 0.01, start + 0.49, start + 0.50]) * period
        vin += amplitude * np.interp(time, corners, [0, 1, 1, 0], left=0, right=0)

    # build the settled output sequence and its waveform
    samples = np.full(cycles, offset)
    for start in pulses:
        samples[start:] += gain * amplitude * h[:cycles - start]
    previous = np.concatenate([[samples[0]], samples[:-1]])
    progress = np.clip((fraction - SETTLE_START) / (SETTLE_END - SETTLE_START), 0, 1)
    span = (SETTLE_END - SETTLE_START) * period
    settled = (1 - np.exp(-progress * span / (SETTLE_TAU * period))) / (
        1 - np.exp(-span / (SETTLE_TAU * period)))
    vout = previous[cycle] + (samples[cycle] - previous[cycle]) * settled
    if drift is not None:
        vout = vout + drift(time)

    values = {"time": time, "vout": vout, "vin": vin, "p1": p1}
    write_wrdata(path, {name: values[name] for name in columns})
    return path


def check_reference(figures, expected):
    assert figures["f0_khz"] == pytest.approx(expected["f0_khz"], rel=F0_TOLERANCE)
    assert figures["bw_khz"] == pytest.approx(expected["bw_khz"], rel=BW_TOLERANCE)
    assert figures["peak_gain_db"] == pytest.approx(expected["peak_gain_db"], abs=GAIN_TOLERANCE_DB)


def show(label, figures):
    print(f"{label}: " + ", ".join(f"{name} = {value:.4f}" for name, value in figures.items()))


@pytest.fixture
def reference(tmp_path):
    return record(tmp_path / "response.dat")


# Known answer

def test_reference_figures(reference):
    figures = post.measure(reference)
    expected = exact_figures()
    show("measured", figures)
    show("expected", expected)
    check_reference(figures, expected)
    assert figures["rejection_db"] == pytest.approx(
        min(expected["low_side_db"], expected["high_side_db"]), abs=DB_TOLERANCE)
    assert figures["baseline_mv"] == pytest.approx(0.0, abs=1e-6)


def test_tail_against_the_sequence(reference):
    h = impulse_response(bandpass(), 500)
    expected = 20 * math.log10(np.max(np.abs(h[450:])) / np.max(np.abs(h)))
    figures = post.measure(reference)
    print(f"tail_db = {figures['tail_db']:.3f}, from the sequence {expected:.3f}")
    assert figures["tail_db"] == pytest.approx(expected, abs=DB_TOLERANCE)


def test_tolerances_catch_factor_two_in_input(tmp_path):
    # The output is built for the full input while the file carries half of it
    path = record(tmp_path / "response.dat", gain=2.0)
    figures = post.measure(path)
    show("double output", figures)
    assert abs(figures["peak_gain_db"]) > GAIN_TOLERANCE_DB
    assert figures["peak_gain_db"] == pytest.approx(20 * math.log10(2), abs=DB_TOLERANCE)


def test_tolerances_catch_factor_two_in_period(tmp_path):
    h = impulse_response(bandpass(period=PERIOD), CYCLES)
    path = record(tmp_path / "response.dat", h=h, period=2 * PERIOD, cycles=CYCLES // 2 + 60,
                  pulses=(LEAD_IN // 2,))
    figures = post.measure(path)
    show("half clock", figures)
    assert abs(figures["f0_khz"] / 1000 - 1) > F0_TOLERANCE
    assert figures["f0_khz"] == pytest.approx(500, rel=0.03)


def test_swapped_output_sign_fails(tmp_path):
    path = record(tmp_path / "response.dat", gain=-1.0)
    with pytest.raises(post.MeasurementError, match="inverted"):
        post.measure(path)


# Sampling phase

def test_phase2_sampling_is_detected(tmp_path):
    # Ends of phase 2 never see a pulse that covers only phase 1
    path = record(tmp_path / "response.dat", clock=PHASE2)
    with pytest.raises(post.MeasurementError, match="not an impulse"):
        post.measure(path)


def test_phase2_sampling_of_a_wide_pulse_is_bounded(tmp_path):
    # A pulse that also covers the phase 2 before it is seen half a period early,
    # so the response is delayed by one sample and only its last sample is lost
    right = post.measure(record(tmp_path / "right.dat", wide=True))
    wrong = post.measure(record(tmp_path / "wrong.dat", wide=True, clock=PHASE2))
    show("phase 1", right)
    show("phase 2", wrong)
    check_reference(wrong, exact_figures())
    assert wrong["f0_khz"] == pytest.approx(right["f0_khz"], rel=1e-4)
    assert wrong["bw_khz"] == pytest.approx(right["bw_khz"], rel=1e-3)
    assert wrong["peak_gain_db"] == pytest.approx(right["peak_gain_db"], abs=0.01)


# Rejection takes the worse side

@pytest.mark.parametrize("f0, worse", [(0.8e6, "low_side_db"), (1.25e6, "high_side_db")])
def test_rejection_takes_the_smaller_attenuation(tmp_path, f0, worse):
    h = impulse_response(bandpass(f0=f0), CYCLES)
    figures = post.measure(record(tmp_path / "response.dat", h=h))
    expected = truncated_sides(h)
    better = "high_side_db" if worse == "low_side_db" else "low_side_db"
    print(f"f0 {f0 / 1e3:.0f} kHz: low side {expected['low_side_db']:.2f} dB, "
          f"high side {expected['high_side_db']:.2f} dB, measured {figures['rejection_db']:.2f} dB")
    assert expected[better] - expected[worse] > 2
    assert figures["rejection_db"] == pytest.approx(expected[worse], abs=0.01)


# Output offset

@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_output_offset_does_not_move_figures(tmp_path, offset):
    clean = post.measure(record(tmp_path / "clean.dat"))
    shifted = post.measure(record(tmp_path / "shifted.dat", offset=offset, input_offset=0.02))
    show(f"offset {1e3 * offset:+.0f} mV", shifted)
    assert shifted["baseline_mv"] == pytest.approx(1e3 * offset, abs=1e-4)
    for name in ("f0_khz", "bw_khz", "peak_gain_db", "rejection_db", "tail_db"):
        assert shifted[name] == pytest.approx(clean[name], rel=1e-5, abs=1e-4)


# Baseline

def ring(amplitude, decay_s):
    return lambda time: amplitude * np.exp(-time / decay_s) * np.cos(2 * np.pi * 1e6 * time)


def test_drifting_baseline_fails(tmp_path):
    # A 1 MHz offset ring that has not died out after the lead-in
    path = record(tmp_path / "response.dat", drift=ring(5e-3, 1e-6))
    with pytest.raises(post.MeasurementError, match="baseline is not flat"):
        post.measure(path)


def test_slow_ramp_fails(tmp_path):
    path = record(tmp_path / "response.dat", drift=lambda time: 2e3 * time)
    with pytest.raises(post.MeasurementError, match="baseline is not flat"):
        post.measure(path)


def test_settled_ring_passes(tmp_path):
    path = record(tmp_path / "response.dat", drift=ring(5e-3, 0.1e-6))
    figures = post.measure(path)
    show("settled ring", figures)
    check_reference(figures, exact_figures())


# Input and record failures

def test_missing_file_fails(tmp_path):
    with pytest.raises(post.MeasurementError, match="cannot read"):
        post.measure(tmp_path / "absent.dat")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "response.dat"
    path.write_text("")
    with pytest.raises(post.MeasurementError, match="empty"):
        post.measure(path)


def test_header_only_fails(tmp_path):
    path = tmp_path / "response.dat"
    path.write_text(" time vout vin p1 \n")
    with pytest.raises(post.MeasurementError, match="no data"):
        post.measure(path)


@pytest.mark.parametrize("damage", ["1.2.3e-9", "", "vout"])
def test_garbled_line_fails(reference, damage):
    lines = reference.read_text().splitlines()
    fields = lines[500].split()
    fields[1:2] = [damage] if damage else []
    lines[500] = " ".join(fields)
    reference.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.MeasurementError, match=":501:"):
        post.measure(reference)


def test_nan_fails(reference):
    lines = reference.read_text().splitlines()
    fields = lines[800].split()
    fields[2] = "nan"
    lines[800] = " ".join(fields)
    reference.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.MeasurementError, match="not finite"):
        post.measure(reference)


def test_missing_column_fails(tmp_path):
    path = record(tmp_path / "response.dat", columns=("time", "vout", "vin"))
    with pytest.raises(post.MeasurementError, match="missing column p1"):
        post.measure(path)


def test_repeated_time_column_fails(tmp_path):
    path = tmp_path / "response.dat"
    path.write_text(" time vout time vin time p1 \n 0 0 0 0 0 0 \n")
    with pytest.raises(post.MeasurementError, match="wr_singlescale"):
        post.measure(path)


def test_two_pulses_fail(tmp_path):
    path = record(tmp_path / "response.dat", pulses=(LEAD_IN, LEAD_IN + 200))
    with pytest.raises(post.MeasurementError, match="not an impulse"):
        post.measure(path)


def test_flat_input_fails(tmp_path):
    path = record(tmp_path / "response.dat", amplitude=0.0)
    with pytest.raises(post.MeasurementError, match="not an impulse"):
        post.measure(path)


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "response.dat", cycles=LEAD_IN + 490)
    with pytest.raises(post.MeasurementError, match="5 us needed"):
        post.measure(path)


def test_short_lead_in_fails(tmp_path):
    path = record(tmp_path / "response.dat", pulses=(60,))
    with pytest.raises(post.MeasurementError, match="1 us needed"):
        post.measure(path)


def test_missed_clock_edge_fails(tmp_path):
    path = record(tmp_path / "response.dat")
    lines = path.read_text().splitlines()
    # hold p1 high through one phase 2 so that one end of phase 1 is lost
    kept = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if 3.0e-6 < float(fields[0]) < 3.01e-6:
            fields[3] = f"{SUPPLY:.8e}"
        kept.append(" ".join(fields))
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(post.MeasurementError, match="not periodic"):
        post.measure(path)


def test_band_edges_outside_search_fail(tmp_path):
    h = impulse_response(bandpass(q=0.05), CYCLES)
    path = record(tmp_path / "response.dat", h=h)
    with pytest.raises(post.MeasurementError, match="-3 dB points"):
        post.measure(path)


# Command line

def run_script(arguments, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=folder,
                          capture_output=True, text=True, env=environment, timeout=60)


def test_script_prints_figures_from_the_run_folder(reference):
    result = run_script([], reference.parent)
    print(result.stdout)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["f0_khz", "bw_khz", "peak_gain_db", "rejection_db", "tail_db", "baseline_mv"]
    for line in result.stdout.splitlines():
        float(line.split(" = ")[1])


def test_script_failure_prints_no_figure(tmp_path):
    path = record(tmp_path / "response.dat", drift=ring(5e-3, 1e-6))
    result = run_script([str(path)], tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "baseline is not flat" in result.stderr


def test_script_fails_without_a_file(tmp_path):
    result = run_script([], tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr
