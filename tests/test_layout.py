# Matching in the core layout

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "build" / "pylib"))

import gdstk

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


def read_gds(path):
    """Cells of a GDSII file: rectangles by layer, and references as (cell, x, y, mirrored, angle in radians)."""
    cells = {}
    for cell in gdstk.read_gds(str(path)).cells:
        boxes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if not all(x in (x0, x1) and y in (y0, y1) for x, y in polygon.points):
                raise AssertionError(f"a shape on {polygon.layer}/{polygon.datatype} is not a rectangle")
            boxes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        refs = [(ref.cell.name if isinstance(ref.cell, gdstk.Cell) else ref.cell, *ref.origin, ref.x_reflection,
                 ref.rotation) for ref in cell.references]
        cells[cell.name] = {"boxes": boxes, "refs": refs}
    return cells


def moments(polygons):
    """Area and first moments of polygons that do not overlap."""
    area = moment_x = moment_y = 0.0
    for polygon in polygons:
        x, y = polygon.points[:, 0], polygon.points[:, 1]
        xn, yn = np.roll(x, -1), np.roll(y, -1)
        cross = x * yn - xn * y
        # count clockwise outlines positive too
        sign = 1.0 if cross.sum() >= 0 else -1.0
        area += sign * cross.sum() / 2
        moment_x += sign * ((x + xn) * cross).sum() / 6
        moment_y += sign * ((y + yn) * cross).sum() / 6
    return area, moment_x, moment_y


def covered(boxes):
    """Area and centroid of the union of rectangles."""
    union = gdstk.boolean([gdstk.rectangle(box[:2], box[2:]) for box in boxes], [], "or")
    return moments(union)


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
    turn = angle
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


# Capacitor arrays, as drawn by make arrays

ARRAYS_GDS = ROOT / "build" / "layout" / "arrays.gds"
MIM = (36, 0)
UNIT_NAME = re.compile(r"X(CR1|CRF|CR2|C1|C2|C3)([PNAB])\d+")

# The halves are common-centroid by construction, with every unit on the 5 nm grid,
# so their centroids agree to a few nm. The tolerance is that of the core, where a
# gradient of 1 % per 100 um mismatches the halves by 0.001 %.
ARRAY_TOLERANCE_UM = 0.1

# A unit's neighbour is the nearest MIM in line with it within this distance, which
# is longer than the widest pitch inside an array and shorter than any between two.
NEIGHBOUR_UM = 10.0
ALIGNED_UM = 0.5
ARRAY_NAMES = ["CR positive", "CR negative", "C1", "C2", "C3"]


def array_name(capacitor, half):
    if capacitor.startswith("CR"):
        return "CR positive" if half == "P" else "CR negative"
    return capacitor


@pytest.fixture(scope="module")
def mims():
    assert ARRAYS_GDS.exists(), f"{ARRAYS_GDS} is missing, so the arrays cannot be checked (make arrays)"
    library = gdstk.read_gds(str(ARRAYS_GDS))
    top = {cell.name: cell for cell in library.cells}.get("arrays")
    assert top is not None, "the GDS has no cell arrays"

    # every placed unit and dummy: its array, capacitor, half, area and centroid
    found = []
    for reference in top.references:
        match = UNIT_NAME.fullmatch(reference.cell.name)
        if not match and reference.cell.name != "dummy":
            continue
        area, moment_x, moment_y = moments(reference.get_polygons(layer=MIM[0], datatype=MIM[1]))
        assert area > 0, f"{reference.cell.name} has no MIM"
        if match:
            capacitor, half = match.groups()
            found.append(dict(array=array_name(capacitor, half), capacitor=capacitor, half=half, area=area,
                              x=moment_x / area, y=moment_y / area, name=reference.cell.name))
        else:
            found.append(dict(array="dummy", capacitor="", half="", area=area, x=moment_x / area, y=moment_y / area,
                              name="dummy"))
    print(f"read {ARRAYS_GDS}: {sum(m['array'] != 'dummy' for m in found)} units, "
          f"{sum(m['array'] == 'dummy' for m in found)} dummies")
    return found


@pytest.mark.parametrize("capacitor", ["C1", "C2"])
def test_array_centroid(mims, capacitor):
    centroids = {}
    for half in "PN":
        units = [m for m in mims if m["capacitor"] == capacitor and m["half"] == half]
        assert units, f"{capacitor}: no units of the half {half} in the GDS"
        area = sum(m["area"] for m in units)
        centroids[half] = np.array([sum(m["area"] * m["x"] for m in units) / area,
                                    sum(m["area"] * m["y"] for m in units) / area])
        print(f"{capacitor}: {len(units)} units of half {half}, centroid at "
              f"({centroids[half][0]:.3f}, {centroids[half][1]:.3f}) um")
    distance = float(np.hypot(*(centroids["N"] - centroids["P"])))
    assert distance <= ARRAY_TOLERANCE_UM, (
        f"{capacitor}: the negative half is {distance:.3f} um off the common centroid of the positive half "
        f"(tolerance {ARRAY_TOLERANCE_UM} um)")


@pytest.mark.parametrize("name", ARRAY_NAMES)
def test_array_dummies(mims, name):
    units = [m for m in mims if m["array"] == name]
    assert units, f"{name}: no units in the GDS"
    for unit in units:
        for direction, (dx, dy) in {"left": (-1, 0), "right": (1, 0), "below": (0, -1), "above": (0, 1)}.items():
            # nearest MIM in line with the unit on that side
            nearest, reach = None, NEIGHBOUR_UM
            for other in mims:
                along = (other["x"] - unit["x"]) * dx + (other["y"] - unit["y"]) * dy
                across = abs((other["x"] - unit["x"]) * dy) + abs((other["y"] - unit["y"]) * dx)
                if 0 < along <= reach and across <= ALIGNED_UM:
                    nearest, reach = other, along
            assert nearest is not None, f"{name}: {unit['name']} has no dummy {direction} it, it is at the edge"
            assert nearest["array"] in (name, "dummy"), (
                f"{name}: {unit['name']} has {nearest['name']} of {nearest['array']} {direction} it, not a dummy")
    print(f"{name}: every one of {len(units)} units has its own array or a dummy on each side")


# Top vias. The kit's TV1.c check measures Metal5's enclosure only along the
# edges of a TopVia1 that lie on Metal5, so a cut that hangs off its Metal5 is
# not reported by it. Every drawn cell with top vias is checked here for cuts, or
# parts of cuts, off Metal5.

TOP_VIA, METAL5 = (125, 0), (67, 0)
TOP_VIA_CELLS = ["core", "arrays", "plate_r1", "plate_r2"]


@pytest.mark.parametrize("name", TOP_VIA_CELLS)
def test_top_vias_on_metal5(name):
    path = ROOT / "build" / "layout" / f"{name}.gds"
    assert path.exists(), f"{path} is missing, so its top vias cannot be checked (make leaves)"
    top = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}.get(name)
    assert top is not None, f"{path} has no cell {name}"
    cuts = top.get_polygons(layer=TOP_VIA[0], datatype=TOP_VIA[1])
    metal = top.get_polygons(layer=METAL5[0], datatype=METAL5[1])
    assert cuts, f"{name} has no TopVia1"
    off = gdstk.boolean(cuts, metal, "not", precision=1e-4)
    places = [f"({(box[0][0] + box[1][0]) / 2:.3f}, {(box[0][1] + box[1][1]) / 2:.3f})"
              for box in (polygon.bounding_box() for polygon in off)]
    print(f"{name}: {len(cuts)} TopVia1 cuts, {len(off)} parts off Metal5")
    assert not off, f"{name}: {len(off)} parts of TopVia1 cuts off Metal5, at {', '.join(places[:5])}"
