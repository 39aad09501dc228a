# Prints the template numbers of one cell in a GDS, in um: boundary, and the y ranges that Metal1, Activ,
# pSD and NWell show at the cell's two sides, with how far pSD and NWell reach past them.
# Run with KLayout: klayout -b -r template_numbers.py -rd gds=FILE.gds -rd cell=NAME
import sys

import klayout.db as db

LAYERS = {"metal1": (8, 0), "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0)}
BOUNDARY = (189, 4)


def ranges(region, x, dbu):
    # y ranges of the region on a vertical line through x
    probe = db.Region(db.Box(x - 1, -10**7, x + 1, 10**7))
    spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (region & probe).merged().each())
    return " ".join(f"{bottom * dbu:.3f}:{top * dbu:.3f}" for bottom, top in spans) or "none"


def main(path, name):
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(name):
        print(f"error: no cell {name} in {path}")
        return 1
    top = layout.cell(name)
    dbu = layout.dbu
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    if boundary.empty():
        print(f"error: {name} has no prBoundary")
        return 1
    print(f"width = {boundary.width() * dbu:.3f}")
    print(f"height = {boundary.height() * dbu:.3f}")
    for label, layer in LAYERS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        print(f"{label}_left = {ranges(region, boundary.left + 2, dbu)}")
        print(f"{label}_right = {ranges(region, boundary.right - 2, dbu)}")
        if label in ("psd", "nwell") and not region.is_empty():
            box = region.bbox()
            print(f"{label}_overhang = {(boundary.left - box.left) * dbu:.3f} {(box.right - boundary.right) * dbu:.3f}")
    return 0


gds = globals().get("gds")
cell = globals().get("cell")
if gds is None or cell is None:
    print("error: give -rd gds=FILE -rd cell=NAME")
    sys.exit(2)
sys.exit(main(gds, cell))
