sideband: wanted over unwanted sideband of the whole block with the LO running
* ------------------------------------------------------------------------------
* sideband.sp
* Sideband rejection of the whole block, LO running
* ------------------------------------------------------------------------------

* ---- Tone, data, LO and supplies, pin table --------------------------------------
* The LO's I phase is high for the first half period and its Q phase a quarter period later,
* so Q lags I as the PPF's Q lags its I: data 1 gives 915.5 MHz, data 0 gives 914.5 MHz.
* The LO swings 0 V to vdd, 50 % duty, 50 ps edges; the tone is 100 mV peak a side.
.param vcm=0.25 vtone=0.1 vsw={vdd} data=1 flo=915meg fs=500k
Vdd vdd 0 {vsw}
Vsw vdd_sw 0 {vsw}
Vdata data 0 {data * vsw}
Vlip lo_ip 0 pulse(0 {vsw} 0 50p 50p {0.5 / flo - 50p} {1 / flo})
Vlin lo_in 0 pulse(0 {vsw} {0.5 / flo} 50p 50p {0.5 / flo - 50p} {1 / flo})
Vlqp lo_qp 0 pulse(0 {vsw} {0.25 / flo} 50p 50p {0.5 / flo - 50p} {1 / flo})
Vlqn lo_qn 0 pulse(0 {vsw} {0.75 / flo} 50p 50p {0.5 / flo - 50p} {1 / flo})
Vtp tone_p 0 sin({vcm} {vtone} {fs})
Vtn tone_n 0 sin({vcm} {vtone} {fs} 0 0 180)

Xdut tone_p tone_n lo_ip lo_in lo_qp lo_qn data out_p out_n vdd vdd_sw 0 bfsk_upconv
Clp out_p 0 100f
Cln out_n 0 100f

* ---- Tail saturation voltage, as benches/driver.sp -------------------------------
Egc gcopy 0 xdut.gate 0 1
Edc dcopy 0 xdut.tail 0 1
Xcopy dcopy gcopy 0 0 sg13_lv_nmos w=10u l=0.5u ng=1

.control
set num_threads=1
option klu

* The block settles with a slow mode of about 0.45 us (the output against itself 2 us later
* reads -39 dBc from 1.0 us and -57 dBc from 1.85 us at slow_cold, data 1, 0.35 V): 4 us
* settle nine of its time constants, then a 2 us window of whole periods (1831, 1829 and 1830
* LO cycles). After 2 us of settling the PPF phase error read up to 0.17 deg off (the
* up-converter's datasheet, section 8.5). The waveforms are written at 16 points a LO period,
* which keeps the LO's folded images off the fitted bins. The simulator's steps are held to a
* 96th of a LO period: at slow_cold, data 1 the rejection read 34.12, 35.06 and 34.84 dB at a
* 16th, a 48th and a 96th (the up-converter's datasheet, section 8.2). A run took 73 to 80
* minutes with eleven to fourteen runs on eight cores.
* Looser settings were tried at tt and not kept: an LO drawn as a B-source without
* breakpoints, stepped at 68 ps, and trtol=50 each moved the rejection by 2.8 dB or more.
save v(out_p) v(out_n) v(xdut.tail) v(xdut.bias) @n.xcopy.nsg13_lv_nmos[vdss]
save v(xdut.ppf_ip) v(xdut.ppf_in) v(xdut.ppf_qp) v(xdut.ppf_qn)
save v(xdut.mod_ip) v(xdut.mod_in) v(xdut.mod_qp) v(xdut.mod_qn)
tran 68.30601p 6u 0 11.384335p

* Driver headroom over the window, from the labelled nets
meas tran tail_avg AVG v(xdut.tail) from=4u to=6u
meas tran vdsat_avg AVG @n.xcopy.nsg13_lv_nmos[vdss] from=4u to=6u
meas tran bias_avg AVG v(xdut.bias) from=4u to=6u
meas tran outp_avg AVG v(out_p) from=4u to=6u
meas tran outn_avg AVG v(out_n) from=4u to=6u
let sb_tail_margin_mv = (tail_avg - vdsat_avg) * 1000
let vbc_p = bias_avg - outp_avg
let vbc_n = bias_avg - outn_avg
echo "sb_tail_margin_mv = $&sb_tail_margin_mv"
echo "vbc_v = $&vbc_p"
echo "vbc_v = $&vbc_n"

* Waveforms for benches/post/tone_fit.py, on the uniform grid of the tran step
linearize v(out_p) v(out_n) v(xdut.ppf_ip) v(xdut.ppf_in) v(xdut.ppf_qp) v(xdut.ppf_qn) v(xdut.mod_ip) v(xdut.mod_in) v(xdut.mod_qp) v(xdut.mod_qn)
let out = v(out_p) - v(out_n)
let ppf_i = v(xdut.ppf_ip) - v(xdut.ppf_in)
let ppf_q = v(xdut.ppf_qp) - v(xdut.ppf_qn)
let mod_i = v(xdut.mod_ip) - v(xdut.mod_in)
let mod_q = v(xdut.mod_qp) - v(xdut.mod_qn)
let ppf_ci = (v(xdut.ppf_ip) + v(xdut.ppf_in)) / 2
let ppf_cq = (v(xdut.ppf_qp) + v(xdut.ppf_qn)) / 2
option numdgt=12
wrdata sideband.dat out ppf_i ppf_q mod_i mod_q ppf_ci ppf_cq

* A second reading of the tones: ngspice's own fourier over the last 500 kHz period, whose
* 1829th and 1831st harmonics are 914.5 MHz and 915.5 MHz
set nfreqs=1832
set fourgridsize=29280
set polydegree=1
fourier 500k out
.endc
.end
