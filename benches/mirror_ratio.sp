mirror_ratio: ratio error of the 1:4 nmos mirror nmos_mir14
* ------------------------------------------------------------------------------
* mirror_ratio.sp
* Current ratio error of the nmos_mir14 mirror
* ------------------------------------------------------------------------------

* Eout holds the output drain at the reference's drain voltage, so both devices see one Vds.
Xdut d_a d_b 0 0 nmos_mir14
Vdd vdd 0 {vdd}
Iref vdd d_a 10u
Eout d_b 0 d_a 0 1

.control
set num_threads=1
op
let iout = -i(Eout)
let ratio_err_pct = (iout / (4 * 10e-6) - 1) * 100
let vds_mv = v(d_a) * 1000
echo "ratio_err_pct = $&ratio_err_pct"
echo "vds_mv = $&vds_mv"
.endc
.end
