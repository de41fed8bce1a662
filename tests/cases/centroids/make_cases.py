# ------------------------------------------------------------------------------
# make_cases.py
# Synthetic GDS cases for checks/centroids.py
# ------------------------------------------------------------------------------

import os
import sys
import klayout.db as db

# GDS layers
ACTIV, POLY, CONT, M1, M1T, PRES = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (128, 0)
L, W, PITCH = 500, 2000, 1000  # gate length, width, finger pitch (nm)


# ---- Layout helpers ----------------------------------------------------------

def new():
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    return ly, top


def box(ly, top, layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*layer)).insert(db.Box(x0, y0, x1, y1))


def label(ly, top, text, x, y):
    top.shapes(ly.layer(*M1T)).insert(db.Text(text, db.Trans(db.Vector(x, y))))


# ---- MOS rows ----------------------------------------------------------------

# Source/drain net of each region. A drain must lie between two fingers of one device, so
# some orders can't share one strip.
def sides(order):
    n = len(order)
    for start in "DS":
        nets = []
        ok = True
        for k in range(n + 1):
            drain = (k % 2 == 0) == (start == "D")
            left = order[k - 1] if k > 0 else None
            right = order[k] if k < n else None
            devs = {c for c in (left, right) if c}
            if drain and len(devs) != 1:
                ok = False
                break
            nets.append("d_" + devs.pop().lower() if drain else "s")
        if ok:
            return nets
    raise ValueError("order %s can't lie on one strip" % order)


# Row of fingers on one Activ strip (order "ABBA"), moves as {finger index: dx nm}
def mos(path, order, moves=None, names=None, unnamed=None):
    moves = moves or {}
    names = names or {}
    ly, top = new()
    n = len(order)
    xs = [i * PITCH + moves.get(i, 0) for i in range(n)]
    box(ly, top, ACTIV, -PITCH // 2 - 300, 0, xs[-1] + PITCH // 2 + 300, W)

    rename = lambda net: net[:-1] + names.get(net[-1].upper(), net[-1].upper()).lower() if net != "s" else net
    for i, (d, x) in enumerate(zip(order, xs)):
        box(ly, top, POLY, x - L // 2, -200, x + L // 2, W + 800)
        box(ly, top, CONT, x - 80, W + 400, x + 80, W + 560)
        box(ly, top, M1, x - 150, W + 330, x + 150, W + 630)
        if i != unnamed:
            label(ly, top, rename("g_" + d.lower()), x, W + 480)

    # Source/drain pads
    bounds = [xs[0] - PITCH // 2] + [(a + b) // 2 for a, b in zip(xs, xs[1:])] + [xs[-1] + PITCH // 2]
    for cx, net in zip(bounds, sides(order)):
        box(ly, top, CONT, cx - 80, W // 2 - 80, cx + 80, W // 2 + 80)
        box(ly, top, M1, cx - 120, W // 2 - 120, cx + 120, W // 2 + 120)
        label(ly, top, rename(net), cx, W // 2)
    ly.write(path)


V1, M2 = (19, 0), (10, 0)


# ---- rppd rows ---------------------------------------------------------------

# Series rppd bodies, one a slot (order "-ABBA-", '-' a dummy on bn)
def rppd(path, order, moves=None):
    moves = moves or {}
    ly, top = new()
    LB, WB = 5000, 1000
    slots = {}
    for i, d in enumerate(order):
        x = i * 2000 + moves.get(i, 0)
        box(ly, top, PRES, x, 0, x + WB, LB)
        for y0, y1 in ((-400, 0), (LB, LB + 400)):
            box(ly, top, POLY, x, y0, x + WB, y1)
            box(ly, top, CONT, x + 420, (y0 + y1) // 2 - 80, x + 580, (y0 + y1) // 2 + 80)
        slots.setdefault(d, []).append(x)

    # Each resistor's Metal2 bridges run on a level of its own, so no two resistors touch.
    level = 0
    for d, xs in sorted(slots.items()):
        if d == "-":
            for x in xs:
                box(ly, top, M1, x + 300, -350, x + 700, -50)
                label(ly, top, "bn", x + 500, -200)
                box(ly, top, M1, x + 300, LB + 50, x + 700, LB + 350)
                label(ly, top, "bn", x + 500, LB + 200)
            continue
        level += 1
        # Body j enters at its bottom when j is even, at its top when odd.
        for j, x in enumerate(xs):
            for end in ("b", "t"):
                first = j == 0 and end == "b"
                last = j == len(xs) - 1 and end == ("t" if j % 2 == 0 else "b")
                yh = -200 if end == "b" else LB + 200
                if first or last:
                    box(ly, top, M1, x + 300, yh - 150, x + 700, yh + 150)
                    label(ly, top, d.lower() + ("1" if first else "2"), x + 500, yh)
                    continue
                # Stub, Via1 and Metal2 at this resistor's level
                ylev = yh - 1000 * level if end == "b" else yh + 1000 * level
                box(ly, top, M1, x + 350, min(yh, ylev) - 150, x + 650, max(yh, ylev) + 150)
                box(ly, top, V1, x + 400, ylev - 100, x + 600, ylev + 100)
                box(ly, top, M2, x + 350, ylev - 150, x + 650, ylev + 150)

        # Bridges between neighbours
        for j in range(len(xs) - 1):
            end = "t" if j % 2 == 0 else "b"
            yh = -200 if end == "b" else LB + 200
            ylev = yh - 1000 * level if end == "b" else yh + 1000 * level
            box(ly, top, M2, xs[j] + 350, ylev - 150, xs[j + 1] + 650, ylev + 150)
    ly.write(path)


EMW = (33, 0)


# ---- npn grids ---------------------------------------------------------------

# npn13G2-like devices on a grid, rows top first ("AB/BA"). The collector and base strips lie
# 1.01..1.25 um above and 1.02..1.26 um below the emitter centre, as the kit's core draws them.
def npn(path, grid, moves=None):
    moves = moves or {}
    ly, top = new()
    rows = grid.split("/")
    for r, row in enumerate(rows):
        for c, d in enumerate(row):
            x = c * 7000 + moves.get((r, c), 0)
            y = (len(rows) - 1 - r) * 8000
            s = d.lower()
            box(ly, top, EMW, x - 35, y - 450, x + 35, y + 450)
            for (y0, y1, net) in ((-785, 770, "e_" + s), (1010, 1250, "c_" + s), (-1260, -1020, "b_" + s)):
                box(ly, top, M1, x - 350, y + y0, x + 350, y + y1)
                label(ly, top, net, x, y + (y0 + y1) // 2)
    ly.write(path)


# ---- Cases -------------------------------------------------------------------

def main(out):
    os.makedirs(out, exist_ok=True)
    p = lambda n: os.path.join(out, n + ".gds")
    mos(p("abba"), "ABBA")
    mos(p("abba_move5"), "ABBA", moves={0: -5})        # one A finger one grid step left: 2.5 nm
    mos(p("abba_move1"), "ABBA", moves={0: -1})        # one database unit: 0.5 nm, inside
    mos(p("abba_swapped"), "ABBA", moves={0: -5}, names={"A": "B", "B": "A"})
    mos(p("aabb"), "AABB")
    # Three devices, then the same layout with A and C swapped
    mos(p("abc_worst_last"), "ABBCCA", moves={1: -10, 3: -20})
    mos(p("abc_worst_first"), "ABBCCA", moves={1: -10, 3: -20}, names={"A": "C", "C": "A"})
    mos(p("unnamed"), "ABBA", unnamed=1)
    mos(p("single"), "AA")
    rppd(p("rppd_abba"), "-ABBA-")
    rppd(p("rppd_move5"), "-ABBA-", moves={1: -5})     # one body of A one grid step: 2.5 nm
    npn(p("npn_quad"), "AB/BA")
    npn(p("npn_move5"), "AB/BA", moves={(0, 0): -5})   # one of A's two emitters one grid step
    ly, top = new()
    ly.write(p("empty"))
    with open(os.path.join(out, "garbled.gds"), "w") as f:
        f.write("not a GDS file\n")


if __name__ == "__main__":
    main(sys.argv[1])
