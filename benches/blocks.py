#!/usr/bin/env python3
# Block simulations that feed the filter model

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
# last, because scripts/ has a trim_map of its own beside the model's
sys.path.append(str(ROOT / "scripts"))

import merge_fingers

PERIOD = 10e-9
CODES = 16
STEP = 0.025
WARMUP_PERIODS = 3
PERIODS_PER_LEVEL = 2
EDGE = 100e-12

FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*$|Timestep too small.*$|simulation\(s\) aborted|"
                     r"Unable to open input file.*$|no such vector.*$")


class BlockError(Exception):
    pass


def deck_text(deck, header, netlist, extra=()):
    """A deck with the corner's header and cells, and extra lines before .end"""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        # resolve the deck's own includes from its folder
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            line = f".include {(deck.parent / match[1]).resolve()}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *extra, ".end", ""])


def simulate(text, folder, name):
    """Run a deck in its own folder and return its log"""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"blocks: simulating {name} in {folder}", flush=True)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode} in {name}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise BlockError(f"ngspice reported '{failure[0].strip()}' in {name}, see {log}")
    return text


def printed(text, names, source):
    """Figures that a run printed as 'name = value'"""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not match:
            raise BlockError(f"{source} printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BlockError(f"{source} printed {name} = {match[1]}, not a number") from None
    return found


# gain at the end of phase 1

def schedule(vdd, codes=range(CODES)):
    """Trim-pin and input waveforms: two periods at -STEP, two at +STEP, at each
    code in turn, the first code's pins already set in the warm-up"""
    per_code = 2 * PERIODS_PER_LEVEL
    stop = (WARMUP_PERIODS + len(codes) * per_code) * PERIOD
    pins = [[(0.0, vdd * ((codes[0] >> bit) & 1))] for bit in range(4)]
    inputs = [(0.0, -STEP)]
    level = -STEP
    for turn, code in enumerate(codes):
        start = (WARMUP_PERIODS + turn * per_code) * PERIOD + EDGE
        for bit in range(4):
            value = vdd * ((code >> bit) & 1)
            if value != pins[bit][-1][1]:
                pins[bit] += [(start, pins[bit][-1][1]), (start + EDGE, value)]
        for level_index, new in enumerate((-STEP, STEP)):
            at = start + level_index * PERIODS_PER_LEVEL * PERIOD
            if new != level:
                inputs += [(at, level), (at + EDGE, new)]
                level = new
    return pins, inputs, stop


def high_level(wave):
    """Level of a phase while it is high

    The peak would do but for the kick of the switch gates as the phase
    falls, which takes it some tens of millivolts above the supply.
    """
    peak = float(np.max(wave))
    return float(np.median(wave[wave > 0.5 * peak]))


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def phase_gain(header, netlist, folder, vdd, codes=range(CODES)):
    """G where phase 1 ends at the given codes (None at the others), and the
    CRf plate's step as its switch opens

    The codes follow each other one code apart, because G drifts for tens of
    periods after a larger step of the trim pins (see phase_gain_apart).
    """
    if any(abs(second - first) > 1 for first, second in zip(codes, codes[1:])):
        raise BlockError(f"phase_gain: the codes {tuple(codes)} step by more than one code")
    pins, inputs, stop = schedule(vdd, codes)
    extra = [f"VT{bit} t{bit}src 0 {pwl(points)}" for bit, points in enumerate(pins)]
    extra += [f"VDIF dif 0 {pwl(inputs)}", f".param stop={stop:.6g}", ".csparam stop={stop}"]
    simulate(deck_text(ROOT / "benches" / "phase_gain.sp", header, netlist, extra), folder, "phase_gain")

    names = ("time", "vout", "vin", "p1", "p2", "rf", "vcmi", "ocm")
    data = read_columns(folder / "phase_gain.dat", names)
    time = data["time"]
    high = high_level(data["p1"])
    ends = crossings(time, data["p1"], 0.95 * high, False)
    gaps = crossings(time, data["p2"], 0.05 * high, True) - 10e-12

    def at(instants, period, wave):
        chosen = instants[np.floor(instants / PERIOD).astype(int) == period]
        if len(chosen) != 1:
            raise BlockError(f"phase_gain: {len(chosen)} phase edges in period {period}")
        return float(np.interp(chosen[0], time, data[wave]))

    gains, plates = [None] * CODES, []
    for turn, code in enumerate(codes):
        first = WARMUP_PERIODS + turn * 2 * PERIODS_PER_LEVEL
        low = first + PERIODS_PER_LEVEL - 1
        high_period = first + 2 * PERIODS_PER_LEVEL - 1
        step_in = at(ends, high_period, "vin") - at(ends, low, "vin")
        if abs(step_in) < STEP:
            raise BlockError(f"phase_gain: the input moved {step_in:.4f} V at code {code}")
        step_out = at(ends, high_period, "vout") - at(ends, low, "vout")
        gains[code] = step_out / step_in
        plates.append((at(gaps, high_period, "rf") - at(gaps, low, "rf")) / step_out)
    return dict(gain_by_code=gains, sample_rf=float(np.mean(plates)),
                vcmi=float(data["vcmi"][-1]), output_cm=float(data["ocm"][-1]))


def phase_gain_apart(header, netlist, folder, vdd, codes):
    """G at a few codes, each from a run of its own that starts at that code

    G drifts for tens of periods after the trim pins move: at tt G at code 15
    read 0.17 % high two periods after a step from code 4, against 0.02 % in
    the sixteen-code run, where each step is one code. A run that starts at
    its code has no step. The CRf plate's step is the mean of the runs, and the
    levels are those of the last.
    """
    runs = [phase_gain(header, netlist, folder / f"code{code}", vdd, (code,)) for code in codes]
    gains = [None] * CODES
    for code, run in zip(codes, runs):
        gains[code] = run["gain_by_code"][code]
    return dict(gain_by_code=gains, sample_rf=float(np.mean([run["sample_rf"] for run in runs])),
                vcmi=runs[-1]["vcmi"], output_cm=runs[-1]["output_cm"])


# amplifier ports, transfer and noise

POLYNOMIAL_ORDER = 5
# upper end of the amplifier noise integral in amp_noise.sp
NOISE_STOP = 20e9


def amplifier(header, netlist, folder):
    """Output conductance, input two-port, gain polynomial and output noise at code 4"""
    text = simulate(deck_text(ROOT / "benches" / "amp_ports.sp", header, netlist), folder, "amp_ports")
    ports = printed(text, ("gout_ms", "input_cap_ff", "output_input_cap_ff"), "amp_ports")
    data = read_columns(folder / "transfer.dat", ("vin", "vout"))

    # odd and even terms of the differential transfer, normalised to its slope at zero
    coefficients = np.polynomial.polynomial.polyfit(data["vin"], data["vout"], POLYNOMIAL_ORDER)
    if coefficients[1] <= 0:
        raise BlockError("amp_ports: the DC transfer does not rise")
    shape = (coefficients / coefficients[1]).tolist()

    text = simulate(deck_text(ROOT / "benches" / "amp_noise.sp", header, netlist), folder, "amp_noise")
    noise = printed(text, ("output_noise_uvrms",), "amp_noise")
    return dict(gout_ms=ports["gout_ms"], input_cap_ff=ports["input_cap_ff"],
                output_input_cap_ff=ports["output_input_cap_ff"],
                static_gain=float(coefficients[1]), polynomial=shape,
                output_noise_uvrms=noise["output_noise_uvrms"])


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BlockError(f"{path} holds {len(lines)} lines")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise BlockError(f"{path}: missing column {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{path}: a row is not all numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise BlockError(f"{path}: rows do not match the header")
    return {name: rows[:, header.index(name)] for name in names}


# capacitances of the branches and nodes

BIQUAD = ROOT / "cells" / "biquad.spice"
CAP_FREQUENCY = 10e6
PHASE_NETS = ("P1", "P1B", "P2", "P2B")
RAILS = ("VDD", "VSS")
GATES_OFF = {"P1": "0", "P2": "0", "P1B": "vdd", "P2B": "vdd", "VDD": "vdd", "VSS": "0"}

# node pairs measured, each with the drawn capacitors that its total holds
TARGETS = {
    "plate_r1": (("R1P", "R1N"), ("cr1",)),
    "plate_rf": (("RFP", "RFN"), ("crf",)),
    "plate_r2": (("R2P", "R2N"), ("cr2",)),
    "node_x": (("XP", "XN"), ("c1", "c2")),
    "node_y": (("YP", "YN"), ("c2", "c3")),
}
# drawn capacitors: the plates of each half, and the pair they are measured on
ARRAYS = {
    "cr1": ((("R1P", "VSS"), ("R1N", "VSS")), ("R1P", "R1N")),
    "crf": ((("RFP", "VSS"), ("RFN", "VSS")), ("RFP", "RFN")),
    "cr2": ((("R2P", "VSS"), ("R2N", "VSS")), ("R2P", "R2N")),
    "c1": ((("XP", "VSS"), ("XN", "VSS")), ("XP", "XN")),
    "c2": ((("XP", "YP"), ("XN", "YN")), ("XP", "XN")),
    "c3": ((("YP", "YN"),), ("YP", "YN")),
}
# instance names of the drawn capacitors, for the branch runs
CAPACITOR_NAMES = {("R1P", "VSS"): "XCR1P", ("R1N", "VSS"): "XCR1N", ("RFP", "VSS"): "XCRFP",
                   ("RFN", "VSS"): "XCRFN", ("R2P", "VSS"): "XCR2P", ("R2N", "VSS"): "XCR2N"}


class Element:
    """One device of the extracted filter: its line split into name, nodes
    and the rest, and the schematic instance that it belongs to"""

    def __init__(self, name, nodes, rest, owner=None):
        self.name, self.nodes, self.rest, self.owner = name, nodes, rest, owner

    def __iter__(self):
        return iter((self.name, self.nodes, self.rest))


def spice_value(text):
    try:
        return merge_fingers.number(text)
    except merge_fingers.NetlistError as error:
        raise BlockError(str(error)) from None


def subcircuits(path):
    """Every subcircuit of a netlist file and the files it includes, as
    (ports, body lines with continuations joined)"""
    found, current, lines = {}, None, []
    queue = [Path(path)]
    while queue:
        source = queue.pop(0)
        try:
            text = source.read_text()
        except OSError as error:
            raise BlockError(f"cannot read {source}: {error}") from None
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
            else:
                lines.append((source, raw.strip()))
    for source, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".include":
            raise BlockError(f"{source}: nested include {words[1]} is not read")
        if head == ".subckt":
            current = found[words[1].lower()] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def schematic_switches(path=BIQUAD):
    """Switch instances of the filter's schematic, as name: (A, B, CK, CKB)"""
    switches = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 8 and words[0].upper().startswith("XS") and words[7].startswith("sw_"):
            switches[words[0].upper()] = tuple(word.upper() for word in words[1:5])
    if not switches:
        raise BlockError(f"{path}: no switch instances")
    return switches


def biquad_elements(netlist, path=BIQUAD):
    """The switches, drawn capacitors and wiring of the extracted filter

    Switch devices are told by their gate on a phase line and their channel
    between two signal nets, and are given the schematic instance whose
    nets they join. Wiring capacitors are kept where both ends are nets of
    the filter's own level. The core's own wiring between its ports is
    subtracted, because the amplifier's two-port already holds it.
    """
    cells = subcircuits(netlist)
    if "biquad" not in cells:
        raise BlockError(f"{netlist}: no biquad subcircuit, so the filter is not listed in the bench's cells")
    ports, body = cells["biquad"]
    switches = schematic_switches(path)
    own = (set(ports) | set(PHASE_NETS) | {net for nets in switches.values() for net in nets} | {"VCMI"}
           | {net for pair, _ in TARGETS.values() for net in pair})
    own = {net.upper() for net in own}

    # the core's own wiring between its ports, on the filter's nets
    core_wiring = {}
    if "core" in cells:
        core_ports, core_body = cells["core"]
        core_map = dict(zip([port.upper() for port in core_ports],
                            ["VDD", "VSS", "YP", "YN", "OUTP", "OUTN", "TRIM0", "TRIM1", "TRIM2", "TRIM3",
                             "IBIAS", "VCMI"]))
        for words in core_body:
            if words[0][0].upper() == "C" and len(words) >= 4:
                a, b = (core_map.get(word.upper()) for word in words[1:3])
                if a and b:
                    key = tuple(sorted((a, b)))
                    core_wiring[key] = core_wiring.get(key, 0.0) + spice_value(words[3])

    elements, wiring, counts = [], {}, {}
    for words in body:
        name = words[0]
        kind = name[0].upper()
        nodes = [word.upper() for word in words[1:] if "=" not in word]
        if kind == "C":
            a, b = nodes[:2]
            if a in own and b in own and a != b:
                key = tuple(sorted((a, b)))
                wiring[key] = wiring.get(key, 0.0) + spice_value(words[3])
        elif kind == "X" and len(words) > 5 and words[5].lower().startswith("sg13_lv_"):
            drain, gate, source, bulk = nodes[:4]
            if gate not in PHASE_NETS or drain in RAILS or source in RAILS:
                continue
            owner = next((instance for instance, (a, b, ck, ckb) in switches.items()
                          if {a, b} == {drain, source} and gate in (ck, ckb)), None)
            if owner is None:
                raise BlockError(f"{netlist}: switch device {name} from {drain} to {source} on {gate} "
                                 "joins no pair of the schematic")
            counts[owner] = counts.get(owner, 0) + 1
            elements.append(Element(f"{owner}_{counts[owner]}", [drain, gate, source, bulk], words[5:], owner))
        elif kind == "X" and "cap_cmim" in [word.lower() for word in words]:
            top, bottom = nodes[:2]
            owner = CAPACITOR_NAMES.get((top, bottom)) or CAPACITOR_NAMES.get((bottom, top))
            elements.append(Element(name, [top, bottom], words[3:], owner))
    missing = sorted(set(switches) - set(counts))
    if missing:
        raise BlockError(f"{netlist}: no devices found for the switches {', '.join(missing)}")

    # wiring, less the core's own
    for key, farad in sorted(wiring.items()):
        farad -= core_wiring.get(key, 0.0)
        if farad > 1e-18:
            elements.append(Element(f"CW_{key[0]}_{key[1]}", list(key), [f"{farad:.6g}"]))
    return elements


def wiring_ff(elements):
    """Wiring capacitance of the filter between pairs of its nets (fF)"""
    return {"-".join(nodes): float(rest[0]) * 1e15 for name, nodes, rest in elements if name.startswith("CW_")}


def capacitance_deck(levels, elements):
    """One AC run: every target and every drawn array, each a circuit of its own

    Each circuit holds the filter's elements that touch the measured pair, with
    every other node on a DC source at its level, so at AC ground, and the gates
    of the switches off. An AC current drives the pair in antiphase.
    """
    circuits = {}
    for target, (pair, _) in TARGETS.items():
        chosen = [(name, nodes, rest) for name, nodes, rest in elements
                  if any(node.upper() in pair for node in nodes)]
        circuits[target] = (chosen, pair)
    for array, (plates, pair) in ARRAYS.items():
        # Wiring between the plates of a floating capacitor is part of it; wiring to VSS is a parasitic.
        chosen = [(name, nodes, rest) for name, nodes, rest in elements
                  if any(set(nodes) == set(plate) for plate in plates)
                  and (rest[0].lower() == "cap_cmim" or (name.startswith("CW_") and "VSS" not in nodes))]
        if sum(rest[0].lower() == "cap_cmim" for _, _, rest in chosen) < len(plates):
            raise BlockError(f"the extracted filter has {len(chosen)} units of {array}, on {len(plates)} plates")
        circuits[f"array_{array}"] = (chosen, pair)

    lines, sources = [], {}
    for circuit, (chosen, pair) in circuits.items():
        lines.append(f"* {circuit}")
        for name, nodes, rest in chosen:
            mapped = []
            for node in nodes:
                key = node.upper()
                if key in GATES_OFF:
                    mapped.append(GATES_OFF[key])
                elif key in pair:
                    mapped.append(f"{circuit}_{key.lower()}")
                else:
                    # a wiring capacitor's far end only needs to be at AC ground
                    if key not in levels and not name.startswith("CW_"):
                        raise BlockError(f"no DC level for node {node} of {name}")
                    sources[key] = levels.get(key, 0.0)
                    mapped.append(f"dc_{key.lower()}")
            lines.append(f"{name[0]}{circuit}_{name} {' '.join(mapped)} {' '.join(rest)}")

        # bias each node through 1 TOhm and drive the pair in antiphase
        for node, phase in zip(pair, (0, 180)):
            net = f"{circuit}_{node.lower()}"
            lines.append(f"R{net} {net} dc_{net} 1e12")
            lines.append(f"V{net} dc_{net} 0 {levels[node.upper()]:.6g}")
            lines.append(f"I{net} 0 {net} dc 0 ac 1 {phase}")
    for node, level in sorted(sources.items()):
        lines.append(f"VDC_{node.lower()} dc_{node.lower()} 0 {level:.6g}")
    lines.append("VDD vdd 0 {vdd}")

    # half-circuit capacitance from the first node of each pair
    lines += [".control", "set num_threads=1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"]
    for circuit, (_, pair) in circuits.items():
        net = f"{circuit}_{pair[0].lower()}"
        lines.append(f"let c_{circuit} = 1e15/(2*pi*{CAP_FREQUENCY:g}*abs(v({net})))")
        lines.append(f'echo "{circuit}_ff = $&c_{circuit}"')
    lines += [".endc"]
    return lines


def capacitances(header, netlist, folder, levels):
    """Drawn capacitors and parasitics of the half circuit (fF), from the extracted filter"""
    elements = biquad_elements(netlist)
    lines = capacitance_deck(levels, elements)
    text = "\n".join(["Filter capacitances", f".include {header}", f".include {netlist}", *lines, ".end", ""])
    log = simulate(text, folder, "capacitances")
    names = [f"{name}_ff" for name in TARGETS] + [f"array_{name}_ff" for name in ARRAYS]
    values = printed(log, names, "capacitances")
    drawn = {name: values[f"array_{name}_ff"] for name in ARRAYS}
    parasitic = {name: values[f"{name}_ff"] - sum(drawn[part] for part in parts)
                 for name, (_, parts) in TARGETS.items()}
    return dict(drawn_ff=drawn, parasitic_ff=parasitic)


# plate voltages of the switched branches

BRANCH_PERIODS = 3
BRANCH_STEP = 0.05
# held nodes of the branches, each on a source of its own: (pair, instances that see it there)
HELD = {
    "in": (("INP", "INN"), None),
    "out": (("OUTP", "OUTN"), None),
    "x1": (("XP", "XN"), ("XS2P", "XS2N")),
    "xf": (("XP", "XN"), ("XS4P", "XS4N")),
    "y": (("YP", "YN"), None),
    "vcmi": (("VCMI",), None),
}
# In the second run X and Y float on a capacitor of their own, so that a
# switch's channel charge shows as a step. The steps reach them through that
# capacitor and a resistor holds their level over many periods. Every held
# node sits at the level of the node that it is joined to there, so that no
# plate brings a common-mode charge that moves the floating ones.
FLOATING = ("x1", "xf", "y")
NODE_FARAD = 4e-12
NODE_OHM = 1e6
BRANCH_INSTANCES = ("XS1P", "XS2P", "XCR1P", "XS1N", "XS2N", "XCR1N",
                    "XS3P", "XS4P", "XCRFP", "XS3N", "XS4N", "XCRFN",
                    "XS5P", "XS6P", "XCR2P", "XS5N", "XS6N", "XCR2N")
PLATES = {"r1": ("R1P", "R1N"), "rf": ("RFP", "RFN"), "r2": ("R2P", "R2N")}
# states of the schedule: the held pair that steps, none for the base
STATES = (None, "in", "out", "x", "y")
STEPPED = {"x1": "x", "xf": "x"}
# plate, the node it leaves, the phase at whose end it leaves it
OPENINGS = {
    "r1_sample": ("r1", "in", 1), "r1_join": ("r1", "x1", 2),
    "rf_sample": ("rf", "out", 1), "rf_join": ("rf", "xf", 2),
    "r2_join": ("r2", "y", 1),
}
# the floating node that each join switch leaves its channel charge on
NODE_SHARES = {"r1_node": ("x1", 2), "rf_node": ("xf", 2), "r2_node": ("y", 1)}


def net_name(held, node):
    return f"{held}_{node[-1].lower()}" if node[-1] in "PN" and len(HELD[held][0]) == 2 else held


def branch_deck(levels, elements, output_ohm, floating=False):
    """The three switched branches and the clock generator, every other node on a source"""
    owners = {element.owner for element in elements}
    missing = [name for name in BRANCH_INSTANCES if name not in owners]
    if missing:
        raise BlockError(f"the extracted filter has no devices of {', '.join(missing)}")
    held_of = {}
    for held, (pair, owners) in HELD.items():
        for node in pair:
            for owner in owners or [None]:
                held_of[(node, owner)] = held

    lines = []
    for element in elements:
        name, nodes, rest = element
        if element.owner not in BRANCH_INSTANCES:
            continue
        mapped = []
        for node in nodes:
            key = node.upper()
            held = held_of.get((key, element.owner)) or held_of.get((key, None))
            if held:
                mapped.append(net_name(held, key))
            else:
                mapped.append({"VDD": "vdd", "VSS": "0"}.get(key, key.lower()))
        lines.append(f"X{element.owner}_{name} {' '.join(mapped)} {' '.join(rest)}")

    # the clock generator with the drawn phase lines
    lines.append("XCLK vdd 0 clk p1 p1b p2 p2b clkgen")
    for name, nodes, rest in elements:
        if name.startswith("CW_") and set(nodes) <= set(PHASE_NETS) | set(RAILS):
            mapped = [{"VDD": "vdd", "VSS": "0"}.get(node, node.lower()) for node in nodes]
            lines.append(f"C{name} {' '.join(mapped)} {rest[0]}")
    lines += ["VDD vdd 0 {vdd}", "VCK ckraw 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)", "RCK ckraw clk 50"]

    # sources of the held nodes, stepping in antiphase in their own state
    stop = (1 + len(STATES) * BRANCH_PERIODS) * PERIOD
    series = {"in": 1e3, "out": output_ohm}
    for held, (pair, _) in HELD.items():
        for side, node in enumerate(pair):
            level = levels[node]
            sign = 1 if side == 0 else -1
            points = [(0.0, level)]
            for k, state in enumerate(STATES):
                value = level + (sign * BRANCH_STEP / 2 if state == STEPPED.get(held, held) else 0.0)
                start = (1 + k * BRANCH_PERIODS) * PERIOD + EDGE
                if value != points[-1][1]:
                    points += [(start, points[-1][1]), (start + EDGE, value)]
            net = net_name(held, node)
            if held in series:
                lines.append(f"V{net} src_{net} 0 {pwl(points)}")
                lines.append(f"R{net} src_{net} {net} {series[held]:.6g}")
            elif floating and held in FLOATING:
                lines.append(f"V{net} src_{net} 0 {pwl(points)}")
                lines.append(f"C{net} src_{net} {net} {NODE_FARAD:g}")
                lines.append(f"R{net} hold_{net} {net} {NODE_OHM:g}")
                lines.append(f"VH{net} hold_{net} 0 {level:.6g}")
            else:
                lines.append(f"V{net} {net} 0 {pwl(points)}")

    # differential plate and node voltages
    vectors = ["p1", "p2"]
    lines += [".control", "set num_threads=1", f"tran 20p {stop:.6g} 0 200p"]
    for plate, (p, n) in PLATES.items():
        lines.append(f"let {plate} = v({p.lower()}) - v({n.lower()})")
        vectors.append(plate)
    for held in ("in", "out", "x1", "xf", "y"):
        lines.append(f"let {held}d = v({held}_p) - v({held}_n)")
        vectors.append(f"{held}d")
    lines += ["let p1 = v(p1)", "let p2 = v(p2)", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"wrdata branches.dat {' '.join(vectors)}", ".endc"]
    return lines


def crossings(time, wave, level, rising):
    above = wave >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def branches(header, netlist, folder, levels, output_ohm):
    """Plate voltage after each switch opens, against the node it left, and
    the channel charge that a switch leaves on a floating node

    The plate is read in the non-overlap gap, just before the next phase
    starts, and the node just before the phase ends.
    """
    held = _branch_run(header, netlist, folder / "held", levels, output_ohm, False)
    even = dict(levels, INP=levels["XP"], INN=levels["XN"], OUTP=levels["XP"], OUTN=levels["XN"])
    floating = _branch_run(header, netlist, folder / "floating", even, output_ohm, True)

    # switches to a driven node from the first run, to X and Y from the second
    ratios = {name: (floating if name.endswith("_join") else held)[name] for name in OPENINGS}
    ratios.update({name: floating[name] for name in NODE_SHARES})
    return ratios


def _branch_run(header, netlist, folder, levels, output_ohm, floating):
    lines = branch_deck(levels, biquad_elements(netlist), output_ohm, floating)
    text = "\n".join(["Switched branches", f".include {header}", f".include {netlist}", *lines, ".end", ""])
    simulate(text, folder, "branches")
    names = ["time", "p1", "p2", *PLATES, "ind", "outd", "x1d", "xfd", "yd"]
    data = read_columns(folder / "branches.dat", names)
    time = data["time"]
    vdd = high_level(data["p1"])

    # phase ends, and the starts of the phase after each
    ends = {phase: crossings(time, data[f"p{phase}"], 0.95 * vdd, False) for phase in (1, 2)}
    starts = {phase: crossings(time, data[f"p{phase}"], 0.05 * vdd, True) for phase in (1, 2)}

    def reading(state, phase, wave, after):
        """A wave at the end of the phase in the last period of a state, or just after it"""
        k = STATES.index(state)
        low, high = (1 + k * BRANCH_PERIODS + BRANCH_PERIODS - 1) * PERIOD, (1 + (k + 1) * BRANCH_PERIODS) * PERIOD
        end = [t for t in ends[phase] if low <= t < high]
        if len(end) != 1:
            raise BlockError(f"branches: phase {phase} ends {len(end)} times in the last period of state {state}")
        at = end[0]
        if after:
            following = [t for t in starts[3 - phase] if t > end[0]]
            if not following:
                raise BlockError(f"branches: no phase follows phase {phase} in state {state}")
            at = following[0] - 10e-12
        return float(np.interp(at, time, data[wave]))

    ratios = {}
    for name, (plate, node, phase) in OPENINGS.items():
        state = STEPPED.get(node, node)
        moved = reading(state, phase, plate, True) - reading(None, phase, plate, True)
        step = reading(state, phase, f"{node}d", False) - reading(None, phase, f"{node}d", False)
        if abs(step) < BRANCH_STEP / 2:
            raise BlockError(f"branches: {node} moved {step:.4f} V in its own state")
        ratios[name] = moved / step

    # a floating node's own step as the switch opens, as charge per volt
    for name, (node, phase) in NODE_SHARES.items():
        state = STEPPED.get(node, node)
        jump = [reading(which, phase, f"{node}d", True) - reading(which, phase, f"{node}d", False)
                for which in (state, None)]
        step = reading(state, phase, f"{node}d", False) - reading(None, phase, f"{node}d", False)
        ratios[name] = 1e15 * NODE_FARAD * (jump[0] - jump[1]) / step
    return ratios


def corner_file(header, netlist, work, corner, vdd, temp, vcm, codes=range(CODES)):
    """Every block simulation at a corner, as the model's corner file, with G
    at the given codes and null at the others; G at every code comes from one
    run, and G at some codes from a run for each"""
    if list(codes) == list(range(CODES)):
        gain = phase_gain(header, netlist, work / "phase_gain", vdd)
    else:
        gain = phase_gain_apart(header, netlist, work / "phase_gain", vdd, codes)
    amp = amplifier(header, netlist, work / "amplifier")

    # DC levels of the filter's nodes for the switch junctions and channels
    x_level = gain["output_cm"] - 0.06
    levels = dict(INP=vcm, INN=vcm, XP=x_level, XN=x_level, OUTP=gain["output_cm"], OUTN=gain["output_cm"],
                  YP=gain["vcmi"], YN=gain["vcmi"], VCMI=gain["vcmi"])
    plate_levels = dict(R1=(vcm + x_level) / 2, RF=(gain["output_cm"] + x_level) / 2, R2=gain["vcmi"])
    levels.update({f"{plate}{side}": level for plate, level in plate_levels.items() for side in "PN"})
    caps = capacitances(header, netlist, work / "capacitances", levels)
    steps = branches(header, netlist, work / "branches", levels, 1e3 / amp["gout_ms"])

    return dict(
        generated_by="benches/blocks.py",
        corner=corner, vdd=vdd, temp=temp,
        gain_by_code=gain["gain_by_code"],
        static_gain=amp["static_gain"], polynomial=amp["polynomial"],
        input_cap_ff=amp["input_cap_ff"], output_input_cap_ff=amp["output_input_cap_ff"],
        gout_ms=amp["gout_ms"], output_noise_uvrms=amp["output_noise_uvrms"],
        output_noise_bandwidth_hz=NOISE_STOP,
        drawn_ff=caps["drawn_ff"], parasitic_ff=caps["parasitic_ff"],
        steps=dict(sample_r1=steps["r1_sample"], sample_rf=gain["sample_rf"], join_r1=steps["r1_join"],
                   join_rf=steps["rf_join"], join_r2=steps["r2_join"],
                   node_r1=steps["r1_node"], node_rf=steps["rf_node"], node_r2=steps["r2_node"]),
        levels=dict(vcmi=gain["vcmi"], output_cm=gain["output_cm"], x=x_level),
        branch_sample_rf=steps["rf_sample"],
    )


def environment():
    """The corner that signoff runs this bench at"""
    try:
        return dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                    work=Path(os.environ["SIGNOFF_DIR"]), corner=os.environ["SIGNOFF_CORNER"],
                    vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                    vcm=float(os.environ["SIGNOFF_VCM"]))
    except KeyError as missing:
        raise BlockError(f"{missing} is not set; run this bench through signoff") from None


def write_corner(env, codes=range(CODES)):
    """Every block simulation at the corner, written to the run's own corner file"""
    corner = corner_file(**env, codes=codes)
    path = env["work"] / "corner.json"
    path.write_text(json.dumps(corner, indent=1) + "\n")
    print(f"blocks: wrote {path}", flush=True)
    return corner, path


def main():
    try:
        write_corner(environment())
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
