#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
MIM = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.I)
PARAM = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter"""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def logical_lines(text):
    """Join continuation lines"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """The netlist with every group of parallel fingers as one device

    Fingers are parallel when they share model, gate, bulk, length and the
    pair of source and drain nets in either order. Widths, junction areas and
    perimeters add, and ng counts the fingers. Capacitor units between the same
    plates become one unit of their total area and perimeter, so that its
    mismatch is that of their sum.
    """
    out, groups, order = [], OrderedDict(), []
    plates = OrderedDict()
    seen_subckt = False
    for line in logical_lines(text):
        unit = MIM.match(line)
        if unit:
            name, top, bottom, rest = unit.groups()
            params = dict(PARAM.findall(rest))
            if "w" not in params or "l" not in params or set(params) - {"w", "l"}:
                raise NetlistError(f"{name} is a cap_cmim with other parameters than w and l")
            w, l = number(params["w"]), number(params["l"])
            group = plates.setdefault((top, bottom), {"name": name, "area": 0.0, "perimeter": 0.0})
            group["area"] += w * l
            group["perimeter"] += 2 * (w + l)
            continue
        match = MOS.match(line)
        if not match:
            if line.lower().startswith(".subckt"):
                seen_subckt = True
            if line.lower().startswith(".ends"):
                out.append(None)
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(PARAM.findall(rest))
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{name} has no {key}")
        ends = tuple(sorted((drain, source)))
        key = (model.lower(), ends, gate, bulk, number(params["l"]))
        # junctions follow the terminal, so a finger drawn the other way round swaps them
        flipped = (drain, source) != ends
        area = {k: number(params.get(k, "0")) for k in ("ad", "as", "pd", "ps")}
        if flipped:
            area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0, "extra": {k: v for k, v in params.items()
                                                                   if k not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m")},
                           **{k: 0.0 for k in area}}
            order.append(key)
        group = groups[key]
        fingers = int(number(params.get("ng", "1"))) * int(number(params.get("m", "1")))
        group["w"] += number(params["w"]) * int(number(params.get("m", "1")))
        group["ng"] += fingers
        for k, v in area.items():
            group[k] += v * int(number(params.get("m", "1")))
    if not seen_subckt:
        raise NetlistError("no .subckt in the netlist")
    if not order:
        raise NetlistError("no sg13_lv MOS device in the netlist")

    devices = []
    for key in order:
        model, (drain, source), gate, bulk, length = key
        group = groups[key]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        devices.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u "
                       f"l={length * 1e6:.6g}u ng={group['ng']} ad={group['ad'] * 1e12:.6g}p "
                       f"as={group['as'] * 1e12:.6g}p pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u"
                       + (f" {extra}" if extra else ""))
    # parallel capacitor units as one rectangle of the same area and perimeter
    for (top, bottom), group in plates.items():
        half = group["perimeter"] / 2
        root = max(half * half - 4 * group["area"], 0.0) ** 0.5
        w, l = (half + root) / 2, (half - root) / 2
        devices.append(f"{group['name']} {top} {bottom} cap_cmim w={w * 1e6:.6g}u l={l * 1e6:.6g}u")
    result = []
    for line in out:
        if line is None:
            result.extend(devices)
        else:
            result.append(line)
    return "\n".join(result) + "\n", len(order) + len(plates)


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text, count = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers merged by scripts/merge_fingers.py\n" + text)
    print(f"merge_fingers: {count} devices written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
