# bfsk_upconv datasheet

## 1. Design

The quadrature BFSK up-converter takes a 500 kHz deviation tone and a 915 MHz LO in four
phases and puts out one sideband, 915.5 MHz at data 1 or 914.5 MHz at data 0. A two-stage RC
poly-phase filter (PPF) makes the I and Q pairs from the differential tone. The Q pair passes
through a polarity-switch modulator driven by the data, and the I pair through identical
always-on switches. Two passive double-balanced mixers multiply I by the Q phase of the LO and Q
by the I phase, and their outputs are summed into an npn13G2 differential driver. The output
follows V = LO_Q I + LO_I (+/-1) Q (the thesis, section 3.3.1, equation 3.7). Every device is
drawn by the errandtiles generators, and each cell is laid out from a connection table by
`bin/errandtiles --block`.

The PPF, the modulator, the mixer and the driver are built and signed off as cells, and the
whole block is laid out, DRC- and LVS-clean, with every device inside a ring of its own cell.
Every binding row reads met at every corner (section 9). The sideband and edge benches come
in a long form, run outside CI for its time, and a short form by harmonic transfer, which CI
runs with fault F2; their comparison is in section 8.5.

## 2. Pins

The pins and the levels that every bench drives are listed below.

| pin | use | level |
|---|---|---|
| `tone_p`, `tone_n` | 500 kHz deviation tone, DC-coupled into the PPF | 100 mV peak a side (200 mV peak differential), common mode 0.15 V to 0.35 V, 0.25 V nominal, from ideal sources. A resistance in series with the tone pins lowers the rejection and turns the PPF phase with the LO running, so the figures of sections 8 and 9 hold for ideal tone sources only |
| `lo_ip`, `lo_in`, `lo_qp`, `lo_qn` | 915 MHz LO in four phases | 0 V to vdd, 50 % duty, 50 ps edges |
| `data` | data input; its complement is made inside on `vdd_sw` | 0 V or vdd_sw |
| `out_p`, `out_n` | driver output | loaded as a later section states |
| `vdd` | driver and bias supply | 1.2 V nominal, 1.08 V to 1.32 V at the corners |
| `vdd_sw` | modulator logic supply, kept apart so its current can be measured | equal to vdd |
| `vss` | the one ground and substrate | 0 V |

Inside the block the PPF outputs are labelled `ppf_ip`, `ppf_in`, `ppf_qp` and `ppf_qn`. The
tone's common mode reaches the modulator and mixer switches through the PPF resistors, so it
sets their gate drive. An nmos switch driven to vdd keeps at least 0.7 V of gate drive at
slow_cold over the whole range, while a pmos switch would barely conduct (second review, case 2).

The block's symbol (`build/blocks/bfsk_upconv.sym`) lists the pins in the order of this table,
which is the port order of the cell's netlist and of its extraction (section 7.4).

## 3. Poly-phase filter (`ppf`)

### 3.1 Circuit

Each stage has four resistors and four capacitors. Output k of a stage takes a resistor from
input k and a capacitor from input k-1, with the capacitor's bottom plate on the input side. The
first stage's inputs are `tone_p`, `tone_p`, `tone_n`, `tone_n`, and its outputs `mid0` to `mid3`
drive the second stage, whose outputs are `ppf_ip`, `ppf_qn`, `ppf_in` and `ppf_qp`. The I pair
then leads the Q pair by 90 deg.

The element values are given below. Resistance and capacitance are those of the kit's models at
tt for the drawn primitives (ngspice op and AC on the cells' netlists).

| stage | resistor | capacitor | pole |
|---|---|---|---|
| 1 (`ppf_r1`, `ppf_c1`) | 205.6 kohm, ten rppd segments of w=0.5u l=40u | 1.898 pF, two 25.1 um x 25.1 um cap_cmim units | 407.9 kHz |
| 2 (`ppf_r2`, `ppf_c2`) | 205.6 kohm, as stage 1 | 1.267 pF, two 20.5 um x 20.5 um units | 611.0 kHz |

### 3.2 Calculation

The load sets the level. With the LO running, a passive mixer shows its baseband input the RF
side's load commutated down, about R_on + 1/(4 f_LO C_L). The driver is to present C_L = 100 fF,
which gives 2732 ohm. An nmos switch of w=4u has R_on of 257 ohm at 0.25 V common mode, tt and
vdd = 1.2 V (`tests/cases/ppf/switch_ron_tt.sp`, 203 ohm at 0.15 V and 356 ohm at 0.35 V), so
each PPF output sees 2989 ohm. A 200 kohm filter therefore drives the
mixers nearly as a current source. Equal loads on all four outputs keep the filter's rotational
symmetry, so the zero of the unwanted sequence stays at each stage's pole and the phase error
is that of the unloaded filter. The level is not. The loaded filter passes -36.9 dB, so the
200 mV peak differential tone reaches the mixers as 2.9 mV peak differential. After the mixers'
conversion (2/pi for a square LO) about 1.8 mV of wanted tone reaches the driver, which therefore
needs at least 15 dB of gain at 915 MHz for the stretch row `output_level` (10 mV). Halving
the filter's impedance would raise the level by 6 dB and double the capacitors, which already
take more than half of the cell.

The stage poles are staggered about 500 kHz so that the RC product can move by the -19 % to
+21 % that the bcs and wcs passives allow. The phase error follows from the filter's
symmetrical components. For the sequence in which node k-1 leads node k by rho (j or -j),

    H2 = (G2 + rho Y2) / (G2 + Y2 + YL)
    H1 = (G1 + rho Y1) / (G1 + Y1 + G2 + Y2 - H2 (G2 + Y2 / rho))
    T  = H1 H2

and the input (1, 1, -1, -1) / 2 splits into a = (1 + j) / 2 of rho = j and b = (1 - j) / 2 of
rho = -j, so I = a T(j) + b T(-j) and Q = j (a T(j) - b T(-j)), with Q = V(ppf_qp) - V(ppf_qn).
The figures over the RC shift are given in the following table (`python3
blocks/bfsk_upconv/ppf_calc.py` in `make datasheet`, commit 9a213dc).

| RC shift | phase error (deg) | amplitude imbalance (dB) | gain into 2989 ohm (dB) |
|---|---|---|---|
| -30 % | +2.38 | 0.000 | -36.8 |
| -19 % | +0.08 | 0.000 | -36.8 |
| -10 % | -0.85 | 0.000 | -36.9 |
| 0 | -1.16 | 0.000 | -36.9 |
| +10 % | -0.89 | 0.000 | -36.9 |
| +21 % | -0.11 | 0.000 | -36.9 |
| +30 % | +0.81 | 0.000 | -36.9 |

The error stays within 1.2 deg over the corners' spread, against the 3 deg of the row
`ppf_phase`. The closed form is held against a second simulation in `tests/ppf.test`: the same
network with ideal R and C (`tests/cases/ppf/ppf_ideal.cir`), measured by the ppf bench's own
lines in ngspice, at the nominal RC and at RC products 19 % low and 21 % high. Phase and
amplitude agree within 0.5 deg and 0.5 dB. At nominal ngspice prints -1.16178 deg and
-36.859 dB, and the closed form gives -1.16178 deg and -36.8590 dB (tests/ppf.test,
ideal-nominal).

### 3.3 Mismatch

One element moved by 1 % turns the phase by 0.005 deg to 0.023 deg (`ppf_calc.py`). The sigma
of one device, scaled by area from the primitives' match rows, is 0.130 % for a resistor of
200 um2, 0.033 % for a stage 1 capacitor and 0.040 % for a stage 2 capacitor. Summed over the 16
elements this gives a phase sigma of 0.006 deg, against 0.0069 deg from the 40 mismatch runs
(section 3.5). The 6 deg bound of `ppf_phase_mc` is therefore loose by three orders, and the
capacitor arrays carry no dummy ring: on the 2 x 4 grids a ring would grow each array from 8 to
24 unit slots and the cell far past its budget, for no gain that the phase can show.

### 3.4 Layout

The cell is one row: `ppf_r1`, `ppf_c1`, `ppf_r2`, `ppf_c2` (`blocks/bfsk_upconv/cells.tcl`),
placed and connected by `blocks/bfsk_upconv/ppf.table`. Each resistor array interleaves its four
resistors in a common-centroid order between two dummies inside its own ptap ring, and each
capacitor array assigns its units in the order ABCD/DCBA. Every pin leaves its cell downwards on
Metal4 (Metal5 for the capacitor spines) to a channel below the row, where each net has one
Metal3 trunk. The rings' `bn` join on the `vss` trunk. The ports are labelled at the left ends
of their trunks.

The area and wiring figures are given below (`signoff run signoff/bfsk_upconv.toml` in
`bash .ci/run` on a fresh clone of commit 9a213dc).

| figure | value |
|---|---|
| area (signoff LVS figure `ppf.area_um2`) | 22375 um2, budget 25000 um2 |
| of which the two capacitor arrays, bounding boxes | 7527 um2 and 5430 um2 |
| of which the two resistor arrays | 1805 um2 each |
| wiring capacitance, all nets (`ppf.wiring_fF`) | 1353 fF |
| devices and ports matched by LVS | 96 devices, 7 ports |

### 3.5 Results

These are the figures of the PPF alone, before the modulator joined the bench (section 4.5
gives them with it). The bench `benches/ppf.sp` drives the extracted cell as the pin table says and loads each output
with the modelled mixer, 2732 ohm plus R_on scaled from 257 ohm by the gate drive
(vdd - 0.75 V). It prints `phase_err_deg`, `amp_imbalance_db` and `gain_db`. The figures of the
locked corners are given in the following table (`signoff run signoff/bfsk_upconv.toml` in
`bash .ci/run` on a fresh clone of commit 9a213dc).

| corner | phase error (deg) | amplitude imbalance (dB) | gain (dB) |
|---|---|---|---|
| tt | -1.133 | 0.012 | -37.12 |
| slow_hot | -0.015 | 0.003 | -36.94 |
| slow_cold | -0.207 | 0.004 | -36.86 |
| fast_hot | +0.003 | 0.018 | -37.27 |

Row `ppf_phase` (-3 .. 3 deg, every corner) is met. Over 40 mismatch runs at tt the phase error
spans -1.1475 deg to -1.1176 deg with a sigma of 0.0069 deg (read from the 40 runs' logs of the
same signoff run), and row `ppf_phase_mc` (mean -/+ 3 sigma within -6 .. 6 deg) reads
-1.153 deg at its worst end. The extracted wiring moves the
tt figure by 0.03 deg from the closed form's -1.16 deg.

Outside CI the bench was run at the corner crossings that the specification's ranges allow
(`signoff sim signoff/crossings.toml ppf --corner NAME --samples 0`, in `make datasheet`, commit
9a213dc). Each is listed below, and none misses.

| crossing | process, supply, temperature, passives | phase error (deg) | gain (dB) |
|---|---|---|---|
| ss_bcs | ss, 1.08 V, 85 C, bcs | +0.003 | -36.85 |
| ss_bcs_cold | ss, 1.08 V, -20 C, bcs | +0.211 | -36.77 |
| ff_wcs | ff, 1.32 V, 85 C, wcs | -0.015 | -37.36 |
| ff_wcs_cold | ff, 1.32 V, -20 C, wcs | -0.207 | -37.29 |
| ff_low_bcs | ff, 1.08 V, 85 C, bcs | +0.003 | -36.85 |
| ff_low_wcs | ff, 1.08 V, 85 C, wcs | -0.015 | -36.94 |

### 3.6 Fault F1

The fault `ppf_half_resistor` (`tests/faults/ppf_half_resistor.patch`) halves the stage 2
resistor into `ppf_qn` from ten segments to five in `blocks/bfsk_upconv/cells.tcl`, so the
layout and, through the cell's symbol, the schematic change together; the copy builds and
passes LVS. The calculation expects -4.2 deg at tt, -3.7 deg with the RC product 21 % high and
-2.3 deg with it 19 % low. The loaded filter makes the output node a sum of two currents that
add in phase for the wanted sequence, so halving one output resistor mostly moves the amplitude
(1.6 dB) and turns the phase by about 3 deg. An I-side resistor halved turns it the other way,
from -1.16 deg to -0.17 deg, and would not be caught, which is why the fault takes the Q side.
`signoff run signoff/bfsk_upconv.toml` (fresh clone of commit 9a213dc) reports the fault caught
by `spec:ppf_phase` at -4.29 deg at tt, and outside the bound at three of the four corners, the
least -2.53 deg.

## 4. Modulator (`modulator`)

### 4.1 Circuit

The modulator passes the I pair straight on and the Q pair straight or crossed. Each input of a
pair is the common source of one `mos_pair` of two nmos switches (`mod_sw`, w=4u l=0.13u each,
two fingers of 2 um, ABBA). Switch A of a pair goes to the output of the same sign and switch B
to the other. On the Q pair the A gates take `data_buf` and the B gates `data_b`, so the pair is
straight at data 1 and crossed at data 0. On the I pair the same cells have their A gates on
`vdd_sw` and their B gates on `vss`, so every output of either pair sees one on switch and one
off switch, drawn alike. The data inverters are one nmos pair (`mod_invn`, w=2u a device in two
1u fingers) and one pmos pair (`mod_invp`, w=4u a device in two 2u fingers), each pair's common
source on its rail: device A of each makes `data_b`
from `data`, device B makes `data_buf` from `data_b`, so both gate phases come from equal
stages.

The switch states are given below.

| data | `mod_qp`, `mod_qn` | `mod_ip`, `mod_in` |
|---|---|---|
| 1 | `ppf_qp`, `ppf_qn` | `ppf_ip`, `ppf_in` |
| 0 | `ppf_qn`, `ppf_qp` | `ppf_ip`, `ppf_in` |

The ports, in the subcircuit's order, are `ppf_ip ppf_in ppf_qp ppf_qn mod_ip mod_in mod_qp
mod_qn data vdd_sw vss`.

### 4.2 Switch type and size

The switches pass the tone at its common mode, 0.15 V to 0.35 V. An nmos gate on vdd_sw has
0.73 V to 0.93 V of gate-source voltage at 1.08 V, against a threshold of roughly 0.5 V,
so it conducts over the whole range. A pmos switch with its gate at 0 V sees only 0.15 V to
0.35 V, under its threshold, so a transmission gate would add gate load and no conduction, and
the switches are nmos alone. Because the PPF drives the mixers nearly as a current source, the
switches' on-resistance adds to a 2989 ohm load and moves neither the phase (the I and Q paths
hold identical switches) nor the level by much. The size was set to keep it under a third of
that load at the worst end, slow_cold and 0.35 V. One op run of the extracted modulator at each
end of the range checks it (`benches/modulator.sp`, 1 mV across one on switch). The figures are
given below (`signoff run signoff/bfsk_upconv.toml` in `bash .ci/run` on a fresh clone of commit
6571a20).

| corner | R_on at 0.15 V (ohm) | R_on at 0.35 V (ohm) |
|---|---|---|
| tt | 215 | 390 |
| slow_hot | 337 | 839 |
| slow_cold | 315 | 994 |
| fast_hot | 194 | 266 |

At 0.25 V and tt the switch reads 277 ohm, against 257 ohm for a lone device of the same size.
The project row `mod_ron` (stretch, at most 1000 ohm) holds it at every corner, with 6 ohm to
spare at slow_cold and 0.35 V.

### 4.3 Static current

The modulator's static current is the current delivered by `vdd_sw` and by the data input, each
taken as max(0, current delivered) so that a sinking pin reads zero. It is given below at the
common mode of 0.25 V (same run).

| corner | vdd_sw at data 0 (nA) | vdd_sw at data 1 (nA) | data input at data 1 (nA) |
|---|---|---|---|
| tt | 0.446 | 0.385 | 0.060 |
| slow_hot | 0.314 | 0.304 | 0.010 |
| slow_cold | 0.025 | 0.019 | 0.006 |
| fast_hot | 21.07 | 20.47 | 0.601 |

At data 0 the data input sinks gate leakage and reads zero. The fast_hot figure is the
inverters' off-state leakage. It is 2 % of the 1 uA that row `static_current` allows the
modulator and the mixers together (project row `mod_static`, stretch).

### 4.4 Layout

The cell is one row (`blocks/bfsk_upconv/modulator.table`): the two inverter pairs, then the
two Q switch pairs and the two I switch pairs, each `mos_pair` inside its own tap ring (ptap for
nmos, ntap in n-well for pmos, the pmos ring on `vdd_sw`). The pins leave each cell downwards on
Metal4 to one Metal3 trunk a net. The figures are given below (same run).

| figure | value |
|---|---|
| area (`modulator.area_um2`) | 1275 um2, budget 3000 um2 |
| wiring capacitance, all nets (`modulator.wiring_fF`) | 155.6 fF |
| devices matched by LVS | 12 (the dummies dropped as shorted) |

### 4.5 Results with the PPF

The ppf bench now holds the extracted PPF and modulator together and loads the modulator's
outputs with the modelled mixers. It runs data 0 and data 1 and prints each data value's phase
error at the PPF outputs (`phase_err_deg_d0`, `phase_err_deg_d1`) and, for the rows, the worse
of the two (`phase_err_deg`). At the modulator's outputs it prints the I/Q phase error with Q
taken at the data's sign (`mod_phase_err_deg`), the change of that error from data 0 to data 1
(`data_delta_deg`), and the Q pair's turn between the two data values less 180 deg
(`q_flip_err_deg`, project row `q_flip`, -3 .. 3 deg at every corner). The figures are given in
the following table (same run).

| corner | PPF outputs, data 0 / data 1 (deg) | modulator outputs, data 0 / data 1 (deg) | Q turn less 180 (deg) | gain at the PPF outputs (dB) |
|---|---|---|---|---|
| tt | -1.142 / -1.141 | -1.143 / -1.141 | -0.0012 | -36.36 |
| slow_hot | -0.025 / -0.023 | -0.025 / -0.024 | -0.0013 | -35.69 |
| slow_cold | -0.216 / -0.215 | -0.217 / -0.216 | -0.0017 | -35.58 |
| fast_hot | -0.007 / -0.005 | -0.007 / -0.006 | -0.0016 | -36.64 |

Rows `ppf_phase` and `q_flip` are met at every corner, and the data value moves the error by
0.0015 deg at most. At the corner crossings (`make datasheet` after that run, commit 6571a20)
the worse data value reads +0.203 deg at ss_bcs_cold, -0.216 deg at ff_wcs_cold and within
0.025 deg at the other four, with the Q turn within 0.0014 deg of 180 deg everywhere. Over 40 mismatch runs at tt, row `ppf_phase_mc` reads -1.163 deg at its worst
end. Fault F1 is still caught by `spec:ppf_phase` (-4.29 deg at tt). The modulator's series
resistance raises the level at the PPF outputs by 0.8 dB against the PPF alone, because the
filter works nearly as a current source into a slightly larger load.

## 5. Mixer (`mixer`, two instances)

### 5.1 Circuit

Each mixer is two `mos_pair` pairs of nmos switches (`mix_sw`, w=8u l=0.13u a device in four 2 um
fingers, ABBA). The common source of one pair is `bb_p` and of the other `bb_n`. With `lo_p` high
`rf_p` follows `bb_p` and `rf_n` follows `bb_n`, and with `lo_n` high the two cross. The I mixer
takes `mod_ip`, `mod_in` and the Q phase of the LO, the Q mixer `mod_qp`, `mod_qn` and the I phase,
as equation 3.7 asks. The ports, in the subcircuit's order, are `bb_p bb_n lo_p lo_n rf_p rf_n vss`.

### 5.2 Switch type, size and load

The switches see the tone's common mode like the modulator's (section 4.2), so they are nmos.
Their size is set by the conversion gain at the worst gate drive. A switch of w=4u, the
modulator's size, reads about 1.0 kohm at slow_cold and 0.35 V (section 4.2), which rounds the RF
node's transitions (R_on C = 130 ps against a 546 ps half period). In a trial of the same bench
with w=4u mixer switches (commit 5d7ccc6 with `mix_sw` at two fingers, slow_cold) the gain at
0.35 V fell 1.56 dB below that at 0.15 V. At w=8u the difference is 0.53 dB, inside the 1 dB
that the second review's case 2 asks (project row `mixer_cm_gain`).

Each RF node is loaded by 100 fF, the input that the driver is to present. The switches and the
wiring add 29 fF, measured at every corner by an AC run with both LO phases low (129 fF in all).

### 5.3 Operating input resistance

With the LO running, each RF capacitor is connected to each baseband input in turn, so a
baseband input sees a switched capacitor. A differential DC input stands for the 500 kHz tone:
the bench (`benches/mixer.sp`) runs 60 LO periods with the input at +10 mV and at -10 mV,
averages the current of `bb_p` over the last 40, and takes the difference so that the offset
left by the commutated LO coupling drops out. The figures are given below (`signoff run
signoff/bfsk_upconv.toml` in `bash .ci/run` on a fresh clone of commit 5d7ccc6).

| corner | R_on (ohm) | RF node (fF) | input resistance (ohm) | against R_on + 1/(4 f_LO C) |
|---|---|---|---|---|
| tt | 136 | 128.9 | 2008 | -11.0 % |
| slow_hot | 239 | 129.2 | 2004 | -14.8 % |
| slow_cold | 242 | 129.3 | 2004 | -14.9 % |
| fast_hot | 110 | 128.8 | 2009 | -10.0 % |

The plan's formula R_on + 1/(4 f_LO C_L) gives 2868 ohm with C_L = 100 fF alone, and the
measured load is 33 % lower than the 2989 ohm of the PPF's calculation (section 3.2). Two effects make the difference. The
RF node carries 129 fF, not 100 fF, which gives 1/(4 f_LO C) = 2120 ohm. And R_on does not
appear in series: R_on C is 14 ps to 31 ps, so each RF capacitor settles fully within every half
period and the charge it moves does not depend on R_on. The measured resistance lies 5 % under
1/(4 f_LO C) alone, which the overlap of the two phases during the 50 ps edges accounts for.
The hand check of the plan (project row `rin_hand`, within 25 %) holds at every corner.

The PPF bench now loads the modulator's outputs with these measured values, one a corner
(2010, 2005, 2005 and 2010 ohm), picked by vdd and the temperature. The mixer bench holds the
same model lines against its measurement (project row `rin_model`, within 10 %, -0.10 % at
worst), and `tests/mixer.test` holds the two decks' model lines equal. With the lower load the
PPF outputs sit at -39.4 dB at tt, 2.1 mV peak differential, so one mixer's wanted sideband is
1.35 mV and the driver needs about 17.4 dB of gain for the stretch row `output_level`.

The PPF's rows with the measured load are given below (same run).

| corner | phase error, worse data value (deg) | gain at the PPF outputs (dB) |
|---|---|---|
| tt | -1.139 | -39.42 |
| slow_hot | -0.021 | -38.77 |
| slow_cold | -0.213 | -38.65 |
| fast_hot | -0.004 | -39.62 |

Row `ppf_phase_mc` reads -1.160 deg at its worst end, and fault F1 is caught at -4.32 deg at tt
(the patch expects -4.3 deg with this load).

### 5.4 Conversion gain and LO feedthrough

The f_LO component of the differential RF output is fitted over the same 40 periods. Half of
it, over the differential input, is the gain of one sideband of a tone. The figures are given
below (same run).

| corner | conversion gain (dB) | 0.35 V against 0.15 V (dB) | LO feedthrough (uV) |
|---|---|---|---|
| tt | -3.97 | -0.07 | 178 |
| slow_hot | -4.08 | -0.36 | 246 |
| slow_cold | -4.08 | -0.53 | 257 |
| fast_hot | -3.96 | -0.02 | 150 |

The gain is within 0.2 dB of the ideal 2/pi (-3.92 dB). The LO feedthrough is the differential
f_LO output with no input. The first layout put it at 5.3 mV, because the pins of the two
pairs left their cells at different places and the trunks of `rf_p` and `rf_n` ran at unequal
distances from the LO trunks. The escapes are now chosen once a cell, so both pairs leave alike,
every trunk spans the row, and `bb_n` and `vss` stand between the RF and the LO trunks. The rest,
150 uV to 257 uV, comes from 0.18 fF more coupling of `lo_p` to `rf_n` than to `rf_p` in the
extracted netlist. Against one mixer's wanted sideband (1.35 mV at tt) it is -17.6 dBc, which matters to the stretch row `carrier_feedthrough` (-20 dBc, at the driver's
output) and is open with it.

### 5.5 Static current

The static bench (`benches/static.sp`) holds the extracted modulator and both mixers, the tone
pins at the common mode and each RF node on 100 fF. It runs the op in all eight states of data
and the two LO phases, and prints the sum of max(0, current delivered) over `vdd_sw`, the data
input and the four LO pins. Row `static_current` (at most 1 uA, every corner) takes the worst
state. The figures are given below (same run).

| corner | worst of the eight states (nA) | against the hand sum |
|---|---|---|
| tt | 0.678 | +6.6 % |
| slow_hot | 0.344 | +3.8 % |
| slow_cold | 0.043 | +23.6 % |
| fast_hot | 23.8 | +0.7 % |

The hand sum is the kit's devices alone in the same deck, each from its own source: one off
inverter nmos (w=2u) and one off pmos (w=4u) with vdd across them, four modulator switch gates
(w=4u) and four mixer switch gates (w=8u) on, and one inverter gate on. Every state holds that
set, whatever the data and the LO. At fast_hot, the leakage corner, the two agree within 0.7 %
(project row `static_hand`, within 25 %), and the figure is 2.4 % of the bound.

## 6. Driver (`driver`)

### 6.1 Circuit

The two mixers' RF outputs are summed onto the bases of an npn13G2 differential pair through
four 200 fF capacitors (`drv_c`, two 8.2 um units each): `rf_ip` and `rf_qp` onto `base_p`,
`rf_in` and `rf_qn` onto `base_n`. The pair (`drv_q`) is cross-quad, two Nx=2 devices a side
with a common emitter on `tail`, inside its own ptap and ntap rings. Its collectors carry
1.11 kohm rppd loads (`drv_rl`) to vdd and are the outputs `out_n` and `out_p`. The tail is the
output of a 1:24 nmos mirror (`drv_mir`, w=10u and 240u at l=0.5u, one 10u gate a unit in one
row) whose reference
is fed from vdd through 15.5 kohm (`drv_rref`).

The bases take their DC through 20.6 kohm each (`drv_rb`) from `bias`, the collector and base of
a Vbe replica (`drv_rep`, two Nx=1 devices in parallel). The replica is fed from vdd through
0.98 kohm and its emitter sits on 3.42 kohm (`drv_rrep`), so

    V(bias) = Vbe(replica) + I_rep R_e,   V(tail) = V(bias) - Vbe(pair) = I_rep R_e

to the extent that the replica and the pair run at one current density. A replica with its
emitter on vss would leave the tail no Vds, and one stacked on the mirror's diode would need
about 1.43 V at slow_cold (the plan's design review, finding DR14), so neither is built.

The ports, in the subcircuit's order, are `rf_ip rf_in rf_qp rf_qn out_p out_n tail bias vdd
vss`. `tail` and `bias` are ports so that the block's top can label them for the sideband bench.
Each output is loaded by 100 fF in every bench, the input of the later tuned output stage.

### 6.2 Voltage stack at slow_cold

The stack was set at slow_cold (ss, 1.08 V, -20 C, wcs passives) before the sizes were fixed,
because Vbe is highest and the supply lowest there. With the replica feed self-regulating,
I_rep (R_f + R_e) = vdd - Vbe(I_rep), the tail voltage is R_e / (R_f + R_e) of what the supply
leaves over one Vbe. It is given below as measured on the extracted cell (`benches/driver.sp`,
`signoff sim signoff/bfsk_upconv.toml driver` on the tree of commit d8ce19c with the bench's
`tail_v`, `bias_v` and `tail_vdsat_mv` lines added).

| node | slow_cold | tt | fast_hot |
|---|---|---|---|
| vdd | 1.080 V | 1.200 V | 1.320 V |
| `bias`, the bases' DC | 1.020 V | 1.104 V | 1.185 V |
| left for the replica's feed | 60 mV | 96 mV | 135 mV |
| `tail` | 0.182 V | 0.303 V | 0.437 V |
| tail device's Vdsat (one finger copied at its own voltages) | 113 mV | 139 mV | 171 mV |
| collectors (`out_cm_v`) | 0.843 V | 0.840 V | 0.826 V |

The replica's feed has 60 mV at slow_cold, as the plan foresaw (about 80 mV). The plan asks for
a replica current derived from the reference; 60 mV holds no current source (a pmos mirror
output would sit in triode and follow the supply all the same), so the feed is a resistor from
vdd, and the replica regulates itself. Its current spreads from 61 uA at slow_cold to 138 uA at
fast_hot, a factor 2.3, and the tail voltage with it, from 0.18 V to 0.44 V. The emitter resistor sets the low end above Vdsat + 50 mV, and the
loads set the high end below vdd - 0.3 V less the collector drop.

### 6.3 Sizing and supply current

The gain at 915 MHz is gm R_L less the output pole and the summing loss. The tail was raised
from the first choice of 1:10 with 1.3 kohm loads (0.40 mA in all at tt, 9.9 dB) to 1:16 with
1.11 kohm (0.56 mA, 12.9 dB) and 1:24 with 1.11 kohm (0.77 mA, 15.8 dB), each an extracted run
at tt on the way to commit d8ce19c. It stops there because the pair's Vce at
fast_hot, where the reference current and the replica's tail voltage are both highest, falls to
0.39 V. The supply current is 0.47 mA at slow_cold, 0.77 mA at tt and 1.16 mA at fast_hot, the
largest share of the block's current, chosen for gain. With the driver's load the PPF passes
-41.6 dB at tt, so each mixer hands the driver about 1.05 mV of wanted sideband, and the two add
to about 6.5 mV at the outputs, so the stretch row `output_level` (10 mV) is not expected to be met. More
gain needs more current or a load that does not cost headroom, the tuned output stage of a
later release.

### 6.4 Results

The bench prints, at every corner, the supply current, the tail margin (Vds less Vdsat), each
npn13G2's Vce, the gain from the summed input to the outputs at 915 MHz, the output common mode
and the capacitance that one RF node presents to its mixer. The figures are given below
(`signoff run signoff/bfsk_upconv.toml` on the commit that redrew the tail mirror in one row,
section 6.5; the RF node load from commit d8ce19c).

| corner | supply (mA) | tail margin (mV) | least Vce (V) | gain (dB) | RF node load (fF) |
|---|---|---|---|---|---|
| tt | 0.789 | 162 | 0.529 | 15.6 | 147 |
| slow_hot | 0.586 | 81 | 0.547 | 12.1 | 157 |
| slow_cold | 0.484 | 67 | 0.653 | 13.6 | 157 |
| fast_hot | 1.175 | 263 | 0.380 | 16.8 | 137 |

With the mirror's two rows of 5 um fingers (commit d8ce19c) the supply read 0.770, 0.570, 0.468
and 1.156 mA; the mirror drawn with one 10 um gate a unit gives 2.4 % more current at every
corner.

Project rows `drv_tail_margin` (at least 50 mV) and `drv_vce` (at least 0.3 V) hold at every
corner. The hand check of the gain compares the base-to-output gain at 100 MHz, under the
output pole, with gm R_L, which is the collectors' DC drop over kT/q: at tt they differ by
-13.5 % (project row `drv_gain_hand`, within 25 %), the rest being the pair's base and emitter
resistance and the load's own capacitance at 100 MHz.

The driver presents 147 fF to each RF node at tt, not the 100 fF that the mixer's first
calculation assumed, so the mixer bench now loads each RF node with 147 fF. With it the mixers'
input resistance falls to 1490 ohm at every corner, the PPF bench's load model takes that
value (project row `rin_model` holds it within 0.11 %), and the mixer's gain at 0.35 V lies
0.92 dB under that at 0.15 V at slow_cold (row `mixer_cm_gain`, within 1 dB). The PPF's rows
with this load read -1.137 deg at tt and -1.158 deg at the worst end of `ppf_phase_mc`, and
fault F1 is caught at -4.34 deg at tt (same run).

Outside CI the bench was run at the six corner crossings (`make datasheet` after that run).
Each is listed below, and none misses.

| crossing | supply (mA) | tail margin (mV) | least Vce (V) | gain (dB) |
|---|---|---|---|---|
| ss_bcs | 0.699 | 113 | 0.513 | 13.3 |
| ss_bcs_cold | 0.573 | 81 | 0.638 | 14.7 |
| ff_wcs | 0.947 | 221 | 0.451 | 16.1 |
| ff_wcs_cold | 0.853 | 222 | 0.538 | 18.0 |
| ff_low_bcs | 0.812 | 100 | 0.465 | 14.6 |
| ff_low_wcs | 0.662 | 67 | 0.513 | 13.6 |

### 6.5 Layout

The cell is one row (`blocks/bfsk_upconv/driver.table`): the coupling capacitors, the base
resistors, the pair, the loads, the replica, its resistors, the reference resistor and the
mirror. The mirror was first drawn as 5 um fingers, two a unit, in two rows (54 of the block's
130 MOS devices with its dummies); it is now one 10 um gate a unit in one row, which leaves the
block 103 MOS devices for the sideband bench's runs. The area is 7994 um2 against a
budget of 10000 um2 (8284 um2 before).

## 7. The whole block (`bfsk_upconv`)

### 7.1 Layout

The top is laid out from `blocks/bfsk_upconv/bfsk_upconv.table` like its cells: the PPF, the
modulator, the I mixer, the Q mixer and the driver in one row, each pin leaving its cell
downwards to one Metal3 trunk a net. The block cells' symbols hold no netlist
(`lib/errandtiles/block_sym.tcl`, section 7.4), so `bfsk_upconv.sch` netlists through the
cells' own schematics down to the primitives, and LVS compares the flat layout with that
netlist, pins and device sizes included (1 LVS item, every device of every cell). The inner
nets `ppf_ip`, `ppf_in`, `ppf_qp`, `ppf_qn`, `tail` and `bias` are labelled on their trunks for
the benches (and, from commit f41a7b3, `mod_ip` to `mod_qn` and the driver's `gate`). The LO
trunks run the length of the row to their labels, so from commit 605ed47 `vss` above them and
`vdd` below stand between them and every signal trunk; at commit 4188176 `vss` stood between the
tone's trunks and the PPF outputs' instead.

`vss` is the only net that taps the substrate. Every tap ring of every primitive is a pin of its
cell (`bn`, `b`, `sub`, `nw`), each cell's table puts that pin on its `vss`, `vdd` or `vdd_sw`
net, and the top's table puts every cell's `vss` on one trunk. So each ring reaches its pin
through its own strap, a Metal4 escape and a trunk, never through the substrate alone. Magic
would merge an unrouted ring into `vss`, so LVS cannot show a missing strap; the tables can,
and the guard-ring check traces them (section 7.3).

The areas against the plan's budgets are given below (`signoff run signoff/bfsk_upconv.toml
--only spec`, commit 4d5ad91).

| cell | area (um2) | budget (um2) |
|---|---|---|
| `ppf` | 21957 | 25000 |
| `modulator` | 1216 | 3000 |
| `mixer`, each of two | 333 | 2000 |
| `driver` | 7994 | 10000 |
| the cells together | 31833 | |
| `bfsk_upconv` | 57244 | 60000 (row `area`: 80000) |

Row `area` is met. The stretch row `area_stretch` (40000 um2) is not: 25411 um2, 44 % of the
top, is channel and the space above the short cells beside the 74 um tall PPF, which the
one-row assembly cannot fill.

### 7.2 Rows on the top

The static bench now holds the whole extracted block, with the driver on vdd, and sums the
current delivered by `vdd_sw`, the data input and the four LO pins. Its worst state is
23.768 nA at fast_hot, against 23.777 nA on the separate cells (row `static_current`, 1 uA), and
the hand sum holds within 0.67 %.

The PPF rows stay on the separate PPF and modulator with the mixers' operating load modelled.
The locked row measures the PPF under that load, and an AC bench of the whole block cannot run
the LO: with the LO held still the mixers load the filter only with their RF nodes through one
switch each, which is not the operating load (the plan's design review, finding DR10). The
PPF's figure inside the top is therefore taken two ways with the LO held still, on the whole
block (`benches/ppf_top.sp`) and on the separately extracted cells joined the same way
(`benches/ppf_cells.sp`), and compared. The figures are given below, each the two data values
(`signoff run signoff/bfsk_upconv.toml --only spec`, commit 4d5ad91, the top as laid out since
commit 605ed47).

| corner | rows' figure, cells with the load (deg) | LO still, cells joined, data 0 / 1 (deg) | LO still, whole block, data 0 / 1 (deg) |
|---|---|---|---|
| tt | -1.116 | +0.083 / -0.024 | -0.061 / +2.118 |
| slow_hot | -0.001 | +1.265 / +1.154 | +1.095 / +3.310 |
| slow_cold | -0.193 | +1.031 / +0.971 | +0.874 / +3.103 |
| fast_hot | +0.021 | +1.195 / +1.054 | +1.063 / +3.214 |

With the LO still, the whole block reads 0.13 deg to 0.17 deg less than the cells joined at
data 0 and 2.13 deg to 2.16 deg more at data 1, so the stretch row `ppf_phase_top` misses 3 deg
at the three extreme corners. At commit 4188176, before the LO trunks were separated from the
signal trunks, the difference was 0.66 deg to 1.35 deg at both data values. The difference is
not explained here. In that state the filter's outputs see only switched capacitances, and
the driver's summing node joins the I and Q paths through two 200 fF capacitors in series, so
fF-level differences of the top's wiring move the phase. No capacitance of the extracted
netlist was traced to the figure. Two trials on the layout moved it without closing it: every
trunk across the row spread it to -0.67 deg .. +3.50 deg at tt, and the vss shield between the
tone and the PPF outputs took 0.2 deg off. Under the operating load of 1490 ohm, 1 fF at
500 kHz is 318 Mohm, so the same wiring is five orders below the load. The rows' figure under
that load on the whole block is the sideband bench's `ppf_phase_operating`, which reads within
0.21 deg of the cells' figure at tt (section 8.6).

Outside CI, the bench with the LO still was run on the top at the six corner crossings. Before
the trunks were separated (`make datasheet`, commit 4188176) it read +1.71 deg to +2.61 deg over
both data values. On the present top (`make datasheet`, commit 88efdc7) it reads +0.89 deg to
+1.25 deg at data 0 and +3.08 deg to +3.41 deg at data 1, past the stretch row's 3 deg at every
crossing, as at the three extreme corners above.

### 7.3 Guard rings

Signoff's lvs cannot see a missing ring: Magic joins every ptap to the substrate node, and the
substrate is vss. The project's own check, `checks/guard_rings.py` (`make check-guards`, in
`make test`), judges each cell that places devices (a MOS gate, an rppd body or an npn13G2
emitter) at each place it stands in the top. It asks for a closed ring of the cell's own
around all of its devices (ptap around nmos, rppd and npn13G2; ntap around pmos and npn13G2).
Then it traces every ring to a pin of the top through contacts, metal and vias alone: ptap
to `vss`, ntap to `vdd` or `vdd_sw`. At commit b367aa4 it passes the 19 device cells of the
whole block:
- the driver's seven primitives;
- four `mix_sw`;
- four `mod_sw`, `mod_invp` and `mod_invn`;
- both PPF resistor arrays.

It passes the 55 primitives of the library too. The capacitor arrays hold no such device and
are not judged. Fault F3 deletes the tap diffusion and contacts of `mod_invn`'s ring in the
layout alone. The copy still passes LVS, and the check fails it by name (`signoff run
signoff/bfsk_upconv.toml --only faults`, commit b367aa4). Signoff's drc fails that copy too,
through the kit's latch-up rule LU.b, because `mod_invn` stands more than 20 um from the
modulator's other ptap rings. LU.b asks only for a tie within 20 um, so a ring deleted nearer
another tap would pass drc; that is read from the rule, not run.

### 7.4 Symbols

`make` writes an xschem symbol of each of the five cells into build/blocks. Its pins follow the
`.subckt` line that xschem writes from the cell's own schematic, and signoff's extraction keeps
that port order, so a testbench that places the symbol joins each pin of the extracted cell by
name. `tests/block_sym.test` compares each symbol's pins with its cell's `.subckt` line. It then
places each symbol alone in xschem with every pin labelled by its own name, and runs the
netlisted instance on the extracted cell (`signoff extract`) beside two more copies: one joined
to the extracted ports by name and one with the symbol's pins reversed. Every port net is driven
through 10 kohm, the supplies at 0 V and 1.2 V and each other port at a DC level and an AC phase
of its own. An operating point and an AC analysis at 100 MHz (1 V sources) are compared at tt
and 27 C. A placed symbol must move no node by 1 uV or more from the copy joined by name, and the
reversed pins must move some node by at least 10 mV at DC or 0.1 V at 100 MHz.

The largest differences at commit 91b0dca are listed below.

| cell | placed symbol, DC / 100 MHz | pins reversed, DC / 100 MHz |
|---|---|---|
| `ppf` | 0 / 0 | 34.8 mV / 0.309 V |
| `modulator` | 0 / 0 | 317 mV / 1.34 V |
| `mixer` | 0 / 0 | 259 mV / 1.01 V |
| `driver` | 0 / 0 | 537 mV / 0.892 V |
| `bfsk_upconv` | 0 / 0 | 489 mV / 0.798 V |

The symbols of commit 2819bbb, whose pins followed the port nets of the tables, fail the same
test for every cell. There a placed symbol moves some node by 14 mV to 0.40 V at DC and by
0.43 V to 1.73 V at 100 MHz. The driver's swapped pins are symmetric at DC, so only its AC
figure shows the fault.

A schematic that placed the symbols of an earlier commit must be relabelled to the new pin
positions, as `bfsk_upconv.sch` and the schematic part of fault F2's patch were at commit
9f67458. The top then netlists to the same connections by pin name as before, and `signoff run
signoff/bfsk_upconv.toml --only lvs` passes its 5 items, on the top as committed (commit
91b0dca) and on a copy with F2's patch applied (commit 9f67458).

## 8. Sideband and data edges

### 8.1 Long form

`benches/sideband.sp` runs the extracted whole block with the LO running: the tone at 100 mV peak
a side around 0.25 V, the LO from 0 V to vdd with 50 % duty and 50 ps edges, the I phase high in
the first half period and the Q phase a quarter period later, and each output on 100 fF. With
Q lagging I in both the LO and the PPF, data 1 gives 915.5 MHz and data 0 gives 914.5 MHz, and
the fit names the wanted tone from the data value alone. The run settles for 4 us, nine time
constants of the block's slowest mode (about 0.45 us, section 8.5), then writes a 2 us window at
16 points a LO period, with the simulator's steps held to a 96th of a LO period. Until the
comparison of section 8.5 was made again it settled for 2 us, five time constants of the PPF's
first stage (0.39 us), which left the PPF phase error up to 0.17 deg off. `benches/post/tone_fit.py`
fits the 915.5, 914.5 and 915 MHz tones and the 3 f_s spurs by least squares and prints
`rejection_db`, `wanted_mv`, `carrier_dbc` and `carrier_mv`, and fits the 500 kHz component and
the mean of the labelled `ppf_*` nets for `ppf_phase_err_deg`, the I and Q differences'
phasors and offsets and the pairs' common-mode phasors. The bench also prints the driver's tail
margin and its pair's Vbc from the labelled `tail`, `gate` and `bias` nets. A row without a
data value runs at data 1, the deck's default.

`tests/tone_fit.test` holds the fit on synthetic waveforms built from the same square LO with
50 ps edges commutating I and Q, images included: 24.9 dB and 25.1 dB of rejection read back
within 0.01 dB at both senses, a case of one sense read at the other data value comes out
negative, a 1 mV tone, a 0.5 mV carrier, the common-mode tones and the I pair's offset read
back, and a missing, short, garbled or off-grid file or a garbled data value fails.

### 8.2 Numerical settings

The rejection is a near-cancellation: an error of 0.005 dB in the ratio of the I and Q paths
moves it by about 0.25 dB. Both forms were therefore run at several limits on the simulator's
step, at slow_cold and data 1 on the extracted top of this commit. The rejection in dB is
listed below (long form: `benches/sideband.sp` as a plain ngspice deck with the step limit
changed, and the T/48 run of the comparison; short form: `benches/post/harmonic.py` of commit
f8a6bfa, its copies then fed through RF chokes, run from Python with its `STEP_DIVISION`
changed). The present short form (section 8.3) keeps the 96th and was not run at the others.

| step limit (LO period T) | T/16 | T/48 | T/96 | T/192 |
|---|---|---|---|---|
| long form | 34.12 | 35.06 | 34.84 | |
| short form | 37.01 | 36.30 | 35.03 | 34.99 |

The short form holds to 0.04 dB from T/96 to T/192 here and to 0.01 dB at tt, data 0 (33.62 dB
and 33.64 dB), so it runs at T/96. The long form moved by 0.94 dB from T/16 to T/48 here and by
1.55 dB at tt, data 0 (33.32 dB to 34.87 dB), then by 0.22 dB from T/48 to T/96. At T/16, its
setting until this commit, it was not converged, and the sideband figures of earlier
revisions of this datasheet carry errors of that size. At T/96 the two forms read 34.84 dB and
35.03 dB here, and the wanted tone 1.6495 mV and 1.6482 mV. The long form now runs at T/96. A
run took 26 minutes at T/48 and 54 minutes at T/96, each on one core with about ten runs side
by side on the eight cores.

Looser settings were tried on the long form earlier and not kept (commit f41a7b3, tt, data 1):
the LO drawn as a B-source without breakpoints moved the PPF outputs' common mode by 5 mV and
the rejection from 31.4 dB to 14.1 dB, and trtol 50 moved it to 34.2 dB. On commit 605ed47,
trtol 1 and reltol 1e-4 moved the rejection by 0.28 dB and 0.04 dB against the defaults.

### 8.3 Short form

The short form (`benches/sideband_short.py` on `benches/post/harmonic.py`) uses the block's
linearity in the tone. The tone at the PPF outputs is about 1 mV at 500 kHz, far below every RF
pole, so the modulator, the wiring, the mixers and the driver with the LO running are described
from the four PPF outputs by quasi-static terms. Each LO harmonic h of the output is

    X_h(v) = C_h + sum_k H_hk (v_k - o_k)

about an origin o of the four outputs, and each output draws the current P_k + sum_j Y_kj (v_j - o_j).
A phasor X stands for Re(X exp(j w t)) with t from the start of the run, the convention of
ngspice's AC analysis and of the long form's fit. A tone with phasors A_k on the outputs
puts U_h = sum_k H_hk A_k / 2 on the upper sideband of harmonic h and L_h = sum_k H_hk conj(A_k) / 2
on the lower one. The LO's Q phase lags its I phase by a quarter period, as the PPF's Q output
lags its I output, so data 1 wants the upper sideband (915.5 MHz) and data 0, where the
modulator turns the Q pair over, the lower one (914.5 MHz). `rejection_db` is the wanted
sideband of harmonic 1 over the unwanted one, `wanted_mv` the wanted one, and the carrier is
C_1 + sum_k H_1k (D_k - o_k), with D the outputs' DC solution below.

The terms come from three runs of the extracted top at the run's corner, data value and tone
common mode, the tone's inputs held at the common mode, all at a 96th of a LO period, with the
LO's four phases periodic from the run's start:

- A free run of one copy, 40 LO periods with the PPF outputs free, finds the origin. The
  switches pump a DC current into the outputs, which the mixers' input conductance turns into
  offsets of about -2.5 mV (I) and -5.3 mV (Q) within a few LO periods. The origin takes these
  differences, with each pair's common mode at the tone's. The same run gives the state at the
  40th LO period of every net of the top but the PPF's (149 nets and the two outputs), found
  from the netlist: the PPF's nets are those reached from the tone's inputs through rppd and
  cap_cmim devices.
- Six copies on the same LO, data and supplies, 16 LO periods, each started from that state
  (`.ic`, without uic). Each copy's four outputs are fed from DC sources through 1 kohm, which
  keeps most of the PPF's own impedance at the LO and its harmonics. Four copies step the
  sources of the I and Q differences by +dV and -dV about the origin in the sign patterns
  (+,+), (-,-), (+,-), (-,+), with dV = 2 mV; two step one pair's common-mode sources 1 mV up.
  The nets land at about half the sources' steps, through the resistors. Over the last 4 LO
  periods, the output's first 7 LO harmonics, the sources' mean currents and the nets' mean
  voltages are integrated on the simulator's own time points, and C, H, P and Y come from a
  least-squares fit of the six copies against the nets' measured levels about the origin. The
  four difference copies stand in a Hadamard pattern, so an even-order term of the two
  differences falls out of the fit.
- An operating point of the same six copies with the modulator unpowered (vdd_sw and data at
  0 V) gives the PPF's own current at the measured levels, which is taken out of Y and P.

The PPF is then solved on the same netlist with the load as current sources P and
transconductances Y on its outputs, the modulator powered at the run's data value and the LO
held low, so that its outputs carry the modulator's switches and the mixers' input
capacitance (about 160 fF a net, from the extraction) but no DC path that Y does not hold: an
operating point gives the offsets D, and an AC analysis at 500 kHz with the tone's sources
(100 mV peak a side, the long form's phase) gives the phasors A. `ppf_phase_err_deg` is
phase(A_ip - A_in) - phase(A_qp - A_qn) - 90 deg. The driver's tail margin and Vbc come from
the difference copies' mean voltages, with the tail's Vdsat from one 10 um finger copied at
the mean gate and tail voltages in the solve.

The origin matters. The carrier at the driver's output is 7.7 times the wanted tone and is
set by the offsets, and the sidebands' gain through the driver moves with it. About the tone's
common mode instead of the offsets, an earlier form read the rejection at tt, data 1 0.66 dB
lower (33.43 dB against 34.09 dB, at a 48th of a LO period, outside signoff on the extracted
top of commit f8a6bfa).

The figure fails when the carrier or any copy's step moves by more than 2e-4 of the carrier
between the last two windows of 4 LO periods (`window_change`), when a run or a measure fails,
or when a printed value is missing or garbled. The figures are kept under a digest of the
netlist, the header, the run's values and the measuring code, in the user's home, so the edge
bench and signoff's clean replay of a fault, which runs in a copy of the tree, read a point
already run instead of running it again.

How the copies are fed and started was chosen by runs at tt, data 1 on the extracted top of
commit cfc4e87, outside signoff, with the solve's modulator then unpowered, read against the long
form's 34.25 dB:

| copies fed through | started from | LO periods | rejection (dB) | PPF phase error (deg) | settled to 2e-4 |
|---|---|---|---|---|---|
| RF chokes, 2 uH in parallel with 3 kohm | operating point | 70 | 34.29 | -0.913 | after about 60 periods |
| the same | the free run's state, its common mode held at the tone's | 30 | 34.73 | -0.865 | no, rings for 60 periods |
| 5 uH in parallel with 1 kohm | the free run's state | 40 | 34.39 | -0.970 | no, 7 ns tail |
| DC sources alone | the free run's state | 30 | 33.38 | -1.234 | after 5 periods |
| 1 kohm | the free run's state | 12 | 34.39 | -0.924 | after 8 periods |

The chokes ring with the nets' capacitance (about 1.3 pF a net to ground, from the ring's
period and decay) for tens of LO periods, whatever their start. Sources alone short the PPF's
outputs at the LO, which read the rejection 0.9 dB low and the phase error 0.3 deg off. With 1
kohm the copies settle within about 8 LO periods. They run 16, and each of the two windows
holds an even count of periods, because at fast_hot the output holds 15 uV at half the LO's
frequency (tt: 1.9 uV), which moved the carrier of 3-period windows by 1.5e-4 of itself and
falls out of even ones (4-period windows read 1.1e-5 there). The mean currents and levels are
integrated here because ngspice's own means (meas AVG) differed from that by up to 0.3 % on a
current whose switching spikes fall in the window, and its echo prints six digits. Through the
load's I-Q coupling that moved the phase error by 0.04 deg.

### 8.4 Checks, tests and run time

`tests/short_form.test` holds the algebra and the measures on synthetic terms:

- A quadrature error that gives 24.9 dB and 25.1 dB of rejection reads back within 0.01 dB at
  data 1 (upper sideband) and data 0 (lower, the Q flip inside H), and the PPF phase error of
  the same case reads back. With the mixers' I and Q inputs swapped as in fault F2 it reads
  -25.00 dB at both data values.
- Offsets at the PPF outputs add H times them to the carrier (5 mV and 1 mV give 6 mV).
- Six copies of a known linear block give back H, the load without the PPF's own conductance,
  P and C within rounding: with the nets at the sources' steps, at 0.49 of them as through the
  resistors, both with an even-order term on the carrier, and with levels 3 uV off the
  Hadamard pattern. With both the skew and the even-order term, H moves by under 1e-3 of
  itself, a listed limit of the fit; copies whose nets did not move cannot give slopes.
- Two windows whose carrier or step moves by 1.9e-4 and 2.1e-4 of the carrier read that
  change, and the figure passes at 1.9e-4 and fails at 2.1e-4.
- The origin keeps a free run's differences, in both orders of the pair's nets, and puts each
  pair's common mode at the tone's.
- The carried nets of a small stand-in netlist are its inner nets less the PPF's, found from
  the tone's inputs through rppd and cap_cmim; a netlist whose PPF outputs lie past a
  transistor, one with a device line of no nets, and a missing one fail.
- The LO's four phases stand at their levels at five points of a period, periodic from the
  run's start.
- A LO-periodic output with 14 ps edges, folded over 10 periods or 4 from a shifted start,
  repeats within 0.5 % of its swing at the edges and 0.05 % rms; a fold past the run's end
  fails.
- An edge falls at the peak of the Q pair's tone whose sign is that of the pair's DC offset,
  for an offset of either sign.
- Missing or garbled run conditions, waveform files and echo lines fail.
- The extracted top joins the PPF's Q pair, through the modulator, to the mixer driven by
  `lo_ip` and `lo_in`, and the extracted copy with fault F2 built joins it to the mixer of
  `lo_qp` and `lo_qn`, so the forced nets lie before the wires that F2 swaps.
- The comparison (`benches/post/compare_forms.py`) passes a rejection 0.49 dB off and fails one
  0.51 dB off either way, fails the wanted tone, carrier, phase and phasor bounds just past
  each, passes an edge figure 0.99 dB off and fails one 1.01 dB off, keeps a failed short edge
  run as a miss, and fails on a missing point, figure or folder. The record test fails when
  the digest of the block's sources differs from the recorded one.

The hand check of H and Y that the plan asks (2/pi and 1/(4 f_LO C) at one point) is in section
8.9.

`signoff sim signoff/bfsk_upconv.toml sideband edge -D form=short -j 6` ran the twelve points
and the four corners' edge runs in 8.4 minutes wall on the uncommitted tree of commit cfc4e87,
with one or two other runs beside them on the eight cores (2026-12-21). A point took 2.1
minutes of one core (the free run over 40 LO periods of one copy, the six copies over 16, the
operating point and the solve) and an edge run of one copy over 229 LO periods 2.3 to 2.4
minutes, about 44 minutes of one core in all. The edge runs now start 60 LO periods before
their edge, 274 periods in all, and `signoff sim ... edge -D form=short -j 4` on the tree of
this commit, its points kept, took 2.7 to 3.0 minutes of one core a run. CI runs the short form with fault F2 (section 8.7); its time is in the README,
section Times. The driver's tail mirror was redrawn for the count with one 10 um gate a unit
in one row, which takes the block from 130 to 103 MOS devices; the driver cell passes drc, lvs
and pex and its area falls from 8284 um2 to 7994 um2.

### 8.5 Comparison with the long form

The short form was compared with the long form at each corner and data value, and at both
common-mode ends at slow_cold, against the plan's bounds: rejection within 0.5 dB, wanted tone
within 0.2 dB, carrier within 1 dB, PPF phase error within 0.1 deg, and the PPF outputs' I and Q
phasors within 0.1 dB and 0.2 deg. The differences (short less long) are listed below. The long
form ran at a 96th of a LO period with 4 us of settling (section 8.1): the six points at tt,
slow_hot and slow_cold with `signoff sim signoff/bfsk_upconv.toml sideband -D form=long
--samples 0 --at data=0,1`, fast_hot with `--corner fast_hot --at data=0,1` and the four
common-mode points with `--corner slow_cold --at vcm=0.15,0.35 --at data=0,1`, all on the tree
of commit d4f2cd8 with this commit's `benches/sideband.sp`, its comments aside (the first run's
fast_hot and common-mode points, and the second run's points at fast_hot's common-mode ends,
were stopped, as the other two runs held them). A run took 73 to 80 minutes of wall time, with
eleven to fourteen runs side by side on the eight cores. The short form ran with `signoff sim
signoff/bfsk_upconv.toml sideband edge -D form=short --samples 0` on the tree of this commit.
`benches/short_form_record.json` keeps the comparison with the digest of the block's sources and
both forms (`benches/post/compare_forms.py record`).

| corner, data, common mode | rejection, long / short (dB) | difference (dB) | wanted (dB) | carrier (dB) | PPF phase (deg) | I phasor (dB / deg) | Q phasor (dB / deg) |
|---|---|---|---|---|---|---|---|
| tt, 0 | 33.82 / 33.89 | +0.07 | -0.027 | +0.002 | -0.028 | -0.024 / +0.05 | -0.028 / +0.08 |
| tt, 1 | 34.24 / 34.34 | +0.10 | -0.018 | +0.002 | +0.005 | -0.028 / -0.14 | -0.028 / -0.14 |
| slow hot, 0 | 34.76 / 34.92 | +0.16 | -0.035 | +0.019 | -0.023 | -0.017 / -0.03 | -0.021 / -0.00 |
| slow hot, 1 | 34.42 / 34.42 | +0.01 | -0.023 | +0.018 | -0.002 | -0.021 / -0.10 | -0.019 / -0.10 |
| slow cold, 0 | 34.28 / 34.41 | +0.13 | -0.040 | +0.014 | -0.022 | -0.017 / -0.03 | -0.022 / -0.01 |
| slow cold, 1 | 34.98 / 34.94 | -0.05 | -0.026 | +0.014 | -0.007 | -0.020 / -0.10 | -0.019 / -0.09 |
| fast hot, 0 | 34.39 / 34.61 | +0.22 | -0.012 | -0.002 | -0.038 | -0.024 / +0.06 | -0.031 / +0.10 |
| fast hot, 1 | 34.27 / 34.52 | +0.25 | -0.003 | -0.004 | +0.002 | -0.029 / -0.14 | -0.030 / -0.14 |
| slow cold, 0, 0.15 V | 35.04 / 35.21 | +0.17 | -0.032 | +0.011 | -0.026 | -0.020 / +0.03 | -0.025 / +0.06 |
| slow cold, 1, 0.15 V | 34.78 / 34.82 | +0.05 | -0.021 | +0.010 | +0.003 | -0.025 / -0.13 | -0.023 / -0.13 |
| slow cold, 0, 0.35 V | 32.80 / 32.91 | +0.11 | -0.035 | +0.018 | -0.016 | -0.012 / -0.09 | -0.018 / -0.08 |
| slow cold, 1, 0.35 V | 34.11 / 34.04 | -0.06 | -0.017 | +0.018 | -0.016 | -0.015 / -0.10 | -0.014 / -0.08 |

Every sideband comparison lies within its bound: the rejection within 0.25 dB, the wanted tone
within 0.040 dB, the carrier within 0.019 dB, the PPF phase error within 0.038 deg, and the PPF
outputs' phasors within 0.031 dB and 0.14 deg. The short form reads the wanted tone 0.003 dB
to 0.040 dB low and the rejection up to 0.25 dB high at most points, a small bias that later
comparisons should watch. The record holds 102 of 104 comparisons within their bounds; the
misses are two of the eight edge figures (section 8.8).

The long form settled for 2 us until this comparison. It then missed the PPF phase error's 0.1
deg at four slow_cold points (-0.102 deg to -0.164 deg), because the block was not settled when
its window opened: the output against itself 2 us later read -39 dBc from 1.0 us and -57 dBc
from 1.85 us at slow_cold, data 1, 0.35 V, a slow mode of about 0.45 us, whose tail in the PPF's
outputs leaned on the 500 kHz fit. Refitted with a term exp(-t / 0.45 us) beside the constant
(outside the project's scripts), those waveforms came within 0.033 deg of the short form at
every point, and a linear drift term in its place moved them by up to 0.09 deg more. With 4 us
of settling the long form's phase error moved by up to 0.15 deg, as listed below (the 2 us
runs: commit f8a6bfa and the uncommitted tree of commit cfc4e87, whose block is the same), and
its rejection by up to 0.27 dB (slow_cold, data 1, 0.35 V: 33.83 dB to 34.11 dB).

| corner, data, common mode | long, 2 us settled (deg) | long, 4 us settled (deg) | short (deg) |
|---|---|---|---|
| tt, 0 | -0.941 | -0.970 | -0.997 |
| tt, 1 | -0.893 | -0.920 | -0.915 |
| slow hot, 0 | -0.226 | -0.301 | -0.324 |
| slow hot, 1 | +0.421 | +0.341 | +0.338 |
| slow cold, 0 | -0.440 | -0.519 | -0.541 |
| slow cold, 1 | +0.281 | +0.178 | +0.171 |
| fast hot, 0 | +0.236 | +0.223 | +0.185 |
| fast hot, 1 | +0.192 | +0.187 | +0.189 |
| slow cold, 0, 0.15 V | -0.149 | -0.215 | -0.241 |
| slow cold, 1, 0.15 V | +0.060 | -0.012 | -0.009 |
| slow cold, 0, 0.35 V | -0.565 | -0.696 | -0.712 |
| slow cold, 1, 0.35 V | +0.507 | +0.358 | +0.343 |

Two more effects were measured and taken into the short form: the solve holds the mixers'
input capacitance (the modulator powered, the LO low), which moved the phase error by +0.008
deg at tt and slow_cold, data 1; and the copies' currents and levels are integrated here
rather than by ngspice's meas (section 8.3). A probe of the mixers' load at 9.53 MHz (one copy,
its I pair driven through 1 kohm by 1 mV about the origin, slow_cold, data 1, 0.35 V) put the
modulator's outputs 0.41 deg behind the PPF's, so the load holds no pole near the tone there.

Earlier forms were compared the same way and not kept:

- Six copies through RF chokes (2 uH in parallel with 3 kohm), 70 LO periods from the
  operating point, the chokes' currents averaged by ngspice (commit f8a6bfa): at the seven
  points then run the rejection within 0.34 dB, the wanted tone within 0.02 dB and the PPF
  phase error within 0.09 deg except slow_cold, data 1 (-0.105 deg); both runs at slow_cold
  and 0.35 V failed the window check (2.23e-4 and 2.24e-4), and a point took 12 to 14 minutes.
- One copy driven through 2 kohm from sources stepped in segments (a baseline of 100 LO
  periods, then each difference and common mode up and down for 16 periods each), at a 48th
  of a LO period. Against the long form at a 16th, it read the rejection within 0.62 dB at tt
  and 1.9 dB to 2.4 dB high at the slow corners.
- Six copies through the chokes about the tone's common mode instead of the offsets, at a 48th
  of a LO period: 33.43 dB at tt, data 1, against 34.13 dB in the long form at a 16th, and
  34.09 dB with the origin at the offsets.

### 8.6 Results at the corners

The short form's figures at the four corners are listed below (`signoff sim
signoff/bfsk_upconv.toml sideband edge -D form=short`, the uncommitted tree of commit cfc4e87).

| corner | rejection, data 0 / 1 (dB) | wanted, data 0 / 1 (mV) | carrier (dBc) | PPF phase error, data 0 / 1 (deg) | tail margin (mV) | Vbc (V) | window change, data 0 / 1 |
|---|---|---|---|---|---|---|---|
| tt | 33.89 / 34.34 | 2.163 / 2.167 | +17.7 | -1.00 / -0.92 | 162 | 0.273 | 8.0e-05 / 7.3e-05 |
| slow hot | 34.92 / 34.42 | 1.374 / 1.376 | +17.8 | -0.32 / +0.34 | 81 | 0.213 | 5.2e-05 / 5.4e-05 |
| slow cold | 34.41 / 34.94 | 1.644 / 1.646 | +17.8 | -0.54 / +0.17 | 67 | 0.187 | 8.2e-05 / 8.5e-05 |
| fast hot | 34.61 / 34.52 | 2.621 / 2.626 | +17.6 | +0.19 / +0.19 | 263 | 0.369 | 1.1e-05 / 1.1e-05 |

Rows `sideband` (25 dB) and `ppf_phase_operating` (3 deg) read met at every corner and both
data values, and so do the project rows on the tail margin (50 mV) and Vbc (0.4 V). At
slow_cold the rejection reads 35.21 dB and 34.82 dB (data 0 and 1) at the common mode's low
end, 0.15 V, and 32.91 dB and 34.04 dB at 0.35 V (row `sideband_tone_cm`, 25 dB), the window
change at most 1.0e-4. The stretch rows `output_level` and `carrier_feedthrough` are missed
everywhere. The PPF's phase error with the LO running lies 0.12 deg and 0.20 deg from the ppf
bench's -1.12 deg under its load model at tt and 0.32 deg and 0.34 deg from its -0.00 deg at
slow_hot, inside the 0.5 deg of finding DR10. CI judges all of these from the short form
(`signoff run signoff/bfsk_upconv.toml`, form short by default).

### 8.7 Fault F2

F2 (`tests/faults/mixer_iq_swap.patch`) swaps the I and Q inputs of the two mixers in the top's
table and schematic together, so the copy builds and passes LVS (`signoff run
signoff/bfsk_upconv.toml --only lvs` on the patched copy of commit af79c51, 5 of 5 cells). The
wanted and unwanted sidebands then trade places. The fault is declared with the short form
(`signoff/sideband_short.toml`, `fails = "spec:sideband"`), and `tests/short_form.test` holds
that the short form sees it: the extracted F2 copy joins the PPF's Q pair to the other mixer
(section 8.4), and the algebra turns the rejection over. Signoff replays it in a copy of the
tree, and its clean replay reads the clean points that the run already kept (section 8.3).
The replay's figures are listed below, from `signoff run signoff/bfsk_upconv.toml -j 6` on the
uncommitted tree of commit cfc4e87 (SIGNOFF PASS, faults 3 of 3, 10.9 minutes wall), with the
long form's replay at a 16th of a LO period beside them (commit 790dc44 with the bench's save
lines of commit a9fc9c6).

| corner | short form, data 0 / 1 (dB) | long form at a 16th, data 0 / 1 (dB) |
|---|---|---|
| tt | -32.3 / -32.9 | -32.2 / -32.6 |
| slow_hot | -33.4 / -33.2 | -33.5 / -33.2 |
| slow_cold | -33.1 / -33.7 | -33.4 / -33.5 |
| fast_hot | -32.9 / -32.9 | -31.8 / -31.5 |

Every point misses the row's 25 dB at both data values, so the row catches F2. `bash .ci/run`
on a fresh clone of commit cfc4e87 replayed it with the same eight figures.

### 8.8 Data edges

`benches/edge.sp`, the long form, runs the extracted block with the LO and the tone as above
and one transient of 8.1 us a corner, its steps held to a 48th of a LO period. The data starts
at 1, steps to 0 at 2.57 us and back to 1 at 5.4625 us, with 50 ps edges. Each edge falls at a
peak of the PPF's Q pair, taken from the sideband bench at tt (569.5 ns and 462.5 ns after a
whole microsecond). An edge at a zero of Q would read near perfect. `benches/post/edge_fit.py`
takes the output 125 ns after each edge over 100 LO periods, subtracts the same 100 periods 2
us later (settled at the new data value, a whole period of the tone and of the LO on), and
divides the rms by that of the settled copy. The settled output is mostly carrier (7.7 times
the wanted tone), so the figure reads about 18 dB lower than it would against the wanted tone,
the reference of `carrier_feedthrough`, and the error it reads after 125 ns is mostly the
carrier's own settling. It also reports the first start, moved one LO period at a time, from
which every window stays under -20 dB of the settled output.

The short form (`benches/edge_short.py`) runs each edge in its own run of one copy, 1 to 0 and
0 to 1, each 274 LO periods at a 96th of a LO period. Every net but the PPF's starts from the
free run's state at the old data value, and the PPF's nets from the short form's DC and AC
solution there (`.ic`, without uic). The edge falls 60 LO periods in, at the peak of the Q
pair's tone whose sign is that of the pair's DC offset before the edge. There the Q difference
is largest, about 5 mV of offset and 1 mV of tone, and so is the step that the modulator's flip
puts on the mixers' inputs. The run fails when either pair's difference stands more than 5 % of
its tone off the solution over the 10 LO periods before the edge. The settled output after an
edge is the other run's output over its 10 periods before its own edge, with the short form's
sidebands of that data value taken out, folded onto one LO period (960 points), repeated, and
with the sidebands of the new data value put back at this run's tone phase. The figure is the
same rms ratio over the same window. Both edges in one run, as the plan has them, would need
the second edge at a peak of Q about a microsecond after the first, which costs more than the
two runs.

The figures are listed below: the long form at a 16th of a LO period (`signoff sim
signoff/bfsk_upconv.toml edge -D form=long`, commit f8a6bfa) and at a 48th (the same on the
uncommitted tree of commit cfc4e87, whose block is the same), and the short form (`signoff sim
signoff/bfsk_upconv.toml edge -D form=short`, the tree of this commit).

| corner | long, a 16th: 1 to 0 / 0 to 1 (dB) | long, a 48th | short | short less long (a 48th) |
|---|---|---|---|---|
| tt | -33.3 / -38.5 | -33.7 / -39.5 | -33.8 / -41.3 | -0.1 / -1.8 |
| slow hot | -35.6 / -40.2 | -35.5 / -41.7 | -34.7 / -42.1 | +0.8 / -0.4 |
| slow cold | -34.8 / -39.6 | -34.7 / -41.1 | -33.9 / -41.9 | +0.7 / -0.8 |
| fast hot | -31.8 / -35.9 | -32.0 / -36.1 | -32.0 / -37.4 | -0.0 / -1.3 |

Six of the eight edges lie within the comparison's 1 dB; the 0 to 1 edges at tt and fast_hot
read 1.8 dB and 1.3 dB cleaner in the short form. The long form moved by at most 1.5 dB from a
16th to a 48th, and its 0 to 1 figures each moved the same way, cleaner with the finer step.
Neither form has settled its step there. The short form run at a 48th as well (its edge runs
with their step changed, from Python outside the project's scripts, on the tree of the commit
that added the hand check of section 8.9; the check of the pairs before the edge loosened from
5 % to 50 % of the tone, as fast_hot's Q pair stood 9.5e-5 V off at a 48th, over the 5 %)
read the edges below, against the long form at the same step:

| corner | short, a 48th: 1 to 0 / 0 to 1 (dB) | long, a 48th | short less long |
|---|---|---|---|
| tt | -32.75 / -38.24 | -33.7 / -39.5 | +0.95 / +1.26 |
| slow hot | -34.18 / -41.41 | -35.5 / -41.7 | +1.32 / +0.29 |
| slow cold | -33.54 / -40.70 | -34.7 / -41.1 | +1.16 / +0.40 |
| fast hot | -30.79 / -37.24 | -32.0 / -36.1 | +1.21 / -1.14 |

From a 48th to a 96th the short form's 0 to 1 edge at tt moved by 3.1 dB and its 1 to 0 edge by
1.0 dB, so the figure needs the finer step in both forms, and the comparison stands open until
the long form is run at a 96th (about two and a half hours a corner). The stretch row's bound of
-20 is met everywhere under this reference (-32.0 dB at worst, -30.8 dB in the short form at a
48th). Three changes brought the short form there, each found on the tt runs:

- The reference. Rebuilt from its first 7 LO harmonics, as in the earlier form, the settled
  output stood only 29 dB and 31 dB under the run's own output before the edge, which set a
  floor near the figures (-30.2 dB and -28.5 dB then). Folded onto one period it stands 57 dB
  to 62 dB under.
- The start. Started from the free run's state, whose tone was held, a run settles for about
  50 LO periods: with its data held, its output stood 36 dB under the difference from its own
  periods folded up to period 15, and 50 dB up to period 60. The edges now fall at period 60
  (-37.5 dB and -41.1 dB at tt, against -36.9 dB and -35.5 dB at period 15).
- The peak. The Q pair's DC offset (-5.3 mV at data 1, +5.3 mV at data 0) adds to the tone's
  peak of its own sign and takes from the other. The long form's edges fall on the peaks of the
  offset's sign, and the short form's fell on positive peaks, which read the 1 to 0 edge, at a
  negative offset, 3.2 dB to 3.8 dB cleaner at every corner.

The step collapse of earlier revisions ("timestep too small" on a LO edge at slow_hot and
slow_cold) did not recur with the runs started from the free run's state and the LO periodic
from the start.

Every window of 100 LO periods (109 ns) that starts 7 ns or more after either edge reads under
-20 dB in the long form, so the error falls under -20 dB of the settled output within about
0.12 us of an edge. Orthogonal detection of tones 1 MHz apart needs bits of at least 1 us, so
this does not set the block's data rate.

`tests/edge.test` builds synthetic runs on the long form's grid. Each old tone decays
exponentially after its edge, and the figure is held to its closed form, 10 log(A^2 tau / (2 W)
(e^(-2 d / tau) - e^(-2 (d + W) / tau))), within 1 dB. Edges of 20 ns and 60 ns are tested in
both orders. A residue of -19.9 dB never settles and one of -20.1 dB settles at once. A
truncated, missing or garbled waveform, and a log without the edge times, each fail.

### 8.9 Hand check of H and Y

The plan asks for the short form's conversion H and load Y against a hand calculation at one
point, from 2/pi and 1/(4 f_LO C). The quantities are those of the I pair at tt, data 1,
against a differential step v_d of the pair (+v_d/2 on `ppf_ip`, -v_d/2 on `ppf_in`):
`y_i_ms`, the current into either output over v_d/2 (mean of the two outputs), and `h_i`, the
output's f_LO amplitude over v_d. `benches/sideband_short.py` prints both at every point.

The hand values (`benches/hand_hy.sp`) follow from a switched capacitor. With the LO running,
each RF node of a mixer is tied to each of its pair's outputs in turn and settles within every
half period, so each output gives 4 f_LO C_rf v_d/2. The modulator's switch is not in series
with it: the RF node and the modulator's output node settle through the switch with tau =
R_mod (C_mod + C_rf), about a quarter of the half period. The same settling rounds the RF
node's square wave, whose f_LO component is then 4/pi v_d / |1 + j 2 pi f_LO tau|, and the
driver turns that into the output with its gain in the top, g_drv. So Y_hand = 4 f_LO C_rf and
H_hand = 4/pi g_drv / |1 + j 2 pi f_LO tau|. The bench reads the elements from the extracted
top by AC runs at f_LO with the LO held (the I mixer's switches off, the Q mixer's held as in
half of its period, the PPF outputs held at 0.25 V): C_rf from AC currents into the I RF nodes
in antiphase, R_mod and C_mod the same way at the modulator's I outputs, g_drv from AC on the I
RF nodes. The project rows `hy_hand_y`, `hy_short_y`, `hy_hand_h` and `hy_short_h` and the goals
`hand_y_err_pct` and `hand_h_err_pct` hold the short form within 5 % of the hand values in
every `signoff run`. `tests/hand_hy.test` runs the bench on a stand-in of the top with known
elements: unequal capacitances of the two outputs in both orders read back their mean and the
hand values within 1e-4, a load twice as large reads twice the hand load, and a top without the
I RF nets, or with no gain, runs through and prints its refusal and no hand value, so the rows
fail; a whole stand-in is not refused. `tests/short_form.test`
holds `y_i_ms` and `h_i` on synthetic terms read either way round, and fails terms without a
load of four nets.

The figures are listed below (`signoff sim signoff/bfsk_upconv.toml hand_hy --corner tt` and
the short form's tt, data 1 point of the comparison, section 8.5, both on the tree of this
commit).

| element or figure | value |
|---|---|
| C_rf, the I RF nodes (mean of 225.7 fF and 248.8 fF) | 237.2 fF |
| R_mod, C_mod, the modulator's I outputs | 275.3 ohm, 247.7 fF |
| tau, and 1 / \|1 + j 2 pi f_LO tau\| | 133.5 ps, 0.793 |
| g_drv, the I pair's RF difference to the output in the top | 2.072 |
| Y_hand against the short form's `y_i_ms` | 0.8683 mS / 0.8678 mS, -0.05 % |
| H_hand against the short form's `h_i` | 2.093 / 1.995, -4.66 % |

Both hold within the plan's 5 %, H by a narrow margin: the settling model neglects the mixer's
own switch (136 ohm) and the LO's 50 ps edges. Probes outside the project's scripts, on the
extracted top of commit d4f2cd8 (two copies of the top stepped by +2.5 mV and -2.5 mV a side
on the I pair about the short form's origin, 150 LO periods from the operating point, the last
16 read), split the difference. With the PPF outputs held by ideal sources, each output drew
1161 ohm against the step (0.861 mS), the RF nodes' f_LO component was 0.779 of 4/pi (the
model's 0.793), the driver's gain in the running top 2.045 (the AC run's 2.072), and the
conversion 2.029. With the PPF behind 1 kohm, as the copies have it, they read 1141 ohm (0.877
mS, 1.0 % over the short form's 0.868 mS, with the PPF's own conductance and the probe's larger
step left in) and 1.999 (0.2 % over its 1.995). With the modulator's outputs also held by
ideal sources, the mixer alone drew 1086 ohm, 6 % under 1/(4 f_LO C_rf) = 1152 ohm, as the
mixer's own bench reads 4 % under its formula (section 5.3, the overlap of the LO's edges).

Two figures of the cells' benches do not carry over to the top, and the hand values use the
top's own. The mixer's bench loads each RF node with 147 fF and reads 1490 ohm; in the top the
I RF nodes carry 237 fF, mainly from the extracted top's wiring: 21 fF between `rf_ip` and
`rf_in`, which counts twice against a difference, and 24 fF and 43 fF from `rf_ip` and `rf_in`
to the Q pair's RF nets. So the load is 0.868 mS an output, not the 1/(277 + 1490) = 0.566 mS
that the cells' benches would give. And the driver's bench reads 3.03 (9.6 dB) from one pair's
RF difference to the outputs (its tt deck run by ngspice with the Q pair's AC at zero, outside
the project's scripts), half its 6.03 (15.6 dB) for both pairs, where the top gives 2.07,
3.3 dB less: the top's extraction puts 137 fF and 182 fF on `out_p` and `out_n` against 49 fF
and 44 fF in the driver cell, 92 fF of it between the two outputs (25 fF in the cell) and 75
fF from `out_n` to `tail` (11 fF in the cell). Both bear on the level budget that the stretch
row `output_level` asks for.

## 9. Specification

Every row of the specification is listed below with its figure at each corner. The figures
marked CI come from `signoff run signoff/bfsk_upconv.toml --only spec` at commit 4d5ad91, those
marked short form from the sideband bench's short form, which CI runs (section 8.6). Where a
row is judged at both data values, both are given as data 0 / data 1.

| row | bound | tt | slow_hot | slow_cold | fast_hot | run |
|---|---|---|---|---|---|---|
| `ppf_phase` (deg) | -3 .. 3 | -1.116 | -0.001 | -0.193 | +0.021 | CI |
| `ppf_phase_operating` (deg) | -3 .. 3 | -1.00 / -0.92 | -0.32 / +0.34 | -0.54 / +0.17 | +0.19 / +0.19 | short form, CI |
| `ppf_phase_mc` (deg, mean -/+ 3 sigma of 40 runs) | -6 .. 6 | -1.136 .. -1.095 | | | | CI |
| `sideband` (dB) | at least 25 | 33.89 / 34.34 | 34.92 / 34.42 | 34.41 / 34.94 | 34.61 / 34.52 | short form, CI |
| `static_current` (nA, worst state) | at most 1000 | 0.68 | 0.34 | 0.043 | 23.8 | CI |
| `area` (um2) | at most 80000 | 57244 | | | | CI |

Every binding row reads met. The short form's comparison with the long form holds every
sideband figure within its bound and misses the edge figure's 1 dB at two edges (sections 8.5
and 8.8), where neither form has settled its step; the stretch row holds a margin of 12 dB
over those differences. The stretch rows are listed below, from the same runs (section 8.8 for
the edges).

| stretch row | bound | tt | slow_hot | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| `area_stretch` (um2) | at most 40000 | 57244 | | | | missed |
| `output_level` (mV) | at least 10 | 2.16 | 1.37 | 1.64 | 2.62 | missed |
| `carrier_feedthrough` (dBc) | at most -20 | +17.7 | +17.8 | +17.8 | +17.6 | missed |
| `edge_settling` (dB of the settled output, 1 to 0 / 0 to 1) | at most -20 | -33.8 / -41.3 | -34.7 / -42.1 | -33.9 / -41.9 | -32.0 / -37.4 | met (short form; the long form at a 48th of a LO period reads -33.7 / -39.5, -35.5 / -41.7, -34.7 / -41.1, -32.0 / -36.1) |

The project's own rows (the modulator's, the mixer's and the driver's) and their figures are in
sections 4 to 6, and those of the hand check of H and Y in section 8.9. The ppf bench was also
run at the six corner crossings outside CI (section 3.5), as were the driver (section 6.4) and,
before the top's trunks were separated, the top with the LO held still (section 7.2).

## 10. Faults

The faults planted in copies of the project, and what catches each, are listed below.

| fault | change (its patch under `tests/faults/`) | caught by | run |
|---|---|---|---|
| F1 `ppf_half_resistor` | the output-stage resistor into `ppf_qn` halved, layout and schematic | row `ppf_phase`: -4.32 deg at tt | `signoff run signoff/bfsk_upconv.toml --only faults`, commit b367aa4 |
| F3 `guard_ring_deleted` | the tap diffusion of `mod_invn`'s ring removed, layout only | `make check-guards`, naming `bfsk_upconv/modulator/mod_invn` | the same run |
| F2 `mixer_iq_swap` | the mixers' I and Q inputs swapped, table and schematic | row `sideband`: -32.3 dB to -33.7 dB at every corner and data value in the short form | `bash .ci/run` on commit cfc4e87 (section 8.7) |

## 11. Studies

Two studies place the block against the thesis's own analyses. The sensitivity study (its own
datasheet) reproduces the amplitude and phase sensitivity of equation 3.8 and sets the block on
the image-ratio curve. The filter alone would allow 40 dB to 58 dB of rejection over the
corners, while the whole block gives about 34 dB, so the rejection is set after the filter.

![The block on the image-ratio curve](img/sensitivity_block.png)

The mismatch study (its own datasheet) runs 100 Monte Carlo runs of the extracted filter and
modulator at tt and at both slow corners beside a one-stage variant. Mismatch moves the phase
error by 0.007 deg to 0.009 deg (one sigma), and at tt an estimate from the kit's mismatch per
area gives the same sigma within 4 %. Over a shift of every wC of -30 % to +30 %, the two-stage
filter keeps at least 33.3 dB of rejection at tt and the one-stage variant 15.0 dB.

![Rejection over the shift of the RC product](img/mismatch_shift.png)

## 12. Figures and run times

`make datasheet` regenerates every figure of this datasheet and of the two studies that CI does
not: the PPF's nodal calculation, the corner crossings (`signoff/crossings.toml`), the full
sensitivity sweep with its plots and the mismatch study with its plots. `make sideband`
regenerates section 8 and the comparison record (section 8.4 gives its run time). The run times are in the README,
section Times.
