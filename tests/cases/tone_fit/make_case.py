#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_case.py
# Synthetic sideband waveforms with known rejection and carrier
# ------------------------------------------------------------------------------
"""make_case.py DIR REJECTION_DB|pure SENSE [CARRIER] [POINTS_PER_LO]

Writes DIR/sideband.dat as benches/sideband.sp does: the square LO's I and Q phases
commutating a tone pair whose phase error gives REJECTION_DB, the Q pair at SENSE (+1 for the
upper sideband, -1 for the lower), plus a carrier of CARRIER volts. With pure, the output is
one 1 mV tone at the sideband of SENSE. The PPF columns hold the tone pair itself, the I pair
offset by -2.5 mV, and the pairs' common modes tones of 0.4 mV at +0.5 rad and 0.2 mV at -1 rad
from t = 0."""
import math
import sys

import numpy as np

F_C = 915e6
F_S = 500e3


def main(argv):
    out_dir, sense = argv[1], int(argv[3])
    pure = argv[2] == "pure"
    rejection = 60.0 if pure else float(argv[2])
    carrier = float(argv[4]) if len(argv) > 4 else 0.0
    points = int(argv[5]) if len(argv) > 5 else 16
    step = 1 / (F_C * points)
    t = np.arange(int(round(2.5e-6 / step)) + 1) * step
    # Phase error for the rejection with equal amplitudes: R = cot^2(err / 2)
    err = 2 * math.atan(10 ** (-rejection / 20))
    i = 1e-3 * np.cos(2 * math.pi * F_S * t)
    q = 1e-3 * np.sin(2 * math.pi * F_S * t - err)
    # Square LO, 0 .. 1 with 50 ps edges, as the pins swing, taken as +/-1 commutation
    phase = (F_C * t) % 1.0
    edge = 50e-12 * F_C

    def square(p):
        up = np.clip(p / edge + 0.5, 0, 1) * np.clip((0.5 - p) / edge + 0.5, 0, 1)
        down = np.clip((p - 1) / edge + 0.5, 0, 1)
        return 2 * np.maximum(up, down) - 1

    lo_i = square((phase + 0.25) % 1.0)
    lo_q = square(phase % 1.0)
    out = lo_q * i + sense * lo_i * q
    if pure:
        out = 1e-3 * np.cos(2 * math.pi * (F_C + sense * F_S) * t)
    out = out + carrier * np.cos(2 * math.pi * F_C * t)
    mod_q = sense * q
    ci = 0.4e-3 * np.cos(2 * math.pi * F_S * t + 0.5)
    cq = 0.2e-3 * np.cos(2 * math.pi * F_S * t - 1.0)
    columns = (out, i - 2.5e-3, q, i, mod_q, ci, cq)
    with open(out_dir + "/sideband.dat", "w") as f:
        for k in range(len(t)):
            f.write(" ".join("%.12e %.12e" % (t[k], c[k]) for c in columns) + "\n")

    # The run log's fourier table, as ngspice prints it: the last 2 us, harmonics of 500 kHz
    window = t >= t[-1] - 2e-6 + step / 2
    tw, ow = t[window], out[window]
    with open(out_dir + "/run.log", "w") as f:
        f.write("Fourier analysis for out:\n")
        f.write("Harmonic Frequency Magnitude Phase Norm. Mag Norm. Phase\n")
        for h in (1829, 1830, 1831):
            w = 2 * math.pi * h * F_S
            mag = 2 * abs(np.mean(ow * np.exp(-1j * w * tw)))
            f.write(" %d %.6e %.6e 0.0 0.0 0.0\n" % (h, h * F_S, mag))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
