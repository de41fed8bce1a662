* ------------------------------------------------------------------------------
* not_top.spice
* Netlist of t_block written without top_is_subckt
* ------------------------------------------------------------------------------
**.subckt t_block in out vss
**.ends
.end
