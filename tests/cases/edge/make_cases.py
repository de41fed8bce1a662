# ------------------------------------------------------------------------------
# make_cases.py
# Synthetic edge runs for benches/post/edge_fit.py
# ------------------------------------------------------------------------------
"""Writes one folder a case under the folder given as the only argument, each holding edge.dat
(time, out on the sideband grid, 16 points a LO period) and run.log (the two edge times), and
closed.txt with the closed-form opposite_dbc of each edge. Before the first edge the output is
the upper tone (data 1), after it the lower tone (data 0) and after the second edge the upper
tone again. After each edge the old tone decays as A exp(-t / tau)."""
import math
import os
import sys

import numpy as np

F_C, F_S = 915e6, 500e3
STEP = 1 / (F_C * 16)
EDGE1, EDGE2 = 2.57e-6, 5.4625e-6
STOP = 8.1e-6
DELAY, WINDOW = 125e-9, 100 / F_C


def closed_dbc(amp, tau):
    """rms of A exp(-t / tau) sin over the window, over the rms of a unit sine, in dB."""
    if math.isinf(tau):
        return 20 * math.log10(amp)
    power = amp ** 2 * tau / (2 * WINDOW) * (math.exp(-2 * DELAY / tau) - math.exp(-2 * (DELAY + WINDOW) / tau))
    return 10 * math.log10(power)


def write_case(folder, name, a1, tau1, a2, tau2, stop=STOP):
    d = os.path.join(folder, name)
    os.makedirs(d, exist_ok=True)
    t = np.arange(0, int(round(stop / STEP)) + 1) * STEP
    up = np.sin(2 * math.pi * (F_C + F_S) * t)
    low = np.sin(2 * math.pi * (F_C - F_S) * t)

    def decay(amp, tau, since):
        # An infinite tau holds the residue for 1 us, so the settled copy 2 us on is clean
        x = np.clip(t - since, 0, None)
        return amp * (np.where(x < 1e-6, 1.0, 0.0) if math.isinf(tau) else np.exp(-x / tau))

    out = np.where(t < EDGE1, up, np.where(t < EDGE2, low + decay(a1, tau1, EDGE1) * up,
                                           up + decay(a2, tau2, EDGE2) * low))
    with open(os.path.join(d, "edge.dat"), "w") as f:
        for x, y in zip(t, out):
            f.write("%.12e %.9e\n" % (x, y))
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write("Circuit: edge\nedge1_s = %.12e\nedge2_s = %.12e\n" % (EDGE1, EDGE2))
    with open(os.path.join(d, "closed.txt"), "w") as f:
        f.write("%.4f %.4f\n" % (closed_dbc(a1, tau1), closed_dbc(a2, tau2)))


def main(folder):
    write_case(folder, "exp", 1.0, 40e-9, 1.0, 40e-9)
    write_case(folder, "unequal", 1.0, 20e-9, 1.0, 60e-9)
    write_case(folder, "unequal_swapped", 1.0, 60e-9, 1.0, 20e-9)
    # A residue that holds for 1 us, just over and just under -20 dBc
    write_case(folder, "over", 10 ** (-19.9 / 20), math.inf, 10 ** (-19.9 / 20), math.inf)
    write_case(folder, "under", 10 ** (-20.1 / 20), math.inf, 10 ** (-20.1 / 20), math.inf)
    # Cut 1 us short: the second edge has no settled copy
    write_case(folder, "short", 1.0, 40e-9, 1.0, 40e-9, stop=STOP - 1e-6)


if __name__ == "__main__":
    main(sys.argv[1])
