modulator: static current and switch on-resistance of the modulator
* ------------------------------------------------------------------------------
* modulator.sp
* Static current and switch on-resistance of the modulator
* ------------------------------------------------------------------------------

* ---- Supplies and data ---------------------------------------------------------
.param vcm=0.25 vsw={vdd} data=1
Vsw vdd_sw 0 {vsw}
Vdata data 0 {data * vsw}

Xdut ppf_ip ppf_in ppf_qp ppf_qn mod_ip mod_in mod_qp mod_qn data vdd_sw 0 modulator

* ---- Both pairs at the common mode, 1 mV across one Q and one I switch -----------
Vpi ppf_ip 0 {vcm}
Vpin ppf_in 0 {vcm}
Vpq ppf_qp 0 {vcm}
Vpqn ppf_qn 0 {vcm}
Vmi mod_ip 0 {vcm + 1m}
Vmin mod_in 0 {vcm}
Vmq mod_qp 0 {vcm + 1m}
Vmqn mod_qn 0 {vcm}

.control
set num_threads=1
foreach level 0 1
  alterparam data=$level
  reset
  op

  * Current delivered, max(0, i), so a sinking pin reads zero and never cancels another
  let i_sw = -i(Vsw) * 1e9
  let i_in = -i(Vdata) * 1e9
  let i_vdd_sw_na = (i_sw + abs(i_sw)) / 2
  let i_data_na = (i_in + abs(i_in)) / 2
  let ron_q_ohm = 1m / (-i(Vmq))
  let ron_i_ohm = 1m / (-i(Vmi))
  echo "i_vdd_sw_na = $&i_vdd_sw_na"
  echo "i_data_na = $&i_data_na"
  echo "ron_q_ohm = $&ron_q_ohm"
  echo "ron_i_ohm = $&ron_i_ohm"
end
.endc
.end
