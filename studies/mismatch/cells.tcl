# ------------------------------------------------------------------------------
# cells.tcl
# Primitive of the one-stage filter variant
# ------------------------------------------------------------------------------

# Stage capacitor for a pole at 500 kHz with ppf_r1's 205.6 kohm: 1.55 pF of two units
cmim_array name ppf1_c w 22.7u l 22.7u units 2,2,2,2 rows 2 columns 4 dummies 0
