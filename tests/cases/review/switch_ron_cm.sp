review case 2: on-resistance of one nmos switch against the tone's common mode, slow_cold
* ------------------------------------------------------------------------------
* switch_ron_cm.sp
* nmos switch on-resistance against the tone's common mode
* ------------------------------------------------------------------------------

* Input of case 2 of the design review cases. Run with the kit's .spiceinit beside it.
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
