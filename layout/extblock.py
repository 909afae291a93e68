"""Adds EXTBlock (111/0) over every rppd of a GDS from Magic, which writes rppd without it."""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    # An rppd is the pSD box that its generator draws around the resistor's poly; rsil has
    # no pSD and already carries EXTBlock.
    count = 0
    for cell in layout.each_cell():
        resistors = db.Region(cell.shapes(polyres))
        if resistors.is_empty():
            continue
        blocks = db.Region(cell.shapes(psd)).merged().interacting(resistors)
        for polygon in blocks.each():
            cell.shapes(extblock).insert(polygon)
            count += 1
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    print(f"{sys.argv[2]}: EXTBlock over {add_extblock(sys.argv[1], sys.argv[2])} rppd")
