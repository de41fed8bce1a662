#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ppf_calc.py
# Nodal calculation of the loaded two-stage poly-phase filter
# ------------------------------------------------------------------------------
import math

import numpy as np

F_TONE = 500e3
R = 205.6e3
C1 = 1.898e-12
C2 = 1.267e-12
F_LO = 915e6
C_LOAD = 100e-15
R_ON = 257.0


def solve(r1, c1, r2, c2, r_load, f=F_TONE):
    """Outputs I and Q of the filter driven by (1, 1, -1, -1) / 2, each output on r_load."""
    w = 2 * math.pi * f
    y = np.zeros((8, 8), complex)
    i = np.zeros(8, complex)
    a = [0.5, 0.5, -0.5, -0.5]
    for k in range(4):
        g, c = 1 / r1[k], 1j * w * c1[k]
        y[k, k] += g + c
        i[k] += g * a[k] + c * a[(k - 1) % 4]
        n, back = 4 + k, (k - 1) % 4
        g, c = 1 / r2[k], 1j * w * c2[k]
        y[n, n] += g + c + 1 / r_load
        for node, adm in ((k, g), (back, c)):
            y[n, node] -= adm
            y[node, n] -= adm
            y[node, node] += adm
    v = np.linalg.solve(y, i)[4:]
    return v[0] - v[2], v[3] - v[1]


def figures(i, q):
    phase = math.degrees(np.angle(i / q)) - 90
    return phase, 20 * math.log10(abs(i / q)), 20 * math.log10(abs(i))


def nominal(scale=1.0, r_load=None):
    s = math.sqrt(scale)
    r_load = r_load or R_ON + 1 / (4 * F_LO * C_LOAD)
    return [R * s] * 4, [C1 * s] * 4, [R * s] * 4, [C2 * s] * 4, r_load


def phase_sigma(sigma_r, sigma_c1, sigma_c2, r_load=None):
    """Sigma of the phase error (deg) from each element's own sigma (%), the 16 elements
    moved by 1 % in turn and their squares summed."""
    elements = nominal(r_load=r_load)
    base = figures(*solve(*elements))[0]
    total = 0.0
    for index, sigma in ((0, sigma_r), (1, sigma_c1), (2, sigma_r), (3, sigma_c2)):
        for k in range(4):
            parts = [list(x) for x in elements[:4]]
            parts[index][k] *= 1.01
            d = figures(*solve(*parts, elements[4]))[0] - base
            total += (d * sigma) ** 2
    return math.sqrt(total)


def main():
    # ---- Load and stage poles ------------------------------------------------
    r_mix = 1 / (4 * F_LO * C_LOAD)
    print("mixer load: 1/(4 f_LO C_L) = %.0f ohm, with R_on %.0f ohm = %.0f ohm"
          % (r_mix, R_ON, r_mix + R_ON))
    print("stage poles: %.1f kHz and %.1f kHz"
          % (1e-3 / (2 * math.pi * R * C1), 1e-3 / (2 * math.pi * R * C2)))

    # ---- Over the RC spread --------------------------------------------------
    print("\nRC shift   phase_err_deg   amp_imbalance_db   gain_db (loaded)   gain_db (open)")
    for shift in (-30, -19, -10, 0, 10, 21, 30):
        scale = 1 + shift / 100
        p, a, g = figures(*solve(*nominal(scale)))
        g_open = figures(*solve(*nominal(scale, 1e12)))[2]
        print("%+4d %%      %+7.2f         %+7.3f            %6.1f             %6.1f"
              % (shift, p, a, g, g_open))

    # ---- Sensitivity to one element, +1 % ------------------------------------
    print("\nelement +1 %  branch  d phase_err_deg")
    base = figures(*solve(*nominal()))[0]
    for name, index in (("R stage 1", 0), ("C stage 1", 1), ("R stage 2", 2), ("C stage 2", 3)):
        for k, label in ((0, "k=0"), (1, "k=1")):
            parts = [list(x) for x in nominal()[:4]]
            parts[index][k] *= 1.01
            d = figures(*solve(*parts, nominal()[4]))[0] - base
            print("%-10s %-6s  %+.4f" % (name, label, d))

    # ---- Fault F1: resistor of stage 2 into ppf_qn halved --------------------
    print("\nF1          phase_err_deg   amp_imbalance_db")
    for shift in (0, 21, -19):
        r1, c1, r2, c2, rl = nominal(1 + shift / 100)
        r2 = list(r2)
        r2[1] /= 2
        p, a, _ = figures(*solve(r1, c1, r2, c2, rl))
        print("RC %+3d %%    %+7.2f         %+7.2f" % (shift, p, a))

    # ---- Mismatch estimate ---------------------------------------------------
    # Sigma a device, scaled by area from the primitives' match rows (doc/rppd_array.md and
    # doc/cmim_array.md): the rppd_ref ratio's 0.412 % over 40 um2 a resistor, and the cmim_ref
    # ratio's 0.083 % over 400 um2 a capacitor.
    sigma_r = 0.412 / math.sqrt(2) * math.sqrt(40 / (10 * 0.5 * 40))
    sigma_c1 = 0.083 / math.sqrt(2) * math.sqrt(400 / (2 * 25.1 ** 2))
    sigma_c2 = 0.083 / math.sqrt(2) * math.sqrt(400 / (2 * 20.5 ** 2))
    print("\nsigma a device: R %.3f %%, C1 %.3f %%, C2 %.3f %%; phase_err_deg sigma %.4f deg"
          % (sigma_r, sigma_c1, sigma_c2, phase_sigma(sigma_r, sigma_c1, sigma_c2)))


if __name__ == "__main__":
    main()
