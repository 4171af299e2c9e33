# Capacitor arrays layout

import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import pya

SCHEMATIC = "cells/arrays.spice"
GRID = 0.005

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL = (30, 25)

# Gaps between MIMs (um). A routing channel holds up to three Metal4 lines, each
# unit's top plate pad and its bottom plate tab.
ROW_GAP = 1.6
CHANNEL = 3.8
BLOCK_GAP = 6.0
PLATE = 0.6
LINE_FIRST = 1.0
LINE_PITCH = 0.9
LINE_WIDTH = 0.3
LINES_PER_CHANNEL = 3

# Top plate pad in the channel, distances from the MIM edge
PAD_NEAR = 0.85
VIA_NEAR = 0.95
VIA_FAR = 1.37
JOG_FAR = 1.79
JOG_HEIGHT = 1.64
VIA = 0.19
CUT = 0.42

# The stack on the centre line, from the bottom up: C2 and C1 in columns of one
# half each, after the pattern below (P for the positive half). Each half's
# columns are mirror symmetric about the centre line, so both halves share one
# centroid, and a channel carries the lines of one half. The positive half
# borders the outer dummy columns and the negative half the dummy columns beside
# C3, so that both see about the same VSS around them. C3 stands in one column
# in the middle of C2, so that its lines to the buses stay short.
STACK_PATTERN = "PNNPPNNPPNNP"
CR_ROWS = 7
BASES = ["Y", "X", "RF"]
# Buses from the bottom up, the two halves of X and of Y far apart
BUSES = ["YP", "XP", "RFP", "RFN", "XN", "YN"]
INSTANCE = re.compile(r"X(CRF|C1|C2|C3)([PNAB])(\d+)")


def fail(message):
    sys.exit(f"layout/arrays.py: {message}")


def snap(value):
    return round(value / GRID) * GRID


# Schematic

def read_arrays():
    lines, inside = [], False
    for raw in Path(SCHEMATIC).read_text().splitlines():
        words = raw.split()
        if words[:2] == [".subckt", "arrays"]:
            ports, inside = words[2:], True
        elif inside and words and words[0] == ".ends":
            break
        elif inside and words and not words[0].startswith("*"):
            lines.append(words)
    if not lines:
        fail(f"{SCHEMATIC} has no subcircuit arrays")
    units = {}
    for words in lines:
        match = INSTANCE.fullmatch(words[0])
        if not match or words[3] != "cap_cmim":
            fail(f"{words[0]} in arrays is no unit of a known capacitor")
        params = dict(word.split("=") for word in words[4:])
        if params["w"] != params["l"]:
            fail(f"{words[0]} is not square")
        units[words[0]] = dict(name=words[0], top=words[1], bottom=words[2], side=float(params["w"].rstrip("u")),
                               cap=match.group(1), half=match.group(2), index=int(match.group(3)))
    return ports, units


def members(units, cap, half):
    found = [unit for unit in units.values() if unit["cap"] == cap and unit["half"] == half]
    return sorted(found, key=lambda unit: unit["index"])


# Blocks of slots: columns of MIM left edges, rows of MIM bottoms, and the side of each column's channel

class Block:
    def __init__(self, name, xs, sides, rows, grounded, net_sides=None, drawn=None):
        self.name, self.xs, self.sides, self.grounded = name, xs, sides, grounded
        self.rows = rows
        self.slots = {}
        self.net_sides = net_sides or {}
        self.drawn = range(len(xs)) if drawn is None else drawn

    def dummies(self):
        return sum(1 for column in self.drawn for row in range(len(self.rows)) if (column, row) not in self.slots)

    def ring(self, column, row):
        return column in (0, len(self.xs) - 1) or row in (0, len(self.rows) - 1)


def columns(count, unit, inner_gap, start_side):
    """MIM left edges of a block's columns with a dummy column at each end, left to right

    start_side -1 puts every channel on the left, 0 mirrors the block about x = 0.
    """
    sides = []
    for k in range(count + 2):
        if start_side:
            sides.append(start_side)
        else:
            sides.append(-1 if k < (count + 2) // 2 else 1)
    sides[0], sides[-1] = -1, 1
    xs = [0.0]
    for k in range(1, count + 2):
        channel = sides[k] < 0 and k <= count or sides[k - 1] > 0 and k > 1
        xs.append(xs[-1] + unit + (CHANNEL if channel else inner_gap))
    if not start_side:
        shift = (xs[-1] + unit) / 2
        xs = [x - shift for x in xs]
    return [snap(x) for x in xs], sides


def stack_blocks(units, unit, bottom):
    if STACK_PATTERN != STACK_PATTERN[::-1] or STACK_PATTERN.count("P") * 2 != len(STACK_PATTERN):
        fail(f"the pattern {STACK_PATTERN} is not mirror symmetric with equal halves")
    half = len(STACK_PATTERN) // 2

    # Split the columns for C3 with a dummy column on each side, whose top plates
    # are joined by one TopMetal1 strip down to the rail. Its channels are the
    # gaps to those columns.
    outer, _ = columns(len(STACK_PATTERN), unit, 2 * snap(unit / 2 + CHANNEL + unit + ROW_GAP), 0)
    inner = [snap(-unit / 2 - CHANNEL - unit), snap(unit / 2 + CHANNEL)]
    xs = outer[:half + 1] + inner + outer[half + 1:]
    sides = [-1] * (half + 1) + [0, 0] + [1] * (half + 1)
    blocks, y = [], bottom
    for name in ("C2", "C1"):
        queues = {letter: members(units, name, letter) for letter in "PN"}
        if len(queues["P"]) != len(queues["N"]) or len(queues["P"]) % half:
            fail(f"{name} has {len(queues['P'])} and {len(queues['N'])} units, not whole columns of the pattern")
        count = len(queues["P"]) // half
        rows = [snap(y + k * (unit + ROW_GAP)) for k in range(count + 2)]
        block = Block(name, xs, sides, rows, name == "C1")
        for column, letter in enumerate(STACK_PATTERN):
            for row in range(count):
                block.slots[(column + 1 + 2 * (column >= half), row + 1)] = queues[letter].pop(0)
        blocks.append(block)
        y = rows[-1] + unit + ROW_GAP

    # C3 in one column on the centre line, YP lines on the left and YN lines on
    # the right, its remainders in the middle rows
    first, second = members(units, "C3", "A"), members(units, "C3", "B")
    full = [m for pair in zip(first, second) for m in pair if m["side"] == unit]
    order = full[:len(full) // 2] + [m for m in first + second if m["side"] != unit] + full[len(full) // 2:]
    rows = [snap(bottom + k * (unit + ROW_GAP)) for k in range(1, len(order) + 3)]
    if rows[-1] >= blocks[0].rows[-1]:
        fail("C3 is taller than C2")
    block = Block("C3", [inner[0], snap(-unit / 2), inner[1]], [-1, -1, 1], rows, False, {"YP": -1, "YN": 1}, [1])
    for row, member in enumerate(order):
        block.slots[(1, row + 1)] = member
    blocks.append(block)
    return blocks


def switched_blocks(units, unit, bottom, stack_left):
    """CRf of each half, filled column by column from the stack outwards, the
    negative half mirrored"""
    blocks = []
    for half, sign in (("P", -1), ("N", 1)):
        queue = members(units, "CRF", half)
        count = -(-len(queue) // CR_ROWS)
        xs, sides = columns(count, unit, ROW_GAP, -1)
        xs = [snap(stack_left - BLOCK_GAP - (xs[-1] + unit) + x) for x in xs]
        if sign > 0:
            xs = [snap(-x - unit) for x in reversed(xs)]
            sides = [-s for s in reversed(sides)]
        rows = [snap(bottom + k * (unit + ROW_GAP)) for k in range(CR_ROWS + 2)]
        block = Block(f"CR{half}", xs, sides, rows, True)
        order = range(count, 0, -1) if sign < 0 else range(1, count + 1)
        for column in order:
            for row in range(1, CR_ROWS + 1):
                if queue:
                    block.slots[(column, row)] = queue.pop(0)
        blocks.append(block)
    return blocks


# Kit cells

def kit_cells(sides):
    layout = pya.Layout()
    layout.dbu = 0.001
    for side in sides:
        variant = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
        if variant is None:
            fail(f"the kit made no cmim of {side} um")
        cell = layout.create_cell(f"cmim_{side:.3f}".replace(".", "p"))
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(-1, True)
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1.0u", "l": "1.0u"})
    cell = layout.create_cell("substrate_tap")
    cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans()))
    cell.flatten(-1, True)
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each(pya.Shapes.STexts)):
            cell.shapes(index).erase(shape)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "cmim.gds")
        layout.write(path)
        library = gdstk.read_gds(path)
    return {cell.name: cell for cell in library.cells if cell.name.startswith(("cmim_", "substrate_tap"))}


def top_metal(cell):
    layer, datatype = LAYERS["TopMetal1"]
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
    if len(boxes) != 1:
        fail(f"{cell.name} has {len(boxes)} TopMetal1 shapes")
    return boxes[0]


# Drawing

class Drawing:
    def __init__(self, top):
        self.top = top
        self.requests = []  # (channel, net, via y, (near x, y0, y1) of the pad that runs out to the line)

    def rect(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYERS[layer]
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=layer, datatype=datatype))

    def via(self, layer, x, y, size=VIA):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_block(drawing, block, unit, cells, dummy):
    for column, (x, default) in enumerate(zip(block.xs, block.sides)):
        if column not in block.drawn:
            continue

        def channel(side):
            edge = x if side < 0 else x + unit
            return (round(edge, 3), side), lambda distance: edge + side * distance

        for row, y in enumerate(block.rows):
            member = block.slots.get((column, row))
            if member is None and not block.ring(column, row) and not block.grounded and default:
                fail(f"{block.name} has an empty inner slot that its plates cannot ground")
            size = member["side"] if member else unit
            offset = snap((unit - size) / 2)
            cell = cells[member["name"]] if member else dummy
            drawing.top.add(gdstk.Reference(cell, (x + offset, y + offset)))

            if not default:
                continue

            # strap the top plate into the channel on its net's side
            side = block.net_sides.get(member["top"], default) if member else default
            key, at = channel(side)
            (tx0, _), (tx1, ty1) = top_metal(cell)
            top = ty1 + y + offset
            far_side = tx1 + x + offset if side < 0 else tx0 + x + offset
            drawing.rect("TopMetal1", far_side, top - JOG_HEIGHT, at(JOG_FAR), top)
            via_y = top - JOG_HEIGHT / 2
            drawing.rect("TopVia1", at(VIA_NEAR), via_y - CUT / 2, at(VIA_FAR), via_y + CUT / 2)
            # Metal5 under the whole cut and 0.1 um round it (TV1.c); a dummy's
            # reaches back onto its own bottom plate
            drawing.rect("Metal5", at(-0.1 if member is None else PAD_NEAR), via_y - 0.31,
                         at(VIA_FAR + 0.1), via_y + 0.31)
            if member is None:
                continue
            drawing.requests.append((key, member["top"], via_y, (at(PAD_NEAR), via_y - 0.31, via_y + 0.31)))

            # bring a bottom plate off VSS to its line
            if member["bottom"] != "VSS":
                key, at = channel(block.net_sides.get(member["bottom"], default))
                bottom = y + offset
                drawing.requests.append((key, member["bottom"], bottom - 0.25, (at(-offset), bottom - 0.5, bottom)))

        # join the plates of a grounded or a dummy column
        if (block.grounded or not default) and 0 < column < len(block.xs) - 1:
            drawing.rect("Metal5", x - PLATE, block.rows[0] - PLATE, x + unit + PLATE, block.rows[-1] + unit + PLATE)

    # join the ring
    reach = VIA_FAR + 0.1 if 0 in block.drawn else PLATE
    left, right = block.xs[0] - reach, block.xs[-1] + unit + reach
    for row in (0, len(block.rows) - 1):
        y = block.rows[row]
        drawing.rect("Metal5", left, y - PLATE, right, y + unit + PLATE)
    if 0 not in block.drawn:
        return
    for x0, x1 in ((left, block.xs[0] + unit + PLATE), (block.xs[-1] - PLATE, right)):
        drawing.rect("Metal5", x0, block.rows[0] - PLATE, x1, block.rows[-1] + unit + PLATE)


def line_order(net, side):
    base, half = net[:-1], net[-1]
    first = "P" if side < 0 else "N"
    return BASES.index(base), half != first


def draw_lines(drawing, bus_y):
    nets = {}
    for channel, net, _, _ in drawing.requests:
        nets.setdefault(channel, set()).add(net)
    taps = {}
    for channel, found in nets.items():
        edge, side = channel
        order = sorted(found, key=lambda net: line_order(net, side))
        if len(order) > LINES_PER_CHANNEL:
            fail(f"the channel at x {edge} needs {len(order)} lines")
        for k, net in enumerate(order):
            x = edge + side * (LINE_FIRST + k * LINE_PITCH)
            ys = [y for c, n, y, _ in drawing.requests if c == channel and n == net]
            drawing.rect("Metal4", x - LINE_WIDTH / 2, bus_y[net] - 0.2, x + LINE_WIDTH / 2, max(ys) + 0.2)
            taps.setdefault(net, []).append(x)

            # land every pad and tab of this net on its line
            for c, n, y, (near, y0, y1) in drawing.requests:
                if c == channel and n == net:
                    drawing.rect("Metal5", near, y0, x + side * (VIA / 2 + 0.05), y1)
                    drawing.via("Via4", x, y)

            # drop to the bus
            drawing.via("Via3", x, bus_y[net])
            drawing.rect("Metal3", x - 0.2, bus_y[net] - 0.2, x + 0.2, bus_y[net] + 0.2)
            drawing.via("Via2", x, bus_y[net])
    return taps


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout/arrays.py OUT.gds")
    out = Path(sys.argv[1])
    ports, units = read_arrays()
    sizes = sorted({unit["side"] for unit in units.values()})
    unit = max(sizes, key=lambda size: sum(u["side"] == size for u in units.values()))
    if unit != max(sizes):
        fail(f"the unit of {unit} um is not the largest size")
    print(f"layout/arrays.py: {len(units)} units from {SCHEMATIC}, unit {unit} um, sizes {sizes}")

    # make the kit's cells and one cell for every unit
    kit = kit_cells(sizes)
    cells = {}
    for name, member in units.items():
        cells[name] = gdstk.Cell(name)
        cells[name].add(gdstk.Reference(kit[f"cmim_{member['side']:.3f}".replace(".", "p")]))
    dummy = gdstk.Cell("dummy")
    dummy.add(gdstk.Reference(kit[f"cmim_{unit:.3f}".replace(".", "p")]))

    # place the blocks above the buses and the VSS rail
    bus_y = {net: 3.0 + k * 1.0 for k, net in enumerate(BUSES)}
    rail = (max(bus_y.values()) + 1.0, max(bus_y.values()) + 2.1)
    bottom = snap(rail[1] - 0.3 + PLATE)
    stack = stack_blocks(units, unit, bottom)
    blocks = switched_blocks(units, unit, bottom, stack[0].xs[0]) + stack
    placed = {member["name"] for block in blocks for member in block.slots.values()}
    if placed != set(units):
        fail(f"units left unplaced: {sorted(set(units) - placed)}")

    top = gdstk.Cell("arrays")
    drawing = Drawing(top)
    for block in blocks:
        draw_block(drawing, block, unit, cells, dummy)
        print(f"layout/arrays.py: {block.name}, {len(block.slots)} units, {block.dummies()} dummies")

    # join the rings of the stack and lay the rail
    c2, c1, c3 = stack
    drawing.rect("Metal5", c1.xs[0] - PLATE, c2.rows[-1] - PLATE, c1.xs[-1] + unit + PLATE, c1.rows[0] + unit + PLATE)
    drawing.rect("Metal5", c3.xs[0] - PLATE, c2.rows[0] - PLATE, c3.xs[-1] + unit + PLATE, c3.rows[0] + unit + PLATE)
    left = min(block.xs[0] for block in blocks) - PLATE - VIA_FAR
    drawing.rect("Metal5", left, rail[0], -left, rail[1])

    taps = draw_lines(drawing, bus_y)

    # shield every channel of the stack from the next column's plates, so that
    # both halves see the same neighbours
    rings = [c2.rows[0], (c2.rows[-1] + c1.rows[0] + unit) / 2, c1.rows[-1] + unit / 2]
    for x, side in zip(c2.xs[1:-1], c2.sides[1:-1]):
        if not side:
            continue
        shield = (x if side < 0 else x + unit) + side * (LINE_FIRST + 2 * LINE_PITCH)
        drawing.rect("Metal4", shield - LINE_WIDTH / 2, rail[0] + 0.1, shield + LINE_WIDTH / 2, rings[-1] + 0.2)
        for y in [(rail[0] + rail[1]) / 2] + rings:
            drawing.via("Via4", shield, y)

    # tie the top plates of the dummy columns beside C3 to the rail
    (tx0, _), (tx1, ty1) = top_metal(dummy)
    for x, side in zip(c2.xs, c2.sides):
        if not side:
            drawing.rect("TopMetal1", x + tx0, rail[0] - 0.2, x + tx1, c1.rows[-1] + ty1)
            for k in (-1, 0, 1):
                drawing.rect("TopVia1", x + unit / 2 + k * 1.0 - CUT / 2, (rail[0] + rail[1] - CUT) / 2,
                             x + unit / 2 + k * 1.0 + CUT / 2, (rail[0] + rail[1] + CUT) / 2)

    # ports under the middle of columns, where no line runs
    edge_y = 0.0
    spots = {}
    cr = blocks[0]
    spots["RFP"] = cr.xs[1] + unit / 2
    for k, net in enumerate(["XP", "YP"]):
        spots[net] = stack[0].xs[len(STACK_PATTERN) // 2 - k] + unit / 2
    for net in list(spots):
        spots[net[:-1] + "N"] = -spots[net]
    for net, x in spots.items():
        xs = taps.get(net, []) + [x]
        drawing.rect("Metal2", min(xs) - 0.25, bus_y[net] - 0.25, max(xs) + 0.25, bus_y[net] + 0.25)
        drawing.rect("Metal3", x - 0.3, edge_y, x + 0.3, bus_y[net] + 0.25)
        drawing.via("Via2", x, bus_y[net])
    spots["VSS"] = 0.0
    drawing.rect("Metal3", -0.3, edge_y, 0.3, rail[1] - 0.2)
    drawing.rect("Metal4", -0.3, rail[0] + 0.1, 0.3, rail[1] - 0.1)
    drawing.via("Via3", 0.0, (rail[0] + rail[1]) / 2)
    drawing.via("Via4", 0.0, (rail[0] + rail[1]) / 2)

    # tie the substrate to VSS under the port
    top.add(gdstk.Reference(kit["substrate_tap"], (-0.5, 1.0)))
    drawing.via("Via1", 0.0, 1.5)
    drawing.rect("Metal2", -0.2, 1.3, 0.2, 1.7)
    drawing.via("Via2", 0.0, 1.5)

    if sorted(spots) != sorted(ports):
        fail(f"ports {sorted(spots)} differ from the subcircuit's {sorted(ports)}")

    # move the lower-left corner to the origin and label the ports
    (x0, y0), (x1, y1) = top.bounding_box()
    for polygon in top.polygons:
        polygon.translate(-x0, -y0)
    for reference in top.references:
        reference.origin = (reference.origin[0] - x0, reference.origin[1] - y0)
    for net, x in spots.items():
        top.add(gdstk.Label(net, (snap(x - x0), snap(0.5 - y0)), layer=LABEL[0], texttype=LABEL[1]))
        print(f"layout/arrays.py: port {net} on Metal3 from x {snap(x - x0 - 0.3):.3f} to {snap(x - x0 + 0.3):.3f} um")

    library = gdstk.Library("arrays", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout/arrays.py: wrote {out}, ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um")


if __name__ == "__main__":
    main()
