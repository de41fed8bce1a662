#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# edge_short.py
# Edge bench, short form from the PPF's settled states
# ------------------------------------------------------------------------------
"""signoff's command for the edge bench's short form (benches/post/harmonic.py). At the run's
corner it takes the sideband bench's short form at data 1 and at data 0, then runs each data
edge, 1 to 0 and 0 to 1, at a peak of the PPF's Q difference with the PPF started from its
settled state, and prints opposite_dbc once an edge, in that order. It exits 1 when a run fails
or a check does not hold."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
import harmonic  # noqa: E402


def main():
    env = os.environ
    try:
        run_dir, header, netlist, vdd, data, vcm = harmonic.run_inputs(env)
        shorts = {}
        for value in (0, 1):
            folder = os.path.join(run_dir, "data%d" % value)
            os.makedirs(folder, exist_ok=True)
            terms, dc, ac, figures, headroom = harmonic.shared_measure(folder, header, netlist,
                                                                       vdd, value, vcm)
            shorts[value] = (terms, dc, ac)
        figures = harmonic.edges(run_dir, header, netlist, vdd, vcm, shorts)
    except harmonic.CannotRun as err:
        sys.stderr.write("edge_short: %s\n" % err)
        return 1
    for value in figures:
        print("opposite_dbc = %.6g" % value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
