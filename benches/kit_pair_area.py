# ------------------------------------------------------------------------------
# kit_pair_area.py
# Drawn-shape box area of GDS cells
# ------------------------------------------------------------------------------
"""Area of a cell as signoff's LVS figure `area_um2` gives it for the project's cells: the
bounding box of every drawn shape in the GDS, texts left out. Prints "NAME_area_um2 = N" for each
GDS given. Used for the kit-drawn devices of benches/kit_pair_area.tcl; tests/handcalc.test holds
this measure against signoff's figure on nmos_ref.

usage: python3 benches/kit_pair_area.py FILE.gds ...
"""

import os
import sys
import klayout.db as db


# Box of every drawn shape, texts left out
def area_um2(path):
    ly = db.Layout()
    ly.read(path)
    tops = list(ly.top_cells())
    if len(tops) != 1:
        raise SystemExit("kit_pair_area: %s has %d top cells" % (path, len(tops)))
    box = db.Box()
    for li in ly.layer_indexes():
        it = tops[0].begin_shapes_rec(li)
        it.shape_flags = db.Shapes.SAll - db.Shapes.STexts
        box += db.Region(it).bbox()
    if box.empty():
        raise SystemExit("kit_pair_area: %s has no shapes" % path)
    return box.width() * box.height() * ly.dbu * ly.dbu


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    for f in sys.argv[1:]:
        print("%s_area_um2 = %.4f" % (os.path.splitext(os.path.basename(f))[0], area_um2(f)))
