v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mismatch: the extracted two-stage filter and modulator beside a one-stage variant, each on the mixers' load model} -300 -300 0 0 0.4 0.4 {}
T {ppf and modulator are the block's symbols, and signoff runs the extracted cells in their place} -300 -220 0 0 0.3 0.3 {}
T {one stage: ppf_r1 with ppf1_c (500 kHz), its four outputs taken as the two-stage filter's} -300 -260 0 0 0.3 0.3 {}
C {ppf_r1.sym} 0 400 0 0 {name=x_r1}
C {lab_pin.sym} -80 420 0 0 {name=l19 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} -80 440 0 0 {name=l20 sig_type=std_logic lab=o1_a}
C {lab_pin.sym} -80 460 0 0 {name=l21 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} -80 480 0 0 {name=l22 sig_type=std_logic lab=o1_b}
C {lab_pin.sym} -80 500 0 0 {name=l23 sig_type=std_logic lab=tone_n}
C {lab_pin.sym} -80 520 0 0 {name=l24 sig_type=std_logic lab=o1_c}
C {lab_pin.sym} -80 540 0 0 {name=l25 sig_type=std_logic lab=tone_n}
C {lab_pin.sym} -80 560 0 0 {name=l26 sig_type=std_logic lab=o1_d}
C {lab_pin.sym} -80 580 0 0 {name=l27 sig_type=std_logic lab=0}
C {ppf1_c.sym} 400 400 0 0 {name=x_c1}
C {lab_pin.sym} 320 420 0 0 {name=l28 sig_type=std_logic lab=o1_a}
C {lab_pin.sym} 320 440 0 0 {name=l29 sig_type=std_logic lab=tone_n}
C {lab_pin.sym} 320 460 0 0 {name=l30 sig_type=std_logic lab=o1_b}
C {lab_pin.sym} 320 480 0 0 {name=l31 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} 320 500 0 0 {name=l32 sig_type=std_logic lab=o1_c}
C {lab_pin.sym} 320 520 0 0 {name=l33 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} 320 540 0 0 {name=l34 sig_type=std_logic lab=o1_d}
C {lab_pin.sym} 320 560 0 0 {name=l35 sig_type=std_logic lab=tone_n}
C {ppf.sym} 0 0 0 0 {name=x_ppf}
C {lab_pin.sym} -80 20 0 0 {name=l1 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} -80 40 0 0 {name=l2 sig_type=std_logic lab=tone_n}
C {lab_pin.sym} -80 60 0 0 {name=l3 sig_type=std_logic lab=ppf_ip}
C {lab_pin.sym} -80 80 0 0 {name=l4 sig_type=std_logic lab=ppf_in}
C {lab_pin.sym} -80 100 0 0 {name=l5 sig_type=std_logic lab=ppf_qp}
C {lab_pin.sym} -80 120 0 0 {name=l6 sig_type=std_logic lab=ppf_qn}
C {lab_pin.sym} -80 140 0 0 {name=l7 sig_type=std_logic lab=0}
C {modulator.sym} 400 0 0 0 {name=x_mod}
C {lab_pin.sym} 320 20 0 0 {name=l8 sig_type=std_logic lab=ppf_ip}
C {lab_pin.sym} 320 40 0 0 {name=l9 sig_type=std_logic lab=ppf_in}
C {lab_pin.sym} 320 60 0 0 {name=l10 sig_type=std_logic lab=ppf_qp}
C {lab_pin.sym} 320 80 0 0 {name=l11 sig_type=std_logic lab=ppf_qn}
C {lab_pin.sym} 320 100 0 0 {name=l12 sig_type=std_logic lab=mod_ip}
C {lab_pin.sym} 320 120 0 0 {name=l13 sig_type=std_logic lab=mod_in}
C {lab_pin.sym} 320 140 0 0 {name=l14 sig_type=std_logic lab=mod_qp}
C {lab_pin.sym} 320 160 0 0 {name=l15 sig_type=std_logic lab=mod_qn}
C {lab_pin.sym} 320 180 0 0 {name=l16 sig_type=std_logic lab=data}
C {lab_pin.sym} 320 200 0 0 {name=l17 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 320 220 0 0 {name=l18 sig_type=std_logic lab=0}
C {modulator.sym} 800 0 0 0 {name=x_mod1}
C {lab_pin.sym} 720 20 0 0 {name=l36 sig_type=std_logic lab=o1_a}
C {lab_pin.sym} 720 40 0 0 {name=l37 sig_type=std_logic lab=o1_c}
C {lab_pin.sym} 720 60 0 0 {name=l38 sig_type=std_logic lab=o1_d}
C {lab_pin.sym} 720 80 0 0 {name=l39 sig_type=std_logic lab=o1_b}
C {lab_pin.sym} 720 100 0 0 {name=l40 sig_type=std_logic lab=mod1_ip}
C {lab_pin.sym} 720 120 0 0 {name=l41 sig_type=std_logic lab=mod1_in}
C {lab_pin.sym} 720 140 0 0 {name=l42 sig_type=std_logic lab=mod1_qp}
C {lab_pin.sym} 720 160 0 0 {name=l43 sig_type=std_logic lab=mod1_qn}
C {lab_pin.sym} 720 180 0 0 {name=l44 sig_type=std_logic lab=data}
C {lab_pin.sym} 720 200 0 0 {name=l45 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 720 220 0 0 {name=l46 sig_type=std_logic lab=0}
C {code_shown.sym} -300 800 0 0 {name=BENCH only_toplevel=false value="* ---- Tone, data and supplies, pin table ----
* 100 mV peak a side around the 0.25 V common mode
.param vcm=0.25 vtone=0.1 vsw=\{vdd\} data=1
Vp tone_p 0 dc \{vcm\} ac \{vtone\}
Vn tone_n 0 dc \{vcm\} ac \{vtone\} 180
Vsw vdd_sw 0 \{vsw\}
Vdata data 0 \{data * vsw\}

* ---- Mixer load model, the same lines as in benches/mixer.sp (tests/mixer.test) ----
.param rl_tt=1490 rl_slow_hot=1490 rl_slow_cold=1490 rl_fast_hot=1490
Bmodel r_model 0 V = vdd > 1.25 ? rl_fast_hot : (vdd < 1.15 ? (temper > 50 ? rl_slow_hot : rl_slow_cold) : rl_tt)
Vcm cm 0 \{vcm\}
Bli mod_ip cm I = (v(mod_ip) - v(cm)) / v(r_model)
Blin mod_in cm I = (v(mod_in) - v(cm)) / v(r_model)
Blq mod_qp cm I = (v(mod_qp) - v(cm)) / v(r_model)
Blqn mod_qn cm I = (v(mod_qn) - v(cm)) / v(r_model)
B1li mod1_ip cm I = (v(mod1_ip) - v(cm)) / v(r_model)
B1lin mod1_in cm I = (v(mod1_in) - v(cm)) / v(r_model)
B1lq mod1_qp cm I = (v(mod1_qp) - v(cm)) / v(r_model)
B1lqn mod1_qn cm I = (v(mod1_qn) - v(cm)) / v(r_model)

.control
set num_threads=1
* 350 kHz to 650 kHz in steps of 50 kHz: a shift of every wC of -30 % to +30 %, R and the
* load held, with 500 kHz the fourth point
ac lin 7 350k 650k
foreach stages 2 1
  if $stages = 2
    let vi = v(ppf_ip) - v(ppf_in)
    let vq = v(ppf_qp) - v(ppf_qn)
  else
    let vi = v(o1_a) - v(o1_c)
    let vq = v(o1_d) - v(o1_b)
  end
  let raw = (cph(vi) - cph(vq)) * 180 / pi - 90
  let err = raw - 360 * ceil((raw - 180) / 360)
  let g = mag(vq) / mag(vi)
  let c = cos(err * pi / 180)
  let irr = 10 * log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))
  let amp = db(mag(vi) / mag(vq))
  let e3 = err[3]
  let a3 = amp[3]
  let r3 = irr[3]
  echo phase\{$stages\}_err_deg = $&e3
  echo amp\{$stages\}_imbalance_db = $&a3
  echo irr\{$stages\}_db = $&r3
  foreach k 0 1 2 3 4 5 6
    let rk = irr[$k]
    echo irr\{$stages\}_shift_db = $&rk
  end
end
.endc"}
