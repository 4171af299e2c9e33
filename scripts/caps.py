#!/usr/bin/env python3
"""Capacitor arrays on one unit"""

import itertools
import math
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import design
import hz

AREA_FF_UM2 = 1.5
EDGE_FF_UM = 0.04
# sides on 10 nm, so that the centre of a unit lies on the layout's 5 nm grid
GRID_UM = 0.01
MIN_SIDE_UM = 1.14
FEMTO = 1e-15

# Capacitors in the half circuit. C3 is drawn as C3/2 between the halves, in two
# anti-parallel groups, so that YP and YN see the same bottom plate.
LABELS = {
    "cr1": "input branch CR1",
    "crf": "feedback branch CRf",
    "cr2": "Y branch CR2",
    "c1": "X to VSS, C1",
    "c2": "X to Y coupling C2",
    "c3": "Y between the halves, C3/2",
}
GROUPS = {"c3": 2}

# Nominal unit, about the whole of CR2. The plates' own wiring and switches
# take most of CR2, so its drawn part is a remainder unit alone.
UNIT_FF = 33.3

# A capacitor gets a remainder unit when its nearest whole count of units alone
# moves the response by more than this
REMAINDER_F0_PCT = 0.5
REMAINDER_BW_PCT = 2.0
REMAINDER_PEAK_DB = 0.1

# Weights of the response error that the unit and the counts minimise
WEIGHT_F0_PCT = 0.1
WEIGHT_BW_PCT = 1.0
WEIGHT_PEAK_DB = 0.1
SEARCH_STEPS = 20
# Weight of each capacitor's own value error, so that errors do not cancel by chance
WEIGHT_VALUE_PCT = 0.5

# C1 and C2 fill whole columns of the arrays' stack, six columns a half
COLUMN_COUNTS = {"c1": 6, "c2": 6}

PORTS = "RFP RFN XP XN YP YN VSS"

# CR1 and CR2 are small, so their plates' wiring would weigh on them: each is a
# cell of its own, drawn beside its two switches, one instance for each half.
# The others are in the arrays.
PLATE_CELLS = {"cr1": "plate_r1", "cr2": "plate_r2"}

# Drawn orientation, top plate first. The bottom plate (Metal5) has the larger
# parasitic to substrate, so it goes on VSS, or on X for C2, whose parasitic
# the filter absorbs into C1.
PLATES = {
    "crf": [("RFP", "VSS"), ("RFN", "VSS")],
    "c1": [("XP", "VSS"), ("XN", "VSS")],
    "c2": [("YP", "XP"), ("YN", "XN")],
    "c3": [("YP", "YN"), ("YN", "YP")],
}

# The same orientation in the subcircuits that the benches use (PLUS on X for C2)
SUBCIRCUIT_PLATES = {"c2": [("MINUS", "PLUS")], "c3": [("PLUS", "MINUS"), ("MINUS", "PLUS")]}


def unit_ff(side):
    return AREA_FF_UM2 * side * side + EDGE_FF_UM * 4 * side


def side_for(farad):
    """Side of a square cap_cmim of the given capacitance, on the grid"""
    target = farad / FEMTO
    side = (-4 * EDGE_FF_UM + math.sqrt((4 * EDGE_FF_UM) ** 2 + 4 * AREA_FF_UM2 * target)) / (2 * AREA_FF_UM2)
    side = round(side / GRID_UM) * GRID_UM
    if side < MIN_SIDE_UM:
        raise ValueError(f"a unit of {target:.2f} fF is below the kit's smallest side")
    return side


def targets(d):
    """Value of every drawn group (F), less the wiring beside C2 and C3"""
    wiring = {"c2": design.WIRING_XY, "c3": design.WIRING_YY}
    return {name: (getattr(d, name) - wiring.get(name, 0.0)) / (2 * GROUPS[name] if name == "c3" else 1)
            for name in LABELS}


def model_value(name, drawn):
    """The model's value of a capacitor from its drawn group, the wiring beside it added"""
    if name == "c3":
        return drawn * 2 * GROUPS[name] + design.WIRING_YY
    return drawn + (design.WIRING_XY if name == "c2" else 0.0)


def response(d, drawn):
    """f0 and bandwidth errors (%) and peak error (dB) of drawn group values"""
    moved = replace(d, **{name: model_value(name, value) for name, value in drawn.items()})
    reference, figures = hz.figures(d), hz.figures(moved)
    return (100 * (figures.f0 / reference.f0 - 1), 100 * (figures.bw / reference.bw - 1),
            figures.peak_db - reference.peak_db)


def score(errors):
    f0, bw, peak = errors
    return (f0 / WEIGHT_F0_PCT) ** 2 + (bw / WEIGHT_BW_PCT) ** 2 + (peak / WEIGHT_PEAK_DB) ** 2


class Plan:
    def __init__(self, side, counts, remainders):
        self.side = side
        self.counts = counts
        self.remainders = remainders

    def drawn(self, name):
        """Value of one group (F)"""
        value = self.counts[name] * unit_ff(self.side)
        if self.remainders.get(name):
            value += unit_ff(self.remainders[name])
        return value * FEMTO

    def values(self):
        return {name: self.drawn(name) for name in LABELS}


def needs_remainder(d, wanted, unit=UNIT_FF * FEMTO, quiet=False):
    """Capacitors whose nearest whole count of units moves the response too far"""
    chosen = []
    for name, value in wanted.items():
        rounded = dict(wanted, **{name: max(1, round(value / unit)) * unit})
        f0, bw, peak = response(d, rounded)
        if abs(f0) > REMAINDER_F0_PCT or abs(bw) > REMAINDER_BW_PCT or abs(peak) > REMAINDER_PEAK_DB:
            chosen.append(name)
        if not quiet:
            print(f"caps: {name} rounded to {max(1, round(value / unit))} units moves f0 {f0:+.2f} %, "
                  f"bandwidth {bw:+.2f} %, peak {peak:+.3f} dB")
    return chosen


def search(d, wanted, remainder_names):
    """Unit side and counts with the least response error; a capacitor gets a
    remainder unit where the nominal unit needs one or the unit tried does"""
    start = side_for(UNIT_FF * FEMTO)
    best = None
    for step in range(-SEARCH_STEPS, SEARCH_STEPS + 1):
        side = round((start + step * GRID_UM) / GRID_UM) * GRID_UM
        unit = unit_ff(side) * FEMTO
        with_remainder = (set(remainder_names) | set(needs_remainder(d, wanted, unit, quiet=True))) - set(COLUMN_COUNTS)
        choices = {}
        for name, value in wanted.items():
            whole = value / unit
            if name in with_remainder:
                choices[name] = [int(whole)]
            elif name in COLUMN_COUNTS:
                columns = COLUMN_COUNTS[name]
                choices[name] = sorted({max(columns, columns * math.floor(whole / columns)),
                                        max(columns, columns * math.ceil(whole / columns))})
            else:
                choices[name] = sorted({max(1, math.floor(whole)), max(1, math.ceil(whole))})
        for picked in itertools.product(*choices.values()):
            counts = dict(zip(choices, picked))
            try:
                remainders = {name: side_for(wanted[name] - counts[name] * unit) for name in with_remainder}
            except ValueError:
                continue
            plan = Plan(side, counts, remainders)
            errors = response(d, plan.values())
            total = score(errors) + sum((100 * (plan.drawn(name) / wanted[name] - 1) / WEIGHT_VALUE_PCT) ** 2
                                        for name in wanted)
            if best is None or total < best[0]:
                best = (total, plan)
    return best[1]


def instance_line(name, top, bottom, side):
    return f"{name} {top} {bottom} cap_cmim w={side:.3f}u l={side:.3f}u"


def sides_of(plan, name):
    sides = [plan.side] * plan.counts[name]
    if plan.remainders.get(name):
        sides.append(plan.remainders[name])
    return sides


def subcircuit(name, plan, wanted):
    drawn, design_ff = plan.drawn(name) / FEMTO, wanted[name] / FEMTO
    sides = sides_of(plan, name)
    lines = [f"* {LABELS[name]}: {plan.counts[name]} unit{'' if plan.counts[name] == 1 else 's'}"
             + (f" and a remainder of {unit_ff(plan.remainders[name]):.2f} fF" if plan.remainders.get(name) else "")
             + f", {drawn:.1f} fF (design {design_ff:.1f} fF)"]
    lines.append(f".subckt cap_{name} PLUS MINUS")
    for group, (plus, minus) in enumerate(SUBCIRCUIT_PLATES.get(name, [("PLUS", "MINUS")])):
        for k, side in enumerate(sides):
            lines.append(instance_line(f"XC{group * len(sides) + k}", plus, minus, side))
    lines.append(f".ends cap_{name}")
    return lines


def plate_cell(plan, name):
    """One half's CR1 or CR2 as a cell of its own, top plate on the plate"""
    cell = PLATE_CELLS[name]
    lines = [f"* {LABELS[name]} of one half, drawn beside its switches",
             "* generated by scripts/caps.py from model/design.py, do not edit by hand",
             f"* {plan.drawn(name) / FEMTO:.2f} fF", "",
             f".subckt {cell} PLATE VSS"]
    for k, side in enumerate(sides_of(plan, name)):
        lines.append(instance_line(f"XC{k}", "PLATE", "VSS", side))
    lines.append(f".ends {cell}")
    return lines


def arrays(plan):
    lines = ["* Every unit of both halves, top plate first. The dummy units are in the layout only.",
             f".subckt arrays {PORTS}"]
    for name in LABELS:
        if name in PLATE_CELLS:
            continue
        sides = sides_of(plan, name)
        for half, (top, bottom) in zip("PN" if name != "c3" else "AB", PLATES[name]):
            for k, side in enumerate(sides):
                lines.append(instance_line(f"X{name.upper()}{half}{k}", top, bottom, side))
    lines.append(".ends arrays")
    return lines


def report(d, plan, wanted):
    print(f"caps: unit {plan.side:.3f} um square, {unit_ff(plan.side):.2f} fF")
    print("caps: capacitor  units  remainder_fF  drawn_fF  design_fF  error_%  f0_%    bw_%    peak_dB")
    for name in LABELS:
        drawn = plan.drawn(name)
        alone = response(d, dict(wanted, **{name: drawn}))
        remainder = unit_ff(plan.remainders[name]) if plan.remainders.get(name) else 0.0
        print(f"caps: {name:<9}  {plan.counts[name]:>5}  {remainder:>12.2f}  {drawn / FEMTO:>8.2f}  "
              f"{wanted[name] / FEMTO:>9.2f}  {100 * (drawn / wanted[name] - 1):>+7.3f}  "
              f"{alone[0]:+.3f}  {alone[1]:+.3f}  {alone[2]:+.4f}")
    print("caps: c3 is one of the two anti-parallel groups that make C3/2")
    f0, bw, peak = response(d, plan.values())
    print(f"caps: all together, f0 {f0:+.3f} %, bandwidth {bw:+.3f} %, peak {peak:+.4f} dB")

    # trim the bandwidth back as the filter does, and see what is left
    moved = replace(d, **{name: model_value(name, value) for name, value in plan.values().items()})
    trimmed = moved.with_gain(hz.gain_for_bandwidth(moved))
    reference, figures = hz.figures(d), hz.figures(trimmed)
    print(f"caps: with G set for the bandwidth ({100 * (trimmed.gain / d.gain - 1):+.3f} %), "
          f"f0 {100 * (figures.f0 / reference.f0 - 1):+.3f} %, peak {figures.peak_db - reference.peak_db:+.4f} dB")


def main():
    d = design.design()
    wanted = targets(d)
    remainder_names = needs_remainder(d, wanted)
    print(f"caps: remainder units for {', '.join(remainder_names)}")
    plan = search(d, wanted, remainder_names)
    report(d, plan, wanted)

    # write the subcircuits
    out = ["* Capacitor arrays",
           "* generated by scripts/caps.py from model/design.py, do not edit by hand",
           f"* unit cap_cmim {plan.side:.3f} um square, {unit_ff(plan.side):.2f} fF",
           ""]
    drawn = list(out)
    for name in LABELS:
        out += subcircuit(name, plan, wanted) + [""]
    path = ROOT / "cells" / "caps.spice"
    path.write_text("\n".join(out))
    print(f"caps: wrote {path.relative_to(ROOT)}")

    # the drawn cell of both halves, apart from the per-capacitor subcircuits that benches use
    drawn[0] = "* Capacitor arrays of the filter, drawn as one cell"
    path = ROOT / "cells" / "arrays.spice"
    path.write_text("\n".join(drawn + arrays(plan) + [""]))
    print(f"caps: wrote {path.relative_to(ROOT)}")
    for name, cell in PLATE_CELLS.items():
        path = ROOT / "cells" / f"{cell}.spice"
        path.write_text("\n".join(plate_cell(plan, name) + [""]))
        print(f"caps: wrote {path.relative_to(ROOT)}")

    # drawn values for the arrays testbench
    params = ["* Drawn capacitor values (fF) of the arrays testbench, C3/2 with both its groups",
              "* generated by scripts/caps.py from model/design.py, do not edit by hand"]
    for name in LABELS:
        if name in PLATE_CELLS:
            continue
        params.append(f".csparam design_{name}={plan.drawn(name) * GROUPS.get(name, 1) / FEMTO:.4f}")
    path = ROOT / "benches" / "arrays_design.spice"
    path.write_text("\n".join(params) + "\n")
    print(f"caps: wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
