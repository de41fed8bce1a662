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


def copies_of(mixer_g, ppf_g, h, pumped, carrier, square=0.0, scale=1.0, skew=0.0):
    """The six copies' output harmonics, currents and levels from a model: harmonics C + H v
    plus an even-order term square * (v_ip - v_in) (v_qp - v_qn) on the carrier, currents
    P + G v with the LO running plus the PPF's own share, which alone is read bare. The nets
    land at scale times the sources' steps about 0.25 V, as through the forcing resistors, and
    skew moves each copy's levels off that pattern by its own few microvolts."""
    harm, currents, ppf, levels = [], [], [], []
    designed = harmonic.copy_levels(np.full(4, 0.25)) - 0.25
    for c, steps in enumerate(designed):
        v = scale * steps + skew * 1e-6 * np.array([c + 1, -2 * c, c * c, 3 - c])
        row = np.zeros(harmonic.HARMONICS + 1, dtype=complex)
        row[1] = carrier + square * (v[0] - v[1]) * (v[2] - v[3])
        harm.append(row + h @ v)
        own = ppf_g @ v
        currents.append(pumped + mixer_g @ v + own)
        ppf.append(own)
        levels.append(0.25 + v)
    return harm, currents, ppf, levels


def case_transfer(scale="1", skew="0", square="50"):
    """Terms recovered from a model, the nets at scale times the steps and skewed by skew
    microvolts, with an even-order term on the carrier: H, the load without the PPF's own
    conductance, and the pumped currents."""
    rng = np.random.default_rng(7)
    h = np.zeros((harmonic.HARMONICS + 1, 4), dtype=complex)
    h[1] = [2.0 + 0.1j, -2.0 - 0.1j, 0.1 - 2.0j, -0.1 + 2.0j]
    h[3] = [0.3, -0.3, 0.3j, -0.3j]
    mixer = np.array([[0.43, -0.43, 0.07, -0.07], [-0.43, 0.43, -0.07, 0.07],
                      [-0.075, 0.075, 0.42, -0.41], [0.075, -0.075, -0.41, 0.42]]) * 1e-3
    ppf = rng.normal(0, 5e-6, (4, 4))
    pumped = np.array([1.4e-6, -1.5e-6, 2.0e-6, -2.0e-6])
    harm, currents, own, levels = copies_of(mixer, ppf, h, pumped, 5e-3 + 1e-3j,
                                            square=float(square), scale=float(scale),
                                            skew=float(skew))
    terms = harmonic.transfer(harm, currents, own, levels, np.full(4, 0.25))
    return {"h_err": float(np.max(np.abs(terms["H"] - h))),
            "y_err": float(np.max(np.abs(terms["Y"] - mixer))),
            "p_err": float(np.max(np.abs(terms["P"] - pumped))),
            "c_err": float(abs(terms["base"][1] - (5e-3 + 1e-3j)))}


def case_flat_levels():
    """Copies whose nets did not move with their sources cannot give slopes."""
    h = np.zeros((harmonic.HARMONICS + 1, 4), dtype=complex)
    harm, currents, own, levels = copies_of(np.eye(4) * 1e-3, np.zeros((4, 4)), h, np.zeros(4),
                                            5e-3, scale=0.0)
    harmonic.transfer(harm, currents, own, levels, np.full(4, 0.25))
    return {"passed": 1}


def case_change(size, where):
    """The change that two windows read when the later one's carrier, or one step's
    harmonic, moves by size of the carrier."""
    h = np.zeros((harmonic.HARMONICS + 1, 4), dtype=complex)
    h[1] = [2.0, -2.0, 2.0j, -2.0j]
    g = np.eye(4) * 1e-3
    origin = np.full(4, 0.25)
    early = harmonic.transfer(*copies_of(g, np.zeros((4, 4)), h, np.zeros(4), 5e-3), origin)
    late_h = h.copy()
    carrier = 5e-3
    if where == "carrier":
        carrier = 5e-3 * (1 + float(size))
    else:
        # H of the Q pair's nets, moved so that a net's step of STEP / 2 moves the harmonic by
        # size of the carrier
        late_h[1, 2] += float(size) * 5e-3 / (harmonic.STEP / 2)
        late_h[1, 3] -= float(size) * 5e-3 / (harmonic.STEP / 2)
    late = harmonic.transfer(*copies_of(g, np.zeros((4, 4)), late_h, np.zeros(4), carrier),
                             origin)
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


def case_nets(path):
    """The carried nets of a netlist: their count, and 1 where a PPF net or a port is among
    them."""
    carried = harmonic.carried_nets(path)
    ports, devices = harmonic.cell_devices(path)
    ppf = harmonic.ppf_nets(devices)
    return {"carried": len(carried), "ppf": len(ppf),
            "leak": int(any(n in ppf or n in ports for n in carried)),
            "mixer_in": int("mod_ip" in carried), "ppf_out": int("ppf_ip" in ppf)}


def case_lo(phase_turns):
    """The four LO phases at a time, in turns of the LO period, as 0 or 1 of vdd: the pulse
    sources' levels read from their parameters."""
    t = float(phase_turns) * harmonic.T_LO
    out = {}
    for line in harmonic.lo_sources(1.0, True).splitlines():
        name = line.split()[0][1:]
        v1, v2, td, tr, tf, pw, per = [float(x.rstrip("p")) * (1e-12 if x.endswith("p") else 1)
                                       for x in line.split("pulse(")[1].rstrip(")").split()]
        x = (t - td) % per if t >= td else None
        level = v1 if x is None or x >= tr + pw + tf else v2 if x >= tr else v1 + (v2 - v1) * x / tr
        out[name] = level
    return out


def case_fold(periods, offset_ns="0"):
    """A LO-periodic waveform with 14 ps edges on an uneven grid, folded over some periods and
    repeated: its largest and rms error against the samples' own linear interpolation in
    later periods, of its 0.6 V swing."""
    t_lo = harmonic.T_LO
    # The simulator's grid: 96 steps a period and extra points at each edge, the same in every
    # period
    rng = np.random.default_rng(3)
    one = np.sort(np.concatenate([np.arange(96) / 96, 0.25 + rng.uniform(-0.01, 0.01, 12),
                                  0.75 + rng.uniform(-0.01, 0.01, 12)]))
    time = np.concatenate([(k + one) * t_lo for k in range(12)] + [[12 * t_lo]])

    def wave(t):
        phase = (t / t_lo) % 1
        return 0.8 + 0.3 * np.tanh((phase - 0.25) * 80) - 0.3 * np.tanh((phase - 0.75) * 80) \
            + 0.05 * np.cos(6 * math.pi * t / t_lo)
    start = 1 * t_lo + float(offset_ns) * 1e-9
    folded = harmonic.fold(time, wave(time), start, int(periods))
    check = np.linspace(8 * t_lo, 11 * t_lo, 2001)
    samples = np.interp(check, time, wave(time))
    err = harmonic.periodic_wave(check, folded) - samples
    return {"max_err": float(np.max(np.abs(err))) / 0.6,
            "rms_err": float(np.sqrt(np.mean(err ** 2))) / 0.6}


def case_peak(offset_mv):
    """The PPF's Q difference at the edge time with the tone's phase for a peak, and its DC
    offset of offset_mv: the tone's part there, in units of its amplitude."""
    q = 1.1e-3 * cmath.exp(1j * math.radians(37.0))
    ac = {"ppf_ip": 0, "ppf_in": 0, "ppf_qp": q / 2, "ppf_qn": -q / 2}
    dc = {"ppf_qp": 0.25 + float(offset_mv) * 0.5e-3, "ppf_qn": 0.25 - float(offset_mv) * 0.5e-3}
    t_edge = 60 * harmonic.T_LO + harmonic.SHIFT
    phase = harmonic.tone_phase_for_peak(ac, dc, t_edge)
    tone = (q * cmath.exp(1j * (math.radians(phase) + 2 * math.pi * harmonic.F_TONE * t_edge))).real
    return {"peak": tone / abs(q)}


def case_load(order="ip", shape="4"):
    """The I pair's load and conversion from a load and a conversion whose two outputs differ:
    the self and mutual terms 1.0 and -0.2 mS on one output, 0.9 and -0.3 mS on the other, in
    either order ('ip' first or 'in' first); the conversion 2+1j and -1.5+1j. shape '3' gives a
    load of three nets, 'none' no load."""
    y = np.zeros((4, 4))
    y[0, 0], y[0, 1], y[1, 1], y[1, 0] = 1.0e-3, -0.2e-3, 0.9e-3, -0.3e-3
    h = np.zeros((harmonic.HARMONICS + 1, 4), dtype=complex)
    h[1, 0], h[1, 1] = 2 + 1j, -1.5 + 1j
    if order == "in":
        y = y[[1, 0, 2, 3]][:, [1, 0, 2, 3]]
        h = -h[:, [1, 0, 2, 3]]
    terms = terms_of(h)
    if shape == "3":
        terms["Y"] = y[:3, :3]
    elif shape != "none":
        terms["Y"] = y
    return harmonic.load_figures(terms)


def case_wrdata(path, count):
    time, vectors = harmonic.read_wrdata(path, int(count))
    return {"rows": len(time), "vectors": len(vectors)}


def case_echo(path, kind):
    with open(path) as f:
        values = harmonic.read_echo(f.read(), kind, harmonic.PPF_NETS)
    return {"values": len(values)}


def main(argv):
    cases = {"rejection": case_rejection, "carrier": case_carrier,
             "consistency": case_consistency, "transfer": case_transfer, "flat": case_flat_levels,
             "change": case_change, "origin": case_origin, "nets": case_nets, "lo": case_lo,
             "fold": case_fold, "peak": case_peak, "load": case_load,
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
