# Reference instances of the primitives, the cells that the locked rows of the specification name.
# One cell a line: GENERATOR key value ... (bin/errandtiles --file). Sizes exactly as the rows say.
#
# rppd_match: R_A/R_B of an interleaved rppd pair, each 4 series segments of w=1u l=10u, dummies at
# both ends.
rppd_array name rppd_ref w 1u l 10u resistors 2 segments 4 order auto dummies 1
#
# cmim_match: C_A/C_B of a common-centroid cap_cmim pair, each 4 units of 10u x 10u, ringed by
# dummy units.
cmim_array name cmim_ref w 10u l 10u units 4,4 rows 2 columns 4 order auto dummies 1
#
# nmos_match, pmos_match: Vgs_A - Vgs_B of a common-centroid pair, each w=4u l=1u in 2 fingers
# (2 um a finger), diode-connected at 10 uA.
mos_pair name nmos_ref type nmos w 2u l 1u fingers 2 order auto dummies 1
mos_pair name pmos_ref type pmos w 2u l 1u fingers 2 order auto dummies 1
#
# npn_match: Vbe_A - Vbe_B of a cross-quad npn13G2 pair, two Nx=1 devices a side,
# diode-connected at 100 uA a side.
npn_pair name npn_ref nx 1 devices 2 order auto emitters split
