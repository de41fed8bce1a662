* ------------------------------------------------------------------------------
* no_port.spice
* Subcircuit without a port
* ------------------------------------------------------------------------------
.subckt t_block
.ends
.end
