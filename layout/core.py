# Amplifier core layout

import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import pya

CORE = "cells/core.spice"
BLOCKS = ["cells/amp.spice", "cells/bias.spice"]
GRID = 0.005

# Rows from the bottom up. A device named n times gets 1/n of its fingers in each place
# (of its length for a resistor). Every group, split by "|" or by a change of well or
# device kind, has a dummy at each end.
ROWS = [
    ("bias", ["XS1", "XS2", "XND", "XND", "XS3", "XS3", "XND", "XND", "XS2", "XS1", "|", "XNS", "XNP", "XNI", "XNI", "XNP", "XNS", "|",
              "XLF", "XCN1", "XCN2", "XI0N", "XI1N", "XI2N", "XI3N"]),
    ("fold", ["XOP", "XMP", "XOP", "|", "XON", "XMN", "XON", "|", "XCP", "XCN", "XCN", "XCP", "|",
              "XR1", "XR2", "XR2", "XR1", "XR1", "XR2", "XR2", "XR1", "XR1", "XR2", "XR2", "XR1"]),
    ("replica", ["XRB", "XRA", "XRB", "XRB", "XRA", "XRB", "|", "XRP", "XCD", "XI0P", "XI1P", "XI2P", "XI3P", "|",
                 "XRR", "XDF", "XD3", "XD2", "XD1", "XD0", "XD1", "XD2", "XD3", "XDF", "XRR"]),
    ("pair", ["XPP", "XPN", "XPN", "XPP", "XPP", "XPN", "XPN", "XPP", "|",
              "XTP", "XTN", "XRS", "XPB", "XPS", "XRT", "XCS", "XTN", "XTP"]),
    ("followers", ["XFP", "XFN", "XFP"]),
    ("sources_low", ["XSN", "XSP"]),
    ("sources_high", ["XSP", "XSN"]),
]

# The capacitors lie over the bias rows on Metal5 and TopMetal1, from the right edge
# leftwards, with their bottoms at the bottom of the row named here. Each top plate is
# strapped leftwards near its top, so the taller capacitor must go further right.
CAPACITORS = ["XCBD", "XCCM"]
CAPACITOR_ROW = "bias"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
# Texts on these layers would name nets, so the kit's device texts are removed from them.
NET_TEXT_LAYERS = {1, 5, 8, 10, 30, 31, 40, 46, 50, 67, 126, 134}

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
TRACK_GAP = 0.6
TRUNK_PITCH = 1.3
TRUNK_WIDTH = 0.6
STUB = 0.13
VIA = 0.095


def fail(message):
    sys.exit(f"layout/core.py: {message}")


def snap(value):
    return round(value / GRID) * GRID


def value_um(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# Schematic

def read_spice(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "elements": []}
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current["elements"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def read_devices():
    core = read_spice(CORE)["core"]
    blocks = {}
    for path in BLOCKS:
        blocks.update(read_spice(path))
    devices = {}
    for instance, nodes, block, _ in core["elements"]:
        if block not in blocks:
            fail(f"{CORE}: {instance} instantiates {block}, which no block file defines")
        ports = dict(zip(blocks[block]["ports"], nodes))
        for name, nets, model, params in blocks[block]["elements"]:
            if name in devices:
                fail(f"device {name} is defined twice")
            nets = [ports.get(net, f"{block}.{net}") for net in nets]
            kind = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "rhigh": "rhigh", "cap_cmim": "cmim"}.get(model)
            if kind is None or not name.upper().startswith("X"):
                fail(f"device {name} ({model}) in {block} has no layout")
            if "w" not in params or "l" not in params or params.get("m", "1") != "1":
                fail(f"device {name} in {block} needs w and l, and no m")
            device = {"kind": kind, "nets": nets, "w": value_um(params["w"]), "l": value_um(params["l"])}
            device["ng"] = int(params.get("ng", "1"))
            devices[name] = device
    for path in BLOCKS:
        for name, block in read_spice(path).items():
            if name not in {element[2] for element in core["elements"]}:
                fail(f"{path}: subcircuit {name} is not part of the core")
    return devices


def check_names(devices):
    placed = ({name for _, row in ROWS for name in row} | set(CAPACITORS)) - {"|"}
    missing = sorted(set(devices) - placed)
    extra = sorted(placed - set(devices))
    if missing:
        fail("the layout places no " + ", ".join(missing))
    if extra:
        fail("the schematic has no " + ", ".join(extra))


def split(total, count):
    base = math.floor(total / count / GRID + 1e-6) * GRID
    return [base] * (count - 1) + [snap(total - base * (count - 1))]


def parts(name, device, count):
    """Sizes of the pieces of one device that is placed in count places."""
    if device["kind"] == "rhigh":
        return [dict(device, l=length) for length in split(device["l"], count)]
    # Fingers are shared out whole where there are enough, so every piece keeps the
    # schematic's finger. An uneven share moves the centroid, which the layout test finds.
    ng, finger = device["ng"], device["w"] / device["ng"]
    if ng >= count:
        shares = [ng // count + (n < ng % count) for n in range(count)]
        return [dict(device, w=finger * share, ng=share) for share in shares]
    pieces = [dict(device, w=width, ng=1) for width in split(device["w"], count)]
    if min(piece["w"] for piece in pieces) < 0.15:
        fail(f"{name} (w={device['w']}u ng={ng}) cannot be split into {count} pieces")
    return pieces


# Device cells, drawn by the kit's PCells

class Devices:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layers[layer]).insert(pya.DBox(x0, y0, x1, y1))

    def pcell(self, name, kind, params):
        variant = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        if variant is None:
            fail(f"the kit made no {kind} for {name}")
        cell = self.layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(-1, True)
        for index in self.layout.layer_indexes():
            if self.layout.get_info(index).layer in NET_TEXT_LAYERS:
                for shape in list(cell.shapes(index).each(pya.Shapes.STexts)):
                    cell.shapes(index).erase(shape)
        return cell

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda box: box.left)

    def mos(self, name, kind, w, l, ng):
        cell = self.pcell(name, kind, {"w": f"{w:.4f}u", "l": f"{l:.4f}u", "ng": ng})
        active = self.boxes(cell, "Activ")
        active_box = pya.DBox()
        for box in active:
            active_box += box
        fingers = self.boxes(cell, "GatPoly")
        stripes = [box for box in self.boxes(cell, "Metal1") if any(box.overlaps(a) for a in active)]
        if len(stripes) != ng + 1 or len(fingers) != ng:
            fail(f"the kit's {kind} for {name} has {len(fingers)} gates and {len(stripes)} source and drain strips")

        # add the contacts that the kit leaves out on narrow off-grid fingers
        if cell.shapes(self.layers["Cont"]).is_empty():
            for stripe in stripes:
                x = stripe.center().x
                self.box(cell, "Cont", x - 0.08, 0.07, x + 0.08, 0.23)

        # widen source and drain strips for Via1
        pins = []
        for index, stripe in enumerate(stripes):
            x = stripe.center().x
            y0, y1 = min(stripe.bottom, stripe.center().y - 0.175), max(stripe.top, stripe.center().y + 0.175)
            self.box(cell, "Metal1", x - STUB, y0, x + STUB, y1)
            pins.append(("sd"[index % 2], x, y0, y1))

        # strap the gates below the channel
        bottom = min(finger.bottom for finger in fingers)
        left, right = fingers[0].left, fingers[-1].right
        centre = (left + right) / 2
        left, right = min(left, centre - 0.15), max(right, centre + 0.15)
        self.box(cell, "GatPoly", left, bottom - 0.45, right, bottom)
        count = max(1, int((right - left - 0.14 - 0.16) / 0.36) + 1)
        start = centre - (count - 1) * 0.18
        for n in range(count):
            x = snap(start + n * 0.36)
            self.box(cell, "Cont", x - 0.08, bottom - 0.37, x + 0.08, bottom - 0.21)
        self.box(cell, "Metal1", min(start - 0.13, centre - 0.18), bottom - 0.42,
                 max(start + (count - 1) * 0.36 + 0.13, centre + 0.18), bottom - 0.16)
        pins.append(("g", snap(centre), bottom - 0.42, bottom - 0.16))
        return cell, active_box, pins

    def tap(self, name, kind, width):
        cell = self.pcell(name, kind, {"w": f"{width:.3f}u", "l": "0.78u"})
        return cell, [("t", 0.6, 0.09, 0.69), ("t", snap(width - 0.6), 0.09, 0.69)]

    def resistor(self, name, w, l):
        cell = self.pcell(name, "rhigh", {"w": f"{w:.4f}u", "l": f"{l:.4f}u", "b": "0"})
        x = w / 2
        return cell, [("a", x, -0.41, -0.15), ("b", x, l + 0.15, l + 0.41)]

    def capacitor(self, name, w, l):
        return self.pcell(name, "cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})


# Rows

class Row:
    def __init__(self, name):
        self.name = name
        self.places = []  # (cell name, x, y)
        self.pins = []  # (net, x, y0, y1, side)
        self.nwells = []
        self.bridges = []
        self.bottom = self.top = self.right = 0.0
        self.last = None  # kind and bulk of the group placed last


def spacing(row, kind, bulk):
    """Space from the last group of the row to a new one."""
    if row.last is None:
        return 0.0
    if "rhigh" in (kind, row.last[0]):
        return 3.0

    # The kit's ntap1 carries nBuLay, whose spacing (3.2 um between nets, 1.5 um on one
    # net) sets the gap to the next well.
    return 3.6 if (kind, bulk) == row.last else 5.6


def mos_group(cells, row, number, members):
    first, last = members[0][1], members[-1][1]
    kind, bulk = first["kind"], first["nets"][3]
    pmos = kind == "pmos"
    gap = 0.2 if pmos else 0.8

    def dummy(size, side):
        return f"dummy_{row.name}_{number}{side}", dict(size, ng=1, w=size["w"] / size["ng"], nets=[bulk] * 4)

    placed = [dummy(first, "l"), *[(f"{device}_{index}", size) for device, size, index in members], dummy(last, "r")]
    start = x = row.right + spacing(row, kind, bulk)
    lowest = highest = 0.0
    for cell_name, size in placed:
        _, active, pins = cells.mos(cell_name, size["kind"], size["w"], size["l"], size["ng"])
        height = active.height()
        y = -snap(height / 2) if height > 0.3 else -0.15
        dx = x - active.left + (0.31 if pmos else 0.0)
        row.places.append((cell_name, dx, y))
        d, g, s, _ = size["nets"]
        for role, px, y0, y1 in pins:
            net = {"s": s, "d": d, "g": g}[role]
            row.pins.append((net, px + dx, y0 + y, y1 + y, "down" if role == "g" else "up"))
            if role == "g":
                lowest = min(lowest, y0 + y)
        highest = max(highest, active.top + y)
        x = dx + active.right + (0.31 if pmos else 0.0) + gap

    # tie the well with a strip under the gates
    x_end = x - gap
    tap_name = f"tap_{row.name}_{number}"
    width = snap(x_end - start + 1.6)
    tap_y = snap(lowest - 0.35 - 0.78)
    _, pins = cells.tap(tap_name, "ntap1" if pmos else "ptap1", width)
    row.places.append((tap_name, start - 0.8, tap_y))
    for _, px, y0, y1 in pins:
        row.pins.append((bulk, px + start - 0.8, y0 + tap_y, y1 + tap_y, "down"))
    row.bottom = min(row.bottom, tap_y - 0.3)
    row.top = max(row.top, highest + 0.4)
    if pmos:
        row.nwells.append((start - 1.1, tap_y - 0.3, x_end + 1.1, highest + 0.31))
    row.right = x_end
    row.last = (kind, bulk)


def resistor_group(cells, row, number, members):
    first, last = members[0][1], members[-1][1]
    ground = first["nets"][2]
    placed = [("dummy", dict(first, nets=[ground] * 3, count=1), 0), *members,
              ("dummy", dict(last, nets=[ground] * 3, count=1), 0)]
    x = row.right + spacing(row, "rhigh", ground)
    joints = {}
    for position, (device, size, index) in enumerate(placed):
        cell_name = f"dummy_{row.name}_{number}_{position}" if device == "dummy" else f"{device}_{index}"
        _, pins = cells.resistor(cell_name, size["w"], size["l"])
        y = -snap(size["l"] / 2)
        row.places.append((cell_name, x, y))

        # alternate series pieces, so that each joint lies on one side
        a, b = size["nets"][:2]
        nodes = [a] + [f"{device}.{n}" for n in range(1, size["count"])] + [b]
        low, high = nodes[index], nodes[index + 1]
        if index % 2:
            low, high = high, low
        for (role, px, y0, y1), net in zip(pins, (low, high)):
            pin = (net, px + x, y0 + y, y1 + y, "down" if role == "a" else "up")
            joints.setdefault(net, []).append((position, pin))
            row.pins.append(pin)
        row.bottom = min(row.bottom, y - 0.6)
        row.top = max(row.top, y + size["l"] + 0.6)
        row.right = x + size["w"]
        x += size["w"] + 1.6

    # join neighbouring pieces of one resistor on Metal1
    for net, ends in joints.items():
        if len(ends) == 2 and "." in net and abs(ends[0][0] - ends[1][0]) == 1:
            (_, one), (_, other) = ends
            row.bridges.append((one[1] - 0.23, max(one[2], other[2]), other[1] + 0.23, min(one[3], other[3])))
            row.pins.remove(one)
            row.pins.remove(other)
    row.last = ("rhigh", ground)


def build_rows(devices, cells):
    count = {}
    for _, names in ROWS:
        for device in names:
            if device != "|":
                count[device] = count.get(device, 0) + 1
    sizes = {name: parts(name, devices[name], count[name]) for name in devices if name in count}
    used = {name: 0 for name in devices}
    rows = []
    for name, names in ROWS:
        row = Row(name)
        groups = [[]]
        for device in names:
            if device == "|":
                groups.append([])
                continue
            index = used[device]
            used[device] += 1
            piece = (device, dict(sizes[device][index], count=count[device]), index)

            # start a new group where the well or the device kind changes
            size = piece[1]
            if groups[-1]:
                previous = groups[-1][-1][1]
                if previous["kind"] != size["kind"] or (size["kind"] == "pmos" and previous["nets"][3] != size["nets"][3]):
                    groups.append([])
            groups[-1].append(piece)
        for number, members in enumerate(groups):
            kinds = {size["kind"] for _, size, _ in members}
            if kinds in ({"pmos"}, {"nmos"}):
                mos_group(cells, row, number, members)
            elif kinds == {"rhigh"}:
                resistor_group(cells, row, number, members)
            else:
                fail(f"row {name} has a group of " + ", ".join(sorted(kinds)))
        rows.append(row)
    return rows


# Wiring in the top cell

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))


def via(cell, layer, x, y):
    rect(cell, layer, x - VIA, y - VIA, x + VIA, y + VIA)


def trunk_columns(rows, capacitors, left, right):
    """A Metal4 column for every net that has more than one track, near the middle of its pins."""
    tracks, xs = {}, {}
    for row in rows:
        for net, x, _, _, side in row.pins:
            tracks.setdefault(net, set()).add((row.name, side))
            xs.setdefault(net, []).append(x)
    nets = {net for net, found in tracks.items() if len(found) > 1}
    nets |= {net for device in capacitors for net in device["nets"]}
    columns = [snap(left + 1.0 + TRUNK_PITCH * n) for n in range(int((right - left - 2.0) / TRUNK_PITCH) + 1)]
    capacitor_left = min(device["x"] for device in capacitors) - 1.6

    # place the nets that span most first
    trunk_x = {}
    for net in sorted(nets, key=lambda net: (min(xs[net]) - max(xs[net]), net)):
        middle = sorted(xs[net])[len(xs[net]) // 2]
        free = [x for x in columns if x not in trunk_x.values()]
        if any(net in device["nets"] for device in capacitors):
            free = [x for x in free if x < capacitor_left]
        if not free:
            fail(f"no Metal4 column is left for {net}")
        trunk_x[net] = min(free, key=lambda x: (abs(x - middle), x))
    return trunk_x


def levels(pins, trunk_x, gap=TRACK_GAP):
    """Pack the tracks of one side of a row: nets whose spans do not meet share a level."""
    spans = {}
    for net, x, *_ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in trunk_x:
            low, high = spans[net]
            spans[net] = (min(low, trunk_x[net]), max(high, trunk_x[net]))
    ends, level = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for n, end in enumerate(ends):
            if end + gap <= low - 0.3:
                break
        else:
            n = len(ends)
            ends.append(None)
        ends[n] = high + 0.3
        level[net] = n
    return level, len(ends), spans


def wire(rows, capacitors, top, ports):
    right = max(row.right for row in rows)
    x = right
    for device in reversed(capacitors):
        device["x"] = snap(x - 0.6 - device["w"])
        x = device["x"] - 0.6 - 2.0
    left = min(x for row in rows for _, x, *_ in row.pins)
    trunk_x = trunk_columns(rows, capacitors, left, right)

    # stack the rows with their tracks
    y = 0.0
    spans, track_y, bases = {}, {}, {}
    for row in rows:
        up, up_count, up_spans = levels([pin for pin in row.pins if pin[4] == "up"], trunk_x)
        down, down_count, down_spans = levels([pin for pin in row.pins if pin[4] == "down"], trunk_x)
        offset = y - (row.bottom - 1.2 - TRACK_PITCH * (down_count - 1) - TRACK_WIDTH / 2)
        bases[row.name] = y
        for net, n in up.items():
            track_y[(row.name, "up", net)] = row.top + 1.2 + TRACK_PITCH * n + offset
            spans[(net, track_y[(row.name, "up", net)])] = up_spans[net]
        for net, n in down.items():
            track_y[(row.name, "down", net)] = row.bottom - 1.2 - TRACK_PITCH * n + offset
            spans[(net, track_y[(row.name, "down", net)])] = down_spans[net]

        # place the devices and run a stub from every pin to its track
        for cell, x, yy in row.places:
            top.add(gdstk.Reference(cell, (x, yy + offset)))
        for x0, y0, x1, y1 in row.nwells:
            rect(top, "NWell", x0, y0 + offset, x1, y1 + offset)
        for x0, y0, x1, y1 in row.bridges:
            rect(top, "Metal1", x0, y0 + offset, x1, y1 + offset)
        for net, x, y0, y1, side in row.pins:
            y0, y1 = y0 + offset, y1 + offset
            ty = track_y[(row.name, side, net)]
            # Two vias at the end of the strip that faces the track. A Metal2 stub along the
            # whole strip doubled the source-drain coupling of every multi-finger device.
            count = min(2, max(1, int((y1 - y0 - 0.12 + 0.23) / 0.42)))
            if side == "up":
                first = snap(y1 - 0.05 - VIA - (count - 1) * 0.42) if y1 - y0 > 1.0 else snap((y0 + y1) / 2 - (count - 1) * 0.21)
            else:
                first = snap(y0 + 0.05 + VIA) if y1 - y0 > 1.0 else snap((y0 + y1) / 2 - (count - 1) * 0.21)
            for n in range(count):
                via(top, "Via1", x, first + n * 0.42)
            low, high = first - VIA - 0.05, first + (count - 1) * 0.42 + VIA + 0.05
            if side == "up":
                rect(top, "Metal2", x - STUB, low, x + STUB, ty + VIA + 0.05)
            else:
                rect(top, "Metal2", x - STUB, ty - VIA - 0.05, x + STUB, high)
            via(top, "Via2", x, ty)
        y = row.top + 1.2 + TRACK_PITCH * (up_count - 1) + TRACK_WIDTH / 2 + offset + 0.6

    # draw the tracks, joined to their trunks
    reach = {}
    for (net, ty), (x0, x1) in spans.items():
        rect(top, "Metal3", x0 - 0.3, ty - TRACK_WIDTH / 2, x1 + 0.3, ty + TRACK_WIDTH / 2)
        if net in trunk_x:
            via(top, "Via3", trunk_x[net], ty)
            reach.setdefault(net, []).append(ty)

    # lay the capacitors over the bias rows and strap their plates to the trunks
    base = bases[CAPACITOR_ROW]
    for device in capacitors:
        x, (plate, bottom) = device["x"], device["nets"][:2]
        top.add(gdstk.Reference(device["cell"], (x, base)))
        y_bottom = base + 1.0
        column = trunk_x[bottom]
        rect(top, "Metal5", column - 0.5, y_bottom - 0.5, x, y_bottom + 0.5)
        via(top, "Via4", column, y_bottom)
        reach[bottom].append(y_bottom)
        y_top = base + device["l"] - 1.0
        column = trunk_x[plate]
        rect(top, "TopMetal1", column - 1.0, y_top - 1.0, x + 1.0, y_top + 1.0)
        rect(top, "TopVia1", column - 0.21, y_top + 0.14, column + 0.21, y_top + 0.56)
        rect(top, "Metal5", column - 0.5, y_top - 0.8, column + 0.5, y_top + 0.8)
        via(top, "Via4", column, y_top - 0.4)
        reach[plate].append(y_top - 0.4)
    for net, ys in reach.items():
        x = trunk_x[net]
        rect(top, "Metal4", x - TRUNK_WIDTH / 2, min(ys) - 0.3, x + TRUNK_WIDTH / 2, max(ys) + 0.3)

    # label the ports on metal
    for port in ports:
        if port in reach:
            ys = reach[port]
            top.add(gdstk.Label(port, (trunk_x[port], (min(ys) + max(ys)) / 2), layer=50, texttype=25))
            continue
        found = [(ty, x0) for (net, ty), (x0, _) in spans.items() if net == port]
        if not found:
            fail(f"port {port} reaches no device")
        ty, x0 = found[0]
        top.add(gdstk.Label(port, (x0, ty), layer=30, texttype=25))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout/core.py OUT.gds")
    out = Path(sys.argv[1])
    devices = read_devices()
    check_names(devices)
    print(f"layout/core.py: {len(devices)} devices from {', '.join(BLOCKS)}")

    cells = Devices()
    rows = build_rows(devices, cells)
    capacitors = []
    for name in CAPACITORS:
        if devices[name]["kind"] != "cmim":
            fail(f"{name} is listed as a capacitor but is a {devices[name]['kind']}")
        if capacitors and devices[name]["l"] < capacitors[-1]["l"]:
            fail(f"{name} is shorter than {capacitors[-1]['name']}, so it must come first")
        capacitors.append(dict(devices[name], name=name))
        cells.capacitor(f"{name}_0", devices[name]["w"], devices[name]["l"])
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "devices.gds")
        cells.layout.write(path)
        library = gdstk.read_gds(path)
    found = {cell.name: cell for cell in library.cells}
    top = gdstk.Cell("core")
    for row in rows:
        row.places = [(found[name], x, y) for name, x, y in row.places]
    for device in capacitors:
        device["cell"] = found[f"{device['name']}_0"]
    wire(rows, capacitors, top, read_spice(CORE)["core"]["ports"])

    layout = gdstk.Library("core", unit=1e-6, precision=1e-9)
    layout.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout/core.py: wrote {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
