v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {modulator: Q polarity switch, always-on I switches, data inverters} -200 -200 0 0 0.4 0.4 {}
T {data 1: Q straight through; data 0: Q crossed. A gates on data_buf, B gates on data_b} -200 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ppf_ip}
C {iopin.sym} -300 40 0 0 {name=p2 lab=ppf_in}
C {iopin.sym} -300 80 0 0 {name=p3 lab=ppf_qp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ppf_qn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=mod_ip}
C {iopin.sym} -300 200 0 0 {name=p6 lab=mod_in}
C {iopin.sym} -300 240 0 0 {name=p7 lab=mod_qp}
C {iopin.sym} -300 280 0 0 {name=p8 lab=mod_qn}
C {iopin.sym} -300 320 0 0 {name=p9 lab=data}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd_sw}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {mod_invn.sym} 0 0 0 0 {name=x_n}
C {lab_pin.sym} -80 20 0 0 {name=l1 sig_type=std_logic lab=data_b}
C {lab_pin.sym} -80 40 0 0 {name=l2 sig_type=std_logic lab=data}
C {lab_pin.sym} -80 60 0 0 {name=l3 sig_type=std_logic lab=data_buf}
C {lab_pin.sym} -80 80 0 0 {name=l4 sig_type=std_logic lab=data_b}
C {lab_pin.sym} -80 100 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 120 0 0 {name=l6 sig_type=std_logic lab=vss}
C {mod_invp.sym} 300 0 0 0 {name=x_p}
C {lab_pin.sym} 220 20 0 0 {name=l7 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 220 40 0 0 {name=l8 sig_type=std_logic lab=data}
C {lab_pin.sym} 220 60 0 0 {name=l9 sig_type=std_logic lab=data_buf}
C {lab_pin.sym} 220 80 0 0 {name=l10 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 220 100 0 0 {name=l11 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 220 120 0 0 {name=l12 sig_type=std_logic lab=vdd_sw}
C {mod_sw.sym} 600 0 0 0 {name=x_q1}
C {lab_pin.sym} 520 20 0 0 {name=l13 sig_type=std_logic lab=mod_qp}
C {lab_pin.sym} 520 40 0 0 {name=l14 sig_type=std_logic lab=data_buf}
C {lab_pin.sym} 520 60 0 0 {name=l15 sig_type=std_logic lab=mod_qn}
C {lab_pin.sym} 520 80 0 0 {name=l16 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 520 100 0 0 {name=l17 sig_type=std_logic lab=ppf_qp}
C {lab_pin.sym} 520 120 0 0 {name=l18 sig_type=std_logic lab=vss}
C {mod_sw.sym} 900 0 0 0 {name=x_q2}
C {lab_pin.sym} 820 20 0 0 {name=l19 sig_type=std_logic lab=mod_qn}
C {lab_pin.sym} 820 40 0 0 {name=l20 sig_type=std_logic lab=data_buf}
C {lab_pin.sym} 820 60 0 0 {name=l21 sig_type=std_logic lab=mod_qp}
C {lab_pin.sym} 820 80 0 0 {name=l22 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 820 100 0 0 {name=l23 sig_type=std_logic lab=ppf_qn}
C {lab_pin.sym} 820 120 0 0 {name=l24 sig_type=std_logic lab=vss}
C {mod_sw.sym} 1200 0 0 0 {name=x_i1}
C {lab_pin.sym} 1120 20 0 0 {name=l25 sig_type=std_logic lab=mod_ip}
C {lab_pin.sym} 1120 40 0 0 {name=l26 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1120 60 0 0 {name=l27 sig_type=std_logic lab=mod_in}
C {lab_pin.sym} 1120 80 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l29 sig_type=std_logic lab=ppf_ip}
C {lab_pin.sym} 1120 120 0 0 {name=l30 sig_type=std_logic lab=vss}
C {mod_sw.sym} 1500 0 0 0 {name=x_i2}
C {lab_pin.sym} 1420 20 0 0 {name=l31 sig_type=std_logic lab=mod_in}
C {lab_pin.sym} 1420 40 0 0 {name=l32 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1420 60 0 0 {name=l33 sig_type=std_logic lab=mod_ip}
C {lab_pin.sym} 1420 80 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l35 sig_type=std_logic lab=ppf_in}
C {lab_pin.sym} 1420 120 0 0 {name=l36 sig_type=std_logic lab=vss}
