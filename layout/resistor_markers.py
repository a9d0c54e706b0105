"""Adds EXTBlock to the poly resistors that Magic wrote, and nSD to rhigh.

Magic's GDS writer leaves out both layers, so the kit's DRC deck and the
extraction would read an rhigh as rppd. Each marker copies the device's pSD,
which already encloses its poly by 0.18 um, as the kit's PCells draw it.
"""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            raise SystemExit(f"{path}: {cell.name} has no pSD")
        targets = [EXTBLOCK] + ([NSD] if kind == "rhigh" else [])
        for target in targets:
            cell.shapes(layout.layer(*target)).insert(implant)
        marked += 1
    layout.write(path)
    return marked


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: {mark(path)} resistor cells marked")
