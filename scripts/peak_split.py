#!/usr/bin/env python3
"""Split the model's peak gain after trim between two corners among its causes"""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import filter as model
import hz
import trim_map

# groups of corner parameters, moved one at a time in this order
GROUPS = {
    "G": ("gain_by_code",),
    "drawn arrays": ("drawn_ff",),
    "plate parasitics": ("parasitic_ff.plate_r1", "parasitic_ff.plate_rf", "parasitic_ff.plate_r2"),
    "node parasitics": ("parasitic_ff.node_x", "parasitic_ff.node_y"),
    "channel charges": ("steps",),
    "input two-port": ("input_cap_ff", "output_input_cap_ff", "gout_ms"),
}


@dataclass
class Trim:
    """The model trimmed as the filter is, and at G*"""

    untrimmed_bw: float
    code: int
    bw: float
    peak_db: float
    gain_star: float
    peak_star_db: float


def move(corner, other, group):
    """The corner with one group of parameters taken from the other"""
    changes = {}
    for field in GROUPS[group]:
        if "." in field:
            table, key = field.split(".")
            changes.setdefault(table, dict(getattr(corner, table)))[key] = getattr(other, table)[key]
        else:
            changes[field] = getattr(other, field)
    return replace(corner, **changes)


def trim(corner):
    """Code from the published map for the model's own untrimmed bandwidth, then the peak gain"""
    untrimmed = model.figures(corner, trim_map.DEFAULT_CODE)
    code = trim_map.code_for(untrimmed.bw)
    trimmed = model.figures(corner, code)
    star = model.gain_for_bandwidth(corner)
    at_star = hz.figures(model.design(corner, code).with_gain(star))
    return Trim(untrimmed.bw, code, trimmed.bw, trimmed.peak_db, star, at_star.peak_db)


def split(reference, other, order=tuple(GROUPS)):
    """The trimmed model after each group moves from the reference to the other corner, in order"""
    if sorted(order) != sorted(GROUPS):
        raise ValueError(f"the order {list(order)} does not name every group once")
    state = reference
    steps = [("reference", trim(state))]
    for group in order:
        state = move(state, other, group)
        steps.append((group, trim(state)))
    return steps


def shares(steps):
    """Change of the peak gain that each group brings, at the code and at G*"""
    return {group: (after.peak_db - before.peak_db, after.peak_star_db - before.peak_star_db)
            for (_, before), (group, after) in zip(steps, steps[1:])}


def table(steps):
    lines = ["| After moving | Code | BW at default code (kHz) | Peak at code (dB) | Change (dB) "
             "| G* | Peak at G* (dB) | Change (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    changes = shares(steps)
    for group, result in steps:
        at_code, at_star = changes.get(group, (None, None))
        lines.append(f"| {group} | {result.code} | {result.untrimmed_bw / 1e3:.1f} | {result.peak_db:+.3f} | "
                     f"{'' if at_code is None else f'{at_code:+.3f}'} | {result.gain_star:.5f} | "
                     f"{result.peak_star_db:+.3f} | {'' if at_star is None else f'{at_star:+.3f}'} |")
    return lines


def summary(forward, backward):
    ahead, behind = shares(forward), shares(backward)
    lines = ["| Group | At code, forward (dB) | At code, reverse (dB) | At G*, forward (dB) | At G*, reverse (dB) |",
             "|---|---|---|---|---|"]
    for group in GROUPS:
        lines.append(f"| {group} | {ahead[group][0]:+.3f} | {behind[group][0]:+.3f} | "
                     f"{ahead[group][1]:+.3f} | {behind[group][1]:+.3f} |")
    total = (forward[-1][1].peak_db - forward[0][1].peak_db,
             forward[-1][1].peak_star_db - forward[0][1].peak_star_db)
    lines.append(f"| total | {total[0]:+.3f} | {total[0]:+.3f} | {total[1]:+.3f} | {total[1]:+.3f} |")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", type=Path, help="corner file to start from, such as the typical one")
    parser.add_argument("other", type=Path, help="corner file to explain")
    options = parser.parse_args(arguments)
    try:
        reference = model.load_corner(options.reference)
        other = model.load_corner(options.other)
    except model.CornerError as error:
        print(f"peak_split: {error}", file=sys.stderr)
        return 1

    # split in both orders, since each group's share depends on those moved before it
    order = tuple(GROUPS)
    results = {}
    for name, groups in (("forward", order), ("reverse", order[::-1])):
        print(f"peak_split: moving {options.reference} to {options.other} one group at a time, {name} order: "
              f"{', '.join(groups)}", flush=True)
        try:
            results[name] = split(reference, other, groups)
        except ValueError as error:
            print(f"peak_split: {error}", file=sys.stderr)
            return 1

    # check that the last step is the other corner itself
    direct = trim(other)
    for name, steps in results.items():
        last = steps[-1][1]
        if abs(last.peak_db - direct.peak_db) > 1e-9 or last.code != direct.code:
            print(f"peak_split: the {name} split ends at {last.peak_db:+.4f} dB, code {last.code}, "
                  f"and {options.other} gives {direct.peak_db:+.4f} dB, code {direct.code}", file=sys.stderr)
            return 1

    print()
    print(f"Sequential split of the model's peak gain after trim, {reference.name} ({options.reference}) "
          f"to {other.name} ({options.other}). The code comes from the published map for the model's "
          f"bandwidth at code {trim_map.DEFAULT_CODE}, and G* puts the bandwidth at exactly "
          f"{hz.F0 / hz.Q / 1e3:.0f} kHz.")
    for name, steps in results.items():
        print()
        print(f"{name.capitalize()} order:")
        print()
        print("\n".join(table(steps)))
    print()
    print("Share of each group in either order:")
    print()
    print("\n".join(summary(results["forward"], results["reverse"])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
