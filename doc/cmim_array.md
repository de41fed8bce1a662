# cmim_array datasheet

## 1. Design

The generator `cmim_array` (lib/errandtiles/cmim_array.tcl) draws unit cap_cmim capacitors on a
grid, assigns the units to two or more capacitors in a common-centroid order, and rings the grid
with dummy units. A unit is drawn once a size by the kit's `sg13g2::cap_cmim_draw` (MIM between
Metal5 and TopMetal1) as a cell of its own, and every unit is placed on one pitch.

Every unit, the dummies included, has the same wiring. A channel runs below each row, and each
unit drops the same two stubs across the whole channel, its bottom plate on Metal5 and its top
plate on TopMetal1, then through TopVia1 on Metal5. In the channel each capacitor has one Metal4
track for its bottom plates and one Metal3 track for its top plates, across the whole row, and a
stub lands on its own capacitor's track only. Every unit of every capacitor therefore sees the
same stubs and the same tracks, and only the via positions differ.

The dummy net's two tracks, one in Metal4 and one in Metal3, sit at the two ends of each channel,
nearest the row's TopVia1 landings and nearest the plates of the row below, and take the coupling
there. The
capacitors' tracks follow in letter order on even rows and in reverse order on odd rows, so each
capacitor holds each place in the channel equally often. The tracks end on Metal5 spines, one a
net, where the ports are labelled. The bottom-plate spines stand left of the array and the
top-plate spines right of it, so no track crosses a spine of its own capacitor's other plate.

Dummy units have both plates on the net `dum`, so they are shorted devices and the subcircuit
lists none.

## 2. Ports

The ports are listed below in the order of the subcircuit and of the symbol.

| port | net |
|---|---|
| `a_t`, `a_b` | top plate (TopMetal1) and bottom plate (Metal5) of capacitor A |
| `b_t`, `b_b`, ... | the same for capacitor B and every further capacitor |
| `dum` | both plates of every dummy unit, present only when the cell has a dummy |

## 3. Parameters

Parameters are given as `key=value` on the command line or as `key value` pairs in a cell file
(cells/reference.tcl, cells/gallery.tcl). For example:

    bin/errandtiles cmim_array name=c1 w=10u l=10u units=4,4 rows=2 columns=4 out=build/x

The keys are listed in the following table. Lengths take SI suffixes (`1u`, `1000n`) or plain
microns. A value outside its range is an error that names the key and the rule, and no file is
written.

| key | default | range | meaning |
|---|---|---|---|
| `name` | required | lower-case letter, then letters, digits, `_` | cell name |
| `w`, `l` | required | 1.14 .. 1000 um, on a 10 nm step | width and length of one unit |
| `caps` | from `units` | 1 .. 26 | number of capacitors |
| `units` | required | 1 .. 256 a count | one count for every capacitor (with `caps`), or one count a capacitor (`1,2,4`) |
| `rows` | required | 1 .. 32 | rows of the grid, dummy ring not counted |
| `columns` | required | 1 .. 32 | columns of the grid, dummy ring not counted |
| `order` | `auto` | section 4 | placement of the units |
| `cc` | 1 | 0, 1 | with 1, an order that is not common-centroid is refused |
| `dummies` | 1 | 0, 1 | the ring of dummy units around the grid |

The kit's rules bound the unit. Its width must be 1.14 um or more (MIM.a), its area 1.3 um2 or more
(MIM.f) and 5625 um2 or less (MIM.g). The 1000 um bound of a side is a sanity bound only, as MIM.g
binds first. Unit sizes step by 10 nm so that a unit centred on its origin stays on the 5 nm grid.
The units of all capacitors must fit `rows` x `columns`, and slots left over hold dummies.

## 4. Order strings

An order is written row by row from the top row, the rows separated by `/`. Each unit is a
capital letter (A is the first capacitor), and `-` marks an empty slot, which holds a dummy unit.
An example is `ABAB/BABA`. The order must have `rows` rows of `columns` slots. A capacitor's
centroid is the mean of its slots on equal pitches, and with `cc=1` every centroid must fall
exactly on the middle of the grid. An order that fails is refused, and the error gives each
capacitor's centroid offset in slots.

With `order=auto` the generator takes a point-symmetric assignment, in which each slot and its
point reflection hold the same capacitor. Empty slots go first, to the corners, and an odd count
takes the middle slot. When no point-symmetric assignment exists (an odd count on an even grid, or
more than one odd count), every other grid is searched for a common-centroid one (`ABB-AAB` for
3,3 on one row of 7), and the search gives up after 200000 tried placements. When none is found,
`cc=1` is an error that says whether the search ended or gave up, and `cc=0` accepts a
round-robin assignment, row by row. A single capacitor has no second centroid to match, so any grid of it is accepted.

## 5. cmim_ref (2 capacitors x 4 units of 10u x 10u, dummy ring, order ABAB/BABA)

Figures of the extracted netlist at tt, 27 C. Runs: `signoff sim signoff/primitives.toml
cmim_match --corner tt --samples 0` (no mismatch) and `--corner tt` (40 mismatch samples), on the
tree of commit ffa75a2 ("Item 2: cmim_array ..."), 2026-12-20.

The capacitance and wiring figures of the two capacitors are given in the following table.

| figure | A | B |
|---|---|---|
| plate-to-plate capacitance (bench `cmim_match`, AC at 1 MHz) | 611.42 fF | 611.42 fF |
| of which wiring between the capacitor's own plates (extracted `Cw` top to bottom plate) | 5.021 fF | 5.021 fF |
| wiring of the top plate net to all other nets (`wire_a_t_ff`, `wire_b_t_ff`) | 95.89 fF | 94.04 fF |
| wiring of the bottom plate net to all other nets (`wire_a_b_ff`, `wire_b_b_ff`) | 108.43 fF | 113.84 fF |

The ratio figures from the same runs are as follows.

- Systematic ratio error C_A/C_B - 1, no mismatch: +8.2e-5 % (0.8 ppm).
- With mismatch (row `cmim_match`, bound -0.5 .. 0.5 %), 40 samples lie from -0.143 to +0.189 %,
  with a sigma of 0.077 %. Mean -/+ 3 sigma spans -0.213 to +0.250 %, so the row is met.

The plate-net wiring to other nets differs between A and B by 1.9 fF (top) and 5.4 fF (bottom),
because B's tracks run further, out to its spines. This wiring loads each plate to the other nets
and ground and does not enter the plate-to-plate ratio above. A PPF that drives the plates from a
source of finite impedance will see it, so the PPF is sized against the extracted netlist.

Two hand checks in tests/handcalc.test cover the cell.

- cmim-ref-ca: 4 x (1.5 fF/um2 x 100 um2 + 40 aF/um x 40 um) = 606.4 fF against the extracted
  611.42 fF, +0.83 %. The 5.02 fF of own-plate wiring is most of the difference.
- cmim-wiring, a second reading of the wiring. The bench's four plate-net figures equal the sums
  of the extracted netlist's wiring capacitors within 0.01 fF.

## 6. Unequal counts

`cmim_12` (units 1:2, BAB) and `cmim_21` (2:1, ABA) have 5u x 5u units and a dummy ring. The
larger over the smaller capacitor is 1.99230 and 1.99201 (tests/handcalc.test, cmim-both-orders,
same tree), so the two placements agree within 0.015 %. The 0.4 % short of 2 is in the wiring
between a capacitor's own plates. The extraction gives 1.000 fF for the one-unit capacitor and
1.697 fF for the two-unit one in cmim_12 (1.009 and 1.704 fF in cmim_21), so about 0.3 fF of it
does not scale with the unit count. Which part of the wiring that is was not traced.

## 7. Areas

The areas of the reference and gallery cells are given in the following table, from `signoff run
signoff/primitives.toml` on the same tree (LVS figure `area_um2`).

| cell | units | area |
|---|---|---|
| cmim_ref | 4,4 of 10u x 10u, 2 x 4, dummy ring | 5053 um2 |
| cmim_min | 2,2 of 1.14u x 1.15u, 2 x 2, dummy ring | 524 um2 |
| cmim_large | 2,2 of 30u x 30u, 2 x 2, no dummies | 4752 um2 |
| cmim_max | 1 of 75u x 75u, no dummies | 6238 um2 |
| cmim_c3 | 2,2,2 of 5u x 5u, 2 x 3, dummy ring | 2037 um2 |
| cmim_c4 | 4,4,4,4 of 3u x 2u, 4 x 4, dummy ring | 2361 um2 |
| cmim_124 | 1,2,4 of 5u x 5u, 3 x 3, dummy ring | 2543 um2 |
| cmim_nodummy | 2,2 of 4u x 4u, 2 x 2, no dummies | 280 um2 |
| cmim_auto | 6,6 of 4u x 4u, 3 x 4, dummy ring | 2100 um2 |
| cmim_given | 4,4 of 5u x 5u, ABBA/BAAB, dummy ring | 2124 um2 |
| cmim_12, cmim_21 | 1,2 and 2,1 of 5u x 5u, 1 x 3, dummy ring | 1349 um2 each |
