# mos_pair datasheet

The generator `mos_pair` (lib/errandtiles/mos_pair.tcl) draws a pair (mode pair) or a current
mirror (mode mirror) of sg13_lv_nmos or sg13_lv_pmos devices with a common source: the fingers in
one or more rows, in a common-centroid order, on shared diffusion where the order allows it (a drain region joins
fingers of one device only; elsewhere the diffusion breaks, in mirror pairs), a one-finger dummy on
its own diffusion at each end with every terminal on the bulk, and the cell's own tap ring (ptap
for nmos, ntap in n-well for pmos). Every source/drain strip runs on Metal1 down across all the
source/drain buses and every gate up across all the gate buses, so every finger has the same
wiring. Ports of a pair: `d_a g_a d_b g_b s b`; of a mirror: `d_a d_b ... s b`, the reference
A's gate joined to its drain inside the cell (a Metal3 spine from the gate bus to the d_a bus).

## Reference cells (each device w=4u l=1u in 2 fingers of 2 um, ABBA, dummies)

Runs: `signoff sim signoff/primitives.toml nmos_match --corner tt --samples 0` (no mismatch) and
`--corner tt` (40 mismatch samples), the same for `pmos_match`, on the tree of commit 680706f
("Item 4: mos_pair mirrors ..."), 2026-12-20. Both devices diode-connected at 10 uA, at tt, 27 C.

| figure | nmos_ref | pmos_ref |
|---|---|---|
| Vgs (Vsg) of device A, no mismatch | 361.4 mV | 586.6 mV |
| systematic offset, no mismatch | 1.1e-5 mV | 2.0e-9 mV |
| offset, 40 samples | -4.77 .. 8.15 mV, sigma 2.42 mV | -3.51 .. 3.02 mV, sigma 1.51 mV |
| mean -/+ 3 sigma (row bound) | -6.74 .. 7.79 mV (-10 .. 10) | -4.49 .. 4.59 mV (-8 .. 8) |
| area (signoff LVS figure) | 109.1 um2 | 140.7 um2 |

The same rows on commit 222c88f, before the mirrors, read -7.50 .. 7.68 mV and -5.12 .. 4.52 mV:
the two extractions number their devices apart, so the fixed seeds fall on other devices.

Both rows are met. The pmos cell is larger by its n-well around the ntap ring.

## Area against the kit's own drawing

`benches/kit_pair_area.tcl` (Magic 8.3.629, the kit's sg13g2::sg13_lv_nmos_draw and _pmos_draw,
w=2u a finger, 2 fingers, l=1u, guard ring on) writes one device of each type as GDS, and
`benches/kit_pair_area.py` measures it as signoff's LVS figure `area_um2` measures our cells (the
box of every drawn shape; tests/handcalc.test, kit-area, holds the two measures equal on
nmos_ref). Run on the tree of commit 85250e6 ("Kit-pair area: ..."):

| | one kit device in its ring | two kit devices, each in its ring | our cell | ratio |
|---|---|---|---|---|
| nmos | 14.66 um2 | 29.31 um2 | nmos_ref 109.14 um2 | 3.72 |
| pmos | 19.27 um2 | 38.54 um2 | pmos_ref 140.71 um2 | 3.65 |

What mos_pair adds: the two dummies, seven bus rows (four source/drain, three gate) at 0.6 um
pitch, and 0.6 um between the row, the buses and the ring. The kit's two devices have neither a
common centroid nor dummies, and no wiring between their terminals.

An earlier version of this table (commit 3416be5) took Magic's selection box of the kit device,
19.27 um2 for nmos, which holds the label boxes too; the measure above replaces it.

## Checks on the gallery

- `make check-centroids` (checks/centroids.py) on the same tree: every common-centroid mos_pair
  and rppd_array cell passes (difference 0.0000 um in x and y); `nmos_aabb`, drawn with cc off,
  is reported with 1.7600 um between the centroids; `rppd_long`, one resistor, is not judged.
- Hand check (tests/handcalc.test, nmos-ratio): nmos_ratio, A 2 fingers and B 4 fingers of
  1 um x 0.5 um, at Vgs = 0.7 V and Vds = 0.6 V, extracted, tt: I_B / I_A = 2.000 against 2.0
  by width.

## Mirrors

Gallery mirrors, nmos and pmos: 1:1, 1:2, 1:4, 2:3, a long l (4 um), two outputs (1:1:2); nmos
also 2:1 and 1:2 on two rows. Every one passes drc, lvs and pex and the centroid check
(`signoff run signoff/primitives.toml`, `make check-centroids`, commit 680706f).

Row `mirror_ratio` (the project's own, stretch, bound -1 .. 1 %): nmos_mir14, reference 2 fingers
and output 8 fingers of 2 um x 1 um, 10 uA into the reference, the output held at the reference's
drain voltage, extracted, no mismatch. `signoff sim signoff/primitives.toml mirror_ratio --corner
C --samples 0`, commit 680706f:

| corner | I_out / (4 I_ref) - 1 | reference Vds |
|---|---|---|
| tt | -0.00011 % | 361.4 mV |
| slow_hot | -0.00005 % | 384.8 mV |
| slow_cold | -0.00004 % | 425.8 mV |
| fast_hot | -0.00034 % | 293.1 mV |

At equal Vds the ratio is set by the drawn widths alone; these figures show that the extraction
gives the output four times the reference's width and nothing in the wiring between them. The
error that a circuit will see comes from mismatch and from the output's Vds, which this row does
not vary. Hand check (tests/handcalc.test, mirror-14): the same figure from our own ngspice run of
the extracted netlist, within 2 % of 4 at tt, printed at every corner; mirror-both-orders: the
ratio errors of nmos_mir12 and nmos_mir21 agree within 0.01 %.

Areas (LVS figure, same run): nmos_mir11 73.1 um2, nmos_mir12 98.8 um2, nmos_mir14 190.9 um2,
nmos_mir23 92.5 um2, nmos_mirlong 301.3 um2, nmos_mir112 120.8 um2, nmos_mir21 98.8 um2,
nmos_mir2row 160.0 um2; pmos_mir11 96.8 um2, pmos_mir12 134.8 um2, pmos_mir14 236.7 um2,
pmos_mir23 127.8 um2, pmos_mirlong 356.6 um2, pmos_mir112 160.0 um2.
