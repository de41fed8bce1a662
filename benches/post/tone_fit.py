#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tone_fit.py
# Sideband, carrier and PPF phase of a sideband run
# ------------------------------------------------------------------------------
"""Reads the waveforms and the log that benches/sideband.sp wrote in the run folder and prints
rejection_db, wanted_mv, carrier_dbc and ppf_phase_err_deg as name = number lines, with the
rejection that the I/Q imbalance at the mixer inputs predicts and ngspice's fourier reading of
the wanted tone as second computations. For the comparison with the short form it also prints
the carrier in mV, the 500 kHz phasors of the PPF's I and Q differences and of their common
modes (level in mV, phase in degrees from the window's start, a cosine's convention) and the
two differences' DC offsets.

    tone_fit.py [RUN_DIR]          RUN_DIR defaults to $SIGNOFF_DIR; the data value comes
                                   from $SIGNOFF_DATA (1: wanted 915.5 MHz, 0: 914.5 MHz),
                                   1 where it is unset, as the deck's default

Exits 1 when a waveform is missing, short, garbled or not on the expected grid."""
import math
import os
import sys

import numpy as np

F_C = 915e6
F_S = 500e3
WINDOW = 2e-6
POINTS_PER_LO = 16


class CannotRun(Exception):
    pass


def read_columns(path, names):
    """The wrdata file: a time column before each vector; returns time and the vectors."""
    if not os.path.isfile(path):
        raise CannotRun("no waveform file %s" % path)
    rows = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * len(names):
                raise CannotRun("%s:%d: %d columns, not %d" % (path, number, len(words), 2 * len(names)))
            try:
                rows.append([float(w) for w in words])
            except ValueError:
                raise CannotRun("%s:%d: not a number" % (path, number))
    if not rows:
        raise CannotRun("%s holds no sample" % path)
    table = np.array(rows)
    return table[:, 0], {name: table[:, 2 * i + 1] for i, name in enumerate(names)}


def window(time):
    """Indices of the last WINDOW of whole samples, checked against the expected grid."""
    step = 1 / (F_C * POINTS_PER_LO)
    count = int(round(WINDOW / step))
    if len(time) < 2 or abs(time[-1] - time[-2] - step) > step * 1e-3:
        raise CannotRun("samples are not on the %.4g s grid" % step)
    if len(time) < count + 1:
        raise CannotRun("%d samples, fewer than the %d of one window" % (len(time), count + 1))
    start = len(time) - count
    steps = np.diff(time[start:])
    if np.max(np.abs(steps - step)) > step * 1e-3:
        raise CannotRun("samples are not on the %.4g s grid" % step)
    return slice(start, len(time))


def fit(time, signal, freqs):
    """Least-squares amplitudes and phases (rad) of the given tones and a constant."""
    t = time - time[0]
    columns = [np.ones_like(t)]
    for f in freqs:
        columns += [np.cos(2 * math.pi * f * t), np.sin(2 * math.pi * f * t)]
    coef, *_ = np.linalg.lstsq(np.array(columns).T, signal, rcond=None)
    out = []
    for k in range(len(freqs)):
        a, b = coef[1 + 2 * k], coef[2 + 2 * k]
        out.append((math.hypot(a, b), math.atan2(-b, a)))
    return out


def image_ratio_db(amp_i, phase_i, amp_q, phase_q):
    """Image rejection that an I/Q pair's amplitude ratio and phase error allow."""
    g = amp_q / amp_i
    c = math.cos(phase_i - phase_q - math.pi / 2)
    return 10 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))


def fourier_tone(log_path, harmonic):
    """Magnitude of one harmonic in ngspice's fourier table for out, from the run's log."""
    if not os.path.isfile(log_path):
        raise CannotRun("no run log %s for the fourier reading" % log_path)
    inside = False
    with open(log_path) as f:
        for line in f:
            if line.startswith("Fourier analysis for out"):
                inside = True
                continue
            words = line.split()
            if inside and words and words[0] == str(harmonic):
                try:
                    return float(words[2])
                except (IndexError, ValueError):
                    raise CannotRun("%s: garbled fourier line %s" % (log_path, line.strip()))
    raise CannotRun("%s holds no fourier line %d for out" % (log_path, harmonic))


def sideband_figures(time, out, ppf_i, ppf_q, data, mod_i=None, mod_q=None, ppf_ci=None,
                     ppf_cq=None):
    """The printed figures from the output, the PPF's I and Q (differential) and, where given,
    the mixer inputs and the PPF pairs' common modes."""
    w = window(time)
    upper, lower = F_C + F_S, F_C - F_S
    tones = [upper, lower, F_C, F_C + 3 * F_S, F_C - 3 * F_S]
    amps = fit(time[w], out[w], tones)
    wanted, unwanted = (amps[0][0], amps[1][0]) if data == 1 else (amps[1][0], amps[0][0])
    carrier = amps[2][0]
    if wanted <= 0 or unwanted <= 0 or carrier <= 0:
        raise CannotRun("a fitted tone is zero")
    (ai, pi_), = fit(time[w], ppf_i[w], [F_S])
    (aq, pq), = fit(time[w], ppf_q[w], [F_S])
    phase = math.degrees(pi_ - pq) - 90
    phase = phase - 360 * math.ceil((phase - 180) / 360)
    figures = {}
    if mod_i is not None:
        # The Q pair at the mixer inputs carries the data's sign
        (mi, pmi), = fit(time[w], mod_i[w], [F_S])
        (mq, pmq), = fit(time[w], (2 * data - 1) * mod_q[w], [F_S])
        predicted = image_ratio_db(mi, pmi, mq, pmq)
        figures["predicted_rejection_db"] = predicted
        figures["rejection_pred_err_db"] = 20 * math.log10(wanted / unwanted) - predicted
    figures.update({
        "rejection_db": 20 * math.log10(wanted / unwanted),
        "wanted_mv": wanted * 1e3,
        "carrier_dbc": 20 * math.log10(carrier / wanted),
        "ppf_phase_err_deg": phase,
        "ppf_amp_imbalance_db": 20 * math.log10(ai / aq),
        "ppf_i_mv": ai * 1e3,
        "ppf_i_deg": math.degrees(pi_),
        "ppf_q_mv": aq * 1e3,
        "ppf_q_deg": math.degrees(pq),
        "carrier_mv": carrier * 1e3,
        # The window is one whole tone period, so the mean is the DC offset
        "ppf_i_dc_mv": float(np.mean(ppf_i[w])) * 1e3,
        "ppf_q_dc_mv": float(np.mean(ppf_q[w])) * 1e3,
    })
    for name, wave in (("ppf_ci", ppf_ci), ("ppf_cq", ppf_cq)):
        if wave is not None:
            (amp, ph), = fit(time[w], wave[w], [F_S])
            figures[name + "_mv"] = amp * 1e3
            figures[name + "_deg"] = math.degrees(ph)
    return figures


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    # A row without a data value runs the deck's own default, data 1
    data_text = os.environ.get("SIGNOFF_DATA") or "1"
    try:
        if data_text not in ("0", "1", "0.0", "1.0"):
            raise CannotRun("SIGNOFF_DATA is '%s', not 0 or 1" % data_text)
        data = int(float(data_text))
        time, v = read_columns(os.path.join(run_dir, "sideband.dat"),
                               ["out", "ppf_i", "ppf_q", "mod_i", "mod_q", "ppf_ci", "ppf_cq"])
        figures = sideband_figures(time, v["out"], v["ppf_i"], v["ppf_q"], data,
                                   v["mod_i"], v["mod_q"], v["ppf_ci"], v["ppf_cq"])
        fourier = fourier_tone(os.path.join(run_dir, "run.log"), 1831 if data == 1 else 1829)
        figures["fourier_wanted_err_db"] = 20 * math.log10(figures["wanted_mv"] * 1e-3 / fourier)
    except CannotRun as err:
        sys.stderr.write("tone_fit: %s\n" % err)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
