v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver: summing stage, npn13G2 pair with rppd loads, nmos tail mirror, Vbe replica bias} -200 -220 0 0 0.4 0.4 {}
T {base = Vbe(replica) + I_rep R_e, so the tail sits at about I_rep R_e} -200 -180 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=rf_ip}
C {iopin.sym} -300 40 0 0 {name=p2 lab=rf_in}
C {iopin.sym} -300 80 0 0 {name=p3 lab=rf_qp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=rf_qn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=out_p}
C {iopin.sym} -300 200 0 0 {name=p6 lab=out_n}
C {iopin.sym} -300 240 0 0 {name=p7 lab=tail}
C {iopin.sym} -300 280 0 0 {name=p8 lab=bias}
C {iopin.sym} -300 400 0 0 {name=p11 lab=gate}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vss}
C {drv_c.sym} 0 0 0 0 {name=x_c}
C {lab_pin.sym} -80 20 0 0 {name=l1 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -80 40 0 0 {name=l2 sig_type=std_logic lab=rf_ip}
C {lab_pin.sym} -80 60 0 0 {name=l3 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -80 80 0 0 {name=l4 sig_type=std_logic lab=rf_qp}
C {lab_pin.sym} -80 100 0 0 {name=l5 sig_type=std_logic lab=base_n}
C {lab_pin.sym} -80 120 0 0 {name=l6 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} -80 140 0 0 {name=l7 sig_type=std_logic lab=base_n}
C {lab_pin.sym} -80 160 0 0 {name=l8 sig_type=std_logic lab=rf_qn}
C {drv_rb.sym} 300 0 0 0 {name=x_rb}
C {lab_pin.sym} 220 20 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 40 0 0 {name=l10 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 220 60 0 0 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 80 0 0 {name=l12 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 220 100 0 0 {name=l13 sig_type=std_logic lab=vss}
C {drv_q.sym} 600 0 0 0 {name=x_q}
C {lab_pin.sym} 520 20 0 0 {name=l14 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 520 40 0 0 {name=l15 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 520 60 0 0 {name=l16 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 520 80 0 0 {name=l17 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 520 100 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 120 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 140 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {drv_rl.sym} 900 0 0 0 {name=x_rl}
C {lab_pin.sym} 820 20 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 40 0 0 {name=l22 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 820 60 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 80 0 0 {name=l24 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 820 100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {drv_rep.sym} 1200 0 0 0 {name=x_rep}
C {lab_pin.sym} 1120 20 0 0 {name=l26 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 40 0 0 {name=l27 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 60 0 0 {name=l28 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 80 0 0 {name=l29 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 100 0 0 {name=l30 sig_type=std_logic lab=rep_e}
C {lab_pin.sym} 1120 120 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 140 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {drv_rrep.sym} 1500 0 0 0 {name=x_rrep}
C {lab_pin.sym} 1420 20 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 40 0 0 {name=l34 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1420 60 0 0 {name=l35 sig_type=std_logic lab=rep_e}
C {lab_pin.sym} 1420 80 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l37 sig_type=std_logic lab=vss}
C {drv_rref.sym} 1800 0 0 0 {name=x_rref}
C {lab_pin.sym} 1720 20 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 40 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1720 60 0 0 {name=l40 sig_type=std_logic lab=vss}
C {drv_mir.sym} 2100 0 0 0 {name=x_mir}
C {lab_pin.sym} 2020 20 0 0 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2020 40 0 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 60 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 80 0 0 {name=l44 sig_type=std_logic lab=vss}
