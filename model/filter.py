"""Filter model at a corner, from its block simulations"""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import hz

FEMTO = 1e-15
CODES = 16
ARRAYS = ("cr1", "crf", "cr2", "c1", "c2", "c3")
PARASITICS = ("plate_r1", "plate_rf", "plate_r2", "node_x", "node_y")
STEPS = ("sample_r1", "sample_rf", "join_r1", "join_rf", "join_r2", "node_r1", "node_rf", "node_r2")
NUMBERS = ("vdd", "temp", "input_cap_ff", "output_input_cap_ff", "gout_ms", "static_gain",
           "output_noise_uvrms", "output_noise_bandwidth_hz")


class CornerError(Exception):
    pass


@dataclass
class Corner:
    """Block-simulation results at one corner, as the corner file holds them"""

    name: str
    vdd: float
    temp: float
    gain_by_code: list
    static_gain: float
    polynomial: list
    input_cap_ff: float
    output_input_cap_ff: float
    gout_ms: float
    output_noise_uvrms: float
    output_noise_bandwidth_hz: float
    drawn_ff: dict
    parasitic_ff: dict
    steps: dict


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def _table(path, data, key, names):
    table = data.get(key)
    if not isinstance(table, dict):
        raise CornerError(f"{path}: no table {key}")
    missing = [name for name in names if name not in table]
    if missing:
        raise CornerError(f"{path}: {key} has no {', '.join(missing)}")
    return {name: _number(path, f"{key}.{name}", table[name]) for name in names}


def _list(path, data, key):
    values = data.get(key)
    if not isinstance(values, list) or not values:
        raise CornerError(f"{path}: {key} is not a list of numbers")
    return [_number(path, f"{key}[{k}]", value) for k, value in enumerate(values)]


def _gains(path, data, codes):
    """G by code, a number at each of the given codes and None at the others,
    whose block simulation did not run"""
    values = data.get("gain_by_code")
    if not isinstance(values, list) or len(values) != CODES:
        raise CornerError(f"{path}: gain_by_code is not a list of {CODES} values")
    gains = [None] * CODES
    for code in codes:
        gains[code] = _number(path, f"gain_by_code[{code}]", values[code])
    return gains


def load_corner(path, codes=range(CODES)):
    """Read and check a corner file, naming the file in every error; G must be
    there at the given codes"""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"corner file {path} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CornerError(f"corner file {path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise CornerError(f"{path}: not a table of values")
    missing = [key for key in ("corner", *NUMBERS) if key not in data]
    if missing:
        raise CornerError(f"{path}: no {', '.join(missing)}")
    if not isinstance(data["corner"], str):
        raise CornerError(f"{path}: corner is not a name")
    numbers = {key: _number(path, key, data[key]) for key in NUMBERS}
    corner = Corner(
        name=data["corner"],
        gain_by_code=_gains(path, data, codes),
        polynomial=_list(path, data, "polynomial"),
        drawn_ff=_table(path, data, "drawn_ff", ARRAYS),
        parasitic_ff=_table(path, data, "parasitic_ff", PARASITICS),
        steps=_table(path, data, "steps", STEPS),
        **numbers,
    )
    if any(gain is not None and gain <= 0 for gain in corner.gain_by_code):
        raise CornerError(f"{path}: a gain is not positive")
    if any(value <= 0 for value in corner.drawn_ff.values()):
        raise CornerError(f"{path}: a drawn capacitor is not positive")
    return corner


def design(corner, code):
    """The half circuit of the filter at a trim code

    The amplifier's input two-port is y11 (input_cap) with the outputs at AC
    ground and the output-to-input capacitance, so the part of y11 that does
    not go to the output lands on Y to ground.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is not a trim code")
    if corner.gain_by_code[code] is None:
        raise CornerError(f"corner {corner.name} holds no G at code {code}")
    drawn = {name: value * FEMTO for name, value in corner.drawn_ff.items()}
    parasitic = {name: value * FEMTO for name, value in corner.parasitic_ff.items()}
    reverse = corner.output_input_cap_ff * FEMTO
    return hz.Design(
        **drawn,
        gain=corner.gain_by_code[code],
        plate_r1=parasitic["plate_r1"],
        plate_rf=parasitic["plate_rf"],
        plate_r2=parasitic["plate_r2"],
        node_x=parasitic["node_x"],
        node_y=parasitic["node_y"] + corner.input_cap_ff * FEMTO - reverse,
        c_y_out=reverse,
        **{name: value for name, value in corner.steps.items() if not name.startswith("node_")},
        **{name: value * FEMTO for name, value in corner.steps.items() if name.startswith("node_")},
    )


def figures(corner, code):
    return hz.figures(design(corner, code))


def response(corner, code, freqs):
    return hz.response(design(corner, code), freqs)


# gain that trims the bandwidth

def gain_for_bandwidth(corner, target=hz.F0 / hz.Q):
    """G* of a corner: the G that puts the model's bandwidth at the target,
    with every other parameter the corner's

    The search starts midway between the G of the end codes.
    """
    start = math.sqrt(corner.gain_by_code[0] * corner.gain_by_code[-1])
    return hz.gain_for_bandwidth(design(corner, 0).with_gain(start), target)


# trim steps

def trim_steps_pct(corner):
    """Rise of G from each code to the next, in percent"""
    gains = np.array(corner.gain_by_code)
    return 100 * (gains[1:] / gains[:-1] - 1)


# third harmonic through the loop

def harmonic_ratio_db(samples, periods, harmonic):
    """Level of a harmonic against the fundamental in a whole number of periods"""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    if harmonic * periods >= len(spectrum):
        raise ValueError("the harmonic lies above half the sample rate")
    return 20 * math.log10(spectrum[harmonic * periods] / spectrum[periods])


def transfer(corner, volts):
    """Shape of the amplifier's differential transfer, of slope 1 at zero input

    The shape comes from the DC sweep. The caller scales it by G where phase
    1 ends, which the filter sees.
    """
    return sum(coefficient * volts ** power for power, coefficient in enumerate(corner.polynomial)
               if power >= 1)


def simulate(corner, code, inputs, iterations=6):
    """Output at the end of each phase 1, with the amplifier's gain polynomial in the loop

    The charge-conservation phases are solved with the output linear in Y,
    plus a correction on the output that carries the polynomial's curvature,
    found by fixed-point iteration in each phase.
    """
    d = design(corner, code)
    gain = d.gain
    phases = {phase: hz.phase_system(d, phase) for phase in (1, 2)}
    state = np.zeros(len(hz.NODES))
    y, out = hz.INDEX[hz.Y], hz.INDEX[hz.OUTPUT]
    outputs = []
    for u in inputs:
        for phase in (2, 1):
            a, b, g = phases[phase]
            error = 0.0
            for _ in range(iterations):
                new = a @ state + b * u + g * error
                # differential volts are twice the half circuit's
                curved = gain * transfer(corner, 2 * new[y]) / 2
                error = curved - gain * new[y]
            state = a @ state + b * u + g * error
        outputs.append(state[out])
    return np.array(outputs)


def hd3_dbc(corner, code, amplitude=0.1, frequency=1e6, settle=3000, periods=20):
    """Third harmonic of the sampled output for a differential sine input"""
    samples_per_period = hz.FS / frequency
    if abs(samples_per_period - round(samples_per_period)) > 1e-9:
        raise ValueError("the tone must divide the clock")
    count = settle + periods * round(samples_per_period)
    times = np.arange(count) / hz.FS
    # half-circuit input is half the differential one
    inputs = amplitude / 2 * np.sin(2 * math.pi * frequency * times)
    outputs = simulate(corner, code, inputs)[settle:]
    return harmonic_ratio_db(outputs, periods, 3)


# noise estimate

BOLTZMANN = 1.380649e-23


def _kelvin(corner):
    return corner.temp + 273.15


def noise_sources(corner, code):
    """White sources of the sampled filter: (name, phase at whose end it acts,
    step of every node per unit of the source, differential variance)

    A switch that opens leaves a charge q on its plate and -q on the node
    it leaves, of variance kT times the series capacitance between the two,
    with every switch open (kT/C of the plate where the node is driven).
    The amplifier's output noise, integrated over its own bandwidth by
    .noise, is taken as a fresh sample at every phase end. ngspice has no
    periodic noise analysis, so this is an estimate.
    """
    d = design(corner, code)
    kt = BOLTZMANN * _kelvin(corner)
    steps, _, _ = hz.phase_system(d, 1, isolated=True)
    sources = []
    for name, (plate, node, phase) in hz.SWITCHES.items():
        if name in d.swapped:
            phase = 3 - phase
        vector = steps[:, hz.INDEX[plate]].copy()
        if node not in hz.DRIVEN:
            vector -= steps[:, hz.INDEX[node]]
        elastance = vector[hz.INDEX[plate]] - (vector[hz.INDEX[node]] if node not in hz.DRIVEN else 0.0)
        # each half has its own kT/C, so the differential variance is twice it
        sources.append((f"{name} ({plate}) at the end of phase {phase}", phase, vector, 2 * kt / elastance))

    # the amplifier's noise moves the output, the CRf plate on it and, through
    # the input two-port, Y, as any voltage added to the output does
    amplifier = (corner.output_noise_uvrms * 1e-6) ** 2
    for phase in (1, 2):
        _, _, vector = hz.phase_system(d, phase)
        sources.append((f"amplifier at the end of phase {phase}", phase, vector, amplifier))
    return sources


def noise_transfer(d, phase, vector, freqs):
    """Output at the end of phase 1 for a unit step of the state at the end of a phase

    A step at the end of phase 1 reaches the output one period later through
    the whole period, one at the end of phase 2 through phase 1 alone. The
    output sample itself carries a step of the output node at the end of
    phase 1.
    """
    a2, _ = hz.phase_matrices(d, 2)
    a1, _ = hz.phase_matrices(d, 1)
    m = a1 @ a2
    c = np.zeros(len(hz.NODES))
    c[hz.INDEX[hz.OUTPUT]] = 1.0
    z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(freqs, dtype=float)) / hz.FS)
    entry = (m if phase == 1 else a1) @ vector
    systems = z[:, None, None] * np.eye(len(m))[None, :, :] - m[None, :, :]
    delayed = np.linalg.solve(systems, np.broadcast_to(entry.astype(complex), (len(z), len(m)))[..., None])[..., 0] @ c
    direct = c @ vector if phase == 1 else 0.0
    return delayed + direct


def band_noise_uvrms(corner, code, band=None, points=2001):
    """Differential output noise integrated over a band, by default the model's -3 dB band"""
    d = design(corner, code)
    if band is None:
        low, high = passband(d)
    else:
        low, high = band
    freqs = np.linspace(low, high, points)
    total = 0.0
    for _, phase, vector, variance in noise_sources(corner, code):
        # one-sided density of white samples at the clock rate
        density = 2 * variance / hz.FS
        gain = np.abs(noise_transfer(d, phase, vector, freqs)) ** 2
        total += density * np.trapezoid(gain, freqs)
    return 1e6 * math.sqrt(total)


def passband(d):
    """The -3 dB edges of the model's response"""
    fig = hz.figures(d)
    edge = 10 ** (fig.peak_db / 20) / math.sqrt(2)
    low = hz._crossing(lambda f: np.abs(hz.response(d, f)), 100e3, fig.f0, edge)
    high = hz._crossing(lambda f: np.abs(hz.response(d, f)), fig.f0, 10e6, edge)
    return low, high
