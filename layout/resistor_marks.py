"""Adds the implant marks that Magic leaves out of its GDS around rppd and rhigh resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
MARKS = {"rppd": [EXTBLOCK], "rhigh": [EXTBLOCK, NSD]}


def add_marks(path):
    """Copies each resistor cell's pSD onto EXTBlock, and for rhigh onto nSD too, as the kit's
    PCells draw them. Returns the number of resistor cells marked."""
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in MARKS:
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            raise ValueError(f"{cell.name} has no pSD to copy")
        for mark in MARKS[kind]:
            target = cell.shapes(layout.layer(*mark))
            target.clear()
            target.insert(region)
        marked += 1
    if not marked:
        raise ValueError(f"{path} has no rppd or rhigh cell")
    layout.write(path)
    return marked


if __name__ == "__main__":
    for name in sys.argv[1:]:
        print(f"{name}: marks added to {add_marks(name)} resistor cells")
