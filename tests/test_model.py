# Filter model at a corner

import json
import math
import sys
from dataclasses import replace
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import design
import filter as model
import hz

IDEAL = ROOT / "tests" / "cases" / "model" / "ideal.json"
CODE = 4
BAND = np.geomspace(100e3, 10e6, 201)
BOLTZMANN = 1.380649e-23

# The sampled network lags the analog band-pass by half a clock period (every
# branch hands on its charge half a period after taking it), so the reference
# carries that delay. What is left grows as (f/FS)^2 and reaches 0.14 dB and
# 0.1 degree at 10 MHz. Half a period more is 1.8 degrees at 1 MHz.
MAGNITUDE_DB = 0.2
PHASE_DEG = 0.2

REQUIRED = (
    "corner", "vdd", "temp", "gain_by_code", "static_gain", "polynomial", "input_cap_ff",
    "output_input_cap_ff", "gout_ms", "output_noise_uvrms", "output_noise_bandwidth_hz",
    "drawn_ff", "parasitic_ff", "steps",
    "drawn_ff.cr1", "drawn_ff.crf", "drawn_ff.cr2", "drawn_ff.c1", "drawn_ff.c2", "drawn_ff.c3",
    "parasitic_ff.plate_r1", "parasitic_ff.plate_rf", "parasitic_ff.plate_r2",
    "parasitic_ff.node_x", "parasitic_ff.node_y",
    "steps.sample_r1", "steps.sample_rf", "steps.join_r1", "steps.join_rf", "steps.join_r2",
    "steps.node_r1", "steps.node_rf", "steps.node_r2",
)

SWAPS = [(name,) for name in hz.SWITCHES] + [("S1", "S2"), ("S3", "S4"), ("S5", "S6")]


@pytest.fixture(scope="module")
def ideal():
    return model.load_corner(IDEAL)


def reference(freqs):
    """Analog band-pass of 1 MHz, Q of 2 and 0 dB, half a clock period late"""
    return hz.analog_bandpass(freqs) * np.exp(-1j * math.pi * freqs / hz.FS)


def deviation(response, freqs=BAND):
    """Largest magnitude (dB) and phase (degree) error against the reference"""
    ratio = np.asarray(response) / reference(freqs)
    with np.errstate(divide="ignore", invalid="ignore"):
        magnitude = np.max(np.abs(20 * np.log10(np.abs(ratio))))
    phase = np.max(np.abs(np.degrees(np.angle(ratio))))
    return float(magnitude), float(phase)


def matches(response, freqs=BAND):
    magnitude, phase = deviation(response, freqs)
    return magnitude <= MAGNITUDE_DB and phase <= PHASE_DEG


# ideal G, no parasitics

def test_ideal_corner_is_the_ideal_design(ideal):
    print("the ideal corner file gives the ideal design, with C3 as the half-circuit value")
    loaded = model.design(ideal, CODE)
    target = design.ideal()
    for name in ("c1", "c2", "c3", "cr1", "crf", "cr2", "gain"):
        assert getattr(loaded, name) == pytest.approx(getattr(target, name), rel=1e-12), name
    for name in ("plate_r1", "plate_rf", "plate_r2", "node_x", "node_y", "c_y_out", "c_y_src",
                 "node_r1", "node_rf", "node_r2"):
        assert getattr(loaded, name) == 0.0, name


def test_ideal_corner_is_the_analog_bandpass(ideal):
    response = model.response(ideal, CODE, BAND)
    magnitude, phase = deviation(response)
    print(f"100 kHz to 10 MHz: {magnitude:.3f} dB and {phase:.3f} degree from the analog band-pass")
    assert magnitude <= MAGNITUDE_DB
    assert phase <= PHASE_DEG

    # hold the centre of the band much closer
    centre = (BAND > 500e3) & (BAND < 2e6)
    assert np.max(np.abs(response[centre] / reference(BAND[centre]) - 1)) < 1e-3


def test_ideal_corner_figures(ideal):
    fig = model.figures(ideal, CODE)
    print(f"f0 {fig.f0 / 1e3:.2f} kHz, bw {fig.bw / 1e3:.2f} kHz, peak {fig.peak_db:.4f} dB")
    assert fig.f0 == pytest.approx(1e6, rel=1e-3)
    assert fig.bw == pytest.approx(500e3, rel=1e-3)
    assert fig.peak_db == pytest.approx(0.0, abs=0.01)


# swapped clock phases

@pytest.mark.parametrize("swapped", SWAPS, ids=["+".join(names) for names in SWAPS])
def test_swapped_phase_is_caught(ideal, swapped):
    print(f"{' and '.join(swapped)} clocked in the other phase")
    assert set(swapped) <= set(hz.SWITCHES)
    d = replace(model.design(ideal, CODE), swapped=swapped)
    try:
        response = hz.response(d, BAND)
    except ValueError as error:
        print(f"  refused: {error}")
        return
    magnitude, phase = deviation(response)
    print(f"  {magnitude:.2f} dB and {phase:.1f} degree from the analog band-pass")
    assert not matches(response)


def test_half_period_slip_is_caught_by_phase(ideal):
    print("a half-period slip keeps the magnitude, so only the phase catches it")
    response = model.response(ideal, CODE, BAND)
    late = response * np.exp(-1j * math.pi * BAND / hz.FS)
    magnitude, phase = deviation(late)
    print(f"  {magnitude:.3f} dB and {phase:.2f} degree from the analog band-pass")
    assert np.allclose(np.abs(late), np.abs(response), rtol=1e-12)
    assert magnitude <= MAGNITUDE_DB
    assert not matches(late)


def test_input_taken_in_phase_two_reaches_the_output(ideal):
    print("CR1 clocked the other way still carries the input")
    d = replace(model.design(ideal, CODE), swapped=("S1", "S2"))
    gain = abs(hz.response(d, [1e6])[0])
    print(f"  |H(1 MHz)| = {gain:.3f}")
    assert 0.9 < gain < 1.1


# corner file errors

def damaged(tmp_path, key, value=None, remove=False):
    """A copy of the ideal corner file with one key changed or removed"""
    data = json.loads(IDEAL.read_text())
    table = data
    *parents, last = key.split(".")
    for parent in parents:
        table = table[parent]
    if remove:
        del table[last]
    else:
        table[last] = value
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    return path


def refused(path):
    with pytest.raises(model.CornerError) as caught:
        model.load_corner(path)
    message = str(caught.value)
    print(f"  {message}")
    assert str(path) in message


def test_undamaged_copy_loads(tmp_path):
    print("a faithful copy of the corner file loads")
    path = damaged(tmp_path, "corner", "ideal")
    assert model.load_corner(path).drawn_ff == model.load_corner(IDEAL).drawn_ff


def test_missing_corner_file_fails(tmp_path):
    print("a missing corner file")
    refused(tmp_path / "absent" / "corner_tt.json")


@pytest.mark.parametrize("key", REQUIRED)
def test_missing_key_fails(tmp_path, key):
    print(f"corner file without {key}")
    refused(damaged(tmp_path, key, remove=True))


@pytest.mark.parametrize("key, value", [
    ("temp", "27"),
    ("vdd", None),
    ("static_gain", float("nan")),
    ("output_noise_uvrms", float("inf")),
    ("gout_ms", True),
    ("drawn_ff.c3", "291.68"),
    ("parasitic_ff.node_y", None),
    ("steps.join_rf", float("nan")),
    ("gain_by_code", [1.27] * 15),
    ("gain_by_code", [1.27] * 15 + [None]),
    ("polynomial", []),
    ("polynomial", [0.0, 1.0, "0.04"]),
    ("drawn_ff", [79.5, 647.3, 35.0, 1781.1, 2000.0, 300.0]),
    ("steps", None),
    ("corner", 27),
    ("drawn_ff.c1", 0.0),
    ("gain_by_code", [-1.27] * 16),
])
def test_bad_value_fails(tmp_path, key, value):
    print(f"corner file with {key} = {value!r}")
    refused(damaged(tmp_path, key, value))


def test_corner_with_some_codes(tmp_path):
    print("a corner file with G at codes 0, 4 and 15 alone loads for those codes")
    gains = [None] * model.CODES
    gains[0], gains[4], gains[15] = 1.27, 1.30, 1.39
    path = damaged(tmp_path, "gain_by_code", gains)
    corner = model.load_corner(path, (0, 4, 15))
    assert corner.gain_by_code == gains
    assert model.design(corner, 4).gain == 1.30
    with pytest.raises(model.CornerError) as caught:
        model.design(corner, 7)
    print(f"  code 7: {caught.value}")
    print("  and the same file is refused where every code is needed")
    refused(path)


def test_corner_missing_a_needed_code_fails(tmp_path):
    print("a corner file without G at code 15 is refused where code 15 is needed")
    gains = [1.27] * 15 + [None]
    with pytest.raises(model.CornerError):
        model.load_corner(damaged(tmp_path, "gain_by_code", gains), (0, 4, 15))


@pytest.mark.parametrize("text", [b'{"corner": "tt", "vdd": 1.2,', b"", b"corner tt\n", b"\xff\xfe\x00{",
                                  b"[1.2, 27.0]"])
def test_garbled_file_fails(tmp_path, text):
    print(f"corner file holding {text[:20]!r}")
    path = tmp_path / "corner.json"
    path.write_bytes(text)
    refused(path)


# third harmonic

def tone(count, periods, fundamental, third, phases=(0.3, 1.1)):
    """A tone with a third harmonic, plus a second harmonic and an offset to be ignored"""
    angle = 2 * math.pi * periods * np.arange(count) / count
    return (0.5 + fundamental * np.sin(angle + phases[0]) + 0.01 * (fundamental + third) * np.sin(2 * angle)
            + third * np.sin(3 * angle + phases[1]))


@pytest.mark.parametrize("fundamental, third, expected", [
    (1.0, 1e-3, -60.0),
    (1e-3, 1e-6, -60.0),
    (1e-3, 1.0, 60.0),
    (0.2, 0.02, -20.0),
])
def test_harmonic_ratio_of_a_known_tone(fundamental, third, expected):
    print(f"fundamental {fundamental:g}, third harmonic {third:g}: {expected:+.0f} dB")
    samples = tone(1000, 7, fundamental, third)
    assert model.harmonic_ratio_db(samples, 7, 3) == pytest.approx(expected, abs=0.01)


def test_harmonic_above_half_the_rate_fails():
    print("a third harmonic beyond the Nyquist bin is refused")
    with pytest.raises(ValueError):
        model.harmonic_ratio_db(tone(100, 20, 1.0, 1e-3), 20, 3)


def test_transfer_is_the_polynomial(ideal):
    print("transfer drops the offset and sums the remaining powers")
    corner = replace(ideal, polynomial=[0.5, 1.0, 0.1, -0.2])
    assert model.transfer(corner, 0.3) == pytest.approx(0.3036, rel=1e-12)
    assert model.transfer(corner, -0.3) == pytest.approx(-0.2856, rel=1e-12)


def test_open_loop_third_harmonic(ideal):
    amplitude, a3 = 0.1, 0.04
    print(f"v + {a3} v^3 on a {amplitude} V sine, HD3 from the trigonometric identity")
    corner = replace(ideal, polynomial=[0.0, 1.0, 0.0, a3])
    samples = model.transfer(corner, amplitude * np.sin(2 * math.pi * 7 * np.arange(1000) / 1000))
    expected = 20 * math.log10((a3 * amplitude ** 2 / 4) / (1 + 3 * a3 * amplitude ** 2 / 4))
    assert model.harmonic_ratio_db(samples, 7, 3) == pytest.approx(expected, abs=0.01)


@lru_cache(maxsize=None)
def hd3(a3, amplitude):
    corner = replace(model.load_corner(IDEAL), polynomial=[0.0, 1.0, 0.0, a3])
    try:
        level = model.hd3_dbc(corner, CODE, amplitude=amplitude)
    except (ValueError, ZeroDivisionError) as error:
        print(f"  a3 {a3}, {amplitude} V: refused ({error})")
        return -math.inf
    print(f"  a3 {a3}, {amplitude} V: {level:.2f} dBc")
    return level


@pytest.mark.parametrize("slope", [1.0, 1.02])
def test_loop_with_straight_gain_is_the_linear_model(ideal, slope):
    print(f"a straight polynomial of slope {slope} in the loop is H(z) with {slope} G, at 1 MHz")
    corner = replace(ideal, polynomial=[0.0, slope])
    count, periods = 5000, 20
    inputs = 0.05 * np.sin(2 * math.pi * 1e6 * np.arange(count) / hz.FS)
    outputs = model.simulate(corner, CODE, inputs)
    window = slice(count - periods * 100, count)
    ratio = np.fft.rfft(outputs[window])[periods] / np.fft.rfft(inputs[window])[periods]
    d = model.design(corner, CODE)
    expected = hz.response(d.with_gain(slope * d.gain), [1e6])[0]
    print(f"  |H| {abs(ratio):.4f}, expected {abs(expected):.4f}")
    assert ratio == pytest.approx(expected, rel=1e-6)


def test_hd3_doubles_with_the_cubic_term():
    print("twice a3 is 6.02 dB more, and -a3 is as strong as a3")
    assert hd3(0.08, 0.1) - hd3(0.04, 0.1) == pytest.approx(6.02, abs=0.2)
    assert hd3(-0.04, 0.1) == pytest.approx(hd3(0.04, 0.1), abs=0.2)


def test_hd3_rises_with_the_square_of_the_amplitude():
    print("twice the amplitude is 12.04 dB more")
    assert hd3(0.04, 0.2) - hd3(0.04, 0.1) == pytest.approx(12.04, abs=0.3)


def test_hd3_without_a_cubic_term():
    print("no cubic term, no third harmonic")
    assert hd3(0.0, 0.1) < -150


def test_hd3_matches_first_order_estimate(ideal):
    print("loop HD3 against the cubic of the linear Y swing, fed back as an output error")
    a3, amplitude, frequency = 0.04, 0.1, 1e6
    d = model.design(ideal, CODE)
    a1, b1, g1 = hz.phase_system(d, 1)
    a2, _, g2 = hz.phase_system(d, 2)
    y, out = hz.INDEX[hz.Y], hz.INDEX[hz.OUTPUT]

    # steady state at the end of each phase for the half-circuit input phasor
    z = np.exp(2j * math.pi * frequency / hz.FS)
    after_phase1 = np.linalg.solve(z * np.eye(len(a1)) - a1 @ a2, z * b1) * amplitude / 2
    after_phase2 = a2 @ after_phase1

    # G (p(2 vy) / 2 - vy) of a tone of phasor V holds G a3 V^3 at the third harmonic
    third = sum(d.gain * a3 * state[y] ** 3 * model.noise_transfer(d, phase, g, [3 * frequency])[0]
                for phase, state, g in ((1, after_phase1, g1), (2, after_phase2, g2)))
    expected = 20 * math.log10(abs(third) / abs(after_phase1[out]))
    print(f"  estimate {expected:.2f} dBc")
    assert hd3(a3, amplitude) == pytest.approx(expected, abs=0.1)


# noise

def test_plate_sources_are_kt_over_c(ideal):
    corner = replace(ideal, temp=85.0, parasitic_ff={"plate_r1": 5.0, "plate_rf": 40.0, "plate_r2": 2.5,
                                                       "node_x": 30.0, "node_y": 20.0})
    d = model.design(corner, CODE)
    plates = {hz.PLATE_R1: d.cr1 + d.plate_r1, hz.PLATE_RF: d.crf + d.plate_rf, hz.PLATE_R2: d.cr2 + d.plate_r2}
    kelvin = corner.temp + 273.15
    print(f"every switch leaves 2kT/C differentially at {kelvin:.2f} K, C the series capacitance it opens")
    found = set()
    for name, phase, vector, variance in model.noise_sources(corner, CODE):
        if name.startswith("amplifier"):
            assert variance == pytest.approx((corner.output_noise_uvrms * 1e-6) ** 2, rel=1e-9)
            continue
        switch = name.split()[0]
        plate, node, _ = hz.SWITCHES[switch]
        step = vector[hz.INDEX[plate]]

        # a plate leaving a driven node holds kT over its own capacitance
        if node in hz.DRIVEN:
            assert step == pytest.approx(1 / plates[plate], rel=1e-9), name
            assert variance * step ** 2 == pytest.approx(2 * BOLTZMANN * kelvin / plates[plate], rel=1e-9), name

        # one leaving X or Y takes the opposite charge off that node
        else:
            series = 1 / (step - vector[hz.INDEX[node]])
            assert series < plates[plate]
            assert variance == pytest.approx(2 * BOLTZMANN * kelvin * series, rel=1e-9), name
            assert vector[hz.INDEX[node]] < 0
        found.add((plate, phase))
    assert found == {(plate, phase) for plate in plates for phase in (1, 2)}


def settled_covariance(d, sources):
    """Covariance of the state at the end of phase 1 under white sources at phase ends"""
    a1, _ = hz.phase_matrices(d, 1)
    a2, _ = hz.phase_matrices(d, 2)
    period = a1 @ a2
    size = len(period)
    drive = np.zeros((size, size))
    for _, phase, vector, variance in sources:
        entry = vector if phase == 1 else a1 @ vector
        drive += variance * np.outer(entry, entry)
    flat = np.linalg.solve(np.eye(size * size) - np.kron(period, period), drive.ravel())
    return flat.reshape(size, size)


@pytest.mark.parametrize("pick", ["amplifier at the end of phase 1", "S6 (p_r2) at the end of phase 2"])
def test_noise_transfer_meets_parseval(ideal, pick):
    print(f"{pick}: seeded white samples through the phase recursion against the integral of |H|^2")
    d = model.design(ideal, CODE)
    _, phase, vector, variance = next(source for source in model.noise_sources(ideal, CODE)
                                      if source[0] == pick)
    a1, _ = hz.phase_matrices(d, 1)
    a2, _ = hz.phase_matrices(d, 2)

    # run both phases and add the sample at the end of its own phase
    count, settle = 200_000, 2000
    noise = np.random.default_rng(20240).normal(0.0, math.sqrt(variance), count)
    state = np.zeros(len(hz.NODES))
    outputs = np.empty(count)
    out = hz.INDEX[hz.OUTPUT]
    for n in range(count):
        state = a2 @ state
        if phase == 2:
            state = state + vector * noise[n]
        state = a1 @ state
        if phase == 1:
            state = state + vector * noise[n]
        outputs[n] = state[out]
    simulated = np.var(outputs[settle:])

    # integrate the one-sided density up to half the clock
    freqs = np.linspace(0.0, hz.FS / 2, 50_001)
    gain = np.abs(model.noise_transfer(d, phase, vector, freqs)) ** 2
    expected = 2 * variance / hz.FS * np.trapezoid(gain, freqs)
    print(f"  simulated {simulated:.4e} V^2, integral {expected:.4e} V^2")
    assert expected > 0
    assert simulated == pytest.approx(expected, rel=0.04)


def passive(ideal):
    """The ideal corner with G = 0 and a silent amplifier: its design, settled
    state covariance and temperature in kelvin"""
    corner = replace(ideal, gain_by_code=[0.0] * model.CODES, output_noise_uvrms=0.0)
    d = model.design(corner, CODE)
    return d, settled_covariance(d, model.noise_sources(corner, CODE)), corner.temp + 273.15


def test_sampled_plates_settle_at_kt_over_c(ideal):
    print("with G = 0 the network is passive, and the plates that leave the input and output hold kT/C")
    d, covariance, kelvin = passive(ideal)
    for plate, capacitance in ((hz.PLATE_R1, d.cr1), (hz.PLATE_RF, d.crf)):
        index = hz.INDEX[plate]
        assert covariance[index, index] == pytest.approx(2 * BOLTZMANN * kelvin / capacitance, rel=1e-6), plate


@pytest.mark.xfail(strict=True, reason="listed miss: S2 and S4 leave X at the same edge and the model takes "
                   "them as two independent kT/C sources, which holds X 3.3 % and Y 1.4 % above thermal "
                   "equilibrium, outside the 2 % that the test asks")
def test_passive_nodes_settle_at_kt_over_c(ideal):
    print("with G = 0 the network is passive, and X, Y and the CR2 plate settle at kT/C")
    d, covariance, kelvin = passive(ideal)

    # The switches are open at the end of the phase, so X and Y see only C1, C2 and C3
    # and the CR2 plate is a node of its own. Thermal equilibrium then holds every
    # node at kT times its entry in the inverse capacitance matrix.
    nodal = np.array([[d.c1 + d.c2, -d.c2], [-d.c2, d.c2 + d.c3]])
    inverse = np.linalg.inv(nodal)
    expected = {hz.X: inverse[0, 0], hz.Y: inverse[1, 1], hz.PLATE_R2: 1 / d.cr2}
    ratios = {}
    for node, elastance in expected.items():
        index = hz.INDEX[node]
        ratios[node] = covariance[index, index] / (2 * BOLTZMANN * kelvin * elastance)
        print(f"  {node}: {ratios[node]:.3f} of kT/C")
    for node, ratio in ratios.items():
        assert ratio == pytest.approx(1.0, abs=0.02), node


def test_band_noise_over_nyquist_is_the_settled_variance(ideal):
    print("band noise from 0 to FS/2 against the settled output variance of every source")
    d = model.design(ideal, CODE)
    covariance = settled_covariance(d, model.noise_sources(ideal, CODE))
    out = hz.INDEX[hz.OUTPUT]
    settled = 1e6 * math.sqrt(covariance[out, out])
    integrated = model.band_noise_uvrms(ideal, CODE, band=(0.0, hz.FS / 2), points=20_001)
    print(f"  {integrated:.2f} uVrms integrated, {settled:.2f} uVrms settled")
    assert integrated == pytest.approx(settled, rel=0.01)


def test_band_noise_follows_absolute_temperature(ideal):
    print("kT/C noise alone rises as the square root of the temperature in kelvin")
    quiet = replace(ideal, output_noise_uvrms=0.0)
    room = model.band_noise_uvrms(replace(quiet, temp=27.0), CODE)
    hot = model.band_noise_uvrms(replace(quiet, temp=125.0), CODE)
    print(f"  {room:.2f} uVrms at 27 C, {hot:.2f} uVrms at 125 C")
    assert hot / room == pytest.approx(math.sqrt(398.15 / 300.15), rel=1e-9)


def test_band_noise_follows_the_amplifier(ideal):
    print("the amplifier's share grows as its noise, and rules the total when large")
    levels = {uv: model.band_noise_uvrms(replace(ideal, output_noise_uvrms=uv), CODE)
              for uv in (0.0, 300.0, 600.0, 30e3, 60e3)}
    print("  " + ", ".join(f"{uv:g} uV: {total:.1f} uVrms" for uv, total in levels.items()))
    share = {uv: levels[uv] ** 2 - levels[0.0] ** 2 for uv in levels}
    assert share[600.0] / share[300.0] == pytest.approx(4.0, rel=1e-9)
    assert levels[60e3] / levels[30e3] == pytest.approx(2.0, rel=1e-3)


# trim steps

def test_even_trim_steps(ideal):
    print("a geometric series of 0.5 % steps")
    gains = [1.27 * 1.005 ** code for code in range(model.CODES)]
    steps = model.trim_steps_pct(replace(ideal, gain_by_code=gains))
    assert len(steps) == model.CODES - 1
    assert np.allclose(steps, 0.5, rtol=0, atol=1e-9)


def test_falling_trim_step_is_found(ideal):
    print("a gain that falls from code 6 to 7 gives one negative step")
    gains = [1.27 * 1.005 ** code for code in range(model.CODES)]
    gains[7] = gains[6] * 0.997
    steps = model.trim_steps_pct(replace(ideal, gain_by_code=gains))
    assert steps[6] == pytest.approx(-0.3, abs=1e-9)
    assert steps[7] == pytest.approx(100 * (1.005 ** 2 / 0.997 - 1), abs=1e-9)
    assert np.allclose(np.delete(steps, [6, 7]), 0.5, rtol=0, atol=1e-9)
    assert [k for k, step in enumerate(steps) if step < 0] == [6]


# gain that trims the bandwidth

def test_gain_star_of_the_ideal_corner(ideal):
    star = model.gain_for_bandwidth(ideal)
    print(f"G* {star:.6f} against the ideal design's {design.ideal().gain:.6f}")
    assert star == pytest.approx(design.ideal().gain, rel=1e-5)


@pytest.mark.parametrize("target", [450e3, 550e3])
def test_gain_star_meets_its_target(ideal, target):
    star = model.gain_for_bandwidth(ideal, target)
    width = hz.figures(model.design(ideal, CODE).with_gain(star)).bw
    print(f"{target / 1e3:.0f} kHz at G* {star:.5f}, bandwidth there {width / 1e3:.4f} kHz")
    assert width == pytest.approx(target, rel=1e-6)
    assert (star < design.ideal().gain) == (target > 500e3)


def test_gain_star_ignores_the_gain_of_the_codes(ideal):
    print("G* depends on the rest of the corner, not on G at any code")
    shifted = replace(ideal, gain_by_code=[1.20 * 1.01 ** code for code in range(model.CODES)])
    assert model.gain_for_bandwidth(shifted) == pytest.approx(model.gain_for_bandwidth(ideal), rel=1e-9)


@pytest.mark.parametrize("target", [20e6, 0.0, -500e3])
def test_gain_star_out_of_reach_fails(ideal, target):
    print(f"a bandwidth of {target / 1e3:g} kHz has no G")
    with pytest.raises(ValueError) as caught:
        model.gain_for_bandwidth(ideal, target)
    print(f"  {caught.value}")
