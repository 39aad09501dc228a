# Counts the MOS gates of one cell in a GDS, flattened, and reports the template subcell it uses.
# Run with KLayout: klayout -b -r gds_devices.py -rd gds=CELL.gds -rd cell=CELL
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)


def main(path, name):
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(name):
        print(f"error: no cell {name} in {path}")
        return 1
    top = layout.cell(name)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    gates = (activ & poly).merged()
    print(f"devices {gates.count()}")
    for child in top.each_child_cell():
        cell = layout.cell(child)
        if cell.name.startswith("brdyn_tpl_"):
            strips = cell.shapes(layout.layer(*PSD)).size()
            print(f"template {cell.name} {strips}")
    return 0


gds = globals().get("gds")
cell = globals().get("cell")
if gds is None or cell is None:
    print("error: give -rd gds=FILE -rd cell=NAME")
    sys.exit(2)
sys.exit(main(gds, cell))
