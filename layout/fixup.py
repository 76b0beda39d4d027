"""Adds the implant layers that Magic leaves out of its rhigh resistors to a GDS, in place.

Magic writes rhigh without EXTBlock (111/0) and nSD (7/0). Both are drawn here, in every cell
that Magic's rhigh generator made, over the resistor's poly (PolyRes 128/0 and the GatPoly heads touching it) grown by 0.18 um (Rhi.c), as
the kit's own rhigh PCell draws them."""
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
ADDED = [(7, 0), (111, 0)]
GROW_NM = 180


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    added = [layout.layer(*pair) for pair in ADDED]
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(body)
        implant = (body + heads).merged().sized(int(GROW_NM / (layout.dbu * 1000)))
        for layer in added:
            cell.shapes(layer).insert(implant)
        count += 1
    layout.write(path)
    print(f"{path}: EXTBlock and nSD added to {count} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: fixup.py LAYOUT.gds")
    main(sys.argv[1])
