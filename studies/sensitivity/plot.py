#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py
# Plots of the sensitivity sweep and the block placed on it
# ------------------------------------------------------------------------------
"""Draws the study's figures from the folder where studies/sensitivity/sweep.sp ran with
-D full, and prints the block's table.

    plot.py RUN_DIR OUT_DIR [--ppf VALUES.csv] [--sideband VALUES.csv]

RUN_DIR holds points.txt and wave_P (P the dphi of each waveform). OUT_DIR gets:
  sensitivity_verr.png      V_ERR,rms over the I/Q error, one curve a da (thesis figure 3.6)
  sensitivity_time.png      out - ref over time at dphi 1, 22, 45, 77, 90 deg (figure 3.7)
  sensitivity_spectrum.png  tones near 915 MHz at dphi 2, 23, 45, 77, 90 deg (figure 3.8)
  sensitivity_block.png     the image ratio near the block's errors, each corner placed on it
--ppf takes the values.csv of a signoff run of signoff/bfsk_upconv.toml (rows ppf_phase and
ppf_amplitude), --sideband the one that holds row sideband, the same file since the row runs in
CI. Each figure names the
command that made it. Needs numpy and matplotlib."""
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import compare  # noqa: E402

F_U, F_L = 915.5e6, 914.5e6
MADE_BY = "made by studies/sensitivity/plot.py (make datasheet)"


def load_wave(run_dir, p):
    path = os.path.join(run_dir, "wave_%s" % p)
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 4 or len(d) < 100:
        raise SystemExit("plot.py: %s is not a four-column waveform" % path)
    return d[:, 0], d[:, 1], d[:, 3]


def tone(t, v, f):
    """Amplitude of one tone by a DFT at its own bin over the whole window."""
    w = 2 * math.pi * f * t
    return 2 * math.hypot(np.mean(v * np.cos(w)), np.mean(v * np.sin(w)))


def rows_of(path, name):
    """{corner: [values]} of one row in a signoff values.csv."""
    out = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            if r["row"] == name:
                corner = r["where"].split()[0]
                out.setdefault(corner, []).append(float(r["value"]))
    return out


def fig_verr(plt, points, out_dir):
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for da in sorted({p[2] for p in points}):
        pts = sorted((p[0], p[3]) for p in points if p[2] == da)
        ax.plot([x for x, _ in pts], [y for _, y in pts], "o-", ms=3, label="da = %+.1f" % da)
    x = np.linspace(0, 360, 361)
    ax.plot(x, [compare.verr_rms(e / 2, 0) for e in x], "k--", lw=0.8, label="closed form, da = 0")
    ax.set_xlabel("I/Q phase error 2 dphi (deg)")
    ax.set_ylabel("V_ERR,rms (V)")
    top = ax.secondary_xaxis("top", functions=(lambda e: e / 2, lambda d: 2 * d))
    top.set_xlabel("dphi of equation 3.8 (deg)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.005, MADE_BY, fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "sensitivity_verr.png"), dpi=90)


def fig_time(plt, run_dir, out_dir):
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for p in (1, 22, 45, 77, 90):
        t, _, err = load_wave(run_dir, p)
        # Peak of |V_ERR| in each carrier period: the envelope of the 915 MHz error
        n = len(t) // 1830
        env = np.abs(err[:n * 1830]).reshape(1830, n).max(axis=1)
        tc = t[:n * 1830].reshape(1830, n).mean(axis=1)
        ax.plot(tc * 1e6, env, lw=1, label="dphi %d (I/Q %d deg)" % (p, 2 * p))
    ax.set_xlabel("time (us)")
    ax.set_ylabel("|V_ERR| = |out - ref|, peak a carrier period (V)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.text(0.01, 0.005, MADE_BY + "; the envelope of the 915 MHz error", fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "sensitivity_time.png"), dpi=90)


def fig_spectrum(plt, run_dir, out_dir):
    bins = np.arange(913.0e6, 917.01e6, 0.5e6)
    fig, ax = plt.subplots(figsize=(7, 4.2))
    values = (2, 23, 45, 77, 90)
    width = 0.08
    for k, p in enumerate(values):
        t, out, _ = load_wave(run_dir, p)
        amps = [tone(t, out, f) for f in bins]
        ax.bar(bins / 1e6 + (k - 2) * width, amps, width=width, label="dphi %d (I/Q %d deg)" % (p, 2 * p))
    ax.set_xlabel("frequency (MHz), bins of the 2 us window")
    ax.set_ylabel("tone amplitude (V)")
    ax.grid(True, lw=0.3, axis="y")
    ax.legend(fontsize=7)
    fig.text(0.01, 0.005, MADE_BY, fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "sensitivity_spectrum.png"), dpi=90)


def block_table(ppf_csv, sb_csv):
    """Rows (corner, phase error, amplitude imbalance dB, predicted dB, measured text)."""
    phase = rows_of(ppf_csv, "ppf_phase")
    amp = rows_of(ppf_csv, "ppf_amplitude")
    measured = rows_of(sb_csv, "sideband") if sb_csv else {}
    rows = []
    for corner in ("tt", "slow_hot", "slow_cold", "fast_hot"):
        if corner not in phase or corner not in amp:
            raise SystemExit("plot.py: %s has no ppf_phase or ppf_amplitude at %s" % (ppf_csv, corner))
        e = phase[corner][0]
        a = max(amp[corner], key=abs)
        da = 10 ** (a / 20) - 1
        predicted = -compare.image_db(e / 2, da)
        got = measured.get(corner)
        text = " / ".join("%.1f" % v for v in got) if got else "not run"
        rows.append((corner, e, a, predicted, text, got))
    return rows


def fig_block(plt, rows, out_dir):
    fig, ax = plt.subplots(figsize=(7, 4.2))
    e = np.linspace(0.05, 6, 200)
    for a_db in (0.0, 0.1, 0.3):
        da = 10 ** (a_db / 20) - 1
        ax.plot(e, [-compare.image_db(x / 2, da) for x in e], lw=0.8, label="amplitude %.1f dB" % a_db)
    for corner, ph, a, predicted, _, got in rows:
        ax.plot(abs(ph), predicted, "ks", ms=4)
        ax.annotate(corner, (abs(ph), predicted), fontsize=7, xytext=(3, 3), textcoords="offset points")
        for v in got or []:
            ax.plot(abs(ph), v, "r^", ms=4)
    ax.axhline(25, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("|I/Q phase error| at the PPF outputs, ppf bench (deg)")
    ax.set_ylabel("image rejection (dB)")
    ax.set_ylim(20, 60)
    ax.grid(True, lw=0.3)
    ax.plot([], [], "ks", ms=4, label="predicted from the ppf bench")
    ax.plot([], [], "r^", ms=4, label="measured, sideband bench")
    ax.legend(fontsize=7)
    fig.text(0.01, 0.005, MADE_BY + "; the 25 dB line is row sideband", fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "sensitivity_block.png"), dpi=90)


def main(argv):
    args, opts = [], {"--ppf": None, "--sideband": None}
    it = iter(argv[1:])
    for a in it:
        if a in opts:
            opts[a] = next(it, None)
        else:
            args.append(a)
    if len(args) != 2:
        sys.stderr.write(__doc__)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run_dir, out_dir = args
    os.makedirs(out_dir, exist_ok=True)
    points = compare.read_points(os.path.join(run_dir, "points.txt"))
    fig_verr(plt, points, out_dir)
    fig_time(plt, run_dir, out_dir)
    fig_spectrum(plt, run_dir, out_dir)
    if opts["--ppf"]:
        rows = block_table(opts["--ppf"], opts["--sideband"])
        fig_block(plt, rows, out_dir)
        print("| corner | I/Q phase error (deg) | amplitude imbalance (dB) | predicted rejection (dB) | sideband bench, data 0 / 1 (dB) |")
        print("|---|---|---|---|---|")
        for corner, ph, a, predicted, text, _ in rows:
            print("| %s | %+.3f | %+.3f | %.1f | %s |" % (corner, ph, a, predicted, text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
