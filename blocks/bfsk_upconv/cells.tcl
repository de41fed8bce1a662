# ------------------------------------------------------------------------------
# cells.tcl
# Primitive instances of the up-converter's cells
# ------------------------------------------------------------------------------

# ---- ppf ---------------------------------------------------------------------
# Each stage: four 205.6 kohm resistors of ten w=0.5u l=40u segments, interleaved
rppd_array name ppf_r1 w 0.5u l 40u resistors 4 segments 10 order auto dummies 1
rppd_array name ppf_r2 w 0.5u l 40u resistors 4 segments 10 order auto dummies 1
# Stage capacitors of two units each: 1.91 pF (408 kHz) and 1.27 pF (612 kHz)
cmim_array name ppf_c1 w 25.1u l 25.1u units 2,2,2,2 rows 2 columns 4 dummies 0
cmim_array name ppf_c2 w 20.5u l 20.5u units 2,2,2,2 rows 2 columns 4 dummies 0

# ---- modulator -----------------------------------------------------------------
# Switches of the Q polarity switch and the I path: w=4u l=0.13u a device (two 2u fingers)
mos_pair name mod_sw type nmos w 2u l 0.13u fingers 2 order auto dummies 1
# Data inverters: A makes data_b, B makes data_buf, on vss and vdd_sw
mos_pair name mod_invn type nmos w 1u l 0.13u fingers 2 order auto dummies 1
mos_pair name mod_invp type pmos w 2u l 0.13u fingers 2 order auto dummies 1

# ---- mixer ---------------------------------------------------------------------
# Commutating switches, w=4u l=0.13u a device (two 2u fingers), as the modulator's
mos_pair name mix_sw type nmos w 2u l 0.13u fingers 4 order auto dummies 1
