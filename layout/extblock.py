# -----------------------------------------------------------------------------
# extblock.py   EXTBlock on the rppd contact ends of Magic's GDS
# -----------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and without it the resistor is
# no device in LVS. The block is drawn over the resistor's whole pSD, so that
# it covers the body and both contact ends.

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            sys.exit(f"extblock: {cell.name} has no pSD")
        cell.shapes(extblock).insert(implant.merged())
        count += 1
    if count == 0:
        sys.exit(f"extblock: no rppd cell in {source}")
    layout.write(target)
    print(f"extblock: {count} rppd cell(s) marked")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
