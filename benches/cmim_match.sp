cmim_match: capacitance mismatch of the two capacitors of cmim_ref
* ------------------------------------------------------------------------------
* cmim_match.sp
* Capacitor mismatch and plate wiring of cmim_ref
* ------------------------------------------------------------------------------

* One plate net is driven at a time and every other net, dum too, sits on a 0 V source that
* reads its current. C_A is the current into a_b with a_t driven, over 2 pi x 1 MHz, so it holds
* the wiring between A's own plates and none of the wiring to other nets.
.param dat=1 dab=0 dbt=0 dbb=0
Xdut a_t a_b b_t b_b dum cmim_ref
Vat a_t 0 dc {vdd} ac {dat}
Vab a_b 0 dc 0 ac {dab}
Vbt b_t 0 dc {vdd} ac {dbt}
Vbb b_b 0 dc 0 ac {dbb}
Vdum dum 0 dc 0

.control
set num_threads=1
let w = 2 * pi * 1e6

* a_t driven
ac lin 1 1meg 1meg
let c_a = mag(i(Vab)) / w
let at_tot = mag(i(Vat)) / w

* b_t driven
alterparam dat=0
alterparam dbt=1
reset
ac lin 1 1meg 1meg
let c_b = mag(ac2.i(Vbb)) / w
let bt_tot = mag(ac2.i(Vbt)) / w

* a_b driven
alterparam dbt=0
alterparam dab=1
reset
ac lin 1 1meg 1meg
let ab_tot = mag(ac3.i(Vab)) / w

* b_b driven
alterparam dab=0
alterparam dbb=1
reset
ac lin 1 1meg 1meg
let bb_tot = mag(ac4.i(Vbb)) / w

* Figures
let ratio_err_pct = (ac1.c_a / ac2.c_b - 1) * 100
let c_a_ff = ac1.c_a * 1e15
let c_b_ff = ac2.c_b * 1e15
let wire_a_t_ff = (ac1.at_tot - ac1.c_a) * 1e15
let wire_b_t_ff = (ac2.bt_tot - ac2.c_b) * 1e15
let wire_a_b_ff = (ac3.ab_tot - ac1.c_a) * 1e15
let wire_b_b_ff = (ac4.bb_tot - ac2.c_b) * 1e15
echo "ratio_err_pct = $&ratio_err_pct"
echo "c_a_ff = $&c_a_ff"
echo "c_b_ff = $&c_b_ff"
echo "wire_a_t_ff = $&wire_a_t_ff"
echo "wire_a_b_ff = $&wire_a_b_ff"
echo "wire_b_t_ff = $&wire_b_t_ff"
echo "wire_b_b_ff = $&wire_b_b_ff"
.endc
.end
