rppd_match: resistance mismatch of the two resistors of rppd_ref
* ------------------------------------------------------------------------------
* rppd_match.sp
* Resistor mismatch of rppd_ref
* ------------------------------------------------------------------------------

* Each resistor across the supply, bn at ground
Xdut a1 0 b1 0 0 rppd_ref
Va a1 0 {vdd}
Vb b1 0 {vdd}

.control
set num_threads=1
op
let ia = -i(Va)
let ib = -i(Vb)
* R_A / R_B is I_B / I_A
let ratio_err_pct = (ib / ia - 1) * 100
let r_a_ohm = v(a1) / ia
echo "ratio_err_pct = $&ratio_err_pct"
echo "r_a_ohm = $&r_a_ohm"
.endc
.end
