#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# compare_forms.py
# Short form of the sideband and edge benches against the long form
# ------------------------------------------------------------------------------
"""compare_forms.py record LONG_DIR SHORT_DIR RECORD [--runs TEXT]
compare_forms.py check RECORD
compare_forms.py digest

record reads the sideband and edge runs of two 'signoff sim' output folders (LONG_DIR from
-D form=long, SHORT_DIR from -D form=short), prints each point's figures, their differences and
the bounds, and writes RECORD with the digest of what the block and both forms are built from.
It exits 1 when a difference passes its bound or an edge run of the short form failed, which
the record keeps as a miss. check exits 1 when the digest of the present sources differs from
RECORD's, so the long form must be run again; digest prints it. Any missing or garbled input exits 2."""
import hashlib
import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ["blocks/bfsk_upconv", "lib/errandtiles", "benches/post/harmonic.py",
           "benches/sideband_short.py", "benches/edge_short.py", "benches/sideband.sp",
           "benches/edge.sp", "benches/post/tone_fit.py", "benches/post/edge_fit.py"]

# Figure, what is compared, and the bound: dB of a level, dB of a ratio or degrees
BOUNDS = [
    ("rejection_db", "difference", 0.5),
    ("wanted_mv", "level", 0.2),
    ("carrier_mv", "level", 1.0),
    ("ppf_phase_err_deg", "difference", 0.1),
    ("ppf_i_mv", "level", 0.1),
    ("ppf_i_deg", "angle", 0.2),
    ("ppf_q_mv", "level", 0.1),
    ("ppf_q_deg", "angle", 0.2),
]
EDGE_BOUND = 1.0
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")


class CannotRun(Exception):
    pass


def digest():
    files = []
    for entry in SOURCES:
        path = os.path.join(ROOT, entry)
        if os.path.isdir(path):
            files += sorted(os.path.join(entry, f) for f in os.listdir(path)
                            if os.path.isfile(os.path.join(path, f)) and not f.endswith(".pyc"))
        elif os.path.isfile(path):
            files.append(entry)
        else:
            raise CannotRun("no source %s" % entry)
    h = hashlib.sha256()
    for f in files:
        h.update(f.encode() + b"\0")
        with open(os.path.join(ROOT, f), "rb") as data:
            h.update(data.read())
    return h.hexdigest()


def figures(run_dir):
    """name = value lines of a run's logs, every value of a name in order: a deck's run.log and
    its post's post.log, or a command's command.log."""
    logs = [os.path.join(run_dir, n) for n in ("run.log", "post.log", "command.log")]
    logs = [log for log in logs if os.path.isfile(log)]
    if not logs:
        raise CannotRun("no run log in %s" % run_dir)
    out = {}
    for log in logs:
        with open(log) as f:
            for line in f:
                m = FIGURE.match(line.strip())
                if m:
                    out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def point_name(folder):
    """A run folder's point, its whole values written without '.0' (--at data=0,1 names the
    folder tt_data_0.0)."""
    return re.sub(r"_(-?\d+)\.0(?=_|$)", r"_\1", folder)


def points(sim_dir, bench):
    folder = os.path.join(sim_dir, "spec", bench)
    if not os.path.isdir(folder):
        raise CannotRun("no %s runs in %s" % (bench, sim_dir))
    out = {}
    for p in sorted(os.listdir(folder)):
        if point_name(p) in out:
            raise CannotRun("%s holds point %s twice" % (folder, point_name(p)))
        out[point_name(p)] = figures(os.path.join(folder, p))
    return out


def difference(kind, long, short):
    if kind == "level":
        if long <= 0 or short <= 0:
            raise CannotRun("a level of zero or less")
        return 20 * math.log10(short / long)
    if kind == "angle":
        d = short - long
        return d - 360 * math.ceil((d - 180) / 360)
    return short - long


def compare(long_dir, short_dir):
    """Rows of (point, figure, long, short, difference, bound, within)."""
    rows = []
    long_points, short_points = points(long_dir, "sideband"), points(short_dir, "sideband")
    for point, long in long_points.items():
        if point not in short_points:
            raise CannotRun("point %s of the long form has no short run" % point)
        short = short_points[point]
        for name, kind, bound in BOUNDS:
            if name not in long or name not in short:
                raise CannotRun("point %s has no figure %s in both forms" % (point, name))
            d = difference(kind, long[name][0], short[name][0])
            rows.append((point, name, long[name][0], short[name][0], d, bound, abs(d) <= bound))
    long_edges, short_edges = points(long_dir, "edge"), points(short_dir, "edge")
    for point, long in long_edges.items():
        if len(long.get("opposite_dbc", [])) != 2:
            raise CannotRun("edge point %s lacks two opposite_dbc figures in the long form" % point)
        # A short run that failed is a miss of the comparison, kept in the record
        short = short_edges.get(point, {}).get("opposite_dbc", [])
        for i, edge in enumerate(("1 to 0", "0 to 1")):
            a = long["opposite_dbc"][i]
            b = short[i] if len(short) == 2 else float("nan")
            rows.append(("%s edge %s" % (point, edge), "opposite_dbc", a, b, b - a, EDGE_BOUND,
                         abs(b - a) <= EDGE_BOUND))
    return rows


def table(rows):
    lines = ["| point | figure | long | short | difference | bound |", "|---|---|---|---|---|---|"]
    for point, name, a, b, d, bound, within in rows:
        lines.append("| %s | %s | %.4g | %.4g | %+.3f | %s%g |"
                     % (point.replace("_", " "), name, a, b, d, "" if within else "missed ", bound))
    return "\n".join(lines)


def main(argv):
    try:
        if len(argv) >= 5 and argv[1] == "record":
            runs = argv[argv.index("--runs") + 1] if "--runs" in argv else ""
            rows = compare(argv[2], argv[3])
            record = {"generated_by": "benches/post/compare_forms.py record; do not edit",
                      "digest": digest(), "sources": SOURCES, "runs": runs,
                      "rows": [list(r) for r in rows]}
            with open(argv[4], "w") as f:
                json.dump(record, f, indent=1)
            print(table(rows))
            missed = [r for r in rows if not r[6]]
            print("%d of %d within their bounds" % (len(rows) - len(missed), len(rows)))
            return 1 if missed else 0
        if len(argv) == 3 and argv[1] == "check":
            try:
                with open(argv[2]) as f:
                    record = json.load(f)
                kept = record["digest"]
            except (OSError, ValueError, KeyError) as err:
                raise CannotRun("no readable record %s: %s" % (argv[2], err))
            now = digest()
            if now != kept:
                print("the block or a form changed since the comparison (%s, recorded %s): run "
                      "the long form again" % (now[:12], kept[:12]))
                return 1
            print("the comparison stands for the present sources (%s)" % now[:12])
            return 0
        if len(argv) == 2 and argv[1] == "digest":
            print(digest())
            return 0
    except CannotRun as err:
        sys.stderr.write("compare_forms: %s\n" % err)
        return 2
    sys.stderr.write(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
