# Mismatch study datasheet

## 1. Study

The study builds, on this block, the 100-run mismatch view of quadrature error of *Low-Power
High Data-Rate Wireless Transmitter for Medical Implantable Devices*, section 4.2 (figure 4.9),
and sets the two-stage filter beside a one-stage variant. `studies/mismatch/mismatch.sch` is an
xschem testbench with two filters, each followed by a modulator and loaded by the mixers'
operating resistance (the load model of the ppf bench, 1490 ohm at every corner):
- the block's `ppf` and `modulator` cells, placed as their symbols, on which signoff runs the
  extracted cells;
- a one-stage variant at the schematic level, `ppf_r1` (205.6 kohm) with `ppf1_c` (1.55 pF of
  two cap_cmim units, `studies/mismatch/cells.tcl`), so its pole is at 500 kHz. It is wired as
  the block's first stage, and its four outputs are taken as the two-stage filter's. It is not
  laid out into the block and not signed off.

The tone is 100 mV peak a side around 0.25 V, at data 1. An AC analysis from 350 kHz to 650 kHz
in steps of 50 kHz gives each filter's I/Q phase error, amplitude imbalance and image rejection
at 500 kHz. The other points stand for a uniform shift of every wC from -30 % to +30 %, with R
and the load held. `signoff/mismatch.toml` runs the testbench on the extracted netlists, 100
Monte Carlo runs with fixed seeds at each of tt, slow_hot and slow_cold, and one run without
mismatch at each. `make study-mismatch` (in `make datasheet`) makes the runs, the tables and the
plots. `studies/mismatch/view.py` reads every run's log and fails on a missing run, a missing or
doubled figure or a value that is no number (`tests/mismatch.test`). The symbols stand after the
one-stage variant in the schematic, because the mismatch draws depend on the instance order of
the netlist (with the symbols placed ahead of it, the tt sigma of the two-stage filter read
0.00696 deg instead of 0.00689 deg).

## 2. Mismatch

The figures of the 100 runs at each corner are listed below (`make study-mismatch`, commit
88efdc7). `make study-mismatch` wrote the same runs, tables and check byte for byte at commit
9f67458, with the cells placed as instance lines in the testbench's code block, and at commit
91b0dca, with their symbols placed. Both equal the figures below. The plot step of those two
runs failed, because matplotlib is not installed on this machine, so the plots are those of
commit 88efdc7.

| corner | stages | phase error, mean (deg) | phase error, sigma (deg) | amplitude imbalance, mean / sigma (dB) | image rejection, least of 100 (dB) |
|---|---|---|---|---|---|
| tt | 2 | -1.113 | 0.0069 | 0.031 / 0.023 | 39.3 |
| tt | 1 | +0.082 | 0.047 | 0.033 / 0.021 | 46.4 |
| slow_hot | 2 | +0.008 | 0.0090 | 0.025 / 0.051 | 42.4 |
| slow_hot | 1 | -11.333 | 0.045 | 0.034 / 0.045 | 20.0 |
| slow_cold | 2 | -0.184 | 0.0091 | 0.028 / 0.065 | 39.7 |
| slow_cold | 1 | -10.324 | 0.045 | 0.033 / 0.059 | 20.8 |

Mismatch moves either filter by hundredths of a degree, because each resistor is ten rppd
segments of 20 um2 and each capacitor two units of over 400 um2. What separates the two
filters is the process shift of the RC product. At the slow corners it takes the one-stage
filter's phase error to -11 deg and its rejection to 20 dB. The two-stage filter stays within
0.2 deg and 39 dB.

![Phase error and amplitude imbalance of every run](img/mismatch_scatter.png)

![Histograms of the phase error](img/mismatch_hist.png)

## 3. Shift of the RC product

The rejection at the PPF outputs over a shift of every wC is listed below (the runs without
mismatch of the same command).

| shift (%) | -30 | -20 | -10 | 0 | +10 | +20 | +30 |
|---|---|---|---|---|---|---|---|
| 2 stages, tt (dB) | 33.3 | 49.7 | 43.0 | 40.1 | 42.3 | 53.4 | 43.0 |
| 1 stage, tt (dB) | 15.0 | 19.0 | 25.4 | 52.9 | 26.6 | 20.9 | 17.8 |
| 2 stages, slow_hot (dB) | 48.1 | 40.2 | 42.2 | 58.4 | 38.8 | 31.9 | 27.7 |
| 1 stage, slow_hot (dB) | 22.1 | 38.1 | 26.6 | 20.1 | 16.7 | 14.5 | 12.9 |
| 2 stages, slow_cold (dB) | 51.5 | 40.5 | 41.4 | 53.6 | 40.9 | 33.0 | 28.5 |
| 1 stage, slow_cold (dB) | 21.1 | 33.4 | 28.5 | 20.9 | 17.3 | 14.9 | 13.2 |

![Rejection over the shift](img/mismatch_shift.png)

Over -30 % to +30 % at tt, the two-stage filter keeps at least 33.3 dB and the one-stage
variant at least 15.0 dB. The thesis reports about 20 dB and 6.7 dB for the same shift. The
one-stage figure has a closed form. An ideal RC stage 30 % off its pole has a phase error
of 2 (atan 1.3 - 45 deg) = 14.8 deg, so its image ratio is tan(7.4 deg), 17.7 dB. That equals
this variant at +30 % (17.8 dB). The 6.7 dB of the thesis is less than an ideal stage allows,
so it cannot be the same figure. The thesis drives its stage with four phases and reads the
image at -f_s in its own bench (its section 4.2), whose definition is not given in full. The
two-stage figures differ for the same reason, and both sets agree with the thesis's
conclusion: the second stage gains about 18 dB at the worst of the shift.

## 4. Second computations

The sigma of the two-stage phase error at tt is compared two ways (the same command; the check
is `view.py check`):
- Against the row `ppf_phase_mc`, whose 40 samples (its mean -/+ 3 sigma, `signoff run
  signoff/bfsk_upconv.toml --only spec`, commit 4d5ad91) give 0.00688 deg. The 100 runs give
  0.00689 deg, a ratio of 1.002. The sigma of 100 normal samples over that of 40 lies between
  0.78 and 1.32 in 95 % of draws (200000 draws of the two chi-square sums, seed 1), so the two
  agree. The testbench holds more devices than the ppf bench, so its runs draw other values
  than the row's first 40; its own first 40 runs give 0.0060 deg.
- Against a hand estimate from the kit's mismatch per area. The rppd sheet resistance varies
  1.5 % over the root of the area, and width and length 0.01 um over the root of the other
  size. That gives 0.46 % a segment and 0.15 % a ten-segment resistor. A cap_cmim varies 1 %
  over the root of the area in um2, 0.028 % for two units of 25.1 um. The loaded filter's
  nodal calculation (`phase_sigma` of `blocks/bfsk_upconv/ppf_calc.py`, under the bench's
  1490 ohm) moves each of the 16 elements by 1 % in turn and sums the squares: 0.00668 deg.
  The runs give 1.032 times that, inside the factor of 1.5 asked (`view.py check`, commit
  d0c976c). The same calculation with the sigmas of the primitives' match rows and the
  2989 ohm load of the plan gives 0.0060 deg (the up-converter's datasheet, section 3.3).
