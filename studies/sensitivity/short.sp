sensitivity short: the closed-form points and the 3 deg image ratio of equation 3.8
* ------------------------------------------------------------------------------
* short.sp
* Short form of the sensitivity study, run by make test
* ------------------------------------------------------------------------------
* Run in the folder of the xschem netlist sensitivity.spice. Each point is one transient of
* 2 us, whole periods of 500 kHz and of 915 MHz, at 32 points a carrier period; it appends a
* line "point iq_err_deg= dphi_deg= da= verr_rms= image_db=" to points.txt, the I/Q error being
* twice the dphi of equation 3.8.
.control
set num_threads=1
source sensitivity.spice
shell rm -f points.txt
let pairs = vector(8)
compose dphis values 45 90 180 1.5
foreach k 0 1 2 3
  let dp = dphis[$k]
  alterparam dphi = $&dp
  alterparam da = 0
  reset
  run
end
.endc
.end
