#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# edge_fit.py
# Opposite tone after each data edge of an edge run
# ------------------------------------------------------------------------------
"""Reads the waveform and the log that benches/edge.sp wrote in the run folder and prints, for
each of its two data edges in order, as name = number lines:

    opposite_dbc   rms of (the output after the edge - the same output 2 us later, settled at
                   the new data value) over 100 LO periods from 125 ns after the edge, over the
                   rms of the settled output, in dB
    settle_ns      the time after the edge from which that figure, with the window started at
                   any later LO period up to 0.5 us after the edge, stays below -20 dBc;
                   where it does not, unsettled_edge = 1 or 2 is printed in its place

2 us holds whole periods of the tone and the LO, so the settled output repeats after it. The
waveform grid, its reader and the constants are those of the sideband fit (tone_fit.py).

    edge_fit.py [RUN_DIR]          RUN_DIR defaults to $SIGNOFF_DIR

Exits 1 when the waveform or the edge times are missing, garbled, off the grid or too short."""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tone_fit  # noqa: E402
from tone_fit import CannotRun, F_C, POINTS_PER_LO  # noqa: E402

DELAY = 125e-9
WINDOW_LO = 100
REPEAT = 2e-6
LIMIT_DBC = -20.0
SCAN = 0.5e-6
EDGE = re.compile(r"^(edge[12]_s)\s*=\s*(\S+)$")


def edge_times(log_path):
    """The two edge times echoed by the deck into its log."""
    if not os.path.isfile(log_path):
        raise CannotRun("no run log %s for the edge times" % log_path)
    found = {}
    with open(log_path) as f:
        for line in f:
            m = EDGE.match(line.strip())
            if m:
                try:
                    found[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise CannotRun("%s: garbled edge time %s" % (log_path, line.strip()))
    if set(found) != {"edge1_s", "edge2_s"}:
        raise CannotRun("%s lacks edge1_s or edge2_s" % log_path)
    return found["edge1_s"], found["edge2_s"]


def grid(time):
    """The sample step, checked against the sideband fit's grid over the whole file."""
    step = 1 / (F_C * POINTS_PER_LO)
    if len(time) < 2 or np.max(np.abs(np.diff(time) - step)) > step * 1e-3:
        raise CannotRun("samples are not on the %.4g s grid" % step)
    return step


def opposite_dbc(out, start, n_window, n_repeat):
    """The figure for a window of n_window samples from index start."""
    if start < 0 or start + n_repeat + n_window > len(out):
        raise CannotRun("the waveform ends before the settled copy of a window")
    x = out[start:start + n_window]
    y = out[start + n_repeat:start + n_repeat + n_window]
    ref = math.sqrt(np.mean(y ** 2))
    if ref == 0:
        raise CannotRun("the settled output is zero")
    return 20 * math.log10(math.sqrt(np.mean((x - y) ** 2)) / ref)


def edge_figures(time, out, edge, next_edge):
    """opposite_dbc and settle_ns of one edge."""
    step = grid(time)
    per_lo = POINTS_PER_LO
    n_window = WINDOW_LO * per_lo
    n_repeat = int(round(REPEAT / step))
    first = int(math.ceil((edge - time[0]) / step - 1e-6))
    start = int(math.ceil((edge + DELAY - time[0]) / step - 1e-6))
    if first < 0 or edge < time[0]:
        raise CannotRun("the edge at %.4g s lies before the waveform" % edge)
    starts = list(range(first, first + int(round(SCAN / step)) + 1, per_lo))
    # Every settled copy, the scan's last included, must lie before the next edge
    last = max(starts[-1], start)
    if next_edge is not None and time[0] + (last + n_repeat + n_window) * step > next_edge:
        raise CannotRun("the settled copy of the edge at %.4g s runs past the next edge" % edge)
    figure = opposite_dbc(out, start, n_window, n_repeat)
    # Window starts at every LO period from the edge; settle is the first one from which all stay under
    values = [opposite_dbc(out, s, n_window, n_repeat) for s in starts]
    settle = None
    for k in range(len(values)):
        if all(v < LIMIT_DBC for v in values[k:]):
            settle = (starts[k] - first) * step
            break
    return figure, None if settle is None else settle * 1e9


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        e1, e2 = edge_times(os.path.join(run_dir, "run.log"))
        if not e1 < e2:
            raise CannotRun("edge1_s %.4g s is not before edge2_s %.4g s" % (e1, e2))
        time, v = tone_fit.read_columns(os.path.join(run_dir, "edge.dat"), ["out"])
        figures = [edge_figures(time, v["out"], e1, e2), edge_figures(time, v["out"], e2, None)]
    except CannotRun as err:
        sys.stderr.write("edge_fit: %s\n" % err)
        return 1
    for dbc, _ in figures:
        print("opposite_dbc = %.6g" % dbc)
    for k, (_, settle) in enumerate(figures, 1):
        if settle is None:
            print("unsettled_edge = %d" % k)
        else:
            print("settle_ns = %.6g" % settle)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
