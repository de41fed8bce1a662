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
