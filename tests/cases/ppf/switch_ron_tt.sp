switch_ron_tt: on-resistance of one nmos switch across the tone's common-mode range, tt
* ------------------------------------------------------------------------------
* switch_ron_tt.sp
* nmos switch on-resistance at tt, source of the ppf bench's R_on
* ------------------------------------------------------------------------------

* Run with the kit's .spiceinit beside it
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vg=1.2 vcm=0.25
Xm d g s 0 sg13_lv_nmos w=4u l=0.13u ng=1
Vg g 0 {vg}
Vs s 0 {vcm}
Vd d s 1m

.control
set num_threads=1
foreach cm 0.15 0.25 0.35
  alterparam vcm=$cm
  reset
  op
  let ron = 1m / (-i(Vd))
  echo "vcm = $cm ron_ohm = $&ron"
end
.endc
.end
