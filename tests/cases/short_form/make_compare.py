#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_compare.py
# Run folders of both forms for the comparison's tests
# ------------------------------------------------------------------------------
"""make_compare.py DIR [FIGURE=SHIFT ...] writes DIR/long and DIR/short as signoff sim leaves
them: one sideband point (tt_data_1) with the figures that the comparison reads, the long
form's in run.log and post.log, the short form's in command.log, and one edge point (tt). Each
FIGURE=SHIFT moves the short form's figure by SHIFT (dB for a level, as a ratio); drop=N drops
the short form's Nth figure, and edgefail=1 leaves the short edge run's log empty, as a run
that failed."""
import os
import sys

LONG = {"rejection_db": 34.0, "wanted_mv": 2.16, "carrier_mv": 16.5, "ppf_phase_err_deg": -0.9,
        "ppf_i_mv": 1.07, "ppf_i_deg": -174.1, "ppf_q_mv": 1.10, "ppf_q_deg": 96.8}
LEVELS = ("wanted_mv", "carrier_mv", "ppf_i_mv", "ppf_q_mv")


def write(path, lines):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv):
    out = argv[1]
    shifts = dict((a.split("=")[0], float(a.split("=")[1])) for a in argv[2:])
    short = dict(LONG)
    for name, shift in shifts.items():
        if name == "drop":
            del short[list(short)[int(shift)]]
            continue
        if name in ("edge", "edgefail"):
            continue
        short[name] = LONG[name] * 10 ** (shift / 20) if name in LEVELS else LONG[name] + shift
    point = "spec/sideband/tt_data_1"
    write(os.path.join(out, "long", point, "run.log"), ["sb_tail_margin_mv = 162"])
    write(os.path.join(out, "long", point, "post.log"),
          ["%s = %.9g" % kv for kv in LONG.items()])
    write(os.path.join(out, "short", point, "command.log"),
          ["%s = %.9g" % kv for kv in short.items()])
    edge = shifts.get("edge", 0.0)
    write(os.path.join(out, "long", "spec/edge/tt", "post.log"),
          ["opposite_dbc = -32", "opposite_dbc = -38"])
    write(os.path.join(out, "short", "spec/edge/tt", "command.log"),
          [] if shifts.get("edgefail") else
          ["opposite_dbc = %.9g" % (-32 + edge), "opposite_dbc = %.9g" % (-38 - edge)])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
