# ------------------------------------------------------------------------------
# bad_second_cell.tcl
# A good cell, then a cell with a width off the grid
# ------------------------------------------------------------------------------
rppd_array name good w 1u l 10u resistors 2 segments 2
rppd_array name bad w 1.002u l 10u resistors 2 segments 2
