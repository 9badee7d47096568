"""Add EXTBlock (111/0) over every rppd in a GDS that Magic wrote."""

import sys

import klayout.db as db


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(5, 0)
    body = layout.layer(128, 0)
    ext_block = layout.layer(111, 0)

    # Magic reads the GDS cell by cell, so the layer goes into each rppd cell.
    found = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        # Magic writes the body on its own layer and only the heads on GatPoly.
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        region = (bodies + heads).merged().sized(180).merged()
        # close the gaps between neighbouring bars as Magic's own rule does
        region = region.sized(155).sized(-155)
        cell.shapes(ext_block).insert(region)
        found += 1
    if not found:
        sys.exit("no rppd found in " + source)
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
