rppd_match: resistance mismatch of the two resistors of rppd_ref
* Each resistor of the extracted rppd_ref (4 series rppd segments, w=1u l=10u) is put across the
* supply {vdd} on its own; the substrate net bn is ground. R_A/R_B = I_B/I_A, so
* ratio_err_pct = (I_B/I_A - 1) * 100. signoff supplies the models, corner and mismatch sample.
Xdut a1 0 b1 0 0 rppd_ref
Va a1 0 {vdd}
Vb b1 0 {vdd}
.control
set num_threads=1
op
let ia = -i(Va)
let ib = -i(Vb)
let ratio_err_pct = (ib / ia - 1) * 100
let r_a_ohm = v(a1) / ia
echo "ratio_err_pct = $&ratio_err_pct"
echo "r_a_ohm = $&r_a_ohm"
.endc
.end
