* ------------------------------------------------------------------------------
* other_first.spice
* A primitive's subcircuit ahead of the block's
* ------------------------------------------------------------------------------
.subckt t_r a1 a2 b1 b2 bn
.ends
.subckt t_block in out vss
x_r in out out out vss t_r
.ends
.end
