* ------------------------------------------------------------------------------
* garbled.spice
* A port that is no plain name
* ------------------------------------------------------------------------------
.subckt t_block in out} vss
.ends
.end
