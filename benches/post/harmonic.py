#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# harmonic.py
# Harmonic transfer of the whole block about its PPF outputs
# ------------------------------------------------------------------------------
"""The short form of the sideband bench (the plan's section 6.1). A first run of one copy of the
extracted top, the LO running, the tone's inputs held at its common mode and the PPF's outputs
free, finds where those outputs settle: the origin, offset from the common mode by the current
that the switches pump into them. The same run gives the state of every net of the top but the
PPF's at a whole LO period, from which the later runs start. One transient then holds six
copies on the same LO, data and supply sources. Each copy's four PPF outputs are fed from DC
sources through 1 kohm, so at the LO and its harmonics they keep most of the PPF's own
impedance. Four copies hold the two differences, I and Q, stepped up and down about the origin
in the sign patterns (+,+), (-,-), (+,-), (-,+); two step one pair's common mode up. Over whole
LO periods at the run's end, the output's LO harmonics, the sources' mean currents and the
nets' mean voltages of the six copies give the conversion H, the load Y at baseband and the
pumped currents P by a least-squares fit against the nets' measured levels, and the carrier C0
at the origin. An operating point of the six copies with the modulator unpowered, at those
levels, gives the PPF's own current, which is taken out. The PPF is then solved at DC and by AC
at the tone on the same netlist, the LO held low and the load put on its outputs, which gives
the offsets D and the tone's phasors A there.

The origin matters: the carrier at the output is 7.7 times the wanted tone and is set by the
offsets, and the sidebands' gain through the driver moves with it. H taken about the common
mode instead of the offsets read the rejection 0.66 dB lower at tt, data 1 (the up-converter's
datasheet, section 8.3).

The resistors settle with the nets in a few LO periods. RF chokes (2 uH in parallel with 3
kohm, an earlier form) kept the PPF's impedance whole but rang with the nets' capacitance for
about 60 LO periods, and DC sources alone, which short the nets at the LO, read the rejection
0.9 dB lower at tt, data 1 (section 8.3).

Conventions. A phasor X means the waveform Re(X exp(j w t)), t from the start of the run, and a
tone of the long form's sin sources has the phasor -j times its amplitude. The output's
harmonic h of the LO, with the nets slow against the LO, is C_h + sum_k H_hk (v_k - v_k0) about
the origin v_0, so tones a_k on the nets give the upper sideband U_h = sum_k H_hk a_k / 2 and
the lower one L_h = sum_k H_hk conj(a_k) / 2. The LO's Q phase lags its I phase, so data 1
wants the upper sideband (915.5 MHz) and data 0 the lower one (914.5 MHz)."""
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
RUN_LO = 16            # LO periods of the copies' run
# LO periods of each of the two windows at the run's end, an even count: at fast_hot the output
# holds 15 uV at half the LO's frequency, which moved the carrier of windows of 3 periods by
# 1.5e-4 of itself and falls out of even ones
WINDOW_LO = 4
HARMONICS = 7          # LO harmonics kept in H and the sidebands
CONSISTENCY = 2e-4     # largest change between the two windows, of the baseline carrier
FREE_LO = 40           # LO periods of the free run that finds the origin and the state
FREE_WINDOW_LO = 10    # LO periods averaged at its end
# The LO's edges fall on quarters of its period, and each brings a current spike and a pair of
# coincident time points. Windows start an eighth of a period after a whole period, away from
# every edge, so no spike is split between two windows.
SHIFT = T_LO / 8
FORCE_R = 1e3          # ohm from each forcing source to its PPF output
STEP = 2e-3            # V, the difference step dV of a pair's sources; a common mode moves by dV / 2

VCM = 0.25
VTONE = 0.1
CELL = "bfsk_upconv"
PORTS_TO_TOP = ("out_p", "out_n")
SUPPLIES = ("vss", "vdd", "vdd_sw", "0")
PPF_DEVICES = ("rppd", "cap_cmim")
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


def run_inputs(env):
    """The run folder, header, netlist and conditions of a command bench's run."""
    run_dir = env.get("SIGNOFF_DIR") or "."
    header, netlist = env.get("SIGNOFF_HEADER", ""), env.get("SIGNOFF_NETLIST", "")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise CannotRun("no header or netlist file '%s'" % path)
    vdd, data, vcm = conditions(env)
    return run_dir, header, netlist, vdd, data, vcm


def patterns():
    """Modes by nets, a volt each."""
    return np.array([pattern for mode, pattern in MODES], dtype=float)


def copy_modes():
    """Mode coordinates (V) of each copy's sources about the origin."""
    return np.array([coords for name, coords in COPIES], dtype=float) * STEP / 2


def copy_levels(origin):
    """Each copy's four source levels (V) about the origin's four levels."""
    return np.asarray(origin, dtype=float) + copy_modes() @ patterns()


def windows():
    """The two windows (s) at the run's end, earlier first, of whole LO periods."""
    end = RUN_LO * T_LO + SHIFT
    return ((end - 2 * WINDOW_LO * T_LO, end - WINDOW_LO * T_LO), (end - WINDOW_LO * T_LO, end))


# ---- The top's nets ----------------------------------------------------------

def cell_devices(netlist, cell=CELL):
    """The cell's ports and its devices as (model or kind, nets) from an extracted netlist."""
    ports, devices, inside = None, [], False
    try:
        with open(netlist) as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise CannotRun("cannot read the netlist %s: %s" % (netlist, err))
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif head.startswith(".ends"):
            inside = False
        elif inside and head[0] == "x":
            nets = [w for w in words[1:] if "=" not in w]
            if len(nets) < 2:
                raise CannotRun("a device line of %s without nets: %s" % (cell, line))
            devices.append((nets[-1], nets[:-1]))
        elif inside and head[0] in "rc":
            if len(words) < 4:
                raise CannotRun("a short %s line in %s: %s" % (head[0].upper(), cell, line))
            devices.append((head[0], words[1:3]))
    if ports is None:
        raise CannotRun("%s holds no subcircuit %s" % (netlist, cell))
    return ports, devices


def ppf_nets(devices, inputs=("tone_p", "tone_n")):
    """The PPF's nets: those reached from the tone's inputs through its resistors and
    capacitors (rppd, cap_cmim), never through a supply or a transistor."""
    found = set(inputs)
    grown = True
    while grown:
        grown = False
        for model, nets in devices:
            ends = nets[:2]
            if model not in PPF_DEVICES or not any(n in found for n in ends):
                continue
            for n in ends:
                if n not in found and n not in SUPPLIES:
                    found.add(n)
                    grown = True
    return found


def carried_nets(netlist):
    """The nets of the top whose state a later run starts from: every net inside the cell but
    its ports and the PPF's, whose state the later runs set themselves."""
    ports, devices = cell_devices(netlist)
    ppf = ppf_nets(devices)
    for net in NETS:
        if net not in ppf:
            raise CannotRun("%s is not among the PPF's nets of %s" % (net, netlist))
    nets = set()
    for model, names in devices:
        nets.update(names[:2] if model in ("r", "c") else names)
    return sorted(n for n in nets if n not in ports and n not in ppf and n not in SUPPLIES)


def state_ic(state, instance, out_p, out_n):
    """.ic lines that start one copy of the top from a state: its inner nets and outputs."""
    outputs = dict(zip(PORTS_TO_TOP, (out_p, out_n)))
    values = []
    for net, value in sorted(state.items()):
        node = outputs.get(net, "%s.%s" % (instance, net))
        values.append("v(%s)=%.9g" % (node, value))
    return [".ic " + " ".join(values[i:i + 8]) for i in range(0, len(values), 8)]


# ---- Decks -------------------------------------------------------------------

def deck(title, header, netlist, body, control):
    """A deck of the short form: its title, the run's header and netlist, the circuit and the
    control lines, one thread."""
    return "%s\n.include %s\n.include %s\n%s\n.control\nset num_threads=1\n%s\n.endc\n.end\n" % (
        title, header, netlist, body, control)


def lo_sources(vdd, running, level=0.0):
    """The LO's four phases, each high for half of every period from its own quarter (the I
    phase from t = 0, the Q phase a quarter period later), periodic from t = 0, or all held at
    one level."""
    if not running:
        return "\n".join("V%s %s 0 %.6g" % (n, n, level) for n in ("lo_ip", "lo_in", "lo_qp", "lo_qn"))
    lines = []
    for name, delay in (("lo_ip", 0), ("lo_in", 0.5), ("lo_qp", 0.25), ("lo_qn", 0.75)):
        # A phase that is high at t = 0 starts high and falls at the end of its half period
        low, high, start = (0, vdd, delay) if delay < 0.5 else (vdd, 0, delay - 0.5)
        lines.append("V%s %s 0 pulse(%.6g %.6g %.9g 50p 50p %.9g %.9g)"
                     % (name, name, low, high, start * T_LO, 0.5 * T_LO - 50e-12, T_LO))
    return "\n".join(lines)


def supplies(vdd, data, bare=False, data_source=None):
    """Supplies and data, the data held at its value or driven by data_source. Bare, the
    modulator's supply and data are held at 0 V, so every switch between the PPF and the mixers
    is off and the PPF's outputs see the PPF, their wiring and those switches' own
    capacitance."""
    if data_source is None:
        data_source = "%.6g" % (0 if bare else data * vdd)
    return "Vdd vdd 0 %.6g\nVsw vdd_sw 0 %.6g\nVdata data 0 %s" % (
        vdd, 0 if bare else vdd, data_source)


def tone_dc(vcm):
    return "Vtp tone_p 0 %.6g\nVtn tone_n 0 %.6g" % (vcm, vcm)


def top(name, out_p="out_p", out_n="out_n"):
    return ("X%s tone_p tone_n lo_ip lo_in lo_qp lo_qn data %s %s vdd vdd_sw 0 bfsk_upconv\n"
            "Cp%s %s 0 100f\nCn%s %s 0 100f" % (name, out_p, out_n, name, out_p, name, out_n))


def copies_netlist(levels, state=None, through=True):
    """The six copies, each with its four PPF outputs fed from one row of levels: through
    FORCE_R, or by the DC sources alone. With a state, each copy starts from it."""
    lines = []
    for c, (name, coords) in enumerate(COPIES):
        lines.append(top("dut%s" % name, "op_%s" % name, "on_%s" % name))
        for k, net in enumerate(NETS):
            node = "xdut%s.%s" % (name, net)
            if through:
                lines.append("Vf%s%d f%s%d 0 %.9g" % (name, k, name, k, levels[c][k]))
                lines.append("Rf%s%d f%s%d %s %g" % (name, k, name, k, node, FORCE_R))
            else:
                lines.append("Vf%s%d %s 0 %.9g" % (name, k, node, levels[c][k]))
        if state:
            lines += state_ic(state, "xdut%s" % name, "op_%s" % name, "on_%s" % name)
    return "\n".join(lines)


def forced_probes():
    """Each copy's source currents and forced nets' voltages, in the order of forced.dat."""
    return ["i(vf%s%d) v(xdut%s.%s)" % (name, k, name, net) for name, c in COPIES
            for k, net in enumerate(NETS)]


def copies_deck(header, netlist, vdd, data, vcm, origin, state):
    """The six copies with the LO running, started from the free run's state: the output
    waveforms, the sources' currents and the forced nets' voltages, and each driver net's mean
    voltage over both windows, averaged by the simulator. The currents and levels are
    integrated here on the simulator's points: its own means differed from that by up to 0.3 %
    on a current whose switching spikes fall inside the window, and echo prints six digits."""
    end = RUN_LO * T_LO + SHIFT
    tmax = T_LO / STEP_DIVISION
    meas = []
    for w, (a, b) in enumerate(windows()):
        for name in [COPIES[c][0] for c in DIFF_COPIES]:
            for net in DRIVER_NETS:
                node = ("o%s_%s" % (net[-1], name)) if net.startswith("out") else "xdut%s.%s" % (name, net)
                meas.append("meas tran d%d_%s_%s AVG v(%s) from=%.12e to=%.12e"
                            % (w, name, net, node, a, b))
                meas.append("echo \"avg d%d_%s_%s $&d%d_%s_%s\"" % (w, name, net, w, name, net))
    outs = " ".join("v(op_%s) v(on_%s)" % (name, name) for name, coords in COPIES)
    saves = [outs] + forced_probes()
    saves += ["v(xdut%s.%s)" % (COPIES[c][0], net) for c in DIFF_COPIES for net in DRIVER_NETS[2:]]
    body = "%s\n%s\n%s\n%s" % (supplies(vdd, data), lo_sources(vdd, True), tone_dc(vcm),
                               copies_netlist(copy_levels(origin), state))
    control = ("option klu\nsave %s\ntran %.9e %.9e 0 %.9e\n%s\noption numdgt=12\n"
               "wrdata copies.dat %s\nwrdata forced.dat %s" % (
                   " ".join(saves), tmax, end + tmax, tmax, "\n".join(meas), outs,
                   " ".join(forced_probes())))
    return deck("short form: six copies, PPF outputs fed through %g ohm, LO running" % FORCE_R,
                header, netlist, body, control)


def free_deck(header, netlist, vdd, data, vcm, carried):
    """One copy with its PPF outputs free, the LO running: the mean of each output over the
    last window is the origin about which the copies are forced, and the carried nets and the
    outputs at the whole period FREE_LO are the state the later runs start from. The mixers'
    input conductance holds the outputs' differences within a few LO periods; the PPF's own
    slower nodes move them by about 1 % more, which the origin need not follow."""
    end = FREE_LO * T_LO + SHIFT
    a = end - FREE_WINDOW_LO * T_LO
    ics = " ".join("v(xdut.%s)=%.9g" % (net, vcm) for net in RF_NETS)
    meas = []
    for k, net in enumerate(NETS):
        meas.append("meas tran o%d AVG v(xdut.%s) from=%.12e to=%.12e" % (k, net, a, end))
        meas.append("echo \"avg %s $&o%d\"" % (net, k))
    probes = [(net, "v(xdut.%s)" % net) for net in carried]
    probes += [(net, "v(%s)" % net) for net in PORTS_TO_TOP]
    for k, (net, probe) in enumerate(probes):
        meas.append("meas tran s%d FIND %s AT=%.12e" % (k, probe, FREE_LO * T_LO))
        meas.append("echo \"state %s $&s%d\"" % (net, k))
    body = "%s\n%s\n%s\n%s\n.ic %s" % (supplies(vdd, data), lo_sources(vdd, True), tone_dc(vcm),
                                       top("dut"), ics)
    tmax = T_LO / STEP_DIVISION
    control = "option klu\nsave %s\ntran %.9e %.9e 0 %.9e\n%s" % (
        " ".join(probe for net, probe in probes) + " " + " ".join("v(xdut.%s)" % n for n in NETS),
        tmax, end + tmax, tmax, "\n".join(meas))
    return deck("short form: one copy, PPF outputs free, LO running", header, netlist, body, control)


def origin_of(free, vcm):
    """The origin from the free run's outputs: each pair's difference as it settled, its
    common mode at the tone's, where the PPF's path to its inputs holds it."""
    origin = []
    for pos, neg in ((NETS[0], NETS[1]), (NETS[2], NETS[3])):
        half = (free[pos] - free[neg]) / 2
        origin += [vcm + half, vcm - half]
    return np.array(origin)


def bare_deck(header, netlist, vdd, data, vcm, levels):
    """The six copies bare, their PPF outputs held at the given levels, for the PPF's own
    current."""
    prints = []
    for name, coords in COPIES:
        for k in range(len(NETS)):
            prints.append("let b_%s_%d = -i(vf%s%d)" % (name, k, name, k))
            prints.append("echo \"dc b_%s_%d $&b_%s_%d\"" % (name, k, name, k))
    body = "%s\n%s\n%s\n%s" % (supplies(vdd, data, bare=True), lo_sources(vdd, False),
                               tone_dc(vcm), copies_netlist(levels, through=False))
    return deck("short form: six copies bare, PPF outputs held", header, netlist, body,
                "option numdgt=12\nop\n%s" % "\n".join(prints))


def solve_deck(header, netlist, vdd, data, vcm, origin, pumped, admittance, copy,
               phase_deg=0.0):
    """DC and AC at the tone of the PPF with the mixers' load on its outputs: the pumped
    currents as sources and the admittance at baseband as transconductances about the origin.
    The modulator is powered at the run's data and the LO held low, so the PPF's outputs carry
    the modulator's switches and the capacitance of the mixers' inputs (about 160 fF a net,
    0.07 deg at the tone against the load), and no DC path that the load does not already hold.
    A copy of one tail finger at the run's mean gate and tail voltages gives its vdsat."""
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
    body = "%s\n%s\nVtp tone_p 0 dc %.6g ac %.6g %.6g\nVtn tone_n 0 dc %.6g ac %.6g %.6g\n%s\n%s" % (
        supplies(vdd, data), lo_sources(vdd, False), vcm, VTONE, phase_deg - 90, vcm,
        VTONE, phase_deg + 90, top("dut"), "\n".join(lines))
    control = "option numdgt=12\nop\n%s\nac lin 1 %.6g %.6g\n%s" % (
        "\n".join(dc_prints), F_TONE, F_TONE, "\n".join(ac_prints))
    return deck("short form: the PPF under the mixers' load, LO held low", header,
                netlist, body, control)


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
    """Values of one kind (dc, ac, avg or state) from a deck's echo lines, every name
    required."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        try:
            if kind in ("dc", "avg", "state") and len(words) == 3:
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

def fit_copies(values, levels, origin, ppf=None):
    """The constant and the per-net slopes of a quantity read on the six copies, by least
    squares against the copies' measured levels of the four nets about the origin. values: one
    row a copy (a harmonic's phasors, or the four nets' currents); ppf: the PPF's own share,
    taken out. The four difference copies stand in a Hadamard pattern, so an even-order term
    of the two differences falls out of the fit. Returns (constant, slopes by nets), the slopes
    per volt of each net."""
    values = np.asarray(values)
    if ppf is not None:
        values = values - np.asarray(ppf)
    offsets = np.asarray(levels, dtype=float) - np.asarray(origin, dtype=float)
    if offsets.shape != (len(COPIES), len(NETS)):
        raise CannotRun("the copies' levels are %s, not %d copies of %d nets"
                        % (offsets.shape, len(COPIES), len(NETS)))
    rows = np.hstack([np.ones((len(COPIES), 1)), offsets])
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise CannotRun("the copies' levels do not span the four nets")
    coef = np.linalg.lstsq(rows.astype(values.dtype), values, rcond=None)[0]
    return coef[0], coef[1:].T


def transfer(harm, currents, ppf_currents, levels, origin):
    """H (harmonics x nets), the load Y at baseband (nets x nets, the PPF's own conductance
    taken out), the pumped currents P and the baseline carrier's harmonics, from one window.
    harm: one row of output harmonics a copy; currents and ppf_currents: one row of the four
    nets' mean currents a copy, with the LO running and with the block bare; levels: one row of
    the four nets' mean voltages a copy."""
    base, h = fit_copies(harm, levels, origin)
    pumped, y = fit_copies(currents, levels, origin, ppf_currents)
    if abs(base[1]) == 0:
        raise CannotRun("the baseline carrier is zero")
    return {"H": h, "Y": np.real(y), "P": np.real(pumped), "base": base}


def load_figures(terms):
    """The I pair's load and conversion against a differential step v_d of the pair (+v_d/2
    on ppf_ip, -v_d/2 on ppf_in), for the hand check: y_i_ms, the mean current into either
    output over v_d/2, and h_i, the output's f_LO amplitude over v_d."""
    if "Y" not in terms or "H" not in terms:
        raise CannotRun("the terms hold no load Y or conversion H")
    y = np.asarray(terms["Y"], dtype=float)
    h = np.asarray(terms["H"])
    if y.shape != (len(NETS), len(NETS)) or h.ndim != 2 or h.shape[0] < 2 or h.shape[1] != len(NETS):
        raise CannotRun("the load Y is %s and the conversion H %s, not %d nets"
                        % (y.shape, h.shape, len(NETS)))
    return {"y_i_ms": ((y[0, 0] - y[0, 1]) + (y[1, 1] - y[1, 0])) / 2 * 1e3,
            "h_i": abs(h[1, 0] - h[1, 1]) / 2}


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

def measure(run_dir, header, netlist, vdd, data, vcm):
    """Runs the free run, the copies with the LO running and bare, and the solve; returns the
    terms (the free run's state among them), the PPF's DC and AC solution, the figures and the
    driver's headroom."""
    carried = carried_nets(netlist)
    text = ngspice(run_dir, "free", free_deck(header, netlist, vdd, data, vcm, carried))
    origin = origin_of(read_echo(text, "avg", NETS), vcm)
    state = read_echo(text, "state", carried + list(PORTS_TO_TOP))
    text = ngspice(run_dir, "copies", copies_deck(header, netlist, vdd, data, vcm, origin, state))
    time, v = read_wrdata(os.path.join(run_dir, "copies.dat"), 2 * len(COPIES))
    f_time, forced = read_wrdata(os.path.join(run_dir, "forced.dat"), 2 * len(COPIES) * len(NETS))
    drivers = [COPIES[c][0] for c in DIFF_COPIES]
    avg = read_echo(text, "avg", ["d%d_%s_%s" % (w, name, net) for w in range(2)
                                  for name in drivers for net in DRIVER_NETS])

    def per_copy(kind, w):
        # A source's current flows out of the net into its positive end
        a, b = windows()[w]
        sign, offset = (-1, 0) if kind == "i" else (1, 1)
        return np.array([[sign * average(f_time, forced[2 * (len(NETS) * c + k) + offset], a, b)
                          for k in range(len(NETS))] for c in range(len(COPIES))])

    # The PPF's own current at the last window's levels
    levels = per_copy("v", 1)
    bare = read_echo(ngspice(run_dir, "bare", bare_deck(header, netlist, vdd, data, vcm, levels)),
                     "dc", ["b_%s_%d" % (name, k) for name, c in COPIES for k in range(len(NETS))])
    ppf = [[bare["b_%s_%d" % (name, k)] for k in range(len(NETS))] for name, c in COPIES]

    found = []
    for w, (a, b) in enumerate(windows()):
        harm = [harmonics(time, v[2 * c] - v[2 * c + 1], a, b) for c in range(len(COPIES))]
        found.append(transfer(harm, per_copy("i", w), ppf, per_copy("v", w), origin))
    terms = found[-1]
    terms["change"] = change(found[0], found[1])
    terms["origin"] = origin
    terms["state"] = state
    check_consistency(terms)

    # The driver's mean voltages over the last window, the mean of the difference copies
    mean = {net: float(np.mean([avg["d1_%s_%s" % (name, net)] for name in drivers]))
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


def cache_dir():
    """The kept runs, under the user's home: signoff replays a fault in a copy of the tree, and
    its clean replay finds there the runs of the same netlist. CI's home is new each run."""
    return os.path.join(os.path.expanduser("~"), ".cache", "errandtiles", "short_form")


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
    os.makedirs(cache_dir(), exist_ok=True)
    with open(os.path.join(cache_dir(), key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _kept_or_measured(run_dir, header, netlist, vdd, data, vcm, key)


def _kept_or_measured(run_dir, header, netlist, vdd, data, vcm, key):
    import json
    path = os.path.join(cache_dir(), key + ".json")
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

# LO periods from the start to the edge. A run started from the free run's state, whose tone
# was held, settles for about 50 periods: with its data held, its output stood 36 dB under the
# difference from its periods folded up to period 15 and 50 dB up to period 60 (tt, data 1).
EDGE_AT = 60
EDGE_DELAY = 125e-9    # s from the edge to the figure's window
EDGE_WINDOW_LO = 100   # LO periods of the figure's window
# Steps a LO period in the edge runs, the second on a collapse
EDGE_DIVISIONS = (96, 97)
BEFORE_LO = 10         # LO periods before the edge that give the settled waveform
# Points a LO period of the settled waveform, folded onto one period. Rebuilt from its first 7
# LO harmonics instead, the output before the edge stood only 29 dB under its own rebuilding at
# tt (37 dB with 15 harmonics); folded, 57 dB to 62 dB.
FOLD_POINTS = 960
STATE_MISS = 0.05      # each pair's difference before the edge against its solution, of its tone
RISE = 50e-12          # s, the data's edge


def pwl(points):
    return "pwl(%s)" % " ".join("%.9e %.9e" % p for p in points)


def tone_phase_for_peak(ac, dc, t_peak):
    """Tone phase (deg) that puts a peak of the PPF's Q difference at t_peak, the peak of the
    sign of the pair's DC offset. There the Q difference is largest, and so is the step that
    the modulator's flip puts on the mixers' inputs: the offset of about 5 mV against a tone of
    about 1 mV makes the other peak's edge read about 3.7 dB cleaner."""
    q = ac["ppf_qp"] - ac["ppf_qn"]
    turn = 0.0 if dc["ppf_qp"] - dc["ppf_qn"] >= 0 else math.pi
    return math.degrees(-cmath.phase(q) + turn - 2 * math.pi * F_TONE * t_peak)


def initial_state(dc, ac, phase_deg):
    """Voltages of the PPF nets at t = 0 with the tone at the given phase."""
    turn = cmath.exp(1j * math.radians(phase_deg))
    return {n: dc[n] + (ac[n] * turn).real for n in PPF_NETS}


def edge_deck(header, netlist, vdd, vcm, before, after, phase_deg, ppf_state, state, name,
              division):
    """One data edge at EDGE_AT LO periods, the PPF started from its settled state and every
    other net from the free run's state at the data value before the edge."""
    t_edge = EDGE_AT * T_LO + SHIFT
    end = t_edge + EDGE_DELAY + EDGE_WINDOW_LO * T_LO + RISE
    tmax = T_LO / division
    data = pwl([(0, before * vdd), (t_edge, before * vdd), (t_edge + RISE, after * vdd),
                (end, after * vdd)])
    ics = state_ic(state, "xdut", "out_p", "out_n")
    ics.append(".ic " + " ".join("v(xdut.%s)=%.9g" % (n, v) for n, v in sorted(ppf_state.items())))
    saves = "v(out_p) v(out_n) " + " ".join("v(xdut.%s)" % n for n in NETS)
    body = ("%s\n%s\n"
            "Vtp tone_p 0 sin(%.6g %.6g %.6g 0 0 %.9g)\nVtn tone_n 0 sin(%.6g %.6g %.6g 0 0 %.9g)\n"
            "%s\n%s" % (supplies(vdd, before, data_source=data), lo_sources(vdd, True), vcm,
                         VTONE, F_TONE, phase_deg, vcm, VTONE, F_TONE, phase_deg + 180,
                         top("dut"), "\n".join(ics)))
    control = "option klu\nsave %s\ntran %.9e %.9e 0 %.9e\noption numdgt=12\nwrdata %s.dat %s" % (
        saves, tmax, end, tmax, name, saves)
    return deck("short form: a data edge from %d to %d" % (before, after), header, netlist, body,
                control)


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


def fold(time, y, a, periods):
    """A waveform over whole LO periods from a, averaged onto one period of FOLD_POINTS points:
    (a, the period's values)."""
    a_, b_ = _inside(time, a, a + periods * T_LO)
    if b_ - a_ < periods * T_LO * (1 - 1e-6):
        raise CannotRun("the run holds no %d whole LO periods from %.4g s" % (periods, a))
    grid = a + (np.arange(periods * FOLD_POINTS) + 0.5) * T_LO / FOLD_POINTS
    return a, np.interp(grid, time, y).reshape(periods, FOLD_POINTS).mean(axis=0)


def periodic_wave(time, folded):
    """The folded period repeated over the given times."""
    a, y = folded
    index = ((time - a) % T_LO) / T_LO * FOLD_POINTS - 0.5
    return np.interp(index, np.arange(FOLD_POINTS), y, period=FOLD_POINTS)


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
    'before'. Returns the run's waveforms, its tone phase, and its settled output before the
    edge with the short form's sidebands taken out, folded onto one LO period."""
    terms, dc, ac = short
    t_edge = EDGE_AT * T_LO + SHIFT
    phase = tone_phase_for_peak(ac, dc, t_edge)
    name = "edge%d%d" % (before, after)
    # ngspice's step can collapse on a LO edge late in the run ("timestep too small", seen at
    # tt at 16 and at 32 steps a period); the run is then made again with the next division
    for division in EDGE_DIVISIONS:
        try:
            ngspice(run_dir, name, edge_deck(header, netlist, vdd, vcm, before, after, phase,
                                             initial_state(dc, ac, phase), terms["state"], name,
                                             division))
            break
        except CannotRun as err:
            if "timestep too small" not in str(err).lower() or division == EDGE_DIVISIONS[-1]:
                raise
    time, v = read_wrdata(os.path.join(run_dir, name + ".dat"), 2 + len(NETS))
    out = v[0] - v[1]
    a, b = t_edge - BEFORE_LO * T_LO, t_edge

    # Each pair's difference before the edge against the solution it started from; the pairs'
    # common modes, which the sidebands hardly see, are not checked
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
    settled = fold(time, out - sideband_wave(time, short, phase), a, BEFORE_LO)
    return time, out, phase, settled


def edges(run_dir, header, netlist, vdd, vcm, shorts):
    """Both edges, 1 to 0 and 0 to 1: the opposite-tone figure after each. shorts: {data:
    (terms, dc, ac)}. Each run's settled output after its edge is the LO-periodic output that
    the other run shows before its own edge, at the same step as this run, with the sidebands
    of the new data value at this run's tone phase."""
    runs = {(1, 0): edge_run(run_dir, header, netlist, vdd, vcm, shorts[1], 1, 0),
            (0, 1): edge_run(run_dir, header, netlist, vdd, vcm, shorts[0], 0, 1)}
    start = EDGE_AT * T_LO + SHIFT + EDGE_DELAY
    out = []
    for (before, after), (time, wave, phase, settled) in sorted(runs.items(), reverse=True):
        other = runs[(after, before)][3]
        reference = periodic_wave(time, other) + sideband_wave(time, shorts[after], phase)
        out.append(residual_dbc(time, wave, reference, start, start + EDGE_WINDOW_LO * T_LO))
    return out
