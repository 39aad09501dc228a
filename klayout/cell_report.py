import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
BOUNDARY = (189, 4)
METAL1_TEXT = (8, 25)
NWELL = (31, 0)
SIDE_LAYERS = {"metal1": (8, 0), "activ": ACTIV, "psd": PSD, "nwell": NWELL}

# the rails reach 0.22 um past the boundary's bottom and top, and only NWell and pSD reach past its sides
RAIL = 0.22
OVERHANGING = {PSD, NWELL, BOUNDARY}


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
    texts = top.shapes(layout.layer(*METAL1_TEXT)).each()
    labels = sorted({shape.text_string for shape in texts if shape.is_text()})
    print(f"labels = {' '.join(labels) or 'none'}")

    # SIDES
    boundary = flat(layout, top, BOUNDARY).bbox()
    if boundary.empty():
        print(f"error: {name} has no prBoundary")
        return 1
    print(f"width = {boundary.width() * dbu:.3f}")
    print(f"height = {boundary.height() * dbu:.3f}")
    allowed = boundary.enlarged(0, round(RAIL / dbu))
    outside = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in OVERHANGING:
            continue
        shapes = db.Region(top.begin_shapes_rec(index))
        if (shapes - db.Region(allowed)).count() > 0:
            outside.append(f"{info.layer}/{info.datatype}")
    print(f"outside = {' '.join(outside) or 'none'}")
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
