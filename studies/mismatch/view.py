#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# view.py
# Monte Carlo view of the filter's quadrature error
# ------------------------------------------------------------------------------
"""Gathers, checks and draws the runs of the mismatch study (signoff/mismatch.toml).

    view.py collect RUNS CORNER COUNT OUT.csv   the COUNT runs RUNS/CORNER_sample_N/run.log
    view.py nominal RUNS CORNER OUT.csv         the run without mismatch, RUNS/CORNER/run.log
    view.py stats OUT.csv                       count, mean and sample sigma of each figure
    view.py check SAMPLES.csv PPF_VALUES.csv    sigma of the two-stage phase error against the
                                                40-sample row ppf_phase_mc and the hand estimate
    view.py plot OUT_DIR CORNER=SAMPLES.csv... [--shift CORNER=NOMINAL.csv...]

Each run must print each figure of FIGURES once and irr1_shift_db and irr2_shift_db seven
times (350 kHz to 650 kHz); a missing or extra run, a missing figure or a garbled line fails
(exit 2). check exits 1 when a comparison is outside its bound."""
import csv
import math
import os
import re
import sys

FIGURES = ["phase2_err_deg", "amp2_imbalance_db", "irr2_db",
           "phase1_err_deg", "amp1_imbalance_db", "irr1_db"]
SHIFTS = [-30, -20, -10, 0, 10, 20, 30]
LINE = re.compile(r"^(\w+) = (\S+)$")
MADE_BY = "made by studies/mismatch/view.py (make study-mismatch)"

# Kit mismatch (models resistors_mod_mismatch.lib and capacitors_mod_mismatch.lib): rppd sheet
# resistance 1.5 % and width and length 0.01 um, each over the square root of the other size or
# the area in um; cap_cmim 1 % over the square root of the area in um2
RPPD_RSH, RPPD_W, RPPD_L = 0.015, 0.01, 0.01
CMIM = 0.01
HAND_FACTOR = 1.5


class CannotRun(Exception):
    pass


# ---- Runs ----------------------------------------------------------------------

def read_run(path):
    """Figures of one run's log: {name: value} and the two shift lists."""
    if not os.path.isfile(path):
        raise CannotRun("no run log %s" % path)
    values, shifts = {}, {"irr1_shift_db": [], "irr2_shift_db": []}
    with open(path) as f:
        for line in f:
            m = LINE.match(line.strip())
            if not m or (m.group(1) not in FIGURES and m.group(1) not in shifts):
                continue
            try:
                v = float(m.group(2))
            except ValueError:
                raise CannotRun("%s: %s is not a number" % (path, line.strip()))
            if m.group(1) in shifts:
                shifts[m.group(1)].append(v)
            elif m.group(1) in values:
                raise CannotRun("%s prints %s twice" % (path, m.group(1)))
            else:
                values[m.group(1)] = v
    missing = [k for k in FIGURES if k not in values]
    if missing:
        raise CannotRun("%s lacks %s" % (path, ", ".join(missing)))
    for k, v in shifts.items():
        if len(v) != len(SHIFTS):
            raise CannotRun("%s prints %s %d times, not %d" % (path, k, len(v), len(SHIFTS)))
    return values, shifts


def collect(runs, corner, count, out):
    found = [d for d in os.listdir(runs) if re.match(r"^%s_sample_\d+$" % re.escape(corner), d)] \
        if os.path.isdir(runs) else []
    if len(found) != count:
        raise CannotRun("%d runs of %s under %s, not %d" % (len(found), corner, runs, count))
    rows = []
    for n in range(1, count + 1):
        values, _ = read_run(os.path.join(runs, "%s_sample_%d" % (corner, n), "run.log"))
        rows.append([n] + [values[k] for k in FIGURES])
    with open(out, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["sample"] + FIGURES)
        w.writerows(rows)


def nominal(runs, corner, out):
    _, shifts = read_run(os.path.join(runs, corner, "run.log"))
    with open(out, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["shift_pct", "irr1_db", "irr2_db"])
        for k, s in enumerate(SHIFTS):
            w.writerow([s, shifts["irr1_shift_db"][k], shifts["irr2_shift_db"][k]])


def read_csv(path, first):
    if not os.path.isfile(path):
        raise CannotRun("no table %s" % path)
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows or first not in rows[0]:
        raise CannotRun("%s holds no %s column" % (path, first))
    try:
        return {k: [float(r[k]) for r in rows] for k in rows[0]}
    except (TypeError, ValueError):
        raise CannotRun("%s: a value is not a number" % path)


# ---- Statistics ------------------------------------------------------------------

def mean_sigma(xs):
    """Mean and sample sigma (n - 1)."""
    n = len(xs)
    if n < 2:
        raise CannotRun("%d values, too few for a sigma" % n)
    m = sum(xs) / n
    return m, math.sqrt(sum((x - m) ** 2 for x in xs) / (n - 1))


def sigma_ratio_bounds(n_a, n_b, draws=200000, seed=1):
    """2.5 % and 97.5 % points of s_a / s_b for two normal samples of one sigma, by drawing
    the chi-square of each (fixed seed)."""
    import numpy as np
    rng = np.random.default_rng(seed)
    a = np.sqrt(rng.chisquare(n_a - 1, draws) / (n_a - 1))
    b = np.sqrt(rng.chisquare(n_b - 1, draws) / (n_b - 1))
    r = np.sort(a / b)
    return float(r[int(0.025 * draws)]), float(r[int(0.975 * draws)])


def hand_sigma(load_ohm=1490.0):
    """Sigma of the two-stage phase error from the kit's mismatch per area, by the loaded
    filter's nodal calculation (blocks/bfsk_upconv/ppf_calc.py) under the bench's load."""
    here = os.path.dirname(os.path.abspath(__file__))
    sys.path.insert(0, os.path.join(here, "..", "..", "blocks", "bfsk_upconv"))
    import ppf_calc
    # ppf_r1, ppf_r2: ten w=0.5u l=40u segments; ppf_c1, ppf_c2: two units of 25.1u and 20.5u
    w, l, seg = 0.5, 40.0, 10
    per_seg = math.sqrt((RPPD_RSH / math.sqrt(w * l)) ** 2 + (RPPD_W / math.sqrt(l) / w) ** 2
                        + (RPPD_L / math.sqrt(w) / l) ** 2)
    sigma_r = 100 * per_seg / math.sqrt(seg)
    sigma_c1 = 100 * CMIM / 25.1 / math.sqrt(2)
    sigma_c2 = 100 * CMIM / 20.5 / math.sqrt(2)
    return ppf_calc.phase_sigma(sigma_r, sigma_c1, sigma_c2, load_ohm)


def row_sigma(values_csv, row="ppf_phase_mc", corner="tt"):
    """Sigma of a 3sigma row from its two printed values (mean -/+ 3 sigma) and its count."""
    lo_hi, count = [], None
    with open(values_csv) as f:
        for r in csv.DictReader(f):
            if r["row"] == row and r["where"].startswith(corner + ","):
                lo_hi.append(float(r["value"]))
                m = re.search(r"of (\d+) samples", r["where"])
                count = int(m.group(1)) if m else None
    if len(lo_hi) != 2 or not count:
        raise CannotRun("%s holds no 3sigma pair of %s at %s" % (values_csv, row, corner))
    return abs(lo_hi[1] - lo_hi[0]) / 6, count


def check(samples_csv, values_csv):
    data = read_csv(samples_csv, "phase2_err_deg")
    _, s100 = mean_sigma(data["phase2_err_deg"])
    n100 = len(data["phase2_err_deg"])
    s40, n40 = row_sigma(values_csv)
    lo, hi = sigma_ratio_bounds(n100, n40)
    hand = hand_sigma()
    ratio = s100 / s40
    ok_row = lo <= ratio <= hi
    ok_hand = 1 / HAND_FACTOR <= s100 / hand <= HAND_FACTOR
    print("%s sigma of %d runs %.5f deg over the row's %d-sample sigma %.5f deg: %.3f, inside %.3f .. %.3f"
          % ("WITHIN" if ok_row else "OUTSIDE", n100, s100, n40, s40, ratio, lo, hi))
    print("%s sigma of %d runs %.5f deg over the hand estimate %.5f deg: %.3f, inside %.3f .. %.3f"
          % ("WITHIN" if ok_hand else "OUTSIDE", n100, s100, hand, s100 / hand, 1 / HAND_FACTOR, HAND_FACTOR))
    return 0 if ok_row and ok_hand else 1


# ---- Plots ---------------------------------------------------------------------

def plot(out_dir, sample_args, shift_args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(out_dir, exist_ok=True)
    sets = [(a.split("=", 1)[0], read_csv(a.split("=", 1)[1], "phase2_err_deg")) for a in sample_args]

    fig, axes = plt.subplots(1, 2, figsize=(9, 4))
    for ax, stages in zip(axes, ("2", "1")):
        for corner, d in sets:
            ax.plot(d["phase%s_err_deg" % stages], d["amp%s_imbalance_db" % stages], ".", ms=3, label=corner)
        ax.set_title("%s stage%s, %d runs a corner" % (stages, "s" if stages == "2" else "", len(sets[0][1]["sample"])), fontsize=9)
        ax.set_xlabel("I/Q phase error (deg)")
        ax.set_ylabel("I/Q amplitude imbalance (dB)")
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    fig.text(0.01, 0.005, MADE_BY, fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "mismatch_scatter.png"), dpi=90)

    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for ax, stages in zip(axes, ("2", "1")):
        for corner, d in sets:
            ax.hist(d["phase%s_err_deg" % stages], bins=20, histtype="step", label=corner)
        ax.set_title("phase error, %s stage%s" % (stages, "s" if stages == "2" else ""), fontsize=9)
        ax.set_xlabel("I/Q phase error (deg)")
        ax.set_ylabel("runs")
        ax.legend(fontsize=7)
    fig.text(0.01, 0.005, MADE_BY, fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "mismatch_hist.png"), dpi=90)

    if shift_args:
        fig, ax = plt.subplots(figsize=(7, 4))
        for a in shift_args:
            corner, path = a.split("=", 1)
            d = read_csv(path, "shift_pct")
            ax.plot(d["shift_pct"], d["irr2_db"], "o-", ms=3, label="two stages, %s" % corner)
            ax.plot(d["shift_pct"], d["irr1_db"], "s--", ms=3, label="one stage, %s" % corner)
        ax.set_xlabel("shift of every wC (%)")
        ax.set_ylabel("image rejection at the PPF outputs (dB)")
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
        fig.text(0.01, 0.005, MADE_BY + "; the shift is the tone's frequency, R and the load held", fontsize=6)
        fig.tight_layout()
        fig.savefig(os.path.join(out_dir, "mismatch_shift.png"), dpi=90)


def stats(path):
    data = read_csv(path, "sample")
    print("figure,count,mean,sigma,min,max")
    for k in FIGURES:
        m, s = mean_sigma(data[k])
        print("%s,%d,%.6g,%.6g,%.6g,%.6g" % (k, len(data[k]), m, s, min(data[k]), max(data[k])))


def main(argv):
    try:
        cmd = argv[1] if len(argv) > 1 else ""
        if cmd == "collect" and len(argv) == 6:
            collect(argv[2], argv[3], int(argv[4]), argv[5])
        elif cmd == "nominal" and len(argv) == 5:
            nominal(argv[2], argv[3], argv[4])
        elif cmd == "stats" and len(argv) == 3:
            stats(argv[2])
        elif cmd == "check" and len(argv) == 4:
            return check(argv[2], argv[3])
        elif cmd == "plot" and len(argv) >= 4:
            rest = argv[3:]
            cut = rest.index("--shift") if "--shift" in rest else len(rest)
            plot(argv[2], rest[:cut], rest[cut + 1:])
        else:
            sys.stderr.write(__doc__)
            return 2
    except CannotRun as err:
        print("ERROR %s" % err)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
