* ------------------------------------------------------------------------------
* continued_port.spice
* ring_small schematic with its port on a continuation after a comment
* ------------------------------------------------------------------------------

.subckt ring_small
* ring port
+ sub
.ends ring_small
