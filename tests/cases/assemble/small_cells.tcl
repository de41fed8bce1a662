# ------------------------------------------------------------------------------
# small_cells.tcl
# Two small primitives for the connection-table tests
# ------------------------------------------------------------------------------
rppd_array name t_r w 0.5u l 2u resistors 2 segments 2
cmim_array name t_c w 5u l 5u units 2,2 rows 2 columns 2 dummies 0
