# The size gallery: more sizes and orders of every generator, each a cell of
# signoff/primitives.toml, so each is drawn, DRC- and LVS-clean and extracted in every run.
# One cell a line: GENERATOR key value ... (bin/errandtiles --file).
#
# rppd_array
# Smallest legal segment (Rppd.a: w 0.5 um; the PCell's least l, 0.5 um).
rppd_array name rppd_min w 0.5u l 0.5u resistors 2 segments 2
# One long segment, a single resistor between dummies.
rppd_array name rppd_long w 2u l 100u resistors 1 segments 1
# Three resistors of two segments (ABCCBA).
rppd_array name rppd_r3 w 1u l 5u resistors 3 segments 2
# Four resistors of four segments, the order given.
rppd_array name rppd_r4 w 0.5u l 4u resistors 4 segments 4 order ABCDDCBAABCDDCBA
# Unequal resistors, 4:4:2:4 segments (the form of a planted fault), the order derived.
rppd_array name rppd_unequal w 1u l 5u segments 4,4,2,4 order auto
# Odd counts, 3:3:3: no mirror order exists, the derived order is searched (ABCBCACAB).
rppd_array name rppd_odd w 0.5u l 2u segments 3,3,3 order auto
# Order auto on a long row, 6 segments a resistor.
rppd_array name rppd_auto w 1u l 2u resistors 2 segments 6 order auto
# A given order that is common-centroid but not a mirror (ABABBABA).
rppd_array name rppd_given w 1u l 3u resistors 2 segments 4 order ABABBABA
# No dummies: the ring alone around the row.
rppd_array name rppd_nodummy w 1u l 3u resistors 2 segments 2 dummies 0
#
# guard_ring (ptap)
guard_ring name ring_small type p w 1u h 1u
guard_ring name ring_wide type p w 20u h 5u ring 1u
guard_ring name ring_tall type p w 2u h 30u ring 0.3u net vss
