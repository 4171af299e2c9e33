# Filter layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import read_spice

FILTER = "cells/biquad.spice"
LEAVES = "build/layout"
GRID = 0.005

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0)}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

# Switches of each half from the outer edge towards the axis, so that each
# shares a plate with its neighbour
ROW = ["XS1", "XS2", "XS4", "XS3", "XS5", "XS6"]
# Switches drawn mirrored within their half, so that the two switches of the
# CR2 plate face it from the same port, A, and their clock strips couple
# onto it alike in both phases
FLIPPED = {"XS5"}
PHASES = ["P1", "P1B", "P2", "P2B"]

CELL_GAP = 2.0
WIDTH = 0.4
PITCH = 0.9
# phase lines lie wider apart than the tracks, to keep their load near the clock generator's drive
BAND_PITCH = 1.6
VIA = 0.095
CORE_GAP = 6.0
CHANNEL_GAP = 3.0
ARRAY_GAP = 3.0
SUPPLY_GAP = 2.0
CORE_UP = ["INP", "INN", "OUTP", "OUTN", "VCMI"]
CORE_DOWN = ["IBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]


def fail(message):
    sys.exit(f"layout/biquad.py: {message}")


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             *LAYERS[layer]))


def via(cell, layer, x, y):
    rect(cell, layer, x - VIA, y - VIA, x + VIA, y + VIA)


# Schematic

def read_filter(path=FILTER):
    """Ports and instances of the filter, as (name, nets, subcircuit)"""
    subckt = read_spice(path).get("biquad")
    if subckt is None:
        fail(f"{path}: no biquad subcircuit")
    instances = []
    for name, nets, last, _ in subckt["elements"]:
        if name[0] not in "Xx":
            fail(f"{path}: {name} cannot be drawn, since every element of the filter is a drawn cell")
        instances.append((name.upper(), nets, last))
    return subckt["ports"], instances


def subckt_ports(name):
    for path in Path("cells").glob("*.spice"):
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
                return words[2:]
    fail(f"no schematic defines {name}")


# Leaf cells

class Leaf:
    """A drawn leaf: its cell, size and labelled ports, each port a list of
    (layer, box) on the metal under its label"""

    def __init__(self, library, name):
        path = Path(LEAVES) / f"{name}.gds"
        if not path.exists():
            fail(f"{path} is missing; draw the leaf first")
        source = gdstk.read_gds(str(path))
        tops = [cell for cell in source.top_level() if cell.name == name]
        if not tops:
            fail(f"{path} has no top cell {name}")
        self.cell = tops[0]

        # give the leaf's own subcells unique names
        for cell in self.cell.dependencies(True):
            if not cell.name.startswith(f"{name}__"):
                cell.name = f"{name}__{cell.name}"
            library.add(cell)
        library.add(self.cell)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.width, self.height = x1 - x0, y1 - y0
        self.x0, self.y0 = x0, y0
        self.ports = {}
        for label in self.cell.labels:
            layer = next((key for key, number in LABEL.items() if number == (label.layer, label.texttype)), None)
            if layer is None:
                continue
            shape = [polygon.bounding_box() for polygon in self.cell.polygons
                     if (polygon.layer, polygon.datatype) == LAYERS[layer] and polygon.contain(label.origin)]
            if not shape:
                fail(f"{name}: label {label.text} lies on no {layer}")
            self.ports.setdefault(label.text, []).append((layer, shape[0]))


class Placed:
    """A leaf placed at (x, y), mirrored left to right when asked"""

    def __init__(self, leaf, x, y, mirrored=False):
        self.leaf, self.x, self.y, self.mirrored = leaf, x, y, mirrored

    def reference(self):
        leaf = self.leaf
        if self.mirrored:
            return gdstk.Reference(leaf.cell, (self.x + leaf.width + leaf.x0, self.y - leaf.y0),
                                   rotation=3.141592653589793, x_reflection=True)
        return gdstk.Reference(leaf.cell, (self.x - leaf.x0, self.y - leaf.y0))

    def box(self, port):
        """Port boxes in the filter's coordinates, as (layer, x0, y0, x1, y1)"""
        if port not in self.leaf.ports:
            fail(f"{self.leaf.cell.name} has no port {port}")
        boxes = []
        for layer, ((x0, y0), (x1, y1)) in self.leaf.ports[port]:
            x0, x1, y0, y1 = x0 - self.leaf.x0, x1 - self.leaf.x0, y0 - self.leaf.y0, y1 - self.leaf.y0
            if self.mirrored:
                x0, x1 = self.leaf.width - x1, self.leaf.width - x0
            boxes.append((layer, self.x + x0, self.y + y0, self.x + x1, self.y + y1))
        return boxes

    def strip(self, port, layer, edge):
        """Centre x and end y of the port's strip on the given layer that reaches the edge"""
        found = [box for box in self.box(port) if box[0] == layer]
        if not found:
            fail(f"{self.leaf.cell.name}: port {port} has no {layer} strip")
        _, x0, y0, x1, y1 = max(found, key=lambda box: box[4] if edge == "top" else -box[2])
        return snap((x0 + x1) / 2), (y1 if edge == "top" else y0), x1 - x0

    @property
    def top(self):
        return self.y + self.leaf.height


# Tracks

def pack(spans, tiers):
    """Give every net a track level, tier by tier from the bottom; nets of one
    tier whose spans do not meet share a level"""
    level, base = {}, 0
    for tier in sorted(set(tiers.values())):
        ends = []
        chosen = {net: span for net, span in spans.items() if tiers[net] == tier}
        for net, (low, high) in sorted(chosen.items(), key=lambda item: (item[1][0], item[0])):
            for n, end in enumerate(ends):
                if end + 1.0 <= low:
                    break
            else:
                n = len(ends)
                ends.append(None)
            ends[n] = high
            level[net] = base + n
        base += len(ends)
    return level, base


def check_columns(columns):
    """Metal4 columns of different nets must not meet"""
    for k, (net, x, low, high) in enumerate(columns):
        for other, x2, low2, high2 in columns[k + 1:]:
            if net != other and abs(x - x2) < WIDTH + 0.3 and low < high2 + 0.3 and low2 < high + 0.3:
                fail(f"Metal4 columns of {net} and {other} meet near x = {x:.2f}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout/biquad.py OUT.gds")
    out = Path(sys.argv[1])
    ports, instances = read_filter()
    library = gdstk.Library("biquad", unit=1e-6, precision=1e-9)
    leaves = {}
    for _, _, name in instances:
        if name not in leaves:
            leaves[name] = Leaf(library, name)
    by_name = {name: (nets, cell) for name, nets, cell in instances}
    cores = [name for name, _, cell in instances if cell == "core"]
    clocks = [name for name, _, cell in instances if cell == "clkgen"]
    arrays = [name for name, _, cell in instances if cell == "arrays"]
    if len(cores) != 1 or len(clocks) != 1 or len(arrays) != 1:
        fail("the filter needs one core, one clock generator and one arrays cell")
    switches = {name: by_name[name] for name, _, cell in instances if cell.startswith("sw_")}
    plate_cells = [name for name, _, cell in instances if cell.startswith("plate_")]
    expected = {f"{name}{side}" for name in ROW for side in "PN"}
    if set(switches) != expected:
        fail(f"the switch row places {', '.join(sorted(expected))}, the schematic has {', '.join(sorted(switches))}")
    print(f"layout/biquad.py: {len(instances)} instances from {FILTER}")
    top = gdstk.Cell("biquad")
    library.add(top)

    def nets_of(name):
        nets, cell = by_name[name]
        names = subckt_ports(cell)
        if len(names) != len(nets):
            fail(f"{name} has {len(nets)} nets, {cell} has {len(names)} ports")
        return dict(zip(names, nets))

    # core, centred on the filter's axis
    core = Placed(leaves["core"], 0.0, 0.0)
    axis = snap(core.leaf.width / 2)
    core_nets = nets_of(cores[0])

    # switch row and clock generator above the core
    row_y = snap(core.top + CORE_GAP)
    clock = leaves["clkgen"]
    clock_x = snap(axis - clock.width / 2)
    core_columns = []
    for port in CORE_UP:
        for layer, x0, y0, x1, y1 in core.box(port):
            if layer == "Metal4":
                core_columns.append((core_nets[port], (x0 + x1) / 2))

    def place_row(inner_gap):
        """The switches of both halves, mirrored about the axis, the first of
        each half inner_gap from the clock generator"""
        row = {cores[0]: core, clocks[0]: Placed(clock, clock_x, row_y)}
        left, right = clock_x - inner_gap, clock_x + clock.width + inner_gap
        for name in reversed(ROW):
            for side, mirrored in (("P", False), ("N", True)):
                leaf = leaves[switches[f"{name}{side}"][1]]
                mirrored = mirrored != (name in FLIPPED)
                if side == "P":
                    left = snap(left - leaf.width)
                    row[f"{name}P"] = Placed(leaf, left, row_y, mirrored)
                    left -= CELL_GAP
                else:
                    row[f"{name}N"] = Placed(leaf, right, row_y, mirrored)
                    right = snap(right + leaf.width + CELL_GAP)
        return row, left, right

    # Widen the gap at the axis until no plate column of a switch meets a
    # trunk of the core that is carried up through the row.
    for step in range(40):
        placed, left, right = place_row(CELL_GAP + step * 0.25)
        plates = [(nets_of(name)[port], placed[name].strip(port, "Metal2", "top")[0])
                  for name in switches for port in ("A", "B")]
        if all(net == other or abs(x - x2) >= WIDTH + 0.35 for net, x in plates for other, x2 in core_columns):
            break
    else:
        fail("no gap at the axis keeps the switch columns clear of the core's trunks")
    row_left, row_right = left + CELL_GAP, right - CELL_GAP
    heights = {placed[name].leaf.height for name in switches}
    if len(heights) != 1:
        fail("the switch cells differ in height")
    row_top = max(row_y + heights.pop(), row_y + clock.height)

    # phase lines, each between VSS shields
    band_y = snap(row_top + 1.5)
    lines = []
    for phase in PHASES:
        lines += [("VSS", None), (phase, None)]
    lines.append(("VSS", None))
    line_y = {}
    shields = []
    for n, (net, _) in enumerate(lines):
        y = band_y + n * BAND_PITCH
        if net == "VSS":
            shields.append(y)
            rect(top, "Metal3", row_left - SUPPLY_GAP - 1.0, y - WIDTH / 2, row_right + SUPPLY_GAP + 1.0, y + WIDTH / 2)
        else:
            line_y[net] = y
            rect(top, "Metal3", row_left, y - WIDTH / 2, row_right, y + WIDTH / 2)
    band_top = band_y + (len(lines) - 1) * BAND_PITCH

    # connections: (net, x, end y, layer, from below or above)
    pins = []
    plate_nets = {nets_of(name)["PLATE"]: name for name in plate_cells}
    plate_pins = {net: [] for net in plate_nets}
    clock_nets = nets_of(clocks[0])
    for port in PHASES:
        x, y, _ = placed[clocks[0]].strip(port, "Metal2", "top")
        net = clock_nets[port]
        if net not in line_y:
            fail(f"the clock generator drives {net}, which has no phase line")
        rect(top, "Metal2", x - WIDTH / 2, y - 0.05, x + WIDTH / 2, line_y[net] + VIA + 0.05)
        via(top, "Via2", x, line_y[net])
    for name in switches:
        nets = nets_of(name)
        for port in ("CK", "CKB"):
            x, y, _ = placed[name].strip(port, "Metal2", "top")
            net = nets[port]
            if net not in line_y:
                fail(f"{name} is clocked by {net}, which has no phase line")
            rect(top, "Metal2", x - WIDTH / 2, y - 0.05, x + WIDTH / 2, line_y[net] + VIA + 0.05)
            via(top, "Via2", x, line_y[net])
        # Take A and B up on Metal4, away from the CK and CKB strips beside
        # them. On Metal2 the plates ran 1 um from their own clock strips
        # for 35 um, and the clock's feedthrough, which lands on Y in one
        # phase and on VCMI in the other, pumped Y 70 mV below VCMI.
        for port in ("A", "B"):
            x, y, _ = placed[name].strip(port, "Metal2", "top")
            via(top, "Via2", x, y - 0.2)
            rect(top, "Metal3", x - 0.25, y - 0.45, x + 0.25, y + 0.05)
            via(top, "Via3", x, y - 0.2)
            if nets[port] in plate_nets:
                plate_pins[nets[port]].append((x, y - 0.15))
            else:
                pins.append((nets[port], x, y - 0.15, "Metal4", "below"))

    # CR1 and CR2 over their two switches: a Metal4 strap joins the two plate
    # pins, the cell's plate pad stands on the strap above the outer pin, and
    # a via on its VSS strip rises to the first VSS shield of the phase lines
    plate_columns, straps = [], []
    for net, name in plate_nets.items():
        found = plate_pins[net]
        if len(found) != 2 or found[0][1] != found[1][1]:
            fail(f"{name} needs the plate pins of two switches at one height on {net}, found {len(found)}")
        (x1, y), (x2, _) = sorted(found)
        mirrored = x1 > axis
        outer = x2 if mirrored else x1
        leaf = leaves[by_name[name][1]]
        px, py, _ = Placed(leaf, 0.0, 0.0, mirrored).strip("PLATE", "Metal4", "bottom")
        placed[name] = cell = Placed(leaf, snap(outer - px), snap(y - 0.3 - py), mirrored)
        rect(top, "Metal4", x1 - WIDTH / 2, y - 0.3, x2 + WIDTH / 2, y + 0.1)
        straps.append((net, x1, x2, y - 0.3, y + 0.1))
        pad_high = max(box[4] for box in cell.box("PLATE"))
        plate_columns.append((net, outer, y - 0.3, pad_high))
        # the VSS via: the free place on the cell's VSS strip nearest the strap, clear of
        # every switch column and core trunk that passes under the cell
        _, sx0, sy0, sx1, sy1 = cell.box("VSS")[0]
        vy = snap((sy0 + sy1) / 2)
        taken = [x for other, x, *_ in pins if other != "VSS"] + [x for _, x in core_columns]
        spots = [snap(sx0 + 0.4 + 0.05 * k) for k in range(int((sx1 - sx0 - 0.8) / 0.05) + 1)]
        free = [x for x in spots if all(abs(x - other) >= WIDTH + 0.35 for other in taken)
                and not x1 - 0.75 < x < x2 + 0.75]
        if not free:
            fail(f"no place on the VSS strip of {name} is free of the switch columns")
        vx = max(free) if mirrored else min(free)
        via(top, "Via4", vx, vy)
        rect(top, "Metal4", vx - WIDTH / 2, vy - 0.25, vx + WIDTH / 2, band_y + VIA + 0.05)
        via(top, "Via3", vx, band_y)
        plate_columns.append(("VSS", vx, vy - 0.25, band_y + VIA + 0.05))
        if cell.top >= band_y - WIDTH:
            fail(f"{name} reaches the phase lines")

    # core ports that the channel takes, Metal4 trunks carried up through the row
    for port in CORE_UP:
        for layer, x0, y0, x1, y1 in core.box(port):
            if layer == "Metal4":
                pins.append((core_nets[port], snap((x0 + x1) / 2), y1, "Metal4", "below"))
                break
        else:
            fail(f"the core's {port} has no Metal4 trunk")

    # arrays above the channel, its ports on Metal3 strips that reach its bottom edge
    array_nets = nets_of(arrays[0])
    array_pins = [(array_nets[port], port) for port in array_nets if port != "VSS"]
    spans = {}
    for net, x, *_ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    array_leaf = leaves["arrays"]
    array_x = snap(axis - array_leaf.width / 2)
    probe = Placed(array_leaf, array_x, 0.0)
    for net, port in array_pins + [("VSS", "VSS")]:
        x, _, _ = probe.strip(port, "Metal3", "bottom")
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # input ports run to the edges of the filter
    edge_left, edge_right = row_left - SUPPLY_GAP - 4.0, row_right + SUPPLY_GAP + 4.0
    for port, edge in (("INP", edge_left), ("INN", edge_right)):
        low, high = spans.get(port, (edge, edge))
        spans[port] = (min(low, edge), max(high, edge))
    spans["VSS"] = (min(spans["VSS"][0], row_left - SUPPLY_GAP), max(spans["VSS"][1], row_right + SUPPLY_GAP))
    # Nets that the core reaches from below lie lowest and those that the
    # arrays reach from above highest, so that their Metal4 columns never meet.
    from_core = {net for net, _, _, layer, _ in pins if layer == "Metal4"}
    from_arrays = {net for net, _ in array_pins} | {"VSS"}
    tiers = {net: (0 if net not in from_arrays else 1 if net in from_core else 2) for net in spans}
    level, count = pack(spans, tiers)
    channel_y = snap(band_top + CHANNEL_GAP)
    track_y = {net: channel_y + n * PITCH for net, n in level.items()}
    for net, (low, high) in spans.items():
        rect(top, "Metal3", low - 0.3, track_y[net] - WIDTH / 2, high + 0.3, track_y[net] + WIDTH / 2)
    channel_top = channel_y + (count - 1) * PITCH
    arrays_placed = Placed(array_leaf, array_x, snap(channel_top + ARRAY_GAP))
    placed[arrays[0]] = arrays_placed

    # verticals from below and above to their tracks
    columns = []
    for net, x, y, layer, _ in pins:
        ty = track_y[net]
        if layer == "Metal2":
            rect(top, "Metal2", x - WIDTH / 2, y - 0.05, x + WIDTH / 2, ty + VIA + 0.05)
            via(top, "Via2", x, ty)
        else:
            rect(top, "Metal4", x - WIDTH / 2, y - 0.3, x + WIDTH / 2, ty + VIA + 0.05)
            via(top, "Via3", x, ty)
            columns.append((net, x, y, ty))
    for net, port in array_pins + [("VSS", "VSS")]:
        x, y, _ = arrays_placed.strip(port, "Metal3", "bottom")
        ty = track_y[net]
        via(top, "Via3", x, y + 0.3)
        rect(top, "Metal4", x - WIDTH / 2, ty - VIA - 0.05, x + WIDTH / 2, y + 0.5)
        via(top, "Via3", x, ty)
        columns.append((net, x, ty, y + 0.5))
    columns += plate_columns
    check_columns(columns)
    for net, x1, x2, low, high in straps:
        for other, x, low2, high2 in columns:
            if other != net and x1 - WIDTH - 0.3 < x < x2 + WIDTH + 0.3 and low < high2 + 0.3 and low2 < high + 0.3:
                fail(f"the Metal4 strap of {net} meets the column of {other} at x = {x:.2f}")

    # supplies: straps above the core, and verticals at both ends of the row
    rails = {}
    for port in ("VDD", "VSS"):
        for layer, x0, y0, x1, y1 in placed["XS1P"].box(port):
            if layer == "Metal1":
                rails[port] = (y0, y1)
        if port not in rails:
            fail(f"the switch cells have no Metal1 {port} rail")
    strap_y = {"VSS": snap(core.top + 1.5), "VDD": snap(core.top + 2.5)}
    clock_strap_y = snap(core.top + 3.5)
    clock_placed = placed[clocks[0]]
    clock_rails = {port: [box for box in clock_placed.box(port) if box[0] == "Metal1"] for port in ("VDD", "VSS")}
    if not all(clock_rails.values()):
        fail("the clock generator has no Metal1 rails")
    clock_left, clock_right = clock_placed.x, clock_placed.x + clock.width
    for port, offset in (("VSS", SUPPLY_GAP), ("VDD", SUPPLY_GAP + 1.0)):
        low, high = rails[port]
        ty = strap_y[port]

        # run the rails along each half; VSS passes under the clock generator's own rail
        _, _, clock_low, _, clock_high = min(clock_rails[port], key=lambda box: box[2])
        if port == "VSS" and clock_low <= low and clock_high >= high:
            rect(top, "Metal1", row_left - offset - 0.5, low, row_right + offset + 0.5, high)
        elif port == "VSS":
            fail("the clock generator's VSS rail does not line up with the switches'")
        else:
            rect(top, "Metal1", row_left - offset - 0.5, low, clock_left - 0.6, high)
            rect(top, "Metal1", clock_right + 0.6, low, row_right + offset + 0.5, high)

            # tie the clock generator's VDD rail, at its top, to the row's on each side
            _, _, rail_low, _, rail_high = max(clock_rails[port], key=lambda box: box[4])
            rail_y = (rail_low + rail_high) / 2
            for x, edge in ((clock_left - 1.0, clock_left), (clock_right + 1.0, clock_right)):
                rect(top, "Metal1", min(x, edge) - 0.3, rail_low, max(x, edge) + 0.3, rail_high)
                rect(top, "Metal1", x - 0.6, low, x + 0.6, high)
                rect(top, "Metal2", x - WIDTH / 2, (low + high) / 2 - VIA - 0.05, x + WIDTH / 2, rail_y + VIA + 0.05)
                via(top, "Via1", x, (low + high) / 2)
                via(top, "Via1", x, rail_y)
        for layer, x0, y0, x1, y1 in core.box(port):
            if layer == "Metal4":
                x = snap((x0 + x1) / 2)
                rect(top, "Metal4", x - WIDTH / 2, y1 - 0.3, x + WIDTH / 2, ty + VIA + 0.05)
                via(top, "Via3", x, ty)
                columns.append((port, x, y1, ty))
                break
        else:
            fail(f"the core's {port} has no Metal4 trunk")
        rect(top, "Metal3", row_left - offset - 0.5, ty - WIDTH / 2, row_right + offset + 0.5, ty + WIDTH / 2)
        for x in (row_left - offset, row_right + offset):
            top_y = track_y["VSS"] if port == "VSS" else (low + high) / 2
            rect(top, "Metal2", x - WIDTH / 2, ty - VIA - 0.05, x + WIDTH / 2, top_y + VIA + 0.05)
            via(top, "Via2", x, ty)
            via(top, "Via1", x, (low + high) / 2)
            if port == "VSS":
                for y in shields:
                    via(top, "Via2", x, y)
                via(top, "Via2", x, track_y["VSS"])
    check_columns(columns)

    # clock input to the left edge
    x, y, _ = placed[clocks[0]].strip("CLK", "Metal2", "bottom")
    rect(top, "Metal2", x - WIDTH / 2, clock_strap_y - VIA - 0.05, x + WIDTH / 2, y + 0.05)
    via(top, "Via2", x, clock_strap_y)
    rect(top, "Metal3", edge_left, clock_strap_y - WIDTH / 2, x + 0.3, clock_strap_y + WIDTH / 2)

    # core ports below the core, carried to its bottom edge
    for port in CORE_DOWN:
        for layer, x0, y0, x1, y1 in core.box(port):
            if layer == "Metal4":
                x = snap((x0 + x1) / 2)
                rect(top, "Metal4", x - WIDTH / 2, -0.6, x + WIDTH / 2, y0 + 0.3)
                top.add(gdstk.Label(core_nets[port], (x, -0.3), layer=50, texttype=25))
                break
        else:
            fail(f"the core's {port} has no Metal4 trunk")

    # place the leaves
    for item in placed.values():
        top.add(item.reference())

    # label the filter's other ports
    for port in ports:
        if port in CORE_DOWN:
            continue
        if port == "CLK":
            top.add(gdstk.Label(port, (edge_left + 0.3, clock_strap_y), layer=30, texttype=25))
        elif port in ("VDD", "VSS"):
            top.add(gdstk.Label(port, (row_left - SUPPLY_GAP - (1.0 if port == "VDD" else 0.0), strap_y[port]),
                                layer=30, texttype=25))
        elif port in track_y:
            x = spans[port][0] if port != "INN" else spans[port][1]
            top.add(gdstk.Label(port, (x, track_y[port]), layer=30, texttype=25))
        else:
            fail(f"port {port} reaches no track")

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout/biquad.py: wrote {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
