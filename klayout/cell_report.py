# Reports one cell of a GDS, flattened, as "name = value" lines in um: its MOS gates, the template
# subcell it places, its boundary, and the y ranges that Metal1, Activ, pSD and NWell show at its two
# sides, with how far pSD and NWell reach past them.
# Run with KLayout: klayout -b -r cell_report.py -rd gds=FILE.gds -rd cell=NAME
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
BOUNDARY = (189, 4)
SIDE_LAYERS = {"metal1": (8, 0), "activ": ACTIV, "psd": PSD, "nwell": (31, 0)}


def flat(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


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

    # DEVICES AND TEMPLATE
    gates = flat(layout, top, ACTIV) & flat(layout, top, GATPOLY)
    print(f"devices = {gates.merged().count()}")
    template = "none"
    for child in top.each_child_cell():
        cell = layout.cell(child)
        if cell.name.startswith("brdyn_tpl_"):
            template = f"{cell.name} {cell.shapes(layout.layer(*PSD)).size()}"
    print(f"template = {template}")

    # SIDES
    boundary = flat(layout, top, BOUNDARY).bbox()
    if boundary.empty():
        print(f"error: {name} has no prBoundary")
        return 1
    print(f"width = {boundary.width() * dbu:.3f}")
    print(f"height = {boundary.height() * dbu:.3f}")
    for label, layer in SIDE_LAYERS.items():
        region = flat(layout, top, layer)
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
