sensitivity: V_ERR,rms and the image ratio of equation 3.8 over amplitude and phase error
* ------------------------------------------------------------------------------
* sweep.sp
* Sensitivity of the I/Q up-conversion over amplitude and phase error
* ------------------------------------------------------------------------------
* Run in the folder of the xschem netlist sensitivity.spice, as
*     ngspice -b sweep.sp               the short form: the closed-form points and 3 deg
*     ngspice -b -D full sweep.sp       the full sweep and the waveforms of figures 3.7 and 3.8
* Each point is one transient of 2 us, whole periods of 500 kHz and of 915 MHz, at 32 points
* a carrier period. It appends to points.txt a line
*     point iq_err_deg=E dphi_deg=P da=A verr_rms=V image_db=R
* with E twice the dphi P of equation 3.8. V is the rms of out - ref over the 2 us; R is the
* lower tone (914.5 MHz) over the upper one (915.5 MHz, the wanted tone of ref), each read as a
* DFT at its own bin of the 2 us window.
.control
set num_threads=1
source sensitivity.spice
shell rm -f points.txt
let fu = 915.5e6
let fl = 914.5e6

if $?full
  set das = ( -0.4 -0.2 0 0.2 0.4 )
  set dps = ( 0 1.5 7.5 15 22.5 30 37.5 45 52.5 60 67.5 75 82.5 90 97.5 105 112.5 120 127.5 135 142.5 150 157.5 165 172.5 180 )
else
  set das = ( 0 )
  set dps = ( 45 90 180 1.5 )
end

foreach a $das
  foreach p $dps
    alterparam da = $a
    alterparam dphi = $p
    reset
    tran 34.153005p 2u 0 34.153005p
    meas tran verr RMS v(err) from=0 to=2u
    set vr = "$&verr"
    linearize v(out)
    let cu = mean(v(out) * cos(2 * pi * fu * time))
    let su = mean(v(out) * sin(2 * pi * fu * time))
    let cl = mean(v(out) * cos(2 * pi * fl * time))
    let sl = mean(v(out) * sin(2 * pi * fl * time))
    let image = 10 * log10((cl^2 + sl^2) / (cu^2 + su^2))
    let iq = 2 * $p
    echo "point iq_err_deg=$&iq dphi_deg=$p da=$a verr_rms=$vr image_db=$&image" >> points.txt
    destroy all
  end
end

* Waveforms of out and of out - ref at the thesis's values of dphi (figures 3.7 and 3.8), at
* da = 0, into wave_P (columns time, out, time, err)
if $?full
  foreach p 1 2 22 23 45 77 90
    alterparam da = 0
    alterparam dphi = $p
    reset
    tran 34.153005p 2u 0 34.153005p
    linearize v(out) v(err)
    wrdata wave_$p v(out) v(err)
    destroy all
  end
end
.endc
.end
