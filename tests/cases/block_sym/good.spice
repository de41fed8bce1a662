* ------------------------------------------------------------------------------
* good.spice
* Netlist of t_block as xschem writes it, ports continued
* ------------------------------------------------------------------------------
.subckt t_block out in mid
+ vss
*.PININFO in:B mid:B out:B vss:B
x_r in mid out out vss t_r
.ends
.subckt t_r a1 a2 b1 b2 bn
.ends
.end
