# cmim_array datasheet

The generator `cmim_array` (lib/errandtiles/cmim_array.tcl) draws unit cap_cmim capacitors on a
grid in a common-centroid order, ringed by dummy units, with the same stubs for every unit and
one Metal4 track (bottom plates) and one Metal3 track (top plates) a capacitor in the channel
below each row. Bottom-plate spines stand left of the array, top-plate spines right of it, so
no track crosses a spine of its own capacitor's other plate, and the dummies' tracks, doubled in
Metal3 and Metal4, shield both ends of every channel.

## cmim_ref (2 capacitors x 4 units of 10u x 10u, dummy ring, order ABAB/BABA)

Figures of the extracted netlist at tt, 27 C. Runs: `signoff sim signoff/primitives.toml
cmim_match --corner tt --samples 0` (no mismatch) and `--corner tt` (40 mismatch samples), on the
tree of commit ffa75a2 ("Item 2: cmim_array ..."), 2026-12-20.

| figure | A | B |
|---|---|---|
| plate-to-plate capacitance (bench `cmim_match`, AC at 1 MHz) | 611.42 fF | 611.42 fF |
| of which wiring between the capacitor's own plates (extracted `Cw` top to bottom plate) | 5.021 fF | 5.021 fF |
| wiring of the top plate net to all other nets (`wire_a_t_ff`, `wire_b_t_ff`) | 95.89 fF | 94.04 fF |
| wiring of the bottom plate net to all other nets (`wire_a_b_ff`, `wire_b_b_ff`) | 108.43 fF | 113.84 fF |

- Systematic ratio error C_A/C_B - 1, no mismatch: +8.2e-5 % (0.8 ppm).
- With mismatch (row `cmim_match`, bound -0.5 .. 0.5 %): 40 samples from -0.143 to +0.189 %,
  sigma 0.077 %; mean -/+ 3 sigma from -0.213 to +0.250 %. Met.
- The plate-net wiring to other nets differs by 1.9 fF (top) and 5.4 fF (bottom) between A and B:
  B's tracks run further, out to its spines. It loads each plate to the other nets and ground, and
  does not enter the plate-to-plate ratio above. A PPF that drives the plates from a source of
  finite impedance sees it; the PPF item sizes against the extracted netlist.
- Hand check (tests/handcalc.test, cmim-ref-ca): 4 x (1.5 fF/um2 x 100 um2 + 40 aF/um x 40 um) =
  606.4 fF against the extracted 611.42 fF, +0.83 %; the 5.02 fF of own-plate wiring is most of the
  difference.
- Second reading of the wiring (tests/handcalc.test, cmim-wiring): the bench's four plate-net
  figures equal the sums of the extracted netlist's wiring capacitors within 0.01 fF.

## Unequal counts

`cmim_12` (units 1:2, BAB) and `cmim_21` (2:1, ABA), 5u x 5u units with a dummy ring: the larger
over the smaller capacitor is 1.99230 and 1.99201 (tests/handcalc.test, cmim-both-orders, same
tree); the two placements agree within 0.015 %. The 0.4 % short of 2 is in the wiring between a
capacitor's own plates: the extraction gives 1.000 fF for the one-unit capacitor and 1.697 fF for
the two-unit one in cmim_12 (1.009 and 1.704 fF in cmim_21), so about 0.3 fF of it does not scale
with the unit count. Which part of the wiring that is was not traced.

## Areas

From `signoff run signoff/primitives.toml` on the same tree (LVS figure `area_um2`):
cmim_ref 5053 um2, cmim_min 524 um2, cmim_large 4752 um2, cmim_max 6238 um2, cmim_c3 2037 um2,
cmim_c4 2361 um2, cmim_124 2543 um2, cmim_nodummy 280 um2, cmim_auto 2100 um2,
cmim_given 2124 um2, cmim_12 and cmim_21 1349 um2.
