* ------------------------------------------------------------------------------
* standin.spice
* A stand-in of the top for benches/hand_hy.sp, its elements known
* ------------------------------------------------------------------------------
* The I RF nodes carry crp and crn to ground, the modulator's I outputs rmod to the PPF's
* outputs and cmp and cmn to ground, and the driver is an ideal gain gdrv from the RF nodes'
* difference to the outputs' difference. The parameters are set by the test.
.subckt bfsk_upconv tone_p tone_n lo_ip lo_in lo_qp lo_qn data out_p out_n vdd vdd_sw vss
Crp rf_ip vss {crp}
Crn rf_in vss {crn}
Rmp ppf_ip mod_ip {rmod}
Rmn ppf_in mod_in {rmod}
Cmp mod_ip vss {cmp}
Cmn mod_in vss {cmn}
Rqp ppf_qp vss 1k
Rqn ppf_qn vss 1k
Eop out_p vss rf_ip rf_in {gdrv / 2}
Eon out_n vss rf_in rf_ip {gdrv / 2}
.ends
