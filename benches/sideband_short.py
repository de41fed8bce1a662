#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sideband_short.py
# Sideband bench, short form by harmonic transfer
# ------------------------------------------------------------------------------
"""signoff's command for the sideband bench's short form (benches/post/harmonic.py). It runs in
$SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST at $SIGNOFF_VDD, $SIGNOFF_DATA (1 where
the row sets none) and $SIGNOFF_VCM (0.25 V where the row sets none), and prints the figures of
the long form's tone fit, and the I pair's load and conversion for their hand check
(benches/hand_hy.sp). It exits 1 when a run fails or a check of the measure does not hold."""
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
import harmonic  # noqa: E402


def main():
    env = os.environ
    try:
        run_dir, header, netlist, vdd, data, vcm = harmonic.run_inputs(env)
        terms, dc, ac, figures, headroom = harmonic.shared_measure(run_dir, header, netlist, vdd,
                                                                   data, vcm)
    except harmonic.CannotRun as err:
        sys.stderr.write("sideband_short: %s\n" % err)
        return 1

    # The terms, for the datasheet and the comparison with the long form
    with open(os.path.join(run_dir, "terms.json"), "w") as f:
        json.dump(harmonic._pack({"terms": {k: v for k, v in terms.items() if k != "state"},
                                  "dc": dc, "ac": ac}), f, indent=1)
    try:
        figures.update(harmonic.load_figures(terms))
    except harmonic.CannotRun as err:
        sys.stderr.write("sideband_short: %s\n" % err)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    print("vbc_v = %.6g" % headroom["vbc_p"])
    print("vbc_v = %.6g" % headroom["vbc_n"])
    print("window_change = %.6g" % terms["change"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
