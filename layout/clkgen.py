# Clock generator layout

import os
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import Devices, LAYERS, levels, read_spice, snap, value_um

SCHEMATIC = "cells/clkgen.spice"
PHASES = ["P1", "P1B", "P2", "P2B"]

RAIL = 1.4
TAP_INSET = 0.31
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
STUB = 0.13
VIA = 0.095
TRUNK_PITCH = 0.6
TRUNK_WIDTH = 0.3
SLOTS = 2
PORT_SPACING = 1.0
PSD = (14, 0)
MARGIN = 1.0


def fail(message):
    sys.exit(f"layout/clkgen.py: {message}")


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))


def via(cell, x, y):
    rect(cell, "Via1", x - VIA, y - VIA, x + VIA, y + VIA)


def read_devices():
    subckt = read_spice(SCHEMATIC).get("clkgen")
    if subckt is None:
        fail(f"{SCHEMATIC} defines no clkgen")
    devices = []
    for name, nets, model, params in subckt["elements"]:
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(model)
        if kind is None:
            fail(f"{name} is a {model}, which this cell does not draw")
        if "w" not in params or "l" not in params or params.get("m", "1") != "1":
            fail(f"{name} needs w and l, and no m")
        devices.append({"name": name, "kind": kind, "nets": nets, "w": value_um(params["w"]),
                        "l": value_um(params["l"]), "ng": int(params.get("ng", "1"))})
    return subckt["ports"], devices


# Device rows

def draw_devices(devices):
    cells = Devices()
    rows = {"nmos": [], "pmos": []}
    for device in devices:
        _, active, pins = cells.mos(device["name"], device["kind"], device["w"], device["l"], device["ng"])

        # refuse a width that the PCell rounds, so that the schematic states what is drawn
        drawn = round(active.height() * device["ng"], 4)
        if abs(drawn - device["w"]) > 1e-4:
            fail(f"{device['name']} is drawn {drawn:g}u wide for w={device['w']:g}u ng={device['ng']}: "
                 f"give the schematic w={drawn:g}u")
        rows[device["kind"]].append(dict(device, active=active, pins=pins))

    return cells, rows


def place_columns(rows):
    """Pair the NMOS and PMOS of each gate in a column, with trunk slots in every gap."""
    count = max(len(row) for row in rows.values())
    slots, edge = [], MARGIN
    for n in range(count + 1):
        slots += [snap(edge + 0.35 + TRUNK_PITCH * k) for k in range(SLOTS)]
        if n == count:
            break
        start = slots[-1] + 0.35
        members = [row[n] for row in rows.values() if n < len(row)]
        for device in members:
            device["x"] = snap(start - device["active"].left)
        edge = start + max(device["active"].width() for device in members)
    return slots, slots[-1] + 0.35


def nearest_slots(nets, pins, slots):
    """A trunk slot for each net, near the middle of its pins, the phases well apart."""
    trunk_x = {}
    order = sorted(nets, key=lambda net: (net not in PHASES and net != "CLK", net))
    for net in order:
        xs = sorted(pins.get(net, [])) or [slots[0]]
        middle = xs[len(xs) // 2]
        free = [x for x in slots if x not in trunk_x.values()]
        if net in PHASES:
            free = [x for x in free if all(abs(x - trunk_x[other]) >= PORT_SPACING + TRUNK_WIDTH
                                           for other in PHASES if other in trunk_x)]
        if not free:
            fail(f"no trunk slot is left for {net}")
        trunk_x[net] = min(free, key=lambda x: (abs(x - middle), x))
    return trunk_x


def device_pins(device, x, y, mirrored):
    """Pins in the top cell: (net, x, via y list, side), side is "sd" or "gate"."""
    drain, gate, source, _ = device["nets"]
    pins = []
    for role, px, y0, y1 in device["pins"]:
        if mirrored:
            y0, y1 = -y1, -y0
        y0, y1 = y0 + y, y1 + y
        if role == "g":
            pins.append((gate, x + px, [snap((y0 + y1) / 2)], "gate"))
            continue

        # one or two vias at the strip's end that faces its tracks
        count = 2 if y1 - y0 >= 1.0 else 1
        if mirrored:
            ys = [snap(y0 + 0.05 + VIA + n * 0.42) for n in range(count)]
        else:
            ys = [snap(y1 - 0.05 - VIA - n * 0.42) for n in range(count)]
        pins.append(({"s": source, "d": drain}[role], x + px, ys, "sd"))
    return pins


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout/clkgen.py OUT.gds")
    out = Path(sys.argv[1])
    ports, devices = read_devices()
    print(f"layout/clkgen.py: {len(devices)} devices from {SCHEMATIC}")
    missing = [port for port in ["VDD", "VSS", "CLK", *PHASES] if port not in ports]
    if missing:
        fail(f"clkgen has no port {', '.join(missing)}")

    cells, rows = draw_devices(devices)
    with tempfile.TemporaryDirectory() as folder:
        # place the gates in columns from the left margin
        slots, right = place_columns(rows)

        # give every net that has more than one track a Metal2 trunk in a slot near its pins
        channels = {"nmos": {"sd": "n_sd", "gate": "n_gate"}, "pmos": {"sd": "p_sd", "gate": "p_gate"}}
        seen, pin_x = {}, {}
        for kind, row in rows.items():
            for device in row:
                for net, x, _, side in device_pins(device, device["x"], 0.0, kind == "nmos"):
                    seen.setdefault(net, set()).add(channels[kind][side])
                    pin_x.setdefault(net, []).append(x)
        seen.setdefault("VSS", set()).add("rail_low")
        seen.setdefault("VDD", set()).add("rail_high")
        trunk_nets = [net for net, found in seen.items() if len(found) > 1 or net in ports]

        # Give a rail a trunk only for gates tied to it, because a trunk that reaches
        # nothing but its own rail is a lone Via1 pad under the Metal2 minimum area.
        trunk_nets = [net for net in trunk_nets
                      if net not in ("VSS", "VDD") or seen[net] & {"n_gate", "p_gate"}]
        trunk_x = nearest_slots(trunk_nets, pin_x, slots)
        width = snap(right + MARGIN)

        # stack rail, channels and rows from the bottom up
        top = gdstk.Cell("clkgen")
        track_y = {}

        def channel(name, pins, base):
            level, count, spans = levels(pins, trunk_x, gap=0.3)
            for net, n in level.items():
                track_y[(name, net)] = (snap(base + TRACK_PITCH * n), spans[net])
            return base + TRACK_PITCH * (count - 1) if count else base - TRACK_PITCH

        rail_low = (0.0, RAIL)

        # NMOS row, mirrored so that its gates face the middle
        n_pins = [pin for device in rows["nmos"] for pin in device_pins(device, device["x"], 0.0, True)]
        sd = [(net, x) for net, x, ys, side in n_pins if side == "sd" and net != "VSS"]
        sd_top = channel("n_sd", sd, RAIL + 0.6)
        n_base = snap(sd_top + 0.75)
        n_pins = [pin for device in rows["nmos"] for pin in device_pins(device, device["x"], n_base + device["active"].height(), True)]
        for device in rows["nmos"]:
            device["y"] = n_base + device["active"].height()
        n_top = max(device["y"] + 0.63 for device in rows["nmos"])

        gate_pins = [(net, x) for net, x, ys, side in n_pins if side == "gate"]
        gate_top = channel("n_gate", gate_pins, n_top + 0.6)

        # PMOS row, its gates facing down
        p_gate_base = gate_top + TRACK_PITCH
        probe = [pin for device in rows["pmos"] for pin in device_pins(device, device["x"], 0.0, False)]
        p_gate_pins = [(net, x) for net, x, ys, side in probe if side == "gate"]
        p_gate_top = channel("p_gate", p_gate_pins, p_gate_base)
        tallest = max(device["active"].height() for device in rows["pmos"])
        p_top = snap(p_gate_top + 0.6 + 0.63 + tallest)
        for device in rows["pmos"]:
            device["y"] = p_top - device["active"].height()
        p_pins = [pin for device in rows["pmos"] for pin in device_pins(device, device["x"], device["y"], False)]
        sd = [(net, x) for net, x, ys, side in p_pins if side == "sd" and net != "VDD"]
        p_sd_top = channel("p_sd", sd, p_top + 0.75)
        rail_high = (snap(p_sd_top + 0.6), snap(p_sd_top + 0.6 + RAIL))
        height = rail_high[1]

        # taps under the rails, wide enough for the whole cell
        tap_width = snap(width - 2 * 0.6)
        cells.tap("ptap", "ptap1", tap_width)
        cells.tap("ntap", "ntap1", tap_width)
        path = os.path.join(folder, "devices.gds")
        cells.layout.write(path)
        library = gdstk.read_gds(path)
    found = {cell.name: cell for cell in library.cells}

    # place devices and taps
    for device in rows["nmos"]:
        top.add(gdstk.Reference(found[device["name"]], (device["x"], device["y"]), x_reflection=True))
    for device in rows["pmos"]:
        top.add(gdstk.Reference(found[device["name"]], (device["x"], device["y"])))
    top.add(gdstk.Reference(found["ptap"], (0.6, rail_low[0] + TAP_INSET)))
    top.add(gdstk.Reference(found["ntap"], (0.6, rail_high[0] + TAP_INSET)))

    # draw the rails and the well
    rect(top, "Metal1", 0.0, rail_low[0], width, rail_low[1])
    rect(top, "Metal1", 0.0, rail_high[0], width, rail_high[1])
    nwell_bottom = min(device["y"] for device in rows["pmos"]) - 0.63 - 0.31
    rect(top, "NWell", 0.3, snap(nwell_bottom), width - 0.3, height)

    # Cover the PMOS row with one pSD box, because the devices' own boxes leave notches
    # under 0.31 um (pSD.b) where heights differ.
    first, last = rows["pmos"][0], rows["pmos"][-1]
    implant_bottom = min(device["y"] for device in rows["pmos"]) - 0.3
    top.add(gdstk.rectangle((first["x"] + first["active"].left - 0.18, implant_bottom),
                            (last["x"] + last["active"].right + 0.18, p_top + 0.3), *PSD))

    # run a stub from every pin to its track or rail
    rail_via = {"VSS": snap(sum(rail_low) / 2), "VDD": snap(sum(rail_high) / 2)}
    reach = {net: [] for net in trunk_x}
    for pins, sd_channel, gate_channel in ((n_pins, "n_sd", "n_gate"), (p_pins, "p_sd", "p_gate")):
        for net, x, ys, side in pins:
            for y in ys:
                via(top, x, y)
            if side == "sd" and net in rail_via:
                target = rail_via[net]
            else:
                target = track_y[(sd_channel if side == "sd" else gate_channel, net)][0]
            via(top, x, target)
            low, high = min(ys + [target]), max(ys + [target])
            rect(top, "Metal2", x - STUB, low - VIA - 0.05, x + STUB, high + VIA + 0.05)

    # draw the tracks and join them to their trunks
    for (name, net), (y, (x0, x1)) in track_y.items():
        rect(top, "Metal1", x0 - 0.3, y - TRACK_WIDTH / 2, x1 + 0.3, y + TRACK_WIDTH / 2)
        if net in trunk_x:
            via(top, trunk_x[net], y)
            reach[net].append(y)
    for net in ("VSS", "VDD"):
        if net in trunk_x:
            via(top, trunk_x[net], rail_via[net])
            reach[net].append(rail_via[net])

    # draw the trunks; the phases run to the top edge and CLK to the bottom edge
    strips = {}
    for net, x in trunk_x.items():
        ys = reach[net]
        if not ys:
            fail(f"port {net} reaches no device")
        half = TRUNK_WIDTH / 2
        low, high = min(ys) - VIA - 0.05, max(ys) + VIA + 0.05
        if net in PHASES:
            high = height
        if net == "CLK":
            low = 0.0
        rect(top, "Metal2", x - half, low, x + half, high)
        strips[net] = (x - half, x + half, low, high)

    # label the ports
    for net in ports:
        if net == "VSS":
            top.add(gdstk.Label(net, (width / 2, sum(rail_low) / 2), layer=8, texttype=25))
        elif net == "VDD":
            top.add(gdstk.Label(net, (width / 2, sum(rail_high) / 2), layer=8, texttype=25))
        else:
            x0, x1, low, high = strips[net]
            y = high - 0.5 if net in PHASES else low + 0.5
            top.add(gdstk.Label(net, ((x0 + x1) / 2, y), layer=10, texttype=25))

    layout = gdstk.Library("clkgen", unit=1e-6, precision=1e-9)
    layout.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout/clkgen.py: wrote {out}, {x1 - x0:.2f} x {y1 - y0:.2f} um, box ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    for net in ["CLK", *PHASES]:
        x0, x1, low, high = strips[net]
        print(f"layout/clkgen.py: {net} on Metal2 at x {x0:.2f} to {x1:.2f}, y {low:.2f} to {high:.2f}")
    print(f"layout/clkgen.py: VSS rail at y {rail_low[0]:.2f} to {rail_low[1]:.2f}, VDD rail at y {rail_high[0]:.2f} to {rail_high[1]:.2f}")


if __name__ == "__main__":
    main()
