# Matching in the core layout

import math
import os
import re
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE_UM = 0.1

# Matched groups: every member's gate area (resistor body for the divider) must share one centroid.
GROUPS = {
    "pair": ["XPP", "XPN"],
    "followers": ["XFP", "XFN"],
    "follower sources": ["XSP", "XSN"],
    "tail sources": ["XTP", "XTN"],
    "positive fold mirror": ["XMP", "XOP"],
    "negative fold mirror": ["XMN", "XON"],
    "fold cascodes": ["XCP", "XCN"],
    "degeneration": ["XDF", "XD0", "XD1", "XD2", "XD3", "XRR"],
    "replica sinks": ["XND", "XS1", "XS2", "XS3"],
    "replica diodes": ["XRA", "XRB"],
    "divider": ["XR1", "XR2"],
}

# Every PMOS whose gate is on VBP is built from this finger (width, length in um).
UNIT_FINGER = (5.0, 0.5)
BLOCKS = ["cells/amp.spice", "cells/bias.spice"]

MATCHED = {name for members in GROUPS.values() for name in members}
ACTIV, GATPOLY, POLYRES = (1, 0), (5, 0), (128, 0)
DEVICE_CELL = re.compile(r"(X[A-Z0-9]+)_\d+")


def real8(data):
    """GDSII eight-byte excess-64 real."""
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


def read_gds(path):
    """Cells of a GDSII file: rectangles by layer, and references as (cell, x, y, mirrored, angle)."""
    data = Path(path).read_bytes()
    cells, cell, element, unit = {}, None, None, 1e-3
    position = 0
    while position < len(data):
        length, record = struct.unpack(">HB", data[position:position + 3])
        body = data[position + 4:position + length]
        position += length
        if length == 0:
            break
        if record == 0x03:
            unit = real8(body[0:8])
        elif record == 0x06:
            cell = cells.setdefault(body.rstrip(b"\0").decode(), {"boxes": {}, "refs": []})
        elif record in (0x08, 0x2D):
            element = {"kind": "boundary"}
        elif record == 0x0A:
            element = {"kind": "ref", "mirrored": False, "angle": 0.0}
        elif record in (0x09, 0x0B, 0x0C):
            element = {"kind": "other"}
        elif element is not None and record == 0x0D:
            element["layer"] = struct.unpack(">h", body)[0]
        elif element is not None and record in (0x0E, 0x2E):
            element["datatype"] = struct.unpack(">h", body)[0]
        elif element is not None and record == 0x12:
            element["name"] = body.rstrip(b"\0").decode()
        elif element is not None and record == 0x1A:
            element["mirrored"] = bool(struct.unpack(">H", body)[0] & 0x8000)
        elif element is not None and record == 0x1C:
            element["angle"] = real8(body)
        elif element is not None and record == 0x10:
            element["xy"] = np.array(struct.unpack(f">{len(body) // 4}i", body), dtype=float).reshape(-1, 2) * unit
        elif element is not None and record == 0x11:
            if element["kind"] == "boundary":
                points = element["xy"]
                x0, y0 = points.min(axis=0)
                x1, y1 = points.max(axis=0)
                if not all(x in (x0, x1) and y in (y0, y1) for x, y in points):
                    raise AssertionError(f"a shape on {element['layer']}/{element['datatype']} is not a rectangle")
                key = (element["layer"], element["datatype"])
                cell["boxes"].setdefault(key, []).append((x0, y0, x1, y1))
            elif element["kind"] == "ref":
                x, y = element["xy"][0]
                cell["refs"].append((element["name"], x, y, element["mirrored"], element["angle"]))
            element = None
    return cells


def covered(boxes):
    """Area and centroid of the union of rectangles."""
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    ys = sorted({y for box in boxes for y in (box[1], box[3])})
    area = moment_x = moment_y = 0.0
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            if any(b[0] <= cx <= b[2] and b[1] <= cy <= b[3] for b in boxes):
                piece = (x1 - x0) * (y1 - y0)
                area += piece
                moment_x += piece * cx
                moment_y += piece * cy
    return area, moment_x, moment_y


def gates(cell):
    """Fingers of a transistor cell: gate poly clipped to the active area, overlaps merged.

    The kit's PCell draws its first finger twice, so a sum over shapes would count it twice.
    """
    active = cell["boxes"].get(ACTIV, [])
    clipped = [(max(gate[0], a[0]), max(gate[1], a[1]), min(gate[2], a[2]), min(gate[3], a[3]))
               for gate in cell["boxes"].get(GATPOLY, []) for a in active]
    fingers = []
    for box in sorted(box for box in clipped if box[0] < box[2] and box[1] < box[3]):
        if fingers and box[0] <= fingers[-1][2] and box[1] <= fingers[-1][3] and fingers[-1][1] <= box[3]:
            last = fingers[-1]
            fingers[-1] = (last[0], min(last[1], box[1]), max(last[2], box[2]), max(last[3], box[3]))
        else:
            fingers.append(box)
    return fingers


def body(cell):
    """Gate area of a transistor cell, or the body of a resistor cell: area and centroid in the cell."""
    if POLYRES in cell["boxes"]:
        return covered(cell["boxes"][POLYRES])
    return covered(gates(cell))


def place(x, y, reference):
    _, ox, oy, mirrored, angle = reference
    if mirrored:
        y = -y
    turn = math.radians(angle)
    return ox + x * math.cos(turn) - y * math.sin(turn), oy + x * math.sin(turn) + y * math.cos(turn)


def vbp_sources():
    """PMOS instances of the schematic whose gate is on VBP."""
    names = []
    for path in BLOCKS:
        lines = []
        for raw in (ROOT / path).read_text().splitlines():
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].upper().startswith("X") and "sg13_lv_pmos" in words and words[2] == "VBP":
                names.append(words[0])
    return names


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so the layout cannot be built"

    # build the layout into a fresh folder
    gds = tmp_path_factory.mktemp("layout") / "core.gds"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "build/pylib"))
    print(f"building {gds}")
    result = subprocess.run([python, "layout/core.py", str(gds)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, f"layout/core.py failed:\n{result.stdout}{result.stderr}"
    cells = read_gds(gds)
    assert "core" in cells, "the GDS has no cell core"
    return cells


@pytest.fixture(scope="module")
def centroids(layout):
    # sum each device's gate area over its placed pieces
    sums = {}
    for reference in layout["core"]["refs"]:
        match = DEVICE_CELL.fullmatch(reference[0])
        if not match or match.group(1) not in MATCHED:
            continue
        area, moment_x, moment_y = body(layout[reference[0]])
        assert area > 0, f"{reference[0]} has no gate or resistor body"
        x, y = place(moment_x / area, moment_y / area, reference)
        total = sums.setdefault(match.group(1), [0.0, 0.0, 0.0])
        total[0] += area
        total[1] += area * x
        total[2] += area * y
    return {name: (moment_x / area, moment_y / area) for name, (area, moment_x, moment_y) in sums.items()}


def test_unit_finger(layout):
    names = vbp_sources()
    assert names, "no PMOS on VBP found in the schematic"
    print("sources on VBP: " + ", ".join(names))

    # measure every gate of every placed piece, length across and width along the finger
    fingers = {name: [] for name in names}
    for reference in layout["core"]["refs"]:
        match = DEVICE_CELL.fullmatch(reference[0])
        if match and match.group(1) in fingers:
            for x0, y0, x1, y1 in gates(layout[reference[0]]):
                fingers[match.group(1)].append((round(float(y1 - y0), 3), round(float(x1 - x0), 3)))
    for name, found in fingers.items():
        assert found, f"{name} not found in the GDS"
        print(f"{name}: {len(found)} fingers, sizes {sorted(set(found))}")
        odd = sorted(set(found) - {UNIT_FINGER})
        assert not odd, f"{name} has fingers of {odd} (width, length in um), not the unit {UNIT_FINGER}"


@pytest.mark.parametrize("group", GROUPS)
def test_common_centroid(centroids, group):
    members = GROUPS[group]
    missing = [name for name in members if name not in centroids]
    assert not missing, f"{group}: {', '.join(missing)} not found in the GDS"
    reference = np.array(centroids[members[0]])
    for name in members:
        print(f"{group}: {name} centroid at ({centroids[name][0]:.3f}, {centroids[name][1]:.3f}) um")
    for name in members[1:]:
        distance = float(np.hypot(*(np.array(centroids[name]) - reference)))
        assert distance <= TOLERANCE_UM, (
            f"{group}: {name} is {distance:.3f} um off the common centroid of {members[0]} (tolerance {TOLERANCE_UM} um)")
