#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# q_mixer.py
# The LO phase that commutates the PPF's Q pair
# ------------------------------------------------------------------------------
"""q_mixer.py NETLIST prints the LO nets that gate the switches reached from ppf_qp and ppf_qn
of an extracted top: first through the modulator's switches (any MOS channel whose gate is no LO
net), then through the mixer's switches (gated by an LO net). Net labels beyond the PPF's outputs
are not trusted. Exits 2 when the netlist is missing or no mixer switch is reached."""
import sys

LO = {"lo_ip", "lo_in", "lo_qp", "lo_qn"}
RAILS = {"vss", "vdd", "vdd_sw", "0"}


def devices(path):
    out = []
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sg13_lv_"):
                out.append(tuple(words[1:4]))
    return out


def main(argv):
    if len(argv) != 2:
        sys.stderr.write(__doc__)
        return 2
    try:
        mos = devices(argv[1])
    except OSError as err:
        sys.stderr.write("q_mixer: %s\n" % err)
        return 2
    reached = set()
    for d, g, s in mos:
        if g in LO or d in RAILS or s in RAILS:
            continue
        if d in ("ppf_qp", "ppf_qn"):
            reached.add(s)
        if s in ("ppf_qp", "ppf_qn"):
            reached.add(d)
    gates = {g for d, g, s in mos if g in LO and (d in reached or s in reached)}
    if not gates:
        sys.stderr.write("q_mixer: no mixer switch is reached from ppf_qp and ppf_qn\n")
        return 2
    print("lo = %s" % " ".join(sorted(gates)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
