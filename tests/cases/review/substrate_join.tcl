# ------------------------------------------------------------------------------
# substrate_join.tcl
# Guard ring joined to vss only through the substrate
# ------------------------------------------------------------------------------

# Input of case 1 of the design review cases. Run in Magic with the kit's magicrc, beside a
# ring_small.mag from guard_ring name=ring_small type=p w=1u h=1u. It writes top.mag, top.gds
# (which tests/guard_rings.test gives to checks/guard_rings.py) and the extraction.
load top -silent
box values 0 0 0 0

# Ring x1 routed, ring x2 with no metal route
getcell ring_small child 0 0 parent 0um 0um
identify x1
getcell ring_small child 0 0 parent 20um 0um
identify x2

# vss pin on Metal1 at x1
box values -0.36um -3um 0um 0um
paint m1
box values -0.36um -3um 0um -2.7um
label vss c m1
select area label
port make 1
select clear
save top
gds write top.gds

# Magic merges x2/sub into vss through the substrate, so extraction and LVS see no open ring.
extract all
ext2spice lvs
ext2spice
quit -noprompt
