# ------------------------------------------------------------------------------
# gallery.tcl
# Size gallery of every generator
# ------------------------------------------------------------------------------

# Each cell is also listed in signoff/primitives.toml, which signs it off in every run.

# ---- rppd_array --------------------------------------------------------------

# Smallest legal segment (Rppd.a)
rppd_array name rppd_min w 0.5u l 0.5u resistors 2 segments 2
# One long segment between dummies
rppd_array name rppd_long w 2u l 100u resistors 1 segments 1
# Three resistors (ABCCBA)
rppd_array name rppd_r3 w 1u l 5u resistors 3 segments 2
# Four resistors, order given
rppd_array name rppd_r4 w 0.5u l 4u resistors 4 segments 4 order ABCDDCBAABCDDCBA
# Unequal 4:4:2:4, the planted-fault form
rppd_array name rppd_unequal w 1u l 5u segments 4,4,2,4 order auto
# Odd 3:3:3, no mirror order (ABCBCACAB)
rppd_array name rppd_odd w 0.5u l 2u segments 3,3,3 order auto
# Auto order on a long row
rppd_array name rppd_auto w 1u l 2u resistors 2 segments 6 order auto
# Given non-mirror order (ABABBABA)
rppd_array name rppd_given w 1u l 3u resistors 2 segments 4 order ABABBABA
# No dummies
rppd_array name rppd_nodummy w 1u l 3u resistors 2 segments 2 dummies 0

# ---- cmim_array --------------------------------------------------------------

# Smallest legal unit (MIM.a, MIM.f)
cmim_array name cmim_min w 1.14u l 1.15u units 2,2 rows 2 columns 2
# Large 30 um unit, no dummies
cmim_array name cmim_large w 30u l 30u units 2,2 rows 2 columns 2 dummies 0
# Largest unit alone (MIM.g)
cmim_array name cmim_max w 75u l 75u units 1 rows 1 columns 1 dummies 0
# Three capacitors
cmim_array name cmim_c3 w 5u l 5u units 2,2,2 rows 2 columns 3
# Four capacitors, rectangular unit
cmim_array name cmim_c4 w 3u l 2u units 4,4,4,4 rows 4 columns 4
# Unequal 1:2:4, two dummy slots
cmim_array name cmim_124 w 5u l 5u units 1,2,4 rows 3 columns 3
# No dummy ring
cmim_array name cmim_nodummy w 4u l 4u units 2,2 rows 2 columns 2 dummies 0
# Auto order on 3 x 4
cmim_array name cmim_auto w 4u l 4u units 6,6 rows 3 columns 4 order auto
# Given order
cmim_array name cmim_given w 5u l 5u units 4,4 rows 2 columns 4 order ABBA/BAAB
# Unequal 1:2 and 2:1, mirrored placements
cmim_array name cmim_12 w 5u l 5u units 1,2 rows 1 columns 3
cmim_array name cmim_21 w 5u l 5u units 2,1 rows 1 columns 3
# One capacitor beside an empty slot
cmim_array name cmim_one w 10u l 10u units 1 rows 1 columns 2 dummies 0

# ---- mos_pair ----------------------------------------------------------------

# Smallest legal finger (wmin, lmin)
mos_pair name nmos_min type nmos w 0.15u l 0.13u fingers 2
mos_pair name pmos_min type pmos w 0.15u l 0.13u fingers 2
# Narrow fingers on the 10 nm step, six a device
mos_pair name nmos_narrow type nmos w 0.25u l 0.75u fingers 6
mos_pair name pmos_narrow type pmos w 0.17u l 0.35u fingers 6
# Long gate
mos_pair name nmos_long type nmos w 1u l 5u fingers 2
mos_pair name pmos_long type pmos w 1u l 5u fingers 2
# Four fingers, one island
mos_pair name nmos_f4 type nmos w 1u l 0.5u fingers 4
mos_pair name pmos_f4 type pmos w 1u l 0.5u fingers 4
# Eight fingers
mos_pair name nmos_f8 type nmos w 0.5u l 0.25u fingers 8
mos_pair name pmos_f8 type pmos w 0.5u l 0.25u fingers 8
# ABAB interleave, three islands
mos_pair name nmos_abab type nmos w 1u l 0.5u fingers 4 order ABABBABA
mos_pair name pmos_abab type pmos w 1u l 0.5u fingers 4 order ABABBABA
# ABBA given
mos_pair name nmos_abba type nmos w 1u l 0.5u fingers 2 order ABBA
mos_pair name pmos_abba type pmos w 1u l 0.5u fingers 2 order ABBA
# Drain-current ratio 2:4
mos_pair name nmos_ratio type nmos w 1u l 0.5u fingers 2,4
# Not common-centroid, offset reported
mos_pair name nmos_aabb type nmos w 1u l 0.5u fingers 2 order AABB cc 0
# Two rows, point-symmetric
mos_pair name nmos_pair2row type nmos w 1u l 0.5u fingers 4 rows 2

# ---- mos_pair mirrors --------------------------------------------------------

# Ratio 1:1
mos_pair name nmos_mir11 type nmos mode mirror ratio 1:1 w 1u l 0.5u fingers 2
mos_pair name pmos_mir11 type pmos mode mirror ratio 1:1 w 1u l 0.5u fingers 2
# Ratio 1:2
mos_pair name nmos_mir12 type nmos mode mirror ratio 1:2 w 1u l 0.5u fingers 2
mos_pair name pmos_mir12 type pmos mode mirror ratio 1:2 w 1u l 0.5u fingers 2
# Ratio 1:4, the mirror_ratio bench cell
mos_pair name nmos_mir14 type nmos mode mirror ratio 1:4 w 2u l 1u fingers 2
mos_pair name pmos_mir14 type pmos mode mirror ratio 1:4 w 2u l 1u fingers 2
# Ratio 2:3, B in the middle
mos_pair name nmos_mir23 type nmos mode mirror ratio 2:3 w 1u l 0.5u fingers 1
mos_pair name pmos_mir23 type pmos mode mirror ratio 2:3 w 1u l 0.5u fingers 1
# Long gate
mos_pair name nmos_mirlong type nmos mode mirror ratio 1:2 w 1u l 4u fingers 2
mos_pair name pmos_mirlong type pmos mode mirror ratio 1:2 w 1u l 4u fingers 2
# Two outputs, 1:1:2
mos_pair name nmos_mir112 type nmos mode mirror ratio 1:1:2 w 1u l 0.5u fingers 2
mos_pair name pmos_mir112 type pmos mode mirror ratio 1:1:2 w 1u l 0.5u fingers 2
# Ratio 2:1, reversed order
mos_pair name nmos_mir21 type nmos mode mirror ratio 2:1 w 1u l 0.5u fingers 2
# Ratio 1:2 on two rows
mos_pair name nmos_mir2row type nmos mode mirror ratio 1:2 w 1u l 0.5u fingers 2 rows 2
# 1:4 on two rows, whose point-symmetric grid the islands would move
mos_pair name nmos_mir14row2 type nmos mode mirror ratio 1:4 w 2u l 1u fingers 2 rows 2
# Ratio 1:3 on two rows, the order found by the full grid search
mos_pair name pmos_mir13row2 type pmos mode mirror ratio 1:3 w 1u l 0.5u fingers 2 rows 2

# ---- npn_pair ----------------------------------------------------------------

# One device a side, offset reported
npn_pair name npn_single nx 1 devices 1 cc 0
# Nx=2 cross-quad
npn_pair name npn_nx2 nx 2 devices 2
# Four devices a side
npn_pair name npn_quad4 nx 1 devices 4
# Common emitter, two a side
npn_pair name npn_ce nx 1 devices 2 emitters common
# Common emitter, four a side
npn_pair name npn_ce4 nx 1 devices 4 emitters common
# Split emitters, cross-quad given
npn_pair name npn_split nx 1 devices 2 emitters split order AB/BA

# ---- guard_ring --------------------------------------------------------------

# ptap rings
guard_ring name ring_small type p w 1u h 1u
guard_ring name ring_wide type p w 20u h 5u ring 1u
guard_ring name ring_tall type p w 2u h 30u ring 0.3u net vss
# ntap ring and the double rings
guard_ring name ring_n type n w 4u h 3u
guard_ring name ring_pn type pn w 5u h 4u
guard_ring name ring_np type np w 5u h 4u nnet vdd
