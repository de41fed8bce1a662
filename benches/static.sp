static: static current of the modulator and both mixers in the whole block, worst over data and LO states
* ------------------------------------------------------------------------------
* static.sp
* Static current of the modulator and mixers
* ------------------------------------------------------------------------------

* ---- Supplies, data and LO ------------------------------------------------------
* The whole block as laid out. The tone stands at its common mode; each LO phase pin is
* either at vdd or at 0 V; the driver runs from vdd, which the row leaves out.
.param vcm=0.25 vsw={vdd} data=1 lo_i=1 lo_q=1
Vdd vdd 0 {vsw}
Vsw vdd_sw 0 {vsw}
Vdata data 0 {data * vsw}
Vlip lo_ip 0 {lo_i * vsw}
Vlin lo_in 0 {(1 - lo_i) * vsw}
Vlqp lo_qp 0 {lo_q * vsw}
Vlqn lo_qn 0 {(1 - lo_q) * vsw}
Vtp tone_p 0 {vcm}
Vtn tone_n 0 {vcm}

Xdut tone_p tone_n lo_ip lo_in lo_qp lo_qn data out_p out_n vdd vdd_sw 0 bfsk_upconv
Clp out_p 0 100f
Cln out_n 0 100f

* ---- Hand sum: the kit's devices alone, one of each leaking kind -----------------
* An off inverter nmos and pmos (vdd across each), an on switch gate of the modulator and
* of a mixer and an on inverter nmos gate, each from its own source at vdd.
Vh_n h_n 0 {vsw}
Vh_p h_p 0 {vsw}
Vh_gm h_gm 0 {vsw}
Vh_gx h_gx 0 {vsw}
Vh_gi h_gi 0 {vsw}
Vh_cm h_cm 0 {vcm}
Xh_n h_n 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
Xh_p 0 h_p h_p h_p sg13_lv_pmos w=4u l=0.13u ng=2
Xh_gm h_cm h_gm h_cm 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xh_gx h_cm h_gx h_cm 0 sg13_lv_nmos w=8u l=0.13u ng=4
Xh_gi 0 h_gi 0 0 sg13_lv_nmos w=2u l=0.13u ng=2

.control
set num_threads=1

* Per state: one off nmos and one off pmos of the inverters, four modulator switch gates
* on (two Q, two I), four mixer switch gates on (two a high LO pin), one inverter gate on
op
let i_hand = -i(Vh_n) - i(Vh_p) - 4 * i(Vh_gm) - 4 * i(Vh_gx) - i(Vh_gi)
set hand = "$&i_hand"

foreach d 0 1
  foreach li 0 1
    foreach lq 0 1
      alterparam data=$d
      alterparam lo_i=$li
      alterparam lo_q=$lq
      reset
      op

      * Current delivered by each pin, max(0, i), so that a sourcing and a sinking pin
      * never cancel; the tone pins carry the same as in operation and vdd feeds the driver
      let sum = 0
      foreach src Vsw Vdata Vlip Vlin Vlqp Vlqn
        let i_pin = -i($src)
        let sum = sum + (i_pin + abs(i_pin)) / 2
      end
      let i_modmix_ua = sum * 1e6
      let static_hand_err_pct = (sum / $hand - 1) * 100
      echo "i_modmix_ua = $&i_modmix_ua"
      echo "static_hand_err_pct = $&static_hand_err_pct"
    end
  end
end
.endc
.end
