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
# cmim_array
# Smallest legal unit: MIM.a width 1.14 um, MIM.f area 1.3 um2 (1.14 x 1.15 = 1.311 um2).
cmim_array name cmim_min w 1.14u l 1.15u units 2,2 rows 2 columns 2
# A large unit, 30 um square, no dummy ring.
cmim_array name cmim_large w 30u l 30u units 2,2 rows 2 columns 2 dummies 0
# The kit's largest unit, MIM.g 5625 um2 (75 x 75 um), alone.
cmim_array name cmim_max w 75u l 75u units 1 rows 1 columns 1 dummies 0
# Three capacitors of two units.
cmim_array name cmim_c3 w 5u l 5u units 2,2,2 rows 2 columns 3
# Four capacitors of four units, a rectangular unit.
cmim_array name cmim_c4 w 3u l 2u units 4,4,4,4 rows 4 columns 4
# Unequal units 1:2:4 on a 3 x 3 grid: A in the middle, two empty slots hold dummies.
cmim_array name cmim_124 w 5u l 5u units 1,2,4 rows 3 columns 3
# No dummy ring.
cmim_array name cmim_nodummy w 4u l 4u units 2,2 rows 2 columns 2 dummies 0
# Order auto on a 3 x 4 grid, 6 units each.
cmim_array name cmim_auto w 4u l 4u units 6,6 rows 3 columns 4 order auto
# A given order.
cmim_array name cmim_given w 5u l 5u units 4,4 rows 2 columns 4 order ABBA/BAAB
# Unequal units in both orders, 1:2 and 2:1: mirrored placements (BAB, ABA), the same ratio.
cmim_array name cmim_12 w 5u l 5u units 1,2 rows 1 columns 3
cmim_array name cmim_21 w 5u l 5u units 2,1 rows 1 columns 3
#
# mos_pair, nmos and pmos alike. The smallest legal finger (the kit's wmin 0.15 um, lmin 0.13 um).
mos_pair name nmos_min type nmos w 0.15u l 0.13u fingers 2
mos_pair name pmos_min type pmos w 0.15u l 0.13u fingers 2
# A long gate.
mos_pair name nmos_long type nmos w 1u l 5u fingers 2
mos_pair name pmos_long type pmos w 1u l 5u fingers 2
# Four fingers a device, the order derived (ABBAABBA, one island).
mos_pair name nmos_f4 type nmos w 1u l 0.5u fingers 4
mos_pair name pmos_f4 type pmos w 1u l 0.5u fingers 4
# Eight fingers a device.
mos_pair name nmos_f8 type nmos w 0.5u l 0.25u fingers 8
mos_pair name pmos_f8 type pmos w 0.5u l 0.25u fingers 8
# ABAB interleave, common-centroid: the diffusion breaks into three islands, in a mirror pair.
mos_pair name nmos_abab type nmos w 1u l 0.5u fingers 4 order ABABBABA
mos_pair name pmos_abab type pmos w 1u l 0.5u fingers 4 order ABABBABA
# ABBA given.
mos_pair name nmos_abba type nmos w 1u l 0.5u fingers 2 order ABBA
mos_pair name pmos_abba type pmos w 1u l 0.5u fingers 2 order ABBA
# Twice the fingers on B (2:4, BABBAB): the drain-current ratio test.
mos_pair name nmos_ratio type nmos w 1u l 0.5u fingers 2,4
# Deliberately not common-centroid (AABB, cc off): the centroid check reports its offset.
mos_pair name nmos_aabb type nmos w 1u l 0.5u fingers 2 order AABB cc 0
# A pair on two rows (ABBA/BAAB-like, point-symmetric).
mos_pair name nmos_pair2row type nmos w 1u l 0.5u fingers 4 rows 2
#
# mos_pair mirrors: a reference (A, gate on drain) and outputs in integer ratios of fingers.
# 1:1, 1:2, 1:4 (the mirror_ratio bench's cell), 2:3 (odd counts: B in the middle), a long l,
# two outputs (1:1:2), 2:1 (1:2 in the other order), and 1:2 on two rows.
mos_pair name nmos_mir11 type nmos mode mirror ratio 1:1 w 1u l 0.5u fingers 2
mos_pair name pmos_mir11 type pmos mode mirror ratio 1:1 w 1u l 0.5u fingers 2
mos_pair name nmos_mir12 type nmos mode mirror ratio 1:2 w 1u l 0.5u fingers 2
mos_pair name pmos_mir12 type pmos mode mirror ratio 1:2 w 1u l 0.5u fingers 2
mos_pair name nmos_mir14 type nmos mode mirror ratio 1:4 w 2u l 1u fingers 2
mos_pair name pmos_mir14 type pmos mode mirror ratio 1:4 w 2u l 1u fingers 2
mos_pair name nmos_mir23 type nmos mode mirror ratio 2:3 w 1u l 0.5u fingers 1
mos_pair name pmos_mir23 type pmos mode mirror ratio 2:3 w 1u l 0.5u fingers 1
mos_pair name nmos_mirlong type nmos mode mirror ratio 1:2 w 1u l 4u fingers 2
mos_pair name pmos_mirlong type pmos mode mirror ratio 1:2 w 1u l 4u fingers 2
mos_pair name nmos_mir112 type nmos mode mirror ratio 1:1:2 w 1u l 0.5u fingers 2
mos_pair name pmos_mir112 type pmos mode mirror ratio 1:1:2 w 1u l 0.5u fingers 2
mos_pair name nmos_mir21 type nmos mode mirror ratio 2:1 w 1u l 0.5u fingers 2
mos_pair name nmos_mir2row type nmos mode mirror ratio 1:2 w 1u l 0.5u fingers 2 rows 2
#
# npn_pair: npn13G2 cores of the kit's PCell, inside a ptap ring inside an ntap ring.
# One device a side (A B, not common-centroid: cc off; the centroid check reports its offset).
npn_pair name npn_single nx 1 devices 1 cc 0
# Nx=2, two devices a side, cross-quad.
npn_pair name npn_nx2 nx 2 devices 2
# Four devices a side (ABAB/BABA-like, point-symmetric).
npn_pair name npn_quad4 nx 1 devices 4
# A common-emitter pair (a differential pair's form), two a side.
npn_pair name npn_ce nx 1 devices 2 emitters common
# Common emitter, four a side.
npn_pair name npn_ce4 nx 1 devices 4 emitters common
# Split emitters with the cross-quad given (AB/BA).
npn_pair name npn_split nx 1 devices 2 emitters split order AB/BA
#
# guard_ring (ptap)
guard_ring name ring_small type p w 1u h 1u
guard_ring name ring_wide type p w 20u h 5u ring 1u
guard_ring name ring_tall type p w 2u h 30u ring 0.3u net vss
# guard_ring: an ntap ring in n-well, and the two double rings.
guard_ring name ring_n type n w 4u h 3u
guard_ring name ring_pn type pn w 5u h 4u
guard_ring name ring_np type np w 5u h 4u nnet vdd
