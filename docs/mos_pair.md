# mos_pair datasheet

The generator `mos_pair` (lib/errandtiles/mos_pair.tcl) draws a pair of sg13_lv_nmos or
sg13_lv_pmos devices with a common source: the fingers of both devices in one row, in a
common-centroid order, on shared diffusion where the order allows it (a drain region joins
fingers of one device only; elsewhere the diffusion breaks, in mirror pairs), a one-finger dummy on
its own diffusion at each end with every terminal on the bulk, and the cell's own tap ring (ptap
for nmos, ntap in n-well for pmos). Every source/drain strip runs on Metal1 down across all the
source/drain buses and every gate up across all the gate buses, so every finger has the same
wiring. Ports: `d_a g_a d_b g_b s b`.

## Reference cells (each device w=4u l=1u in 2 fingers of 2 um, ABBA, dummies)

Runs: `signoff sim signoff/primitives.toml nmos_match --corner tt --samples 0` (no mismatch) and
`--corner tt` (40 mismatch samples), the same for `pmos_match`, on the tree of commit 222c88f
("Item 3: mos_pair ..."), 2026-12-20. Both devices diode-connected at 10 uA, at tt, 27 C.

| figure | nmos_ref | pmos_ref |
|---|---|---|
| Vgs (Vsg) of device A, no mismatch | 361.4 mV | 586.6 mV |
| systematic offset, no mismatch | 1.1e-5 mV | 2.0e-9 mV |
| offset, 40 samples | -4.26 .. 4.83 mV, sigma 2.53 mV | -4.31 .. 3.11 mV, sigma 1.61 mV |
| mean -/+ 3 sigma (row bound) | -7.50 .. 7.68 mV (-10 .. 10) | -5.12 .. 4.52 mV (-8 .. 8) |
| area (signoff LVS figure) | 109.1 um2 | 140.7 um2 |

Both rows are met. The pmos cell is larger by its n-well around the ntap ring.

## Area against the kit's own drawing

`benches/kit_pair_area.tcl` (Magic 8.3.629, the kit's sg13g2::sg13_lv_nmos_draw and _pmos_draw,
w=2u a finger, 2 fingers, l=1u, guard ring on) gives 19.27 um2 a device for nmos and for pmos;
two such devices, each in its own ring, take 38.54 um2. nmos_ref takes 109.14 um2, 2.83 times as
much, and pmos_ref 140.71 um2, 3.65 times. What mos_pair adds: the two dummies, seven bus rows
(four source/drain, three gate) at 0.6 um pitch, and 0.6 um between the row, the buses and the
ring. The kit's two devices have neither a common centroid nor dummies.

## Checks on the gallery

- `make check-centroids` (checks/centroids.py) on the same tree: every common-centroid mos_pair
  and rppd_array cell passes (difference 0.0000 um in x and y); `nmos_aabb`, drawn with cc off,
  is reported with 1.7600 um between the centroids; `rppd_long`, one resistor, is not judged.
- Hand check (tests/handcalc.test, nmos-ratio): nmos_ratio, A 2 fingers and B 4 fingers of
  1 um x 0.5 um, at Vgs = 0.7 V and Vds = 0.6 V, extracted, tt: I_B / I_A = 2.000 against 2.0
  by width.
