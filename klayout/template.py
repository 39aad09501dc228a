# Writes the brdyn row template: one cell a width in sites, holding the full-width pSD strips that
# Magic cannot draw. Run with KLayout: klayout -b -r template.py -rd out=FILE.gds [-rd sites=N]
import sys

import klayout.db as db

SITE = 0.48
PSD = (14, 0)

# PSD STRIPS, BOTTOM AND TOP
STRIPS = [(-0.18, 0.18), (1.76, 3.60)]
OVERHANG = 0.07


def template(layout, sites):
    cell = layout.create_cell(f"brdyn_tpl_{sites}")
    layer = layout.layer(*PSD)
    width = sites * SITE
    for bottom, top in STRIPS:
        cell.shapes(layer).insert(db.DBox(-OVERHANG, bottom, width + OVERHANG, top))


def main(out, most):
    layout = db.Layout()
    # Magic copies the cells' records into its own GDS unchanged, so the database unit must be its own
    layout.dbu = 0.001
    for sites in range(1, most + 1):
        template(layout, sites)
    layout.write(out)
    print(f"template: {most} widths in {out}")
    return 0


out = globals().get("out")
if out is None:
    print("error: give -rd out=FILE.gds")
    sys.exit(2)
sys.exit(main(out, int(globals().get("sites", "32"))))
