# ------------------------------------------------------------------------------
# unbalanced_brace.tcl
# A parameter file whose sixth line opens a brace
# ------------------------------------------------------------------------------
rppd_array name good w 1u l 10u resistors 2 segments 2
rppd_array name {bad w 1u l 10u resistors 2 segments 2
