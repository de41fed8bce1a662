# npn_pair datasheet

The generator `npn_pair` (lib/errandtiles/npn_pair.tcl) draws a matched pair of npn13G2: each
device a core of the kit's KLayout PCell npn13G2 (read into Magic with `gds readonly true`, its
TEXT labels kept, by which the kit's DRC deck knows the device), arranged cross-quad on two rows
when a side has two or more devices, inside a ptap ring inside an ntap ring. Every terminal of
every device gets the same stub onto Metal4 buses in the channels beside its row; the buses of a
net join on a Metal5 spine. Ports: `c_a b_a e_a c_b b_b e_b sub nw`, or with a common emitter
`c_a b_a c_b b_b e sub nw`.

## npn_ref (cross-quad, two Nx=1 devices a side, emitters split)

Runs: `signoff sim signoff/primitives.toml npn_match --corner tt --samples 0` (no mismatch) and
`--corner tt` (40 mismatch samples), on the tree of commit 718d003 ("Item 5: npn_pair ..."),
2026-12-20. Each side diode-connected at 100 uA, tt, 27 C.

| figure | value |
|---|---|
| Vbe of side A, no mismatch | 770.35 mV |
| systematic offset Vbe_A - Vbe_B, no mismatch | -5.8e-12 mV |
| offset, 40 samples | -3.99 .. 7.76 mV, sigma 2.72 mV |
| mean -/+ 3 sigma (row `npn_match`, bound -13 .. 13 mV) | -7.21 .. 9.12 mV, met |
| area with the double ring (signoff LVS figure, same tree) | 567.9 um2 |
| wiring capacitance, all nets (signoff pex figure) | 55.6 fF |

The four cores take 4 x 6.70 um x 7.11 um = 190.5 um2 of their own frames (the PCell's pSD
frame); the rest is the channels (four emitter and collector buses above each row, two base
buses below), the spines and the two rings.

- Hand check (tests/handcalc.test, npn-ref-dvbe): with 20 uA into side A and 10 uA into side B,
  extracted, tt, Vbe_A - Vbe_B = 18.49 mV against (kT/q) ln 2 = 17.93 mV, 0.56 mV apart (bound
  1 mV).
- Centroids (make check-centroids, checks/centroids.py by emitter window area): npn_ref,
  npn_nx2, npn_quad4, npn_ce, npn_ce4 and npn_split pass with 0.0000 um between the sides;
  npn_single (one device a side, cc off) is reported with 7.3000 um.

## Gallery areas

From the same signoff run: npn_single 331.6 um2, npn_nx2 673.8 um2, npn_quad4 985.9 um2,
npn_ce 527.6 um2, npn_ce4 928.1 um2, npn_split 567.9 um2.
