#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring_lvs.py
# LVS stand-in for device-free guard ring cells
# ------------------------------------------------------------------------------
"""Stand-in for signoff's lvs on cells that hold no device (a lone guard ring).

signoff's lvs fails such a cell ("the schematic holds no device"), and netgen, given two empty
circuits, checks nothing ("has no elements and/or nodes. Not checked") and calls any two pin
lists equivalent. So this check compares what is left to compare: Magic extracts the layout with
the kit's magicrc (ext2spice lvs), and the extraction and the schematic must each hold the
subcircuit CELL with no device, with the same ports. Anything it can't run or read fails.

usage: checks/ring_lvs.py LAYOUT.mag SCHEMATIC.spice CELL
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile

TIMEOUT = 120  # s, Magic extraction guard


# Ports and devices of one subcircuit
def subckt(path, cell):
    # A continuation joins the last line that is neither blank nor a comment, as in ngspice.
    lines = []
    for number, raw in enumerate(open(path), 1):
        raw = raw.rstrip("\n")
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if raw.startswith("+"):
            if not lines:
                raise RuntimeError("%s line %d continues no line" % (path, number))
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise RuntimeError("%s defines %s twice" % (path, cell))
            ports, inside = words[2:], True
        elif key == ".ends":
            inside = False
        elif inside and not key.startswith("."):
            devices.append(line)
    if ports is None:
        raise RuntimeError("%s holds no subcircuit %s" % (path, cell))
    return ports, devices


# Magic extraction of the layout
def extract(layout, cell):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    rc_file = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    with tempfile.TemporaryDirectory(prefix="ring_lvs.") as d:
        shutil.copy(layout, os.path.join(d, cell + ".mag"))
        with open(os.path.join(d, "x.tcl"), "w") as f:
            f.write("if {[catch {load %s; extract all; ext2spice lvs; ext2spice} e]} "
                    "{puts stderr \"extract failed: $e\"; exit 1}\nexit 0\n" % cell)
        try:
            p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc_file, "x.tcl"], cwd=d,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise RuntimeError("Magic did not run: %s" % e)

        # A garbled .mag or an empty cell shows only in Magic's log, so the log is searched too.
        bad = re.search(r"^.*(format error|extract failed|nothing here to extract).*$", p.stdout, re.M)
        if p.returncode != 0 or bad:
            raise RuntimeError("Magic could not extract %s: %s" % (layout, bad.group(0) if bad else p.returncode))
        out = os.path.join(d, cell + ".spice")
        if not os.path.isfile(out):
            raise RuntimeError("Magic wrote no netlist of %s" % cell)
        return subckt(out, cell)


# Comparison
def check(layout, schematic, cell):
    for f in (layout, schematic):
        if not os.path.isfile(f):
            raise RuntimeError("no file %s" % f)
    if not layout.endswith(".mag"):
        raise RuntimeError("layout %s is not a .mag" % layout)

    s_ports, s_dev = subckt(schematic, cell)
    l_ports, l_dev = extract(layout, cell)
    if s_dev or l_dev:
        raise RuntimeError("the cell holds devices (schematic %d, layout %d): use signoff's lvs"
                           % (len(s_dev), len(l_dev)))
    if sorted(s_ports) != sorted(l_ports):
        raise RuntimeError("ports differ: schematic %s, layout %s" % (" ".join(s_ports) or "none",
                                                                     " ".join(l_ports) or "none"))
    return "no device on either side; ports %s" % " ".join(s_ports)


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    layout, schematic, cell = argv[1:]
    try:
        msg = check(layout, schematic, cell)
    except (RuntimeError, OSError, UnicodeDecodeError) as e:
        print("FAIL %s: %s" % (cell, e))
        return 1
    print("PASS %s: %s" % (cell, msg))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
