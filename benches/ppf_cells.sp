ppf_cells: I/Q phase error at the PPF outputs of the separate cells joined, LO held still
* ------------------------------------------------------------------------------
* ppf_cells.sp
* The ppf_top bench on the separate cells
* ------------------------------------------------------------------------------

* ---- Tone, data, LO and supplies -----------------------------------------------
* An AC bench cannot run the LO, so the mixers load the filter only with their RF nodes
* through one switch each (the LO held at I high, Q high). The loaded figure of the rows
* comes from benches/ppf.sp; this twin of benches/ppf_top.sp joins the separately extracted
* cells, so the two differ by the top's own wiring alone.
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

Xppf tone_p tone_n ppf_ip ppf_in ppf_qp ppf_qn 0 ppf
Xmod ppf_ip ppf_in ppf_qp ppf_qn mod_ip mod_in mod_qp mod_qn data vdd_sw 0 modulator
Xmi mod_ip mod_in lo_qp lo_qn rf_ip rf_in 0 mixer
Xmq mod_qp mod_qn lo_ip lo_in rf_qp rf_qn 0 mixer
Xdrv rf_ip rf_in rf_qp rf_qn out_p out_n tail bias gate vdd 0 driver
Clp out_p 0 100f
Cln out_n 0 100f

.control
set num_threads=1
foreach level 0 1
  alterparam data=$level
  reset
  ac lin 1 500k 500k
  let vi = v(ppf_ip) - v(ppf_in)
  let vq = v(ppf_qp) - v(ppf_qn)
  let raw = (cph(vi) - cph(vq)) * 180 / pi - 90
  let top_err = raw - 360 * ceil((raw - 180) / 360)
  echo "cells_phase_err_deg = $&top_err"
end
.endc
.end
