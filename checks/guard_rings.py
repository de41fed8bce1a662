#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# guard_rings.py
# Every device inside its own closed tap ring, every ring strapped through metal
# ------------------------------------------------------------------------------
"""Guard rings of a GDS layout.

Devices are MOS gates (GatPoly over Activ, pmos where they lie in NWell), rppd bodies (PolyRes)
and npn13G2 emitters (EmWind). A device belongs to the cell that places it: a device drawn in
a leaf cell (a cell with no instances of its own, such as a kit core) belongs to each cell that
places that leaf; a device drawn in a cell with instances belongs to that cell. Each such
owner, at every place it is instantiated, is judged on two rules:

  ring   The owner draws, itself or in a subcell of its own that holds no device, a closed tap
         ring of each required type whose hole holds every one of its devices of that kind:
         ptap (Activ in pSD, out of NWell) around nmos gates, rppd bodies and npn13G2 emitters;
         ntap (Activ in NWell, out of pSD) around pmos gates and npn13G2 emitters. A ring drawn
         by another cell (a neighbour's, a parent's, a block-wide one) does not count, nor does
         the diffusion of a kit core.
  strap  Every closed ring of the owners and of the cells that draw rings alone reaches a pin
         of the top cell through Activ of its own ring, contacts, metal and vias only: a ptap
         ring a pin named in --vss, an ntap ring a pin named in --supply. The substrate and
         the wells are left out of the trace, so a ring joined to vss only through the
         substrate (as Magic's extraction joins every ptap) fails.

It prints one line a judged cell instance and a last line with the counts.

usage: checks/guard_rings.py LAYOUT.gds [CELL] [--vss NAMES] [--supply NAMES] [--report]
  NAMES      comma-separated top-level pin names; '*' takes any label of the top cell
             (defaults: --vss vss, --supply vdd,vdd_sw)
  --report   also print each owner's ring holes and device boxes, in um
Exit 0: every judged cell passes; 1: a cell fails; 2: the check could not run (missing or
garbled layout, no such cell, a named pin missing from the top, nothing to judge, no klayout.db).
Run with a Python that has klayout.db.
"""

import os
import sys

# The layout reader and its error are the centroid check's
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from centroids import CannotRun, load  # noqa: E402

# SG13G2 GDS layers
L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "polyres": (128, 0), "emwind": (33, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topm1": (126, 0), "topvia2": (133, 0), "topm2": (134, 0),
}
# Conduction stack above the tap, bottom to top
STACK = ["cont", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5",
         "topvia1", "topm1", "topvia2", "topm2"]
# Label layers of the metals
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
         "topm1": (126, 25), "topm2": (134, 25)}


# ---- Layout ------------------------------------------------------------------

class Layers:
    """Layer indexes of the kit's layers; None where the layout has no such layer."""

    def __init__(self, ly):
        self.idx = {k: ly.find_layer(a, b) for k, (a, b) in L.items()}

    def own(self, db, cell, key):
        """The shapes that the cell itself draws on one layer, merged."""
        r = db.Region()
        i = self.idx[key]
        if i is not None:
            r.insert(cell.shapes(i))
        return r.merged()

    def deep(self, db, ly, cell, key):
        """The shapes of the cell and all of its subcells on one layer, flattened."""
        i = self.idx[key]
        if i is None:
            return db.Region()
        return db.Region(db.RecursiveShapeIterator(ly, cell, i)).merged()


# ---- Devices and rings of one owner ------------------------------------------

def devices_drawn(db, lay, cell):
    """Gates, rppd bodies and emitters that a cell draws itself."""
    gates = lay.own(db, cell, "poly") & lay.own(db, cell, "activ")
    return {"gate": gates, "rppd": lay.own(db, cell, "polyres"), "npn": lay.own(db, cell, "emwind")}


def has_devices(d):
    return any(not r.is_empty() for r in d.values())


class Hierarchy:
    """Which cells draw devices, which are leaves, and which subtrees hold devices."""

    def __init__(self, db, ly, lay):
        self.db, self.ly, self.lay = db, ly, lay
        self.drawn = {}
        self.subtree = {}

    def draws(self, cell):
        if cell.cell_index() not in self.drawn:
            self.drawn[cell.cell_index()] = devices_drawn(self.db, self.lay, cell)
        return self.drawn[cell.cell_index()]

    @staticmethod
    def is_leaf(cell):
        return cell.child_instances() == 0

    def holds_devices(self, cell):
        """True where the cell or any subcell draws a device."""
        ci = cell.cell_index()
        if ci not in self.subtree:
            found = has_devices(self.draws(cell))
            if not found:
                for inst in cell.each_inst():
                    if self.holds_devices(inst.cell):
                        found = True
                        break
            self.subtree[ci] = found
        return self.subtree[ci]

    def devices_of(self, cell):
        """The devices that belong to the cell (in its coordinates): its own, and those of the
        leaves it places directly."""
        db = self.db
        out = {k: db.Region() for k in ("gate", "rppd", "npn")}
        for k, r in self.draws(cell).items():
            out[k] += r
        for inst in cell.each_inst():
            child = inst.cell
            if not self.is_leaf(child):
                continue
            d = self.draws(child)
            if not has_devices(d):
                continue
            for t in each_trans(db, inst):
                for k, r in d.items():
                    out[k] += r.transformed(t)
        return {k: r.merged() for k, r in out.items()}

    def ring_shapes(self, cell, key):
        """A layer's shapes that the cell draws itself or in subcells that hold no device."""
        db = self.db
        r = self.lay.own(db, cell, key)
        for inst in cell.each_inst():
            child = inst.cell
            if self.holds_devices(child):
                continue
            sub = self.lay.deep(db, self.ly, child, key)
            for t in each_trans(db, inst):
                r += sub.transformed(t)
        return r.merged()


def each_trans(db, inst):
    """Every placement of an instance, arrays included, as complex transformations (dbu)."""
    if inst.is_regular_array():
        na, nb = max(inst.na, 1), max(inst.nb, 1)
        for i in range(na):
            for j in range(nb):
                disp = inst.a * i + inst.b * j
                yield db.ICplxTrans(db.Trans(disp)) * inst.cplx_trans
    else:
        yield inst.cplx_trans


def tap_rings(db, hier, cell, own=False):
    """Closed ptap and ntap rings that the cell draws, in subcells without devices too, or
    with own, in the cell itself alone: (kind, polygon) pairs."""
    shapes = (lambda key: hier.lay.own(db, cell, key)) if own else (lambda key: hier.ring_shapes(cell, key))
    activ = shapes("activ")
    psd = shapes("psd")
    nwell = hier.lay.deep(db, hier.ly, cell, "nwell")
    kinds = {"ptap": (activ & psd) - nwell, "ntap": (activ & nwell) - psd}
    rings = []
    for kind, region in kinds.items():
        for poly in region.merged().each():
            if poly.holes() > 0:
                rings.append((kind, poly))
    return rings


def holes_of(db, poly):
    for h in range(poly.holes()):
        yield db.Region(db.Polygon(list(poly.each_point_hole(h))))


def judge_rings(db, hier, cell, rings):
    """The ring rule on one owner: a list of faults, and the report lines."""
    d = hier.devices_of(cell)
    nwell = hier.lay.deep(db, hier.ly, cell, "nwell")
    pmos = d["gate"] & nwell
    nmos = d["gate"] - nwell
    need = {
        "ptap": [("nmos gates", nmos), ("rppd bodies", d["rppd"]), ("npn13G2 emitters", d["npn"])],
        "ntap": [("pmos gates", pmos), ("npn13G2 emitters", d["npn"])],
    }
    faults, report = [], []
    for kind, parts in need.items():
        parts = [(name, r) for name, r in parts if not r.is_empty()]
        if not parts:
            continue
        inside = db.Region()
        for _, r in parts:
            inside += r
        ok = False
        for k, poly in rings:
            if k != kind:
                continue
            for hole in holes_of(db, poly):
                report.append("  %s hole %s" % (kind, um_box(hole.bbox())))
                if (inside - hole).is_empty():
                    ok = True
        what = " and ".join("%d %s" % (r.count(), name) for name, r in parts)
        for name, r in parts:
            report.append("  %s %s" % (name, " ".join(um_box(p.bbox()) for p in r.each())))
        if not ok:
            faults.append("no closed %s ring of its own around its %s" % (kind, what))
    return faults, report


def um_box(b):
    return "(%.3f %.3f %.3f %.3f)" % (b.left / 1e3, b.bottom / 1e3, b.right / 1e3, b.top / 1e3)


# ---- Straps ------------------------------------------------------------------

class Straps:
    """Nets of the flattened top through tap Activ, contacts, metal and vias only."""

    def __init__(self, db, path, top_name):
        ly = db.Layout()
        ly.read(path)
        top = ly.cell(top_name)
        # Pins: the labels that the top cell itself carries, kept before flattening
        self.pins = []
        for key, (a, b) in TEXTS.items():
            i = ly.find_layer(a, b)
            if i is None:
                continue
            for s in top.shapes(i).each():
                if s.is_text():
                    self.pins.append((s.text_string, key, s.text_pos))
        ly.flatten(top.cell_index(), -1, True)
        self.db = db
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        layer = {}
        for k, (a, b) in L.items():
            i = ly.find_layer(a, b)
            layer[k] = l2n.make_layer(i, k) if i is not None else l2n.make_layer(k)
        activ, psd, nwell = layer["activ"], layer["psd"], layer["nwell"]
        tap = ((activ & psd) - nwell) + ((activ & nwell) - psd)
        l2n.register(tap, "tap")
        for k in STACK:
            l2n.connect(layer[k])
        l2n.connect(tap)
        l2n.connect(tap, layer["cont"])
        for a, b in zip(STACK, STACK[1:]):
            l2n.connect(layer[a], layer[b])
        l2n.extract_netlist()
        self.l2n, self.layer, self.tap = l2n, layer, tap

    def net_at(self, region, point):
        return self.l2n.probe_net(region, self.db.DPoint(point.x / 1e3, point.y / 1e3))

    def pin_nets(self, names):
        """Nets of the top's pins of those names; raises when a named pin is missing."""
        nets = []
        for want in names:
            found = [p for p in self.pins if want == "*" or p[0] == want]
            if not found:
                raise CannotRun("the top cell has no pin %s" % want)
            for _, key, pos in found:
                net = self.net_at(self.layer[key], pos)
                if net is not None:
                    nets.append(net)
        return nets

    def reaches(self, poly, nets):
        """True when the ring (top coordinates) is on one of the nets."""
        box = next(iter(poly.decompose_trapezoids())).bbox()
        net = self.net_at(self.tap, box.center())
        if net is None:
            return False
        return any(net.cluster_id == n.cluster_id for n in nets)


# ---- Walk --------------------------------------------------------------------

def walk(db, hier, cell, trans, path, out):
    """Owners and ring cells under the cell: (path, cell, transformation) in top coordinates."""
    # A leaf's devices belong to its parent, unless the leaf is the top itself
    drawn_here = has_devices(hier.draws(cell))
    places_leaf = any(hier.is_leaf(i.cell) and has_devices(hier.draws(i.cell)) for i in cell.each_inst())
    is_top = "/" not in path
    owner = places_leaf or (drawn_here and (is_top or not hier.is_leaf(cell)))
    if owner or tap_rings(db, hier, cell, own=True):
        out.append((path, cell, trans, owner))
    insts = [i for i in cell.each_inst()
             if not (hier.is_leaf(i.cell) and has_devices(hier.draws(i.cell)))]
    for inst in insts:
        child = inst.cell
        placements = list(each_trans(db, inst))
        alone = len(placements) == 1 and sum(i.cell_index == inst.cell_index for i in insts) == 1
        for t in placements:
            # A cell placed more than once is named with its origin in the parent (um)
            name = child.name if alone else "%s@(%.3f,%.3f)" % (child.name, t.disp.x / 1e3, t.disp.y / 1e3)
            walk(db, hier, child, trans * t, "%s/%s" % (path, name), out)


def check(path, cell_name, vss, supply, report=False):
    """Prints the lines; returns the number of failed cells."""
    db, ly, top = load(path, cell_name)
    lay = Layers(ly)
    hier = Hierarchy(db, ly, lay)
    judged = []
    walk(db, hier, top, db.ICplxTrans(), top.name, judged)
    if not judged:
        raise CannotRun("%s holds no MOS gate, rppd body, npn13G2 emitter or tap ring" % top.name)
    straps = Straps(db, path, top.name)
    names = {"ptap": vss, "ntap": supply}
    pins = {}
    failed = 0
    for where, cell, trans, owner in judged:
        faults, lines = judge_rings(db, hier, cell, tap_rings(db, hier, cell)) if owner else ([], [])
        # Each ring's strap is judged in the cell that draws it
        rings = tap_rings(db, hier, cell, own=True)
        for kind, poly in rings:
            # A kind's pins are looked up once a ring of that kind is met
            if kind not in pins:
                pins[kind] = straps.pin_nets(names[kind])
            if not straps.reaches(poly.transformed(trans), pins[kind]):
                faults.append("%s ring %s not strapped to %s through metal"
                              % (kind, um_box(poly.transformed(trans).bbox()), ",".join(names[kind])))
        what = "%d ring%s" % (len(rings), "" if len(rings) == 1 else "s")
        if faults:
            failed += 1
            print("FAIL %s (%s): %s" % (where, cell.name, "; ".join(faults)))
        else:
            print("PASS %s (%s): %s%s" % (where, cell.name, what, ", devices inside" if owner else ""))
        if report:
            for line in lines:
                print(line)
    print("guard_rings: %d cells judged, %d failed" % (len(judged), failed))
    return failed


def main(argv):
    args, opts = [], {"--vss": "vss", "--supply": "vdd,vdd_sw"}
    report = False
    it = iter(argv[1:])
    for a in it:
        if a in opts:
            opts[a] = next(it, "")
        elif a == "--report":
            report = True
        elif a.startswith("-"):
            sys.stderr.write("guard_rings: unknown option %s\n" % a)
            return 2
        else:
            args.append(a)
    if not 1 <= len(args) <= 2:
        sys.stderr.write(__doc__)
        return 2
    names = {k: [n for n in v.split(",") if n] for k, v in opts.items()}
    if not names["--vss"] or not names["--supply"]:
        sys.stderr.write("guard_rings: empty pin list\n")
        return 2
    try:
        failed = check(args[0], args[1] if len(args) > 1 else None,
                       names["--vss"], names["--supply"], report)
    except CannotRun as err:
        print("ERROR %s: %s" % (args[0], err))
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
