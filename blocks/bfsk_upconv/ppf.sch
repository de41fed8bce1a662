v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ppf: two-stage RC poly-phase filter, stage poles 408 kHz and 612 kHz} -200 -200 0 0 0.4 0.4 {}
T {stage k: R from input k, C (bottom plate) from input k-1, top plate on output k} -200 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tone_p}
C {iopin.sym} -300 40 0 0 {name=p2 lab=tone_n}
C {iopin.sym} -300 80 0 0 {name=p3 lab=ppf_ip}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ppf_in}
C {iopin.sym} -300 160 0 0 {name=p5 lab=ppf_qp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=ppf_qn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {ppf_r1.sym} 0 0 0 0 {name=x_r1}
C {lab_pin.sym} -80 20 0 0 {name=l1 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} -80 40 0 0 {name=l2 sig_type=std_logic lab=mid0}
C {lab_pin.sym} -80 60 0 0 {name=l3 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} -80 80 0 0 {name=l4 sig_type=std_logic lab=mid1}
C {lab_pin.sym} -80 100 0 0 {name=l5 sig_type=std_logic lab=tone_n}
C {lab_pin.sym} -80 120 0 0 {name=l6 sig_type=std_logic lab=mid2}
C {lab_pin.sym} -80 140 0 0 {name=l7 sig_type=std_logic lab=tone_n}
C {lab_pin.sym} -80 160 0 0 {name=l8 sig_type=std_logic lab=mid3}
C {lab_pin.sym} -80 180 0 0 {name=l9 sig_type=std_logic lab=vss}
C {ppf_c1.sym} 400 0 0 0 {name=x_c1}
C {lab_pin.sym} 320 20 0 0 {name=l10 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 320 40 0 0 {name=l11 sig_type=std_logic lab=tone_n}
C {lab_pin.sym} 320 60 0 0 {name=l12 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 320 80 0 0 {name=l13 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} 320 100 0 0 {name=l14 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 320 120 0 0 {name=l15 sig_type=std_logic lab=tone_p}
C {lab_pin.sym} 320 140 0 0 {name=l16 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 320 160 0 0 {name=l17 sig_type=std_logic lab=tone_n}
C {ppf_r2.sym} 800 0 0 0 {name=x_r2}
C {lab_pin.sym} 720 20 0 0 {name=l18 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 720 40 0 0 {name=l19 sig_type=std_logic lab=ppf_ip}
C {lab_pin.sym} 720 60 0 0 {name=l20 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 720 80 0 0 {name=l21 sig_type=std_logic lab=ppf_qn}
C {lab_pin.sym} 720 100 0 0 {name=l22 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 720 120 0 0 {name=l23 sig_type=std_logic lab=ppf_in}
C {lab_pin.sym} 720 140 0 0 {name=l24 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 720 160 0 0 {name=l25 sig_type=std_logic lab=ppf_qp}
C {lab_pin.sym} 720 180 0 0 {name=l26 sig_type=std_logic lab=vss}
C {ppf_c2.sym} 1200 0 0 0 {name=x_c2}
C {lab_pin.sym} 1120 20 0 0 {name=l27 sig_type=std_logic lab=ppf_ip}
C {lab_pin.sym} 1120 40 0 0 {name=l28 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1120 60 0 0 {name=l29 sig_type=std_logic lab=ppf_qn}
C {lab_pin.sym} 1120 80 0 0 {name=l30 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 1120 100 0 0 {name=l31 sig_type=std_logic lab=ppf_in}
C {lab_pin.sym} 1120 120 0 0 {name=l32 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 1120 140 0 0 {name=l33 sig_type=std_logic lab=ppf_qp}
C {lab_pin.sym} 1120 160 0 0 {name=l34 sig_type=std_logic lab=mid2}
