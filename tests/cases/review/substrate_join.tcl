# Test input (second review of the plan, case 1): two ptap rings in one parent; ring x1 reaches
# the parent's vss label through Metal1, ring x2 has no metal route at all. Run in a folder holding
# ring_small.mag (bin/errandtiles guard_ring name=ring_small type=p w=1u h=1u), with the kit's
# magicrc: Magic merges x2/sub into vss through the substrate (top.ext: merge "x2/sub" "x1/sub",
# merge "sub!" "vss"), so extraction and LVS see no open ring. The future guard-ring check must
# fail this layout.
load top -silent
box values 0 0 0 0
getcell ring_small child 0 0 parent 0um 0um
identify x1
getcell ring_small child 0 0 parent 20um 0um
identify x2
box values -0.36um -3um 0um 0um
paint m1
box values -0.36um -3um 0um -2.7um
label vss c m1
select area label
port make 1
select clear
save top
extract all
ext2spice lvs
ext2spice
quit -noprompt
