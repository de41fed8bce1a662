* ------------------------------------------------------------------------------
* renamed_port.spice
* ring_small schematic with its port renamed to vss
* ------------------------------------------------------------------------------

.subckt ring_small vss
.ends ring_small
