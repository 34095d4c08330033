# ============================================================================
# extblock.py    EXTBlock over the rppd resistors of a Magic GDS
# ============================================================================

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# pSD overlap of the heads, as the kit's own rppd cell draws it
OVERLAP = 0.18


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    if layout.top_cell() is None or layout.top_cell().bbox().empty():
        raise SystemExit(f"error: {source} holds no drawn cell")
    block = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        shapes = db.Region()
        for layer in (GATPOLY, POLYRES):
            index = layout.find_layer(*layer)
            if index is not None:
                shapes += db.Region(cell.shapes(index))
        if shapes.is_empty():
            raise SystemExit(f"error: {cell.name} holds no resistor poly")
        grown = db.Region(shapes.bbox()).sized(int(round(OVERLAP / layout.dbu)))
        cell.shapes(block).insert(grown)
        count += 1
    layout.write(target)
    print(f"EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py IN.gds OUT.gds")
    add_extblock(sys.argv[1], sys.argv[2])
