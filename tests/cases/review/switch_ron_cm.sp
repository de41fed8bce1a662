review case 2: on-resistance of one nmos switch against the tone's common mode, slow_cold
* Test input (second review of the plan, case 2). One sg13_lv_nmos switch, w=4u l=0.13u, gate at
* the slow_cold supply 1.08 V, bulk at 0, source at the tone's common mode vcm, at mos_ss and
* -20 C. Run with the kit's .spiceinit beside it (PDK=ihp-sg13g2).
.lib cornerMOSlv.lib mos_ss
.temp -20
.param vg=1.08 vcm=0.2
Xm d g s 0 sg13_lv_nmos w=4u l=0.13u ng=1
Vg g 0 {vg}
Vs s 0 {vcm}
Vd d s 1m
.control
set num_threads=1
foreach cm 0.2 0.4 0.6
  alterparam vcm=$cm
  reset
  op
  let ron = 1m / (-i(Vd))
  echo "vcm = $cm ron_ohm = $&ron"
end
.endc
.end
