# Switch cell layouts

import os
import sys
import tempfile
from pathlib import Path

import gdstk

from core import VIA, Devices, read_spice, rect, snap, value_um, via

CELLS = ["sw_input", "sw_x", "sw_feedback", "sw_y", "sw_next_in", "sw_next_x"]
PORTS = ["A", "B", "CK", "CKB", "VDD", "VSS"]

RAIL = 1.0
PORT_WIDTH = 0.3
PORT_PITCH = 1.0
TRACK_WIDTH = 0.3
STUB = 0.13
DEVICE_X = 1.2
NMOS_Y = 2.0


def fail(message):
    sys.exit(f"layout/switches.py: {message}")


def read_switch(name):
    path = f"cells/{name}.spice"
    cell = read_spice(path).get(name)
    if cell is None or cell["ports"] != PORTS:
        fail(f"{path} has no subcircuit {name} with ports {' '.join(PORTS)}")
    devices = {}
    for instance, nodes, model, params in cell["elements"]:
        devices[instance] = {"model": model, "nodes": nodes, "w": value_um(params["w"]),
                             "l": value_um(params["l"]), "ng": int(params.get("ng", "1"))}
    expected = {"XMN": ("sg13_lv_nmos", ["A", "CK", "B", "VSS"]), "XMP": ("sg13_lv_pmos", ["A", "CKB", "B", "VDD"])}
    for instance, (model, nodes) in expected.items():
        device = devices.get(instance)
        if device is None or device["model"] != model or device["nodes"] != nodes:
            fail(f"{path}: {instance} must be {model} on {' '.join(nodes)}")
    if set(devices) != set(expected):
        fail(f"{path} holds more than XMN and XMP")
    return devices["XMN"], devices["XMP"]


def rows(switches):
    """Heights shared by every cell, so that all six cells are equally tall."""
    nmos = max(n["w"] / n["ng"] for n, _ in switches.values())
    pmos = max(p["w"] / p["ng"] for _, p in switches.values())
    y = {"nmos": NMOS_Y}
    y["A"] = snap(NMOS_Y + nmos + 0.5)
    y["B"] = snap(y["A"] + 0.7)
    y["pmos"] = snap(y["B"] + 1.05)
    y["ntap"] = snap(y["pmos"] + pmos + 0.7)
    y["top"] = snap(y["ntap"] + 1.02)
    return y


def draw(name, nmos, pmos, y, out):
    cells = Devices()
    _, nmos_active, nmos_pins = cells.mos(f"{name}_mn", "nmos", nmos["w"], nmos["l"], nmos["ng"])
    _, pmos_active, pmos_pins = cells.mos(f"{name}_mp", "pmos", pmos["w"], pmos["l"], pmos["ng"])

    # place the ports right of the devices, A leftmost
    device_right = DEVICE_X + max(nmos_active.width(), pmos_active.width())
    x = {"A": 0.5}
    x["CK"] = snap(max(device_right + 0.7, x["A"] + PORT_PITCH))
    x["CKB"] = x["CK"] + PORT_PITCH
    x["B"] = x["CKB"] + PORT_PITCH
    width = snap(x["B"] + 0.6)
    top = y["top"]

    cells.tap(f"{name}_ptap", "ptap1", snap(width - 0.6))
    cells.tap(f"{name}_ntap", "ntap1", snap(width - 0.6))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "devices.gds")
        cells.layout.write(path)
        found = {cell.name: cell for cell in gdstk.read_gds(path).cells}

    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(found[f"{name}_mn"], (DEVICE_X, y["nmos"])))
    cell.add(gdstk.Reference(found[f"{name}_mp"], (DEVICE_X, y["pmos"])))
    cell.add(gdstk.Reference(found[f"{name}_ptap"], (0.3, 0.11)))
    cell.add(gdstk.Reference(found[f"{name}_ntap"], (0.3, y["ntap"])))

    # draw the rails over the taps, and the well
    rect(cell, "Metal1", 0, 0, width, RAIL)
    rect(cell, "Metal1", 0, y["ntap"] - 0.1, width, top)
    rect(cell, "NWell", 0, y["pmos"] - 0.9, width, top)

    # join the source and drain strips on two tracks between the devices
    stubs = {"A": [], "B": []}
    for kind, pins, base in (("nmos", nmos_pins, y["nmos"]), ("pmos", pmos_pins, y["pmos"])):
        strips = [pin for pin in pins if pin[0] != "g"]
        for index, (_, px, y0, y1) in enumerate(strips):
            net = "AB"[index % 2]
            px, y0, y1 = DEVICE_X + px, base + y0, base + y1
            stubs[net].append(px)
            track = y[net]
            if kind == "nmos":
                contact = snap(y1 - 0.05 - VIA)
                rect(cell, "Metal2", px - STUB, contact - VIA - 0.05, px + STUB, track + VIA + 0.05)
            else:
                contact = snap(y0 + 0.05 + VIA)
                rect(cell, "Metal2", px - STUB, track - VIA - 0.05, px + STUB, contact + VIA + 0.05)
            via(cell, "Via1", px, contact)
            via(cell, "Via1", px, track)
    half = TRACK_WIDTH / 2
    rect(cell, "Metal1", x["A"] - 0.2, y["A"] - half, max(stubs["A"]) + 0.2, y["A"] + half)
    rect(cell, "Metal1", min(stubs["B"]) - 0.2, y["B"] - half, x["B"] + 0.2, y["B"] + half)

    # run the gate straps out to CK and CKB
    for port, pins, base in (("CK", nmos_pins, y["nmos"]), ("CKB", pmos_pins, y["pmos"])):
        _, gx, y0, y1 = next(pin for pin in pins if pin[0] == "g")
        rect(cell, "Metal1", DEVICE_X + gx, base + y0, x[port] + 0.2, base + y1)
        y[port] = base + (y0 + y1) / 2

    # take the port strips up to the top edge and label them
    for port in ("A", "CK", "CKB", "B"):
        via(cell, "Via1", x[port], y[port])
        rect(cell, "Metal2", x[port] - PORT_WIDTH / 2, y[port] - 0.2, x[port] + PORT_WIDTH / 2, top)
        cell.add(gdstk.Label(port, (x[port], top - 0.4), layer=10, texttype=25))
    cell.add(gdstk.Label("VSS", (width / 2, RAIL / 2), layer=8, texttype=25))
    cell.add(gdstk.Label("VDD", (width / 2, top - 0.5), layer=8, texttype=25))

    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6 or abs(x1 - width) > 1e-6 or abs(y1 - top) > 1e-6:
        fail(f"{name} spans ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}), not its rails")
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(out / f"{name}.gds")
    strips = ", ".join(f"{port} x={x[port]:.2f}" for port in ("A", "CK", "CKB", "B"))
    print(f"layout/switches.py: wrote {out / name}.gds, {width:.2f} x {top:.2f} um, {strips}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout/switches.py OUT_FOLDER")
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    switches = {name: read_switch(name) for name in CELLS}
    y = rows(switches)
    for name, (nmos, pmos) in switches.items():
        draw(name, nmos, pmos, dict(y), out)


if __name__ == "__main__":
    main()
