#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# harmonic.py
# Harmonic transfer of the whole block about its PPF outputs
# ------------------------------------------------------------------------------
"""The short form of the sideband bench (the plan's section 6.1). A first run of one copy of the
extracted top, the LO running, the tone's inputs held at its common mode and the PPF's outputs
free, finds where those outputs settle: the origin, offset from the common mode by the current
that the switches pump into them. One transient then holds six copies on the same LO, data and
supply sources. Each copy's four PPF outputs are forced from DC sources through RF chokes (2 uH
in parallel with 3 kohm), so at baseband they sit at the sources' levels while at the LO and its
harmonics they keep the PPF's own impedance. Four copies hold the two differences, I and Q, at
+dV and -dV about the origin in the sign patterns (+,+), (-,-), (+,-), (-,+); two hold one
pair's common mode dV/2 up. Over whole LO periods at the run's end, the output's LO harmonics
and the chokes' mean currents of the six copies give the conversion H, the load Y at baseband
and the pumped currents P, the mean of the four difference copies the carrier C0 at the origin.
An operating point of the same six copies with the modulator unpowered gives the PPF's own
current, which is taken out. The PPF is then solved at DC and by AC at the tone on the same
netlist, the modulator unpowered and the load put on its outputs, which gives the offsets D and
the tone's phasors A there.

The origin matters: the carrier at the output is 7.7 times the wanted tone and is set by the
offsets, and the sidebands' gain through the driver moves with it. H taken about the common
mode instead of the offsets read the rejection 0.66 dB lower at tt, data 1 (the up-converter's
datasheet, section 8.3).

Conventions. A phasor X means the waveform Re(X exp(j w t)), t from the start of the run, and a
tone of the long form's sin sources has the phasor -j times its amplitude. The output's
harmonic h of the LO, with the nets slow against the LO, is C_h + sum_k H_hk (v_k - v_k0) about
the origin v_0 (every net at the tone's common mode), so tones a_k on the nets give the upper
sideband U_h = sum_k H_hk a_k / 2 and the lower one L_h = sum_k H_hk conj(a_k) / 2. The LO's Q
phase lags its I phase, so data 1 wants the upper sideband (915.5 MHz) and data 0 the lower one
(914.5 MHz)."""
import cmath
import math
import os
import re
import subprocess

import numpy as np

F_LO = 915e6
F_TONE = 500e3
T_LO = 1 / F_LO

# ---- Short-form settings ----------------------------------------------------
# The rejection is a near-cancellation and needs the simulator's steps held to T_LO / 96: at
# slow_cold, data 1 it read 37.01 dB at T_LO / 16, 36.30 dB at T_LO / 48, 35.03 dB at T_LO / 96
# and 34.99 dB at T_LO / 192.
STEP_DIVISION = 96
RUN_LO = 70            # LO periods of the copies' run
WINDOW_LO = 10         # LO periods of each of the two windows at the run's end
HARMONICS = 7          # LO harmonics kept, 16 points a period in the edge reference
CONSISTENCY = 2e-4     # largest change between the two windows, of the baseline carrier
FREE_LO = 40           # LO periods of the free run that finds the origin
FREE_WINDOW_LO = 10    # LO periods averaged at its end
# The LO's edges fall on quarters of its period, and each brings a current spike and a pair of
# coincident time points. Windows start an eighth of a period after a whole period, away from
# every edge, so no spike is split between two windows.
SHIFT = T_LO / 8
CHOKE_L = 2e-6         # H, 11.5 kohm at f_LO, 6 ohm at the tone
CHOKE_R = 3e3          # ohm across the choke, which damps it against the PPF's capacitors
STEP = 2e-3            # V, the difference step dV of a pair; a common mode moves by dV / 2

VCM = 0.25
VTONE = 0.1
NETS = ("ppf_ip", "ppf_in", "ppf_qp", "ppf_qn")
RF_NETS = ("rf_ip", "rf_in", "rf_qp", "rf_qn")
MODES = (("di", (1, -1, 0, 0)), ("dq", (0, 0, 1, -1)), ("ci", (1, 1, 0, 0)), ("cq", (0, 0, 1, 1)))
# Each copy's mode coordinates, in units of STEP / 2: the difference copies in their Hadamard
# pattern, then one common mode each
COPIES = (("pp", (1, 1, 0, 0)), ("mm", (-1, -1, 0, 0)), ("pm", (1, -1, 0, 0)),
          ("mp", (-1, 1, 0, 0)), ("ci", (0, 0, 1, 0)), ("cq", (0, 0, 0, 1)))
DIFF_COPIES = (0, 1, 2, 3)
PPF_NETS = ("ppf_ip", "ppf_in", "ppf_qp", "ppf_qn", "x_ppf_mid0", "x_ppf_mid1", "x_ppf_mid2",
            "x_ppf_mid3")
DRIVER_NETS = ("out_p", "out_n", "tail", "bias", "gate")


class CannotRun(Exception):
    pass


# ---- Run conditions ----------------------------------------------------------

def conditions(env):
    """vdd, data and the tone's common mode of a signoff run, from its environment. A run of a
    row without a data value is at data 1, as the long form's deck."""
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise CannotRun("SIGNOFF_VDD is missing or not a number")
    data_text = env.get("SIGNOFF_DATA", "1")
    if data_text not in ("0", "1", "0.0", "1.0"):
        raise CannotRun("SIGNOFF_DATA is '%s', not 0 or 1" % data_text)
    vcm = VCM
    if "SIGNOFF_VCM" in env:
        try:
            vcm = float(env["SIGNOFF_VCM"])
        except ValueError:
            raise CannotRun("SIGNOFF_VCM is '%s', not a number" % env["SIGNOFF_VCM"])
    return vdd, int(float(data_text)), vcm


def patterns():
    """Modes by nets, a volt each."""
    return np.array([pattern for mode, pattern in MODES], dtype=float)


def to_modes(v):
    """Mode coordinates of per-net values: v = sum_m x_m pattern_m."""
    return np.linalg.solve(patterns().T, np.asarray(v, dtype=float))


def copy_modes():
    """Mode coordinates (V) of each copy's forced nets about the origin."""
    return np.array([coords for name, coords in COPIES], dtype=float) * STEP / 2


def copy_levels(origin):
    """Each copy's four forced levels (V) about the origin's four levels."""
    return np.asarray(origin, dtype=float) + copy_modes() @ patterns()


def windows():
    """The two windows (s) at the run's end, earlier first, of whole LO periods."""
    end = RUN_LO * T_LO + SHIFT
    return ((end - 2 * WINDOW_LO * T_LO, end - WINDOW_LO * T_LO), (end - WINDOW_LO * T_LO, end))


# ---- Decks -------------------------------------------------------------------

def lo_sources(vdd, running, level=0.0):
    """The LO's four phases, each high for half of every period from its own quarter (the I
    phase from t = 0, the Q phase a quarter period later), or all held at one level."""
    if not running:
        return "\n".join("V%s %s 0 %.6g" % (n, n, level) for n in ("lo_ip", "lo_in", "lo_qp", "lo_qn"))
    lines = []
    for name, delay in (("lo_ip", 0), ("lo_in", 0.5), ("lo_qp", 0.25), ("lo_qn", 0.75)):
        lines.append("V%s %s 0 pulse(0 %.6g %.9g 50p 50p %.9g %.9g)"
                     % (name, name, vdd, delay * T_LO, 0.5 * T_LO - 50e-12, T_LO))
    return "\n".join(lines)


def supplies(vdd, data, bare=False):
    """Supplies and data. Bare, the modulator's supply and data are held at 0 V, so every
    switch between the PPF and the mixers is off and the PPF's outputs see the PPF, their
    wiring and those switches' own capacitance."""
    return "Vdd vdd 0 %.6g\nVsw vdd_sw 0 %.6g\nVdata data 0 %.6g" % (
        vdd, 0 if bare else vdd, 0 if bare else data * vdd)


def top(name, out_p="out_p", out_n="out_n"):
    return ("X%s tone_p tone_n lo_ip lo_in lo_qp lo_qn data %s %s vdd vdd_sw 0 bfsk_upconv\n"
            "Cp%s %s 0 100f\nCn%s %s 0 100f" % (name, out_p, out_n, name, out_p, name, out_n))


def copies_netlist(origin, chokes=True):
    """The six copies, each with its PPF outputs forced: through the chokes, or by the DC
    sources alone. With the chokes, each copy's RF nets start at their pair's common mode."""
    lines, ics = [], []
    levels = copy_levels(origin)
    for c, (name, coords) in enumerate(COPIES):
        lines.append(top("dut%s" % name, "op_%s" % name, "on_%s" % name))
        for k, net in enumerate(NETS):
            node = "xdut%s.%s" % (name, net)
            if chokes:
                lines.append("Vf%s%d f%s%d 0 %.9g" % (name, k, name, k, levels[c][k]))
                lines.append("Lf%s%d f%s%d %s %g" % (name, k, name, k, node, CHOKE_L))
                lines.append("Rf%s%d f%s%d %s %g" % (name, k, name, k, node, CHOKE_R))
            else:
                lines.append("Vf%s%d %s 0 %.9g" % (name, k, node, levels[c][k]))
        if chokes:
            for k, net in enumerate(RF_NETS):
                pair = levels[c][0:2] if k < 2 else levels[c][2:4]
                ics.append("v(xdut%s.%s)=%.9g" % (name, net, float(np.mean(pair))))
    if ics:
        lines.append(".ic " + " ".join(ics))
    return "\n".join(lines)


def copies_deck(header, netlist, vdd, data, vcm, origin):
    """The six copies with the LO running: output waveforms, and each choke's mean current and
    each driver net's mean voltage over both windows, averaged by the simulator."""
    end = RUN_LO * T_LO + SHIFT
    tmax = T_LO / STEP_DIVISION
    meas = []
    for w, (a, b) in enumerate(windows()):
        for name, coords in COPIES:
            for k in range(len(NETS)):
                meas.append("meas tran i%d_%s_%d AVG i(lf%s%d) from=%.12e to=%.12e"
                            % (w, name, k, name, k, a, b))
                meas.append("echo \"avg i%d_%s_%d $&i%d_%s_%d\"" % (w, name, k, w, name, k))
        for name in [COPIES[c][0] for c in DIFF_COPIES]:
            for net in DRIVER_NETS:
                node = ("o%s_%s" % (net[-1], name)) if net.startswith("out") else "xdut%s.%s" % (name, net)
                meas.append("meas tran v%d_%s_%s AVG v(%s) from=%.12e to=%.12e"
                            % (w, name, net, node, a, b))
                meas.append("echo \"avg v%d_%s_%s $&v%d_%s_%s\"" % (w, name, net, w, name, net))
    outs = " ".join("v(op_%s) v(on_%s)" % (name, name) for name, coords in COPIES)
    inner = " ".join("v(xdut%s.%s)" % (COPIES[c][0], net) for c in DIFF_COPIES
                     for net in DRIVER_NETS[2:])
    return """short form: six copies, PPF outputs forced through chokes, LO running
.include %s
.include %s
%s
%s
Vtp tone_p 0 %.6g
Vtn tone_n 0 %.6g
%s
.control
set num_threads=1
option klu
save %s
tran %.9e %.9e 0 %.9e
%s
option numdgt=12
wrdata copies.dat %s
.endc
.end
""" % (header, netlist, supplies(vdd, data), lo_sources(vdd, True), vcm, vcm,
       copies_netlist(origin), outs + " " + inner + " " + " ".join(
           "i(lf%s%d)" % (name, k) for name, c in COPIES for k in range(len(NETS))),
       tmax, end + tmax, tmax, "\n".join(meas), outs)


def free_deck(header, netlist, vdd, data, vcm):
    """One copy with its PPF outputs free, the LO running: the mean of each output over the
    last window is the origin about which the copies are forced. The mixers' input
    conductance holds the outputs' differences within a few LO periods; the PPF's own slower
    nodes move them by about 1 % more, which the origin need not follow."""
    end = FREE_LO * T_LO + SHIFT
    a = end - FREE_WINDOW_LO * T_LO
    ics = " ".join("v(xdut.%s)=%.9g" % (net, vcm) for net in RF_NETS)
    meas = []
    for k, net in enumerate(NETS):
        meas.append("meas tran o%d AVG v(xdut.%s) from=%.12e to=%.12e" % (k, net, a, end))
        meas.append("echo \"avg %s $&o%d\"" % (net, k))
    return """short form: one copy, PPF outputs free, LO running
.include %s
.include %s
%s
%s
Vtp tone_p 0 %.6g
Vtn tone_n 0 %.6g
%s
.ic %s
.control
set num_threads=1
option klu
save %s
tran %.9e %.9e 0 %.9e
%s
.endc
.end
""" % (header, netlist, supplies(vdd, data), lo_sources(vdd, True), vcm, vcm, top("dut"), ics,
       " ".join("v(xdut.%s)" % net for net in NETS), T_LO / STEP_DIVISION,
       end + T_LO / STEP_DIVISION, T_LO / STEP_DIVISION, "\n".join(meas))


def origin_of(free, vcm):
    """The origin from the free run's outputs: each pair's difference as it settled, its
    common mode at the tone's. The charge that the LO's first edges put on the outputs leaves
    their common mode several mV high, which returns only through the PPF, over microseconds."""
    origin = []
    for pos, neg in ((NETS[0], NETS[1]), (NETS[2], NETS[3])):
        half = (free[pos] - free[neg]) / 2
        origin += [vcm + half, vcm - half]
    return np.array(origin)


def bare_deck(header, netlist, vdd, data, vcm, origin):
    """The six copies bare, their PPF outputs at the same levels, for the PPF's own current."""
    prints = []
    for name, coords in COPIES:
        for k in range(len(NETS)):
            prints.append("let b_%s_%d = -i(vf%s%d)" % (name, k, name, k))
            prints.append("echo \"dc b_%s_%d $&b_%s_%d\"" % (name, k, name, k))
    return """short form: six copies bare, PPF outputs forced
.include %s
.include %s
%s
%s
Vtp tone_p 0 %.6g
Vtn tone_n 0 %.6g
%s
.control
set num_threads=1
option numdgt=12
op
%s
.endc
.end
""" % (header, netlist, supplies(vdd, data, bare=True), lo_sources(vdd, False), vcm, vcm,
       copies_netlist(origin, chokes=False), "\n".join(prints))


def solve_deck(header, netlist, vdd, data, vcm, origin, pumped, admittance, copy,
               phase_deg=0.0):
    """DC and AC at the tone of the PPF, the modulator unpowered and the mixers' load on its
    outputs: the pumped currents as sources and the admittance at baseband as
    transconductances about the origin. A copy of one tail finger at the run's mean gate and
    tail voltages gives its vdsat."""
    lines = ["Vgc gcopy 0 %.9g" % copy["gate"], "Vdc dcopy 0 %.9g" % copy["tail"],
             "Xcopy dcopy gcopy 0 0 sg13_lv_nmos w=10u l=0.5u ng=1"]
    for j, net in enumerate(NETS):
        offset = pumped[j]
        for k, other in enumerate(NETS):
            y = float(np.real(admittance[j][k]))
            lines.append("G%d%d xdut.%s 0 xdut.%s 0 %.9e" % (j, k, net, other, y))
            offset -= y * origin[k]
        lines.append("Il%d xdut.%s 0 dc %.9e" % (j, net, offset))
    dc_prints = []
    for k, net in enumerate(PPF_NETS):
        dc_prints.append("let dc%d = v(xdut.%s)" % (k, net))
        dc_prints.append("echo \"dc %s $&dc%d\"" % (net, k))
    dc_prints.append("let vdsat = @n.xcopy.nsg13_lv_nmos[vdss]")
    dc_prints.append("echo \"dc vdsat $&vdsat\"")
    ac_prints = []
    for k, net in enumerate(PPF_NETS):
        ac_prints.append("let re%d = real(v(xdut.%s))" % (k, net))
        ac_prints.append("let im%d = imag(v(xdut.%s))" % (k, net))
        ac_prints.append("echo \"ac %s $&re%d $&im%d\"" % (net, k, k))
    return """short form: the PPF under the mixers' load, modulator unpowered
.include %s
.include %s
%s
%s
Vtp tone_p 0 dc %.6g ac %.6g %.6g
Vtn tone_n 0 dc %.6g ac %.6g %.6g
%s
%s
.control
set num_threads=1
option numdgt=12
op
%s
ac lin 1 %.6g %.6g
%s
.endc
.end
""" % (header, netlist, supplies(vdd, data, bare=True), lo_sources(vdd, False), vcm, VTONE,
       phase_deg - 90, vcm, VTONE, phase_deg + 90, top("dut"), "\n".join(lines),
       "\n".join(dc_prints), F_TONE, F_TONE, "\n".join(ac_prints))


# ---- Running ngspice ---------------------------------------------------------

def ngspice(run_dir, name, text, minutes=30):
    deck = os.path.abspath(os.path.join(run_dir, name + ".sp"))
    log = os.path.abspath(os.path.join(run_dir, name + ".log"))
    with open(deck, "w") as f:
        f.write(text)
    try:
        with open(log, "w") as out:
            p = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=out,
                               stderr=subprocess.STDOUT, timeout=minutes * 60)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise CannotRun("ngspice did not finish %s: %s" % (deck, err))
    with open(log) as f:
        text = f.read()
    # A singular matrix on the way to the first operating point is only a warning, which
    # gmin stepping resolves; a failed step, measure or analysis is not.
    bad = re.search(r"^.*(\berror\b|aborted|timestep too small|meas\w* failed).*$", text,
                    re.M | re.I)
    if p.returncode != 0 or bad:
        raise CannotRun("ngspice failed on %s: %s" % (deck, bad.group(0) if bad else p.returncode))
    return text


def read_wrdata(path, count):
    """Time and count vectors from a wrdata file that holds a time column before each."""
    if not os.path.isfile(path):
        raise CannotRun("no waveform file %s" % path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise CannotRun("%s is garbled: %s" % (path, err))
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise CannotRun("%s holds %d columns and %d rows, not %d columns"
                        % (path, table.shape[1], table.shape[0], 2 * count))
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise CannotRun("%s: time runs backwards" % path)
    return time, [table[:, 2 * k + 1] for k in range(count)]


def read_echo(text, kind, names):
    """Values of one kind (dc, ac or avg) from a deck's echo lines, every name required."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        try:
            if kind in ("dc", "avg") and len(words) == 3:
                out[words[1]] = float(words[2])
            elif kind == "ac" and len(words) == 4:
                out[words[1]] = complex(float(words[2]), float(words[3]))
            else:
                raise ValueError
        except ValueError:
            raise CannotRun("garbled %s line: %s" % (kind, line.strip()))
    missing = [n for n in names if n not in out]
    if missing:
        raise CannotRun("no %s value of %s was printed" % (kind, " ".join(missing)))
    return out


# ---- Window measures ---------------------------------------------------------

def _clip(time, y, a, b):
    inside = (time > a) & (time < b)
    tt = np.concatenate(([a], time[inside], [b]))
    yy = np.concatenate(([np.interp(a, time, y)], y[inside], [np.interp(b, time, y)]))
    return tt, yy


def _inside(time, a, b):
    # A run ends on the rounded stop time, so a window may end a hair past its last point
    slack = 1e-3 * T_LO
    if a < time[0] - slack or b > time[-1] + slack:
        raise CannotRun("window %.4g..%.4g s lies outside the run" % (a, b))
    return max(a, time[0]), min(b, time[-1])


def average(time, y, a, b):
    a, b = _inside(time, a, b)
    tt, yy = _clip(time, y, a, b)
    return np.trapezoid(yy, tt) / (b - a)


def harmonics(time, y, a, b, count=HARMONICS):
    """Phasors of the LO's harmonics 0..count over a window of whole LO periods, integrated on
    the simulator's own time points."""
    a, b = _inside(time, a, b)
    tt, yy = _clip(time, y, a, b)
    out = [np.trapezoid(yy, tt) / (b - a)]
    for h in range(1, count + 1):
        out.append(2 * np.trapezoid(yy * np.exp(-2j * math.pi * h * F_LO * tt), tt) / (b - a))
    return np.array(out)


# ---- Transfer terms ----------------------------------------------------------

def fit_copies(values, ppf=None):
    """The constant and the per-net slopes of a quantity read on the six copies. values: one
    row a copy (a harmonic's phasors, or the four nets' currents); ppf: the PPF's own share,
    taken out. With the four difference copies in their Hadamard pattern the constant is
    their mean and each difference slope their signed sum, so even-order terms drop out; each
    common-mode copy gives its own slope against that mean. Returns (constant, slopes by nets),
    the slopes per volt of each net about the origin."""
    values = np.asarray(values)
    if ppf is not None:
        values = values - np.asarray(ppf)
    rows = np.hstack([np.ones((len(COPIES), 1)), copy_modes()])
    coef = np.linalg.lstsq(rows.astype(values.dtype), values, rcond=None)[0]
    # Per mode coordinate to per net: x = inv(P^T) v
    slopes = np.linalg.solve(patterns(), coef[1:]).T
    return coef[0], slopes


def transfer(harm, currents, ppf_currents):
    """H (harmonics x nets), the load Y at baseband (nets x nets, the PPF's own conductance
    taken out), the pumped currents P and the baseline carrier's harmonics, from one window.
    harm: one row of output harmonics a copy; currents and ppf_currents: one row of the four
    nets' mean currents a copy, with the LO running and with the block bare."""
    base, h = fit_copies(harm)
    pumped, y = fit_copies(currents, ppf_currents)
    if abs(base[1]) == 0:
        raise CannotRun("the baseline carrier is zero")
    return {"H": h, "Y": np.real(y), "P": np.real(pumped), "base": base}


def change(early, late):
    """The largest change between two windows' terms, of the later baseline carrier: the
    carrier itself and each step's harmonic, H times the step."""
    carrier = abs(late["base"][1])
    step = np.abs(late["H"][1] - early["H"][1]) * STEP / 2
    return max(abs(late["base"][1] - early["base"][1]), float(np.max(step))) / carrier


def check_consistency(terms):
    """The terms of the last two windows within CONSISTENCY of the carrier (DR20)."""
    if terms["change"] > CONSISTENCY:
        raise CannotRun("the carrier or a step's harmonic moved by %.2e of the carrier between "
                        "the last two windows, over the %.0e that H needs"
                        % (terms["change"], CONSISTENCY))


def sidebands(h, a):
    """U_h and L_h of each harmonic from H (harmonics x nets) and the nets' tone phasors a."""
    a = np.array(a, dtype=complex)
    return h @ a / 2, h @ np.conj(a) / 2


def wrap_deg(x):
    return x - 360 * math.ceil((x - 180) / 360)


def figures(terms, dc, ac, data):
    """The sideband bench's figures from the transfer terms and the PPF's solution."""
    h = terms["H"]
    offsets = np.array([dc[n] for n in NETS]) - terms["origin"]
    tone = np.array([ac[n] for n in NETS])
    upper, lower = sidebands(h, tone)
    carrier = terms["base"][1] + h[1] @ offsets
    wanted, unwanted = (upper[1], lower[1]) if data == 1 else (lower[1], upper[1])
    if abs(wanted) == 0 or abs(unwanted) == 0 or abs(carrier) == 0:
        raise CannotRun("a tone of the short form is zero")
    ppf_i = ac["ppf_ip"] - ac["ppf_in"]
    ppf_q = ac["ppf_qp"] - ac["ppf_qn"]
    out = {
        "rejection_db": 20 * math.log10(abs(wanted) / abs(unwanted)),
        "wanted_mv": abs(wanted) * 1e3,
        "carrier_dbc": 20 * math.log10(abs(carrier) / abs(wanted)),
        "ppf_phase_err_deg": wrap_deg(math.degrees(cmath.phase(ppf_i) - cmath.phase(ppf_q)) - 90),
        "ppf_amp_imbalance_db": 20 * math.log10(abs(ppf_i) / abs(ppf_q)),
        "ppf_i_mv": abs(ppf_i) * 1e3,
        "ppf_i_deg": math.degrees(cmath.phase(ppf_i)),
        "ppf_q_mv": abs(ppf_q) * 1e3,
        "ppf_q_deg": math.degrees(cmath.phase(ppf_q)),
        "carrier_mv": abs(carrier) * 1e3,
        "ppf_i_dc_mv": (dc["ppf_ip"] - dc["ppf_in"]) * 1e3,
        "ppf_q_dc_mv": (dc["ppf_qp"] - dc["ppf_qn"]) * 1e3,
    }
    for name, pos, neg in (("ppf_ci", "ppf_ip", "ppf_in"), ("ppf_cq", "ppf_qp", "ppf_qn")):
        common = (ac[pos] + ac[neg]) / 2
        out[name + "_mv"] = abs(common) * 1e3
        out[name + "_deg"] = math.degrees(cmath.phase(common))
    return out


# ---- The whole short form ----------------------------------------------------

def measure(run_dir, header, netlist, vdd, data, vcm, origin=None):
    """Runs the copies with the LO running and bare, and the solve; returns the terms, the
    PPF's DC and AC solution, the figures and the driver's headroom."""
    if origin is None:
        free = read_echo(ngspice(run_dir, "free", free_deck(header, netlist, vdd, data, vcm)),
                         "avg", NETS)
        origin = origin_of(free, vcm)
    origin = np.asarray(origin, dtype=float)
    text = ngspice(run_dir, "copies", copies_deck(header, netlist, vdd, data, vcm, origin))
    count = 2 * len(COPIES)
    time, v = read_wrdata(os.path.join(run_dir, "copies.dat"), count)
    names = ["i%d_%s_%d" % (w, name, k) for w in range(2) for name, c in COPIES
             for k in range(len(NETS))]
    drivers = [COPIES[c][0] for c in DIFF_COPIES]
    names += ["v%d_%s_%s" % (w, name, net) for w in range(2) for name in drivers
              for net in DRIVER_NETS]
    avg = read_echo(text, "avg", names)

    bare = read_echo(ngspice(run_dir, "bare", bare_deck(header, netlist, vdd, data, vcm, origin)), "dc",
                     ["b_%s_%d" % (name, k) for name, c in COPIES for k in range(len(NETS))])
    ppf = [[bare["b_%s_%d" % (name, k)] for k in range(len(NETS))] for name, c in COPIES]

    found = []
    for w, (a, b) in enumerate(windows()):
        harm = [harmonics(time, v[2 * c] - v[2 * c + 1], a, b) for c in range(len(COPIES))]
        currents = [[avg["i%d_%s_%d" % (w, name, k)] for k in range(len(NETS))]
                    for name, c in COPIES]
        found.append(transfer(harm, currents, ppf))
    terms = found[-1]
    terms["change"] = change(found[0], found[1])
    terms["origin"] = origin
    check_consistency(terms)

    # The driver's mean voltages over the last window, the mean of the difference copies
    mean = {net: float(np.mean([avg["v1_%s_%s" % (name, net)] for name in drivers]))
            for net in DRIVER_NETS}
    text = ngspice(run_dir, "solve", solve_deck(header, netlist, vdd, data, vcm,
                                                terms["origin"], terms["P"], terms["Y"], mean))
    dc = read_echo(text, "dc", PPF_NETS + ("vdsat",))
    ac = read_echo(text, "ac", PPF_NETS)
    result = figures(terms, dc, ac, data)
    result["sb_tail_margin_mv"] = (mean["tail"] - dc["vdsat"]) * 1e3
    headroom = {"vbc_p": mean["bias"] - mean["out_p"], "vbc_n": mean["bias"] - mean["out_n"]}
    return terms, dc, ac, result, headroom


# ---- Runs shared by benches ----------------------------------------------------
# A short form at one corner, data value and common mode is wanted by the sideband rows and by
# the edge bench, and a row without a data value runs the same point as data 1. Each is
# measured once and kept under a digest of everything it reads: the netlist and the header
# less their comment and .param lines, the run's values and this file down to this section,
# which holds all that a measure runs.

SECTION = "# ---- Runs shared by benches"

CACHE = os.path.join("build", "short_form")


def digest(header, netlist, vdd, data, vcm):
    import hashlib
    h = hashlib.sha256()
    # Comment lines name the bench that asked for the netlist, and .param lines the run's values
    for path in (netlist, header):
        with open(path) as f:
            h.update("".join(l for l in f if not l.lower().startswith((".param", "*"))).encode())
    h.update(repr((round(vdd, 9), data, round(vcm, 9))).encode())
    with open(os.path.abspath(__file__)) as f:
        h.update(f.read().split(SECTION)[0].encode())
    return h.hexdigest()


def _pack(x):
    if isinstance(x, dict):
        return {k: _pack(v) for k, v in x.items()}
    if isinstance(x, (list, tuple, np.ndarray)):
        return [_pack(v) for v in x]
    if isinstance(x, (complex, np.complexfloating)):
        return {"re": float(x.real), "im": float(x.imag)}
    if isinstance(x, (np.floating, np.integer)):
        return float(x)
    return x


def _unpack(x):
    if isinstance(x, dict):
        if set(x) == {"re", "im"}:
            return complex(x["re"], x["im"])
        return {k: _unpack(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_unpack(v) for v in x]
    return x


def shared_measure(run_dir, header, netlist, vdd, data, vcm):
    """measure(), or its kept result for the same digest; the result is kept after a run. A
    lock on the digest makes a second run of the same point wait for the first and read it."""
    import fcntl
    key = digest(header, netlist, vdd, data, vcm)
    os.makedirs(CACHE, exist_ok=True)
    with open(os.path.join(CACHE, key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _kept_or_measured(run_dir, header, netlist, vdd, data, vcm, key)


def _kept_or_measured(run_dir, header, netlist, vdd, data, vcm, key):
    import json
    path = os.path.join(CACHE, key + ".json")
    if os.path.isfile(path):
        with open(path) as f:
            kept = _unpack(json.load(f))
        terms = {k: (np.array(v) if k in ("H", "Y", "P", "base", "origin") else v)
                 for k, v in kept["terms"].items()}
        return terms, kept["dc"], kept["ac"], kept["figures"], kept["headroom"]
    terms, dc, ac, figures, headroom = measure(run_dir, header, netlist, vdd, data, vcm)
    temporary = "%s.%d.tmp" % (path, os.getpid())
    with open(temporary, "w") as f:
        json.dump(_pack({"terms": terms, "dc": dc, "ac": ac, "figures": figures,
                         "headroom": headroom}), f)
    os.replace(temporary, path)
    return terms, dc, ac, figures, headroom


# ---- Edge runs ---------------------------------------------------------------

EDGE_AT = 100          # LO periods from the start to the edge, the driver settled
EDGE_DELAY = 125e-9    # s from the edge to the figure's window
EDGE_WINDOW_LO = 100   # LO periods of the figure's window
# Steps a LO period in the edge runs, the second on a collapse. The reference is rebuilt from
# the output's first 7 LO harmonics, which the trapezoid rule integrates only on a fine step: at
# 16 steps a LO period the output before the edge stood 20 dB under its own reconstruction.
EDGE_DIVISIONS = (96, 97)
BEFORE_LO = 20         # LO periods before the edge that give the settled waveform
STATE_MISS = 0.05      # each pair's difference before the edge against its solution, of its tone
RISE = 50e-12          # s, the data's edge


def pwl(points):
    return "pwl(%s)" % " ".join("%.9e %.9e" % p for p in points)


def tone_phase_for_peak(ac, t_peak):
    """Tone phase (deg) that puts a peak of the PPF's Q difference at t_peak."""
    q = ac["ppf_qp"] - ac["ppf_qn"]
    return math.degrees(-cmath.phase(q) - 2 * math.pi * F_TONE * t_peak)


def initial_state(dc, ac, phase_deg):
    """Voltages of the PPF nets at t = 0 with the tone at the given phase."""
    turn = cmath.exp(1j * math.radians(phase_deg))
    return {n: dc[n] + (ac[n] * turn).real for n in PPF_NETS}


def edge_deck(header, netlist, vdd, vcm, before, after, phase_deg, state, name, division):
    """One data edge at EDGE_AT LO periods, the PPF started from its settled state."""
    t_edge = EDGE_AT * T_LO + SHIFT
    end = t_edge + EDGE_DELAY + EDGE_WINDOW_LO * T_LO + RISE
    tmax = T_LO / division
    data = pwl([(0, before * vdd), (t_edge, before * vdd), (t_edge + RISE, after * vdd),
                (end, after * vdd)])
    # The PPF's nets at their settled state, each RF net at its pair's common mode
    start = dict(state)
    for k, net in enumerate(RF_NETS):
        pair = NETS[0:2] if k < 2 else NETS[2:4]
        start[net] = (state[pair[0]] + state[pair[1]]) / 2
    ic = " ".join("v(xdut.%s)=%.9g" % (n, v) for n, v in start.items())
    saves = "v(out_p) v(out_n) " + " ".join("v(xdut.%s)" % n for n in NETS)
    return """short form: a data edge from %d to %d
.include %s
.include %s
Vdd vdd 0 %.6g
Vsw vdd_sw 0 %.6g
Vdata data 0 %s
%s
Vtp tone_p 0 sin(%.6g %.6g %.6g 0 0 %.9g)
Vtn tone_n 0 sin(%.6g %.6g %.6g 0 0 %.9g)
Xdut tone_p tone_n lo_ip lo_in lo_qp lo_qn data out_p out_n vdd vdd_sw 0 bfsk_upconv
Clp out_p 0 100f
Cln out_n 0 100f
.ic %s
.control
set num_threads=1
option klu
save %s
tran %.9e %.9e 0 %.9e
option numdgt=12
wrdata %s.dat %s
.endc
.end
""" % (before, after, header, netlist, vdd, vdd, data, lo_sources(vdd, True), vcm, VTONE,
       F_TONE, phase_deg, vcm, VTONE, F_TONE, phase_deg + 180, ic, saves, tmax, end, tmax,
       name, saves)


def sideband_wave(time, short, phase_deg):
    """The sidebands of every kept harmonic, at the tone's phase, from a short form."""
    terms, dc, ac = short
    tone = np.array([ac[n] for n in NETS]) * cmath.exp(1j * math.radians(phase_deg))
    upper, lower = sidebands(terms["H"], tone)
    out = np.zeros_like(time)
    w_lo, w_tone = 2 * math.pi * F_LO, 2 * math.pi * F_TONE
    for k in range(1, len(upper)):
        out += (upper[k] * np.exp(1j * (k * w_lo + w_tone) * time)).real
        out += (lower[k] * np.exp(1j * (k * w_lo - w_tone) * time)).real
    return out


def lo_wave(time, phasors):
    """The waveform of LO harmonic phasors (the zeroth the mean)."""
    out = np.full_like(time, phasors[0].real)
    for k in range(1, len(phasors)):
        out += (phasors[k] * np.exp(2j * math.pi * k * F_LO * time)).real
    return out


def residual_dbc(time, out, reference, a, b):
    """rms of the difference over the window against the rms of the reference, in dB."""
    a, b = _inside(time, a, b)
    tt, diff = _clip(time, out - reference, a, b)
    tt, ref = _clip(time, reference, a, b)
    power = np.trapezoid(ref ** 2, tt)
    if power <= 0:
        raise CannotRun("the settled waveform is zero over %.4g..%.4g s" % (a, b))
    return 10 * math.log10(np.trapezoid(diff ** 2, tt) / power)


def edge_run(run_dir, header, netlist, vdd, vcm, short, before, after):
    """One edge run from data 'before' to 'after', the PPF started from the short form of
    'before'. Returns the run's waveforms, its tone phase, and the LO harmonics of its settled
    output before the edge with the short form's sidebands taken out."""
    terms, dc, ac = short
    t_edge = EDGE_AT * T_LO + SHIFT
    phase = tone_phase_for_peak(ac, t_edge)
    name = "edge%d%d" % (before, after)
    # ngspice's step can collapse on a LO edge late in the run ("timestep too small", seen at
    # tt at 16 and at 32 steps a period); the run is then made again with the next division
    for division in EDGE_DIVISIONS:
        try:
            ngspice(run_dir, name, edge_deck(header, netlist, vdd, vcm, before, after, phase,
                                             initial_state(dc, ac, phase), name, division))
            break
        except CannotRun as err:
            if "timestep too small" not in str(err).lower() or division == EDGE_DIVISIONS[-1]:
                raise
    time, v = read_wrdata(os.path.join(run_dir, name + ".dat"), 2 + len(NETS))
    out = v[0] - v[1]
    a, b = t_edge - BEFORE_LO * T_LO, t_edge

    # Each pair's difference before the edge against the solution it started from. The pairs'
    # common mode is not checked: the charge of the LO's first edges leaves it about 9 mV high,
    # and it returns only through the PPF, over microseconds, as in the long form's settling.
    turn = cmath.exp(1j * math.radians(phase))
    w = 2 * math.pi * F_TONE
    for pos, neg in ((0, 1), (2, 3)):
        tone = ac[NETS[pos]] - ac[NETS[neg]]
        model = dc[NETS[pos]] - dc[NETS[neg]] + (tone * turn * np.exp(1j * w * time)).real
        miss = abs(average(time, v[2 + pos] - v[2 + neg] - model, a, b))
        if miss > STATE_MISS * abs(tone):
            raise CannotRun("%s - %s of %s stands %.3g V off its solution before the edge, over "
                            "%.0f %% of its tone" % (NETS[pos], NETS[neg], name, miss,
                                                     100 * STATE_MISS))
    settled = harmonics(time, out - sideband_wave(time, short, phase), a, b)
    return time, out, phase, settled


def edges(run_dir, header, netlist, vdd, vcm, shorts):
    """Both edges, 1 to 0 and 0 to 1: the opposite-tone figure after each. shorts: {data:
    (terms, dc, ac)}. Each run's settled output after its edge is the LO harmonics that the
    other run shows before its own edge, at the same step as this run, with the sidebands of
    the new data value at this run's tone phase."""
    runs = {(1, 0): edge_run(run_dir, header, netlist, vdd, vcm, shorts[1], 1, 0),
            (0, 1): edge_run(run_dir, header, netlist, vdd, vcm, shorts[0], 0, 1)}
    start = EDGE_AT * T_LO + SHIFT + EDGE_DELAY
    out = []
    for (before, after), (time, wave, phase, settled) in sorted(runs.items(), reverse=True):
        other = runs[(after, before)][3]
        reference = lo_wave(time, other) + sideband_wave(time, shorts[after], phase)
        out.append(residual_dbc(time, wave, reference, start, start + EDGE_WINDOW_LO * T_LO))
    return out
