* Test input: ring_small's schematic with its port renamed (sub -> vss); ring_lvs must fail.
.subckt ring_small vss
.ends ring_small
