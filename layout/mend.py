"""Mend the GDS that Magic writes for IHP rhigh resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    added = [layout.layer(*NSD), layout.layer(*EXTBLOCK)]

    # Copy each rhigh cell's pSD to nSD and EXTBlock, which Magic leaves out.
    # Keep the copy inside the guard ring, whose contacts must stay outside.
    mended = 0
    poly, body = layout.layer(*POLY), layout.layer(*POLYRES)
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        resistor = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).bbox()
        region = db.Region(cell.shapes(psd)) & db.Region(resistor.enlarged(200, 200))
        if region.is_empty():
            sys.exit(f"mend: {cell.name} has no pSD")
        for layer in added:
            cell.shapes(layer).insert(region)
        mended += 1
    if mended == 0:
        sys.exit(f"mend: no rhigh cell in {source}")

    layout.write(target)
    print(f"mend: {target}, {mended} rhigh cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: mend.py RAW.gds MENDED.gds")
    main(sys.argv[1], sys.argv[2])
