v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sensitivity: equation 3.8 of the thesis at 915 MHz and 500 kHz, its reference and their difference} -300 -260 0 0 0.4 0.4 {}
T {out: the I/Q sum with amplitude error da and phase error dphi on each term (I/Q error 2 dphi)} -300 -220 0 0 0.3 0.3 {}
C {bsource.sym} -200 0 0 0 {name=Bout VAR=V FUNC="sin(2*pi*fc*time)*cos(2*pi*fs*time - dphi*pi/180) + (1 + da)*cos(2*pi*fc*time)*sin(2*pi*fs*time + dphi*pi/180)" m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {gnd.sym} -200 30 0 0 {name=l2 lab=0}
C {res.sym} -100 0 0 0 {name=R1 value=1meg footprint=1206 device=resistor m=1}
C {lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=out}
C {gnd.sym} -100 30 0 0 {name=l4 lab=0}
C {bsource.sym} 100 0 0 0 {name=Bref VAR=V FUNC="sin(2*pi*fc*time)*cos(2*pi*fs*time) + cos(2*pi*fc*time)*sin(2*pi*fs*time)" m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l5 sig_type=std_logic lab=ref}
C {gnd.sym} 100 30 0 0 {name=l6 lab=0}
C {res.sym} 200 0 0 0 {name=R2 value=1meg footprint=1206 device=resistor m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=ref}
C {gnd.sym} 200 30 0 0 {name=l8 lab=0}
C {bsource.sym} 400 0 0 0 {name=Berr VAR=V FUNC="v(out) - v(ref)" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=err}
C {gnd.sym} 400 30 0 0 {name=l10 lab=0}
C {res.sym} 500 0 0 0 {name=R3 value=1meg footprint=1206 device=resistor m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=err}
C {gnd.sym} 500 30 0 0 {name=l12 lab=0}
C {code_shown.sym} -300 100 0 0 {name=PARAMS only_toplevel=false value=".param da=0 dphi=0 fc=915meg fs=500k"}
