* ------------------------------------------------------------------------------
* doubled_port.spice
* A port given twice
* ------------------------------------------------------------------------------
.subckt t_block in out in vss
.ends
.end
