#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# check.py
# Synthetic cases of the sideband bench's short form
# ------------------------------------------------------------------------------
"""check.py CASE [ARG ...] runs one case of benches/post/harmonic.py on synthetic terms and
prints its result as name = value lines; a CannotRun prints 'cannot run: ...' and exits 3."""
import cmath
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import harmonic  # noqa: E402


# ---- Synthetic terms ---------------------------------------------------------

def quadrature(rejection_db, swap=False):
    """H of an ideal quadrature mixer pair and the PPF's tone phasors whose phase error gives
    the rejection, with the mixers' I and Q inputs swapped as in fault F2."""
    err = 2 * math.atan(10 ** (-rejection_db / 20))
    gain, tone = 2.0, 0.5e-3
    h = np.zeros((harmonic.HARMONICS + 1, 4), dtype=complex)
    h[1] = [gain, -gain, 1j * gain, -1j * gain]
    if swap:
        h[1] = h[1][[2, 3, 0, 1]]
    a_q = -1j * tone * cmath.exp(1j * err)
    ac = {"ppf_ip": tone, "ppf_in": -tone, "ppf_qp": a_q, "ppf_qn": -a_q}
    return h, ac


def terms_of(h, carrier=5e-3, origin=(0.25, 0.25, 0.25, 0.25)):
    base = np.zeros(harmonic.HARMONICS + 1, dtype=complex)
    base[1] = carrier
    return {"H": h, "base": base, "origin": np.array(origin), "change": 0.0}


def dc_at(origin, offsets=(0, 0, 0, 0)):
    return {n: origin[k] + offsets[k] for k, n in enumerate(harmonic.NETS)}


def flip_q(h):
    """The modulator's Q flip at data 0, which lies inside the measured H."""
    out = h.copy()
    out[:, 2:] = -h[:, 2:]
    return out


# ---- Cases -------------------------------------------------------------------

def case_rejection(rejection, data, swap):
    h, ac = quadrature(float(rejection), swap == "swap")
    if int(data) == 0:
        h = flip_q(h)
    terms = terms_of(h)
    return harmonic.figures(terms, dc_at(terms["origin"]), ac, int(data))


def case_carrier():
    """A carrier of 5 mV with offsets that H turns into 1 mV more in phase."""
    h, ac = quadrature(30)
    terms = terms_of(h)
    dc = dc_at(terms["origin"], (0.25e-3, -0.25e-3, 0, 0))
    return {"carrier_mv": harmonic.figures(terms, dc, ac, 1)["carrier_mv"]}


def case_consistency(change):
    terms = terms_of(quadrature(30)[0])
    terms["change"] = float(change)
    harmonic.check_consistency(terms)
    return {"passed": 1}


def copies_of(mixer_g, ppf_g, h, pumped, carrier, square=0.0):
    """The six copies' output harmonics and currents from a model: harmonics C + H v plus an
    even-order term square * (v_ip - v_in) (v_qp - v_qn) on the carrier, currents P + G v
    with the LO running plus the PPF's own share, which alone is read bare."""
    harm, currents, ppf = [], [], []
    for levels in harmonic.copy_levels(0.25):
        v = levels - 0.25
        row = np.zeros(harmonic.HARMONICS + 1, dtype=complex)
        row[1] = carrier + square * (v[0] - v[1]) * (v[2] - v[3])
        harm.append(row + h @ v)
        own = ppf_g @ v
        currents.append(pumped + mixer_g @ v + own)
        ppf.append(own)
    return harm, currents, ppf


def case_transfer():
    """Terms recovered from a model with an even-order term on the carrier: H, the load
    without the PPF's own conductance, and the pumped currents."""
    rng = np.random.default_rng(7)
    h = np.zeros((harmonic.HARMONICS + 1, 4), dtype=complex)
    h[1] = [2.0 + 0.1j, -2.0 - 0.1j, 0.1 - 2.0j, -0.1 + 2.0j]
    h[3] = [0.3, -0.3, 0.3j, -0.3j]
    mixer = np.array([[0.43, -0.43, 0.07, -0.07], [-0.43, 0.43, -0.07, 0.07],
                      [-0.075, 0.075, 0.42, -0.41], [0.075, -0.075, -0.41, 0.42]]) * 1e-3
    ppf = rng.normal(0, 5e-6, (4, 4))
    pumped = np.array([1.4e-6, -1.5e-6, 2.0e-6, -2.0e-6])
    harm, currents, own = copies_of(mixer, ppf, h, pumped, 5e-3 + 1e-3j, square=50.0)
    terms = harmonic.transfer(harm, currents, own)
    return {"h_err": float(np.max(np.abs(terms["H"] - h))),
            "y_err": float(np.max(np.abs(terms["Y"] - mixer))),
            "p_err": float(np.max(np.abs(terms["P"] - pumped))),
            "c_err": float(abs(terms["base"][1] - (5e-3 + 1e-3j)))}


def case_change(size, where):
    """The change that two windows read when the later one's carrier, or one step's
    harmonic, moves by size of the carrier."""
    h = np.zeros((harmonic.HARMONICS + 1, 4), dtype=complex)
    h[1] = [2.0, -2.0, 2.0j, -2.0j]
    g = np.eye(4) * 1e-3
    early = harmonic.transfer(*copies_of(g, np.zeros((4, 4)), h, np.zeros(4), 5e-3))
    late_h = h.copy()
    carrier = 5e-3
    if where == "carrier":
        carrier = 5e-3 * (1 + float(size))
    else:
        # H of the Q pair's nets, moved so that a net's step of STEP / 2 moves the harmonic by
        # size of the carrier
        late_h[1, 2] += float(size) * 5e-3 / (harmonic.STEP / 2)
        late_h[1, 3] -= float(size) * 5e-3 / (harmonic.STEP / 2)
    late = harmonic.transfer(*copies_of(g, np.zeros((4, 4)), late_h, np.zeros(4), carrier))
    return {"change": harmonic.change(early, late)}


def case_origin(ip, in_, qp, qn):
    """The origin from a free run's four outputs (mV about 0.25 V): differences kept, each
    pair's common mode at 0.25 V."""
    free = dict(zip(harmonic.NETS, [0.25 + float(x) * 1e-3 for x in (ip, in_, qp, qn)]))
    origin = harmonic.origin_of(free, 0.25)
    return {n: (origin[k] - 0.25) * 1e3 for k, n in enumerate(harmonic.NETS)}


def case_conditions(vdd, data, vcm):
    env = {}
    for key, value in (("SIGNOFF_VDD", vdd), ("SIGNOFF_DATA", data), ("SIGNOFF_VCM", vcm)):
        if value != "-":
            env[key] = value
    vdd, data, vcm = harmonic.conditions(env)
    return {"vdd": vdd, "data": data, "vcm": vcm}


def case_wrdata(path, count):
    time, vectors = harmonic.read_wrdata(path, int(count))
    return {"rows": len(time), "vectors": len(vectors)}


def case_echo(path, kind):
    with open(path) as f:
        values = harmonic.read_echo(f.read(), kind, harmonic.PPF_NETS)
    return {"values": len(values)}


def main(argv):
    cases = {"rejection": case_rejection, "carrier": case_carrier,
             "consistency": case_consistency, "transfer": case_transfer, "change": case_change, "origin": case_origin,
             "conditions": case_conditions, "wrdata": case_wrdata, "echo": case_echo}
    if len(argv) < 2 or argv[1] not in cases:
        sys.stderr.write(__doc__)
        return 2
    try:
        result = cases[argv[1]](*argv[2:])
    except harmonic.CannotRun as err:
        print("cannot run: %s" % err)
        return 3
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
