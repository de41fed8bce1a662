edge: the opposite tone after each data edge of the whole block, LO running
* ------------------------------------------------------------------------------
* edge.sp
* Opposite tone after a data edge, whole block
* ------------------------------------------------------------------------------

* ---- Tone, LO and supplies, pin table, as benches/sideband.sp ----------------------
.param vcm=0.25 vtone=0.1 vsw={vdd} flo=915meg fs=500k
Vdd vdd 0 {vsw}
Vsw vdd_sw 0 {vsw}
Vlip lo_ip 0 pulse(0 {vsw} 0 50p 50p {0.5 / flo - 50p} {1 / flo})
Vlin lo_in 0 pulse(0 {vsw} {0.5 / flo} 50p 50p {0.5 / flo - 50p} {1 / flo})
Vlqp lo_qp 0 pulse(0 {vsw} {0.25 / flo} 50p 50p {0.5 / flo - 50p} {1 / flo})
Vlqn lo_qn 0 pulse(0 {vsw} {0.75 / flo} 50p 50p {0.5 / flo - 50p} {1 / flo})
Vtp tone_p 0 sin({vcm} {vtone} {fs})
Vtn tone_n 0 sin({vcm} {vtone} {fs} 0 0 180)

* ---- Data: 1, an edge to 0, an edge back to 1 ---------------------------------------
* Each edge is at a peak of the PPF's Q pair, where the flip of Q is largest (an edge at a
* zero of Q reads near perfect). The peaks come from the sideband bench at tt (the phase of
* ppf_q at 500 kHz): 569.5 ns after each 1 us at data 1 and 462.5 ns at data 0; the other
* corners move them by a few ns. The first edge follows 2 us of settling, five time constants
* of the PPF's first stage; the second leaves room for the first one's settled copy 2 us on,
* and the run ends when the second one's copy is written.
.param te1=2.57u te2=5.4625u
Vdata data 0 pwl(0 {vsw} {te1} {vsw} {te1 + 50p} 0 {te2} 0 {te2 + 50p} {vsw})
.meas tran edge1_s param='te1'
.meas tran edge2_s param='te2'

Xdut tone_p tone_n lo_ip lo_in lo_qp lo_qn data out_p out_n vdd vdd_sw 0 bfsk_upconv
Clp out_p 0 100f
Cln out_n 0 100f

.control
set num_threads=1
option klu
save v(out_p) v(out_n)
* Steps held to a 48th of a LO period, as the sideband bench's step study asks (the
* up-converter's datasheet, sections 8.2 and 8.8)
tran 68.30601p 8.1u 0 22.767837p

* The output on the sideband bench's grid, 16 points a LO period, for benches/post/edge_fit.py
linearize v(out_p) v(out_n)
let out = v(out_p) - v(out_n)
option numdgt=12
wrdata edge.dat out
.endc
.end
