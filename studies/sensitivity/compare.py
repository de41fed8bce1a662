#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# compare.py
# The sensitivity sweep against the closed forms of equations 3.8 and 3.10
# ------------------------------------------------------------------------------
"""Reads the points that studies/sensitivity/sweep.sp wrote and holds each against the closed
forms of the thesis's equation 3.8 (Low-Power High Data-Rate Wireless Transmitter for Medical
Implantable Devices, section 3.3.3), dphi being the phase error of each term and 2 dphi the I/Q
error:

    V_ERR,rms = sqrt((1 - cos dphi) / 2 + ((1 + da)^2 - 2 (1 + da) cos dphi + 1) / 4)
    image     = (1 + g^2 - 2 g cos 2dphi) / (1 + g^2 + 2 g cos 2dphi),  g = 1 + da,
                the lower tone over the upper one in power; tan^2 dphi where da = 0

Bounds: V_ERR,rms within 1 % of the closed form; the image ratio within 0.2 dB where it lies
between -60 dB and +60 dB (outside that, one tone is at the simulator's floor). Each line
must also read iq_err_deg = 2 dphi_deg. The short form's points must be there: dphi 45, 90
and 180 deg at da = 0 (0.541 V, 1.00 V and 1.41 V) and 3 deg of I/Q error (-31.6 dB).

    compare.py POINTS.txt

Prints one line a point and a last line with the counts. Exit 0: every point within its
bounds; 1: a point outside; 2: the file is missing, empty or garbled, or a required point is
missing."""
import math
import re
import sys

VERR_REL = 0.01
IMAGE_DB = 0.2
IMAGE_SPAN_DB = 60.0
REQUIRED = [("verr", 45.0), ("verr", 90.0), ("verr", 180.0), ("image", 1.5)]
LINE = re.compile(r"^point iq_err_deg=(\S+) dphi_deg=(\S+) da=(\S+) verr_rms=(\S+) image_db=(\S+)$")


class CannotRun(Exception):
    pass


def verr_rms(dphi_deg, da):
    """Equation 3.10 evaluated in closed form on equation 3.8, unit amplitudes."""
    c = math.cos(math.radians(dphi_deg))
    g = 1 + da
    return math.sqrt((1 - c) / 2 + (g * g - 2 * g * c + 1) / 4)


def image_db(dphi_deg, da):
    """Lower over upper tone of equation 3.8, in dB."""
    c2 = math.cos(math.radians(2 * dphi_deg))
    g = 1 + da
    low, up = 1 + g * g - 2 * g * c2, 1 + g * g + 2 * g * c2
    if low <= 0 or up <= 0:
        return math.copysign(math.inf, low - up)
    return 10 * math.log10(low / up)


def read_points(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise CannotRun("cannot read %s: %s" % (path, err.strerror))
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = LINE.match(line.strip())
        if not m:
            raise CannotRun("%s:%d: not a point line" % (path, number))
        try:
            points.append(tuple(float(x) for x in m.groups()))
        except ValueError:
            raise CannotRun("%s:%d: not a number" % (path, number))
    if not points:
        raise CannotRun("%s holds no point" % path)
    return points


def judge(points):
    """Lines of the comparison and the number of points outside."""
    lines, outside = [], 0
    for iq, dphi, da, verr, image in points:
        faults = []
        if abs(iq - 2 * dphi) > 1e-9 * max(1.0, abs(iq)):
            faults.append("I/Q error %g deg is not twice dphi %g deg" % (iq, dphi))
        want_v = verr_rms(dphi, da)
        if abs(verr - want_v) > VERR_REL * max(want_v, 1e-12):
            faults.append("V_ERR,rms %.5g V against %.5g V" % (verr, want_v))
        want_i = image_db(dphi, da)
        if abs(want_i) <= IMAGE_SPAN_DB and abs(image - want_i) > IMAGE_DB:
            faults.append("image %.3f dB against %.3f dB" % (image, want_i))
        head = "iq_err %g deg (dphi %g) da %g: V_ERR,rms %.5g V (closed %.5g), image %.3f dB (closed %.3f)" \
            % (iq, dphi, da, verr, want_v, image, want_i)
        if faults:
            outside += 1
            lines.append("OUTSIDE %s: %s" % (head, "; ".join(faults)))
        else:
            lines.append("WITHIN %s" % head)
    return lines, outside


def check_required(points):
    for kind, dphi in REQUIRED:
        if not any(abs(p[1] - dphi) < 1e-9 and p[2] == 0 for p in points):
            raise CannotRun("no point at dphi %g deg and da 0 (%s)" % (dphi, kind))


def main(argv):
    if len(argv) != 2:
        sys.stderr.write(__doc__)
        return 2
    try:
        points = read_points(argv[1])
        check_required(points)
    except CannotRun as err:
        print("ERROR %s" % err)
        return 2
    lines, outside = judge(points)
    for line in lines:
        print(line)
    print("compare: %d points, %d outside" % (len(points), outside))
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
