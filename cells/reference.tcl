# ------------------------------------------------------------------------------
# reference.tcl
# Reference cells of the matching benches
# ------------------------------------------------------------------------------

# Sizes must stay as the locked bench rows give them.

# rppd_match bench (R_A, R_B)
rppd_array name rppd_ref w 1u l 10u resistors 2 segments 4 order auto dummies 1

# cmim_match bench (C_A, C_B)
cmim_array name cmim_ref w 10u l 10u units 4,4 rows 2 columns 4 order auto dummies 1

# nmos_match and pmos_match benches
mos_pair name nmos_ref type nmos w 2u l 1u fingers 2 order auto dummies 1
mos_pair name pmos_ref type pmos w 2u l 1u fingers 2 order auto dummies 1

# npn_match bench
npn_pair name npn_ref nx 1 devices 2 order auto emitters split
