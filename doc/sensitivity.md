# Sensitivity study datasheet

## 1. Study

The study reproduces the amplitude and phase sensitivity of the I/Q up-conversion in
*Low-Power High Data-Rate Wireless Transmitter for Medical Implantable Devices*, section 3.3.3.
Its equation 3.8 is the up-converter's output with an amplitude error da on the cosine term
and a phase error dphi on each term, of opposite signs:

    V_out(da, dphi) = sin(w_c t) cos(w_s t - dphi) + (1 + da) cos(w_c t) sin(w_s t + dphi)

The I/Q phase error is therefore 2 dphi, and every plot is drawn against it, with the thesis's
dphi on a second axis. V_out(0, 0) is the wanted tone alone, sin((w_c + w_s) t), at
915.5 MHz. The error V_ERR = V_out(da, dphi) - V_out(0, 0) (equation 3.9) is judged by its rms
over whole periods (equation 3.10).

`studies/sensitivity/sensitivity.sch` is an xschem testbench of three behavioural sources: `out`
(equation 3.8), `ref` (the same at da = dphi = 0) and `err` (their difference), with
f_c = 915 MHz and f_s = 500 kHz as parameters. It is netlisted in batch. `sweep.sp` is the
ngspice control script that steps da and dphi with `alterparam`. It runs one transient of 2 us
a point, whole periods of both frequencies, at 32 points a carrier period. Each point gives
the rms of `err` and the ratio of the lower tone (914.5 MHz) to the upper one, each read by a
DFT at its own bin of the window. The behavioural sources belong to this study alone and enter
no cell of the library.

## 2. Closed forms and checks

With unit amplitudes, equation 3.10 has a closed form on equation 3.8, and so has the ratio of
the two tones (g = 1 + da):

    V_ERR,rms = sqrt((1 - cos dphi) / 2 + ((1 + da)^2 - 2 (1 + da) cos dphi + 1) / 4)
    lower / upper (power) = (1 + g^2 - 2 g cos 2dphi) / (1 + g^2 + 2 g cos 2dphi)

At da = 0 the ratio is tan^2 dphi. `studies/sensitivity/compare.py` holds every simulated point
against these forms. The bounds are listed below.

| figure | bound | where |
|---|---|---|
| V_ERR,rms | within 1 % of the closed form | every point |
| image ratio | within 0.2 dB of the closed form | every point where it lies within -/+60 dB |
| I/Q error | equal to 2 dphi | every point |
| short form | dphi 45, 90, 180 deg at da = 0, and 3 deg of I/Q error, all present | every run |

The short form runs in `make test`. It gives the following points (`make study-short`,
commit 4d5ad91).

| I/Q error (deg) | dphi (deg) | V_ERR,rms simulated (V) | closed form (V) | image ratio simulated (dB) | closed form (dB) |
|---|---|---|---|---|---|
| 90 | 45 | 0.5412 | 0.5412 | 0.000 | 0.000 |
| 180 | 90 | 1.0000 | 1.0000 | +89.3 | +inf |
| 360 | 180 | 1.4142 | 1.4142 | -169.6 | -inf |
| 3 | 1.5 | 0.018512 | 0.018511 | -31.638 | -31.639 |

The full sweep runs in `make datasheet` (`make study-full`): da from -0.4 to +0.4 in steps of
0.2, and dphi from 0 to 180 deg in steps of 7.5 deg with 1.5 deg added, 130 points. All 130 lie
within their bounds (commit 4d5ad91). `tests/sensitivity.test` holds the comparison itself to
these cases:
- V_ERR,rms 0.9 % high passes, 1.1 % high or low fails;
- the 3 deg image ratio 0.19 dB off passes, 0.21 dB off fails at either sign;
- a point that lost the factor of 2 in the phase axis fails, whether in its label, in its
  V_ERR value or in its image ratio;
- a missing, empty or garbled file, a value that is no number, and a short form without one of
  its points cannot be judged.

## 3. Figures

The figures below come from `make study-full` at commit 4d5ad91 (`studies/sensitivity/plot.py`).
The first gives V_ERR,rms over the I/Q error for five amplitude errors (thesis figure 3.6).

![V_ERR,rms over the I/Q phase error](img/sensitivity_verr.png)

The second gives the envelope of V_ERR over one period of the tone at the thesis's five values
of dphi, at da = 0 (figure 3.7).

![V_ERR over time](img/sensitivity_time.png)

The third gives the tones near 915 MHz at the five values of figure 3.8.

![Tones near the carrier](img/sensitivity_spectrum.png)

## 4. The thesis's text against its equations

The thesis states that V_ERR,rms is largest when the I/Q phase error is near 90 deg (dphi = 45
deg) and falls to zero again near 180 deg. Its equations 3.8 and 3.10 do not give that. At
da = 0 the closed form reduces to V_ERR,rms = sqrt(1 - cos dphi), which rises monotonically from
0 to 1.41 V at dphi = 180 deg (I/Q error 360 deg). At dphi = 45 deg it is 0.541 V, not a
maximum. At dphi = 90 deg it is 1.00 V, the value the text itself quotes for "90 degrees". What
dphi = 45 deg does mark is the crossing of the two tones (tan 45 deg = 1): past it the unwanted
tone is the larger, and the data is read wrongly, as the text says of figure 3.8. This study
follows the equations, and its figures are drawn from them.

## 5. The block on the sweep

The I/Q errors of the block at the PPF outputs, from the ppf bench under the mixers' modelled
load, are placed on the image-ratio curve below. The rejection they predict is set beside the
sideband bench's measured one in the table (ppf figures from `signoff run
signoff/bfsk_upconv.toml --only spec` at commit 4d5ad91; the sideband figures from the run
outside CI at commit 605ed47, the up-converter's datasheet, section 8.3).

![The block on the image-ratio curve](img/sensitivity_block.png)

| corner | I/Q phase error (deg) | amplitude imbalance (dB) | predicted rejection (dB) | sideband bench, data 0 / 1 (dB) |
|---|---|---|---|---|
| tt | -1.116 | +0.030 | 40.1 | 33.3 / 34.1 |
| slow_hot | -0.001 | +0.021 | 58.2 | 34.1 / 33.4 |
| slow_cold | -0.193 | +0.022 | 53.5 | 33.6 / 34.1 |
| fast_hot | +0.021 | +0.035 | 53.9 | 34.4 / 34.3 |

The filter alone would allow 40 dB to 58 dB. The whole block gives about 34 dB at every corner,
so the rejection is set after the filter, by the modulator's crossed switches, the mixers and
the driver's summing (the up-converter's datasheet, section 8.4, finds about 2 dB of the
imbalance past the mixer inputs). The sideband markers of the plot are drawn only when
`make study-full` finds a sideband run's values in build/; the plot above was drawn without one.
