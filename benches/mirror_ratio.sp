mirror_ratio: ratio error of the 1:4 nmos mirror nmos_mir14
* The extracted nmos_mir14 (reference 2 fingers, output 8 fingers, w=2u l=1u a finger): 10 uA
* from the supply {vdd} into the reference (gate on drain inside the cell); the output drain is
* held at the reference's drain voltage by a voltage-controlled source, so both devices see the
* same Vds. ratio_err_pct = (I_out / (4 I_ref) - 1) * 100.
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
