# ------------------------------------------------------------------------------
# make_cases.py
# Synthetic GDS cases for checks/guard_rings.py
# ------------------------------------------------------------------------------
"""Writes the cases into the folder given as the only argument. Each case is a top cell "top"
that places primitives, each primitive placing a leaf core with the device, as the generators
and the kit's cores do. Sizes are in nm."""

import os
import sys
import klayout.db as db

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M1T, M2, M2T, VIA1 = (8, 0), (8, 25), (10, 0), (10, 25), (19, 0)
PRES, EMW = (128, 0), (33, 0)
RW = 400        # ring width
MARGIN = 600    # ring to core
GRID = 5        # one grid step


# ---- Layout helpers ----------------------------------------------------------

def new():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell("top")


def box(ly, cell, layer, x0, y0, x1, y1):
    cell.shapes(ly.layer(*layer)).insert(db.Box(x0, y0, x1, y1))


def label(ly, cell, text, x, y, layer=M1T):
    cell.shapes(ly.layer(*layer)).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def place(parent, child, x, y):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, y))))


# ---- Cores -------------------------------------------------------------------

def nmos_core(ly, name="core_n"):
    """One gate, 2 um wide and 0.5 um long, its box (0, 0)..(1500, 2000)."""
    c = ly.create_cell(name)
    box(ly, c, ACTIV, 0, 0, 1500, 2000)
    box(ly, c, POLY, 500, -200, 1000, 2200)
    return c


def rppd_core(ly):
    c = ly.create_cell("core_r")
    box(ly, c, POLY, 0, -400, 500, 4400)
    box(ly, c, PRES, 0, 0, 500, 4000)
    return c


def npn_core(ly):
    """An emitter, with a p+ base contact ring of its own that must not count as a tap ring."""
    c = ly.create_cell("core_q")
    box(ly, c, EMW, 600, 600, 900, 1500)
    for b in ring_boxes(300, 300, 1200, 1800, 200):
        box(ly, c, ACTIV, *b)
        box(ly, c, PSD, *b)
    return c


# ---- Rings -------------------------------------------------------------------

def ring_boxes(x0, y0, x1, y1, rw, gap=0):
    """Four sides around the inner box; a gap opens the bottom side at its middle."""
    mx = (x0 + x1) // 2
    bottom = [(x0 - rw, y0 - rw, x1 + rw, y0)] if not gap else \
        [(x0 - rw, y0 - rw, mx, y0), (mx + gap, y0 - rw, x1 + rw, y0)]
    return bottom + [(x0 - rw, y1, x1 + rw, y1 + rw), (x0 - rw, y0, x0, y1), (x1, y0, x1 + rw, y1)]


def ring(ly, cell, kind, x0, y0, x1, y1, gap=0, metal=True):
    """A ptap or ntap ring around the inner box, with Metal1 and a contact on each side."""
    for b in ring_boxes(x0, y0, x1, y1, RW, gap):
        box(ly, cell, ACTIV, *b)
        if kind == "p":
            box(ly, cell, PSD, *b)
        if metal:
            box(ly, cell, M1, *b)
            cx, cy = (b[0] + b[2]) // 2, (b[1] + b[3]) // 2
            box(ly, cell, CONT, cx - 80, cy - 80, cx + 80, cy + 80)
    if kind == "n":
        # The well as a ring too, 310 nm past the Activ on both edges, so the hole stays out of it
        for b in ring_boxes(x0 + 310, y0 + 310, x1 - 310, y1 - 310, RW + 620):
            box(ly, cell, NWELL, *b)


def primitive(ly, name, core, kinds="p", gap=0, w=1500, h=2000):
    """A primitive: the core at the origin and its own rings around it, the first kind
    innermost, 700 nm apart; kinds "" draws none."""
    p = ly.create_cell(name)
    place(p, core, 0, 0)
    for i, kind in enumerate(kinds):
        d = MARGIN + i * (RW + 700)
        ring(ly, p, kind, -d, -d, w + d, h + d, gap if i == 0 else 0)
    return p


def strap(ly, top, x, y, i=0, pin="vss"):
    """A pin on the bottom side of ring i (0 innermost) of the primitive placed at x, y: ring 0
    through Metal1, an outer ring through Metal2 and a via, so neither crosses the other."""
    d = MARGIN + i * (RW + 700)
    low = y - 2 * MARGIN - 3 * (RW + 700)
    if i == 0:
        box(ly, top, M1, x + 200, low, x + 600, y - d)
        label(ly, top, pin, x + 400, low + 100)
    else:
        box(ly, top, M2, x + 1000, low, x + 1400, y - d)
        box(ly, top, VIA1, x + 1110, y - d - RW + 110, x + 1290, y - d - 110)
        label(ly, top, pin, x + 1200, low + 100, M2T)


def write(ly, folder, name):
    ly.write(os.path.join(folder, name + ".gds"))


# ---- Cases -------------------------------------------------------------------

def case_closed(folder, gap, name):
    ly, top = new()
    place(top, primitive(ly, "prim", nmos_core(ly), gap=gap), 0, 0)
    strap(ly, top, 0, 0)
    write(ly, folder, name)


def case_kinds(folder, kinds, name, core="n"):
    """Rings of the given kinds (innermost first) around one nmos gate or one npn13G2
    emitter, each strapped to its pin: ptap to vss, ntap to vdd."""
    ly, top = new()
    c, w, h = (nmos_core(ly), 1500, 2000) if core == "n" else (npn_core(ly), 1500, 2100)
    place(top, primitive(ly, "prim", c, kinds, w=w, h=h), 0, 0)
    for i, kind in enumerate(kinds):
        strap(ly, top, 0, 0, i, "vss" if kind == "p" else "vdd")
    for pin, x in (("vss", -20000), ("vdd", -22000)):
        if pin not in ["vss" if k == "p" else "vdd" for k in kinds]:
            box(ly, top, M1, x, 0, x + 400, 400)
            label(ly, top, pin, x + 200, 200)
    write(ly, folder, name)


def case_neighbour(folder, ring_first, name):
    """Cell nb places devices with no ring, inside the ring of cell ra, a neighbour; the two
    are placed in either order."""
    ly, top = new()
    ra = ly.create_cell("ra")
    core = nmos_core(ly)
    place(ra, core, 0, 0)
    ring(ly, ra, "p", -MARGIN, -MARGIN, 6000 + MARGIN, 2000 + MARGIN)
    nb = primitive(ly, "nb", nmos_core(ly, "core_n2"), "")
    if ring_first:
        place(top, ra, 0, 0)
        place(top, nb, 4000, 0)
    else:
        place(top, nb, 4000, 0)
        place(top, ra, 0, 0)
    strap(ly, top, 0, 0)
    write(ly, folder, name)


def case_strap(folder, routed, name):
    """Two primitives with closed rings; the second one's ring is routed to vss or left alone."""
    ly, top = new()
    p = primitive(ly, "prim", rppd_core(ly), w=500, h=4000)
    place(top, p, 0, 0)
    place(top, p, 20000, 0)
    strap(ly, top, 0, 0)
    if routed:
        y = -MARGIN - RW - 2000
        box(ly, top, M1, 0, y, 20600, y + 400)
        box(ly, top, M1, 20200, y, 20600, -MARGIN)
    write(ly, folder, name)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    case_closed(folder, 0, "closed")
    case_closed(folder, GRID, "gap5")
    case_kinds(folder, "n", "ntap_nmos")
    case_kinds(folder, "np", "double_nmos")
    case_kinds(folder, "pn", "double_npn", core="q")
    case_kinds(folder, "p", "ptap_npn", core="q")
    case_neighbour(folder, True, "neighbour_ab")
    case_neighbour(folder, False, "neighbour_ba")
    case_strap(folder, True, "strap_routed")
    case_strap(folder, False, "strap_open")
    with open(os.path.join(folder, "garbled.gds"), "wb") as f:
        f.write(b"\x00\x06\x00\x02\x02\x58this is no stream")


if __name__ == "__main__":
    main(sys.argv[1])
