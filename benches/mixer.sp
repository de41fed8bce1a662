mixer: operating input resistance, conversion gain and LO feedthrough of one mixer
* ------------------------------------------------------------------------------
* mixer.sp
* Input resistance, gain and feedthrough of the running mixer
* ------------------------------------------------------------------------------

* ---- Baseband, LO and RF load ---------------------------------------------------
* A differential DC input stands for the 500 kHz tone: commutated, it charges the RF
* capacitors the same way every LO half period, and its f_LO component is the converted
* tone's. The LO swings 0 V to vdd, 50 % duty, 50 ps edges. C_L is the driver's input, 147 fF
* at tt (cin_ff of benches/driver.sp).
.param vcm=0.25 vd=10m flo=915meg vlo={vdd} cl=147f probe=0 lo_off=0
Vbp bb_p 0 {vcm + vd / 2}
Vbn bb_n 0 {vcm - vd / 2}
Vlp lo_p 0 pulse(0 {vlo} 0 50p 50p {0.5 / flo - 50p} {1 / flo})
Vln lo_n 0 pulse({vlo * (1 - lo_off)} 0 0 50p 50p {0.5 / flo - 50p} {1 / flo})

Xdut bb_p bb_n lo_p lo_n rf_p rf_n 0 mixer
Clp rf_p 0 {cl}
Cln rf_n 0 {cl}

* At the operating point lo_n is high, so rf_p sits on bb_n through one switch. With lo_off
* every switch is off, and the AC current gives the capacitance of rf_p.
Iprobe 0 rf_p dc {probe * 1u} ac {lo_off}

* Products for the f_LO component of the differential output
Bcos pc 0 V = (v(rf_p) - v(rf_n)) * cos(2 * pi * flo * time)
Bsin ps 0 V = (v(rf_p) - v(rf_n)) * sin(2 * pi * flo * time)

* ---- Mixer load model, the same lines as in benches/ppf.sp (tests/mixer.test) ----
.param rl_tt=1490 rl_slow_hot=1490 rl_slow_cold=1490 rl_fast_hot=1490
Bmodel r_model 0 V = vdd > 1.25 ? rl_fast_hot : (vdd < 1.15 ? (temper > 50 ? rl_slow_hot : rl_slow_cold) : rl_tt)

.control
set num_threads=1

* Switch on-resistance, 1 uA through one on switch
alterparam probe=1
reset
op
let ron_ohm = (v(rf_p) - v(bb_n)) / 1u
echo "ron_ohm = $&ron_ohm"
set ron = "$&ron_ohm"
alterparam probe=0

* Capacitance of rf_p with every switch off, the load that the switches commutate
alterparam lo_off=1
reset
ac lin 1 915meg 915meg
let c_node_ff = 1 / (2 * pi * 915meg * mag(v(rf_p))) * 1e15
echo "c_node_ff = $&c_node_ff"
set c_node = "$&c_node_ff"
alterparam lo_off=0

* 60 LO periods; the last 40 (21.858 ns to 65.574 ns) are measured. Runs 1 and 2 take the
* input at +10 mV and -10 mV, so their differences drop the offset that the commutated LO
* coupling leaves; run 3 has no input (feedthrough); runs 4 to 7 repeat +/-10 mV at 0.15 V and
* 0.35 V common mode.
foreach run 1 2 3 4 5 6 7
  alterparam vcm=0.25
  alterparam vd=10m
  if $run = 2
    alterparam vd=-10m
  end
  if $run = 3
    alterparam vd=0
  end
  if $run = 4
    alterparam vcm=0.15
  end
  if $run = 5
    alterparam vcm=0.15
    alterparam vd=-10m
  end
  if $run = 6
    alterparam vcm=0.35
  end
  if $run = 7
    alterparam vcm=0.35
    alterparam vd=-10m
  end
  reset
  tran 17.08p 65.574n 0 17.08p
  meas tran c1 INTEG v(pc) from=21.858n to=65.574n
  meas tran s1 INTEG v(ps) from=21.858n to=65.574n
  meas tran ibp AVG i(Vbp) from=21.858n to=65.574n
  set c_$run = "$&c1"
  set s_$run = "$&s1"
  set i_$run = "$&ibp"
end

* f_LO component of the difference of the two polarities, over 20 mV of input; one sideband
* of a tone is half the f_LO component of the same DC
let k = 2 / 43.716n
let g1 = k * sqrt(($c_1 - $c_2) * ($c_1 - $c_2) + ($s_1 - $s_2) * ($s_1 - $s_2))
let g2 = k * sqrt(($c_4 - $c_5) * ($c_4 - $c_5) + ($s_4 - $s_5) * ($s_4 - $s_5))
let g3 = k * sqrt(($c_6 - $c_7) * ($c_6 - $c_7) + ($s_6 - $s_7) * ($s_6 - $s_7))
let conv_gain_db = db(g1 / 2 / 20m)
let conv_gain_cm_delta_db = db(g3 / g2)
let lo_feedthrough_uv = k * sqrt($c_3 * $c_3 + $s_3 * $s_3) * 1e6

* bb_p moves by 10 mV between runs 1 and 2
let rin_ohm = 10m / (-($i_1 - $i_2))
let rin_hand_err_pct = (rin_ohm / ($ron + 1 / (4 * 915meg * $c_node * 1f)) - 1) * 100
let rin_model_err_pct = (rin_ohm / v(r_model)[0] - 1) * 100
echo "rin_ohm = $&rin_ohm"
echo "rin_hand_err_pct = $&rin_hand_err_pct"
echo "rin_model_err_pct = $&rin_model_err_pct"
echo "lo_feedthrough_uv = $&lo_feedthrough_uv"
echo "conv_gain_db = $&conv_gain_db"
echo "conv_gain_cm_delta_db = $&conv_gain_cm_delta_db"
.endc
.end
