# Plate capacitor layouts: CR1 and CR2 of one half, each a cell that sits over its two switches

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from arrays import CUT, JOG_FAR, JOG_HEIGHT, PLATE, ROW_GAP, VIA_FAR, VIA_NEAR, Drawing, kit_cells, snap, top_metal
from core import read_spice, value_um

CELLS = ["plate_r1", "plate_r2"]
PORTS = ["PLATE", "VSS"]
LABEL = (50, 25)

# The top plate comes down at the left: TopMetal1 out past the bottom plate,
# TopVia1 onto a Metal5 island 0.25 um from the bottom plate, Via4 to a Metal4
# pad that reaches the cell's bottom edge, where the filter joins it to the
# switches' plate strap.
ISLAND_NEAR = 0.85
ISLAND_FAR = 1.47
PAD_X = -(ISLAND_NEAR + ISLAND_FAR) / 2
PAD_WIDTH = 0.4
PAD_DROP = 1.0
# The bottom plate reaches VSS through a Metal5 strip along its top, where the
# filter drops a via at whatever place its own columns leave free.
VSS_STRIP = 1.0


def fail(message):
    sys.exit(f"layout/plates.py: {message}")


def read_plate(name):
    path = f"cells/{name}.spice"
    cell = read_spice(path).get(name)
    if cell is None or cell["ports"] != PORTS:
        fail(f"{path} has no subcircuit {name} with ports {' '.join(PORTS)}")
    sides = []
    for instance, nodes, model, params in cell["elements"]:
        if model != "cap_cmim" or nodes != PORTS or params["w"] != params["l"]:
            fail(f"{path}: {instance} must be a square cap_cmim from PLATE to VSS")
        sides.append(value_um(params["w"]))
    if not sides:
        fail(f"{path} has no capacitor")
    return sides


def draw(name, sides, kit):
    """MIMs in a row from x = 0 with their bottoms on y = 0, largest first"""
    cell = gdstk.Cell(name)
    sides = sorted(sides, reverse=True)
    x, boxes = 0.0, []
    for side in sides:
        unit = kit[f"cmim_{side:.3f}".replace(".", "p")]
        cell.add(gdstk.Reference(unit, (x, 0.0)))
        (tx0, ty0), (tx1, ty1) = top_metal(unit)
        boxes.append((x + tx0, ty0, x + tx1, ty1))
        x = snap(x + side + ROW_GAP)
    right = x - ROW_GAP
    height = max(sides)
    drawing = Drawing(cell)

    # bottom plates joined, with the VSS strip along their top
    drawing.rect("Metal5", -PLATE, -PLATE, right + PLATE, height + PLATE)
    drawing.rect("Metal5", -PLATE, height + PLATE - 0.1, right + PLATE, height + PLATE + VSS_STRIP)
    cell.add(gdstk.Label("VSS", (snap(right / 2), snap(height + PLATE + VSS_STRIP / 2)), layer=67, texttype=25))

    # top plates joined by one TopMetal1 strip along their bottoms, out to the island
    strip_low = max(box[1] for box in boxes)
    drawing.rect("TopMetal1", -JOG_FAR, strip_low, max(box[2] for box in boxes), strip_low + JOG_HEIGHT)
    via_y = snap(strip_low + JOG_HEIGHT / 2)
    drawing.rect("TopVia1", -VIA_FAR, via_y - CUT / 2, -VIA_NEAR, via_y + CUT / 2)
    drawing.rect("Metal5", -ISLAND_FAR, via_y - 0.31, -ISLAND_NEAR, via_y + 0.31)
    drawing.via("Via4", PAD_X, via_y)
    drawing.rect("Metal4", PAD_X - PAD_WIDTH / 2, -PLATE - PAD_DROP, PAD_X + PAD_WIDTH / 2, via_y + 0.2)
    cell.add(gdstk.Label("PLATE", (snap(PAD_X), snap(-PLATE - PAD_DROP + 0.2)), layer=LABEL[0], texttype=LABEL[1]))
    return cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout/plates.py OUT_FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    plates = {name: read_plate(name) for name in CELLS}
    kit = kit_cells(sorted({side for sides in plates.values() for side in sides}))
    for name, sides in plates.items():
        cell = draw(name, sides, kit)
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        out = folder / f"{name}.gds"
        library.write_gds(out)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"layout/plates.py: wrote {out}, {len(sides)} MIMs, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
