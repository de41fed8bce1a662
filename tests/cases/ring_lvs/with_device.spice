* ------------------------------------------------------------------------------
* with_device.spice
* ring_small schematic holding one resistor
* ------------------------------------------------------------------------------

.subckt ring_small sub
XR1 sub sub sub rppd w=1e-6 l=1e-6 b=0 m=1
.ends ring_small
