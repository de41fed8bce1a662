v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mixer: passive double-balanced, lo_p high straight through, lo_n high crossed} -200 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=bb_p}
C {iopin.sym} -300 40 0 0 {name=p2 lab=bb_n}
C {iopin.sym} -300 80 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -300 120 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -300 160 0 0 {name=p5 lab=rf_p}
C {iopin.sym} -300 200 0 0 {name=p6 lab=rf_n}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {mix_sw.sym} 0 0 0 0 {name=x_a}
C {lab_pin.sym} -80 20 0 0 {name=l1 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} -80 40 0 0 {name=l2 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} -80 60 0 0 {name=l3 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} -80 80 0 0 {name=l4 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} -80 100 0 0 {name=l5 sig_type=std_logic lab=bb_p}
C {lab_pin.sym} -80 120 0 0 {name=l6 sig_type=std_logic lab=vss}
C {mix_sw.sym} 300 0 0 0 {name=x_b}
C {lab_pin.sym} 220 20 0 0 {name=l7 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 220 40 0 0 {name=l8 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 220 60 0 0 {name=l9 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 220 80 0 0 {name=l10 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 220 100 0 0 {name=l11 sig_type=std_logic lab=bb_n}
C {lab_pin.sym} 220 120 0 0 {name=l12 sig_type=std_logic lab=vss}
