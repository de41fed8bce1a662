v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bfsk_upconv: PPF, modulator, I and Q mixers, driver; V = LO_Q I + LO_I (+/-1) Q} -200 -220 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tone_p}
C {iopin.sym} -300 40 0 0 {name=p2 lab=tone_n}
C {iopin.sym} -300 80 0 0 {name=p3 lab=lo_ip}
C {iopin.sym} -300 120 0 0 {name=p4 lab=lo_in}
C {iopin.sym} -300 160 0 0 {name=p5 lab=lo_qp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=lo_qn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=data}
C {iopin.sym} -300 280 0 0 {name=p8 lab=out_p}
C {iopin.sym} -300 320 0 0 {name=p9 lab=out_n}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd_sw}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
C {ppf.sym} 0 0 0 0 {name=x_ppf}
C {lab_pin.sym} -80 20 0 0 {name=l1 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} -80 40 0 0 {name=l2 sig_type=std_logic lab=tone_n}
C {lab_pin.sym} -80 60 0 0 {name=l3 sig_type=std_logic lab=ppf_ip}
C {lab_pin.sym} -80 80 0 0 {name=l4 sig_type=std_logic lab=ppf_in}
C {lab_pin.sym} -80 100 0 0 {name=l5 sig_type=std_logic lab=ppf_qp}
C {lab_pin.sym} -80 120 0 0 {name=l6 sig_type=std_logic lab=ppf_qn}
C {lab_pin.sym} -80 140 0 0 {name=l7 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 320 220 0 0 {name=l18 sig_type=std_logic lab=vss}
C {mixer.sym} 800 0 0 0 {name=x_mi}
C {lab_pin.sym} 720 20 0 0 {name=l19 sig_type=std_logic lab=mod_ip}
C {lab_pin.sym} 720 40 0 0 {name=l20 sig_type=std_logic lab=mod_in}
C {lab_pin.sym} 720 60 0 0 {name=l21 sig_type=std_logic lab=lo_qp}
C {lab_pin.sym} 720 80 0 0 {name=l22 sig_type=std_logic lab=lo_qn}
C {lab_pin.sym} 720 100 0 0 {name=l23 sig_type=std_logic lab=rf_ip}
C {lab_pin.sym} 720 120 0 0 {name=l24 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 720 140 0 0 {name=l25 sig_type=std_logic lab=vss}
C {mixer.sym} 1200 0 0 0 {name=x_mq}
C {lab_pin.sym} 1120 20 0 0 {name=l26 sig_type=std_logic lab=mod_qp}
C {lab_pin.sym} 1120 40 0 0 {name=l27 sig_type=std_logic lab=mod_qn}
C {lab_pin.sym} 1120 60 0 0 {name=l28 sig_type=std_logic lab=lo_ip}
C {lab_pin.sym} 1120 80 0 0 {name=l29 sig_type=std_logic lab=lo_in}
C {lab_pin.sym} 1120 100 0 0 {name=l30 sig_type=std_logic lab=rf_qp}
C {lab_pin.sym} 1120 120 0 0 {name=l31 sig_type=std_logic lab=rf_qn}
C {lab_pin.sym} 1120 140 0 0 {name=l32 sig_type=std_logic lab=vss}
C {driver.sym} 1600 0 0 0 {name=x_drv}
C {lab_pin.sym} 1520 20 0 0 {name=l33 sig_type=std_logic lab=rf_ip}
C {lab_pin.sym} 1520 40 0 0 {name=l34 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 1520 60 0 0 {name=l35 sig_type=std_logic lab=rf_qp}
C {lab_pin.sym} 1520 80 0 0 {name=l36 sig_type=std_logic lab=rf_qn}
C {lab_pin.sym} 1520 100 0 0 {name=l37 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1520 120 0 0 {name=l38 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1520 140 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 160 0 0 {name=l40 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1520 180 0 0 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 200 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 220 0 0 {name=l43 sig_type=std_logic lab=vss}
