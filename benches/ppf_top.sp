ppf_top: I/Q phase error at the PPF outputs of the whole block, LO held still
* ------------------------------------------------------------------------------
* ppf_top.sp
* I/Q phase error of the PPF inside the whole block
* ------------------------------------------------------------------------------

* ---- Tone, data, LO and supplies -----------------------------------------------
* An AC bench cannot run the LO, so the mixers load the filter only with their RF nodes
* through one switch each (the LO held at I high, Q high). The loaded figure of the rows
* comes from benches/ppf.sp; this one compares the block as laid out with the cells.
.param vcm=0.25 vtone=0.1 vsw={vdd} data=1
Vdd vdd 0 {vsw}
Vsw vdd_sw 0 {vsw}
Vdata data 0 {data * vsw}
Vlip lo_ip 0 {vsw}
Vlin lo_in 0 0
Vlqp lo_qp 0 {vsw}
Vlqn lo_qn 0 0
Vp tone_p 0 dc {vcm} ac {vtone}
Vn tone_n 0 dc {vcm} ac {vtone} 180

Xdut tone_p tone_n lo_ip lo_in lo_qp lo_qn data out_p out_n vdd vdd_sw 0 bfsk_upconv
Clp out_p 0 100f
Cln out_n 0 100f

.control
set num_threads=1
foreach level 0 1
  alterparam data=$level
  reset
  ac lin 1 500k 500k
  let vi = v(xdut.ppf_ip) - v(xdut.ppf_in)
  let vq = v(xdut.ppf_qp) - v(xdut.ppf_qn)
  let raw = (cph(vi) - cph(vq)) * 180 / pi - 90
  let top_err = raw - 360 * ceil((raw - 180) / 360)
  echo "top_phase_err_deg = $&top_err"
end
.endc
.end
