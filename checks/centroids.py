#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# centroids.py
# Centroid match of the devices of a GDS cell
# ------------------------------------------------------------------------------
"""Centroids of the matched devices of a primitive, from its GDS.

For every device of the cell it takes the area of what matches (a MOS gate: GatPoly over Activ;
an rppd body: PolyRes; an npn13G2 emitter: EmWind) and finds, by connectivity through the
layout's own wiring and labels, which device each piece belongs to:
  - a MOS finger belongs to the device named by its gate net and its two source/drain nets;
    fingers whose gate and both source/drain nets are one net (shorted dummies) are left out;
  - an rppd body belongs to the resistor whose chain of bodies it is in, the chain following
    unlabelled nets from one labelled net to another; bodies with both heads on one net (shorted
    dummies) are left out;
  - an npn13G2 emitter belongs to the device named by its collector, base and emitter nets, read
    on Metal1 at the emitter and at the kit core's collector and base strips (1.13 um above and
    1.14 um below the emitter's centre in the kit's npn13G2 PCell).
It prints each device's area-weighted centroid and the largest difference between any two
devices' centroids, in x and in y. A common-centroid cell passes when that difference is under
half the 5 nm grid step in both x and y (2.5 nm): on the grid the centroids are one point. So a
one-step (5 nm) move of one finger of a two-finger device, which moves its centroid 2.5 nm,
fails.

usage: checks/centroids.py LAYOUT.gds [CELL] [--report]
  --report: print the offsets of a cell that is not meant to be common-centroid; exit 0 unless
            the cell can't be read.
Exit 0: pass (or --report); 1: not common-centroid; 2: the check could not run (missing or
garbled layout, no devices, a device net without a name, no klayout.db). Run with a Python that
has klayout.db.
"""

import os
import sys

LIMIT_NM = 2.5  # half the 5 nm grid step

# SG13G2 GDS layers
L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "polyres": (128, 0), "emwind": (33, 0),
}

# Label layers
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}


class CannotRun(Exception):
    pass


# ---- Layout and connectivity -------------------------------------------------

def load(path, cell):
    try:
        import klayout.db as db
    except ImportError as e:
        raise CannotRun("no klayout.db in %s: %s" % (sys.executable, e))
    if not os.path.isfile(path):
        raise CannotRun("no layout %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise CannotRun("cannot read %s: %s" % (path, str(e).splitlines()[0]))
    if cell:
        top = ly.cell(cell)
        if top is None:
            raise CannotRun("%s holds no cell %s" % (path, cell))
    else:
        tops = list(ly.top_cells())
        if len(tops) != 1:
            raise CannotRun("%s has %d top cells; name one" % (path, len(tops)))
        top = tops[0]
    return db, ly, top


# Connectivity of the wiring stack and source/drain Activ
def netlister(db, ly, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for k, (a, b) in L.items():
        idx = ly.find_layer(a, b)
        lay[k] = l2n.make_layer(idx, k) if idx is not None else l2n.make_layer(k)
    sd = lay["activ"] - lay["poly"]
    l2n.register(sd, "sd")

    # EmWind and PolyRes are read as areas only, so they stay out of the stack.
    stack = ["poly", "cont", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]
    for k in stack:
        l2n.connect(lay[k])
    l2n.connect(sd)
    l2n.connect(sd, lay["cont"])
    for a, b in zip(stack, stack[1:]):
        l2n.connect(lay[a], lay[b])
    for k, (a, b) in TEXTS.items():
        idx = ly.find_layer(a, b)
        if idx is not None:
            t = l2n.make_text_layer(idx, k + "_text")
            l2n.connect(lay[k], t)
    l2n.extract_netlist()
    return l2n, lay, sd


# Net under a point (nm), or None
def net_at(db, l2n, layer, x, y):
    return l2n.probe_net(layer, db.DPoint(x / 1000.0, y / 1000.0))


# Two pieces under one label count as one net, because LVS joins them by name.
def same(a, b):
    return a.cluster_id == b.cluster_id or (a.name and a.name == b.name)


def name_of(net):
    return net.name if net.name else None


# Area-weighted centroid
def centroid_of(polys):
    a = sx = sy = 0.0
    for p in polys:
        # Non-box polygons are split into trapezoids, which are rectangles for Manhattan shapes.
        for box in p.decompose_trapezoids() if not p.is_box() else [p]:
            ba = box.area()
            bc = box.bbox().center()
            a += ba
            sx += ba * bc.x
            sy += ba * bc.y
    if a == 0:
        raise CannotRun("a device with no area")
    return sx / a, sy / a, a


# ---- Devices -----------------------------------------------------------------

# MOS fingers by gate and source/drain nets
def mos_devices(db, l2n, lay, sd):
    gates = (lay["poly"] & lay["activ"]).merged()
    devs = {}
    for g in gates.each():
        b = g.bbox()
        cy = (b.bottom + b.top) // 2
        gnet = net_at(db, l2n, lay["poly"], b.center().x, cy)
        lnet = net_at(db, l2n, sd, b.left - 20, cy)
        rnet = net_at(db, l2n, sd, b.right + 20, cy)
        if gnet is None or lnet is None or rnet is None:
            raise CannotRun("gate at (%.3f, %.3f) um: no net on its gate or a side" % (b.center().x / 1e3, cy / 1e3))
        names = [name_of(n) for n in (gnet, lnet, rnet)]
        if same(gnet, lnet) and same(gnet, rnet):
            continue  # a shorted dummy
        if None in names:
            raise CannotRun("gate at (%.3f, %.3f) um: a net without a name (%s)"
                            % (b.center().x / 1e3, cy / 1e3, "/".join(n or "?" for n in names)))
        key = "%s:%s" % (names[0], ",".join(sorted(names[1:])))
        devs.setdefault(key, []).append(g)
    return devs


# rppd bodies chained into resistors
def rppd_devices(db, l2n, lay):
    bodies = lay["polyres"].merged()
    edges = []
    for body in bodies.each():
        b = body.bbox()
        cx = b.center().x
        # Heads are GatPoly beyond the short ends
        if b.height() >= b.width():
            ends = [(cx, b.bottom - 20), (cx, b.top + 20)]
        else:
            ends = [(b.left - 20, b.center().y), (b.right + 20, b.center().y)]
        nets = [net_at(db, l2n, lay["poly"], x, y) for x, y in ends]
        if None in nets:
            raise CannotRun("rppd body at (%.3f, %.3f) um: a head with no net" % (cx / 1e3, b.center().y / 1e3))
        if same(nets[0], nets[1]):
            continue  # a shorted dummy
        edges.append((nets[0], nets[1], body))

    # Chains through unnamed nets
    parent = list(range(len(edges)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    by_net = {}
    for i, (n1, n2, _) in enumerate(edges):
        for n in (n1, n2):
            if not n.name:
                by_net.setdefault(n.cluster_id, []).append(i)
    for ids in by_net.values():
        for j in ids[1:]:
            parent[find(j)] = find(ids[0])

    devs = {}
    groups = {}
    for i in range(len(edges)):
        groups.setdefault(find(i), []).append(i)
    for ids in groups.values():
        named = sorted({n.name for i in ids for n in edges[i][:2] if n.name})
        if not named:
            raise CannotRun("a chain of rppd bodies reaches no labelled net")
        devs.setdefault("-".join(named), []).extend(edges[i][2] for i in ids)
    return devs


# Collector and base Metal1 strips of the kit's npn13G2 core, from the emitter centre (nm)
NPN_C_DY, NPN_B_DY = 1130, -1140


# npn emitters by collector, base and emitter nets
def npn_devices(db, l2n, lay):
    devs = {}
    for em in lay["emwind"].merged().each():
        c = em.bbox().center()
        nets = [net_at(db, l2n, lay["m1"], c.x, c.y + dy) for dy in (NPN_C_DY, NPN_B_DY, 0)]
        names = [n.name if n is not None else None for n in nets]
        if None in names:
            raise CannotRun("emitter at (%.3f, %.3f) um: no named net on its %s" % (
                c.x / 1e3, c.y / 1e3, "/".join(t for t, n in zip(("collector", "base", "emitter"), names) if n is None)))
        devs.setdefault("c=%s,b=%s,e=%s" % tuple(names), []).append(em)
    return devs


# ---- Check -------------------------------------------------------------------

def check(path, cell):
    db, ly, top = load(path, cell)
    if ly.dbu != 0.001:
        raise CannotRun("database unit %g um, not 0.001" % ly.dbu)
    l2n, lay, sd = netlister(db, ly, top)
    if not lay["polyres"].is_empty():
        kind, devs = "rppd body", rppd_devices(db, l2n, lay)
    elif not lay["emwind"].is_empty():
        kind, devs = "emitter", npn_devices(db, l2n, lay)
    else:
        kind, devs = "gate", mos_devices(db, l2n, lay, sd)

    if len(devs) < 2:
        raise CannotRun("found %d matched device(s) in %s; a centroid check needs two or more" % (len(devs), top.name))
    cents = {k: centroid_of(v) for k, v in sorted(devs.items())}
    keys = sorted(cents)

    # Largest difference over every pair
    dx = dy = 0.0
    worst = None
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            ddx = abs(cents[a][0] - cents[b][0])
            ddy = abs(cents[a][1] - cents[b][1])
            if max(ddx, ddy) > max(dx, dy) or worst is None:
                worst = (a, b)
            dx, dy = max(dx, ddx), max(dy, ddy)
    return top.name, kind, cents, dx, dy, worst


def main(argv):
    args = [a for a in argv[1:] if not a.startswith("--")]
    report = "--report" in argv
    if len(args) not in (1, 2) or any(a not in ("--report",) for a in argv[1:] if a.startswith("--")):
        sys.stderr.write(__doc__)
        return 2
    path = args[0]
    cell = args[1] if len(args) == 2 else None
    try:
        name, kind, cents, dx, dy, worst = check(path, cell)
    except CannotRun as e:
        print("ERROR %s: %s" % (cell or os.path.basename(path), e))
        return 2
    for k, (x, y, a) in cents.items():
        print("  %s %s: centroid (%.4f, %.4f) um, %.4f um2" % (name, k, x / 1e3, y / 1e3, a / 1e6))
    ok = dx < LIMIT_NM and dy < LIMIT_NM
    what = "%d devices by %s area; largest centroid difference dx %.4f um, dy %.4f um (%s vs %s)" % (
        len(cents), kind, dx / 1e3, dy / 1e3, worst[0], worst[1])
    if report:
        print("REPORT %s: %s; %s" % (name, "common-centroid" if ok else "not common-centroid", what))
        return 0
    print("%s %s: %s; limit under %.4f um" % ("PASS" if ok else "FAIL", name, what, LIMIT_NM / 1e3))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
