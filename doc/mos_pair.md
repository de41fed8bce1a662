# mos_pair datasheet

## 1. Design

The generator `mos_pair` (lib/errandtiles/mos_pair.tcl) draws sg13_lv_nmos or sg13_lv_pmos devices
with a common source, either as a matched pair (mode `pair`) or as a current mirror (mode
`mirror`). The fingers lie in one or more rows in a common-centroid order, and the cell carries its
own tap ring, a ptap ring for nmos and an ntap ring in n-well for pmos. The ring is the bulk net.

The fingers share diffusion where the order allows it. A source region may join fingers of any
device, but a drain region joins fingers of one device only, so the diffusion is broken into
islands wherever the order asks otherwise. When the order reads the same both ways, the breaks are
placed in mirror-image pairs, which keeps the finger positions and the centroids where the order
puts them. Each island is drawn by the kit's `sg13g2::sg13_lv_nmos_draw` (or `_pmos_draw`) with
separate gates and the kit's guard ring off, as a cell of its own.

A one-finger dummy stands at each end of every row on its own diffusion, with gate, source and
drain on the bulk. netgen drops it as a shorted device, so the subcircuit lists no dummy. An empty
slot of the order is drawn as the same dummy.

Every source/drain contact strip runs on Metal1 down across all the source/drain buses of its row,
and every gate runs up across all the gate buses. The buses are Metal2, one a net, at 0.6 um pitch,
and Via1 lands each strip on its own net's bus. Every finger of every device therefore sees the
same wiring. Where a net has buses in more than one row, a Metal3 spine left of the rows joins
them. In a mirror the same kind of spine joins the gate bus to the `d_a` bus, which ties the
reference's gate to its drain inside the cell. The tap ring is tied to the bulk buses.

## 2. Ports

The ports are listed below in the order of the subcircuit and of the symbol.

| mode | ports |
|---|---|
| pair | `d_a g_a d_b g_b s b` |
| mirror | `d_a d_b ... s b` (one drain a device, reference first) |

The nets behind the port names are given in the next table.

| port | net |
|---|---|
| `d_a`, `d_b`, ... | drain of device A, B, ... (in a mirror, `d_a` is also the common gate) |
| `g_a`, `g_b` | gate of device A, B (pair only) |
| `s` | common source |
| `b` | bulk, the tap ring and every terminal of the dummies |

## 3. Parameters

Parameters are given as `key=value` on the command line or as `key value` pairs in a cell file
(cells/reference.tcl, cells/gallery.tcl). For example:

    bin/errandtiles mos_pair name=m1 type=nmos w=2u l=1u fingers=2 order=auto out=build/x
    bin/errandtiles mos_pair name=m2 type=nmos mode=mirror ratio=1:4 w=2u l=1u fingers=2 out=build/x

The keys are listed in the following table. Lengths take SI suffixes (`1u`, `1000n`) or plain
microns and must lie on the 5 nm grid, and `w` and `l` on a 10 nm step (section 9). A value
outside its range is an error that names the key and the rule, and no file is written.

| key | default | range | meaning |
|---|---|---|---|
| `name` | required | lower-case letter, then letters, digits, `_` | cell name |
| `type` | required | `nmos`, `pmos` | device |
| `mode` | `pair` | `pair`, `mirror` | matched pair or current mirror |
| `w` | required | 0.15 .. 10 um | width of one finger |
| `l` | required | 0.13 .. 10 um | gate length |
| `fingers` | 1 | 1 .. 64 a count | pair: one count for both devices or two counts (`2,4`); mirror: the fingers of one unit of the ratio |
| `ratio` | none | 2 to 8 integers of 1 or more | mirror only: the reference, then the outputs (`1:4`, `2:3`, `1:1:2`) |
| `rows` | 1 | 1 .. 16 | rows of fingers |
| `columns` | 0 | 0 .. 256 | slots a row; 0 takes the fewest that hold every finger |
| `order` | `auto` | section 4 | placement of the fingers |
| `cc` | 1 | 0, 1 | with 1, an order that is not common-centroid is refused |
| `dummies` | 1 | 0, 1 | the end dummies of every row |
| `ring` | 0.36 um | 0.3 .. 10 um | width of the tap ring |

The lower bounds of `w` and `l` are the kit's wmin and lmin of sg13_lv_nmos and sg13_lv_pmos. The
upper bounds are this generator's own. In a mirror each device gets its ratio units times
`fingers` fingers, so `ratio=1:4 fingers=2` gives the reference 2 fingers and the output 8.

## 4. Order strings

An order is written row by row from the top row, the rows separated by `/`. Each finger is a
capital letter (A is the first device), and `-` marks an empty slot, which holds a dummy. Examples
are `ABBA` and `ABBA/BAAB`. Every row has `columns` slots. A device's centroid is the mean of its
slots on equal pitches, and with `cc=1` every device's centroid must fall exactly on the middle of
the grid. An order that fails is refused, and the error gives each device's centroid offset in
slots.

With `order=auto` on one full row, the generator takes a mirror-symmetric order where one exists
(the pairs interleaved from the left in passes of alternating direction, an odd device in the
middle). Otherwise it searches for a common-centroid order. On two or more rows, or with empty
slots, it takes a point-symmetric assignment. When none of these is common-centroid, every other
grid is searched. With `cc=0` an order that is not common-centroid is accepted, and auto falls
back to a round-robin interleave.

Every order with `cc=1`, given or derived, is also held against the diffusion breaks, which move
fingers apart. An order that is common-centroid by slot but not once broken into islands (such as
`BBBAB/BABBB` for a 1:4 mirror of two-finger units on two rows) is refused when given. When
derived, it is replaced by one whose every row reads the same both ways, with each device's rows
balanced about the middle (`BBABB/BBABB`). Failing that, every common-centroid grid is searched,
point-symmetric ones first, for one that keeps its centroids once broken (`ABBB/BBBA` for a 1:3
mirror of two-finger units on two rows). A search gives up after 200000 tried placements, and its
error then says so. When no order exists, the error says whether one exists by slot, and offers an
order one column wider where the empty slots, drawn as dummies, make one.

## 5. Reference cells (each device w=4u l=1u in 2 fingers of 2 um, ABBA, dummies)

Runs: `signoff sim signoff/primitives.toml nmos_match --corner tt --samples 0` (no mismatch) and
`--corner tt` (40 mismatch samples), the same for `pmos_match`, on the tree of commit 680706f
("Item 4: mos_pair mirrors ..."), 2026-12-20. Both devices diode-connected at 10 uA, at tt, 27 C.

The figures of nmos_ref and pmos_ref from these runs are given in the following table.

| figure | nmos_ref | pmos_ref |
|---|---|---|
| Vgs (Vsg) of device A, no mismatch | 361.4 mV | 586.6 mV |
| systematic offset, no mismatch | 1.1e-5 mV | 2.0e-9 mV |
| offset, 40 samples | -4.77 .. 8.15 mV, sigma 2.42 mV | -3.51 .. 3.02 mV, sigma 1.51 mV |
| mean -/+ 3 sigma (row bound) | -6.74 .. 7.79 mV (-10 .. 10) | -4.49 .. 4.59 mV (-8 .. 8) |
| area (signoff LVS figure) | 109.1 um2 | 140.7 um2 |

Both rows are met. The pmos cell is larger by its n-well around the ntap ring.

The same rows on commit 222c88f, before the mirrors, read -7.50 .. 7.68 mV and -5.12 .. 4.52 mV.
The two extractions number their devices differently, so the fixed seeds fall on other devices.

## 6. Checks on the gallery

The two checks below ran on the tree of commit 222c88f ("Item 3: mos_pair ..."), before the
mirrors.

- `make check-centroids` (checks/centroids.py) on the same tree. Every common-centroid mos_pair
  and rppd_array cell passes, with a difference of 0.0000 um in x and y. `nmos_aabb`, drawn with
  cc off, is reported with 1.7600 um between the centroids, and `rppd_long`, one resistor, is not
  judged.
- Hand check (tests/handcalc.test, nmos-ratio). nmos_ratio, with A of 2 fingers and B of 4 fingers
  of 1 um x 0.5 um, extracted, at Vgs = 0.7 V, Vds = 0.6 V and tt, gives I_B / I_A = 2.000 against
  2.0 by width.

`bash .ci/run` on a fresh clone of commit 6b5c1a2, 2026-12-20, gives the same centroid results for
every mos_pair cell, the mirrors included, and the same I_B / I_A of nmos_ratio.

## 7. Mirrors

The gallery holds nmos and pmos mirrors of 1:1, 1:2, 1:4 and 2:3, a mirror of long l (4 um) and
one of two outputs (1:1:2), and nmos mirrors of 2:1 and of 1:2 on two rows. Every one passes drc,
lvs and pex and the centroid check (`signoff run signoff/primitives.toml`, `make
check-centroids`, commit 680706f).

The project's own row `mirror_ratio` (stretch, bound -1 .. 1 %) measures nmos_mir14, whose
reference has 2 fingers and whose output has 8 fingers of 2 um x 1 um. The reference takes 10 uA,
the output is held at the reference's drain voltage, and the netlist is extracted, with no
mismatch. Runs: `signoff sim signoff/primitives.toml mirror_ratio --corner C --samples 0`, commit
680706f.

The ratio error and the reference's drain voltage at each corner are given in the following table.

| corner | I_out / (4 I_ref) - 1 | reference Vds |
|---|---|---|
| tt | -0.00011 % | 361.4 mV |
| slow_hot | -0.00005 % | 384.8 mV |
| slow_cold | -0.00004 % | 425.8 mV |
| fast_hot | -0.00034 % | 293.1 mV |

At equal Vds the ratio is set by the drawn widths alone. These figures show that the extraction
gives the output four times the reference's width and nothing in the wiring between them. The
error that a circuit will see comes from mismatch and from the output's Vds, which this row does
not vary.

Two hand checks in tests/handcalc.test cover the mirrors. Mirror-14 takes the same figure from the
project's own ngspice run of the extracted netlist, holds it within 2 % of 4 at tt and prints it at
every corner. Mirror-both-orders holds the ratio errors of nmos_mir12 and nmos_mir21 within 0.01 %
of each other.

The areas of the gallery mirrors (LVS figure, same run) are given in the following table.

| cell | area | cell | area |
|---|---|---|---|
| nmos_mir11 | 73.1 um2 | pmos_mir11 | 96.8 um2 |
| nmos_mir12 | 98.8 um2 | pmos_mir12 | 134.8 um2 |
| nmos_mir14 | 190.9 um2 | pmos_mir14 | 236.7 um2 |
| nmos_mir23 | 92.5 um2 | pmos_mir23 | 127.8 um2 |
| nmos_mirlong | 301.3 um2 | pmos_mirlong | 356.6 um2 |
| nmos_mir112 | 120.8 um2 | pmos_mir112 | 160.0 um2 |
| nmos_mir21 | 98.8 um2 | | |
| nmos_mir2row | 160.0 um2 | | |

## 8. Area against the kit's own drawing

`benches/kit_pair_area.tcl` (Magic 8.3.629, the kit's sg13g2::sg13_lv_nmos_draw and _pmos_draw,
w=2u a finger, 2 fingers, l=1u, guard ring on) writes one device of each type as GDS, and
`benches/kit_pair_area.py` measures it as signoff's LVS figure `area_um2` measures our cells (the
box of every drawn shape, the two measures held equal on nmos_ref by tests/handcalc.test,
kit-area). Run on the tree of commit 85250e6 ("Kit-pair area: ...").

The areas of the kit's devices and of the reference cells are compared in the following table.

| | one kit device in its ring | two kit devices, each in its ring | our cell | ratio |
|---|---|---|---|---|
| nmos | 14.66 um2 | 29.31 um2 | nmos_ref 109.14 um2 | 3.72 |
| pmos | 19.27 um2 | 38.54 um2 | pmos_ref 140.71 um2 | 3.65 |

The difference is what mos_pair adds to the devices. It is made up of the two dummies, seven bus
rows (four source/drain and three gate) at 0.6 um pitch, and 0.6 um between the row, the buses
and the ring. The kit's two devices have neither a common centroid nor dummies, and no wiring
between their terminals.

An earlier version of this table (commit 3416be5) took Magic's selection box of the kit device,
19.27 um2 for nmos, which holds the label boxes too. The measure above replaces it.

## 9. Limits

The generator refuses a size that the kit's generator would draw other than as written, and
derives an order wherever a given one is accepted. The two cases below were found by drawing
cells from random parameters, and each is held by the tests named in the table that follows.

- The kit's `sg13_lv_nmos` and `sg13_lv_pmos` generators grow each gate by half of `w` and of `l`
  about its centre on Magic's 5 nm grid, so an odd multiple of 5 nm was drawn 5 nm larger than
  the netlist said. Six fingers of 0.245 um were written as w=1.47 um and drawn as 1.5 um, which
  signoff's lvs refused. An `l` of 0.755 um was drawn as 0.76 um and passed lvs, inside its 1 %
  tolerance. Both `w` and `l` must therefore lie on a 10 nm step. The gallery cells `nmos_narrow`
  (six fingers of 0.25 um x 0.75 um) and `pmos_narrow` (six of 0.17 um x 0.35 um) hold narrow
  fingers in `signoff run signoff/primitives.toml`.
- `order=auto` refused a 1:3 pmos mirror of two-finger units on two rows, for which the given
  order `ABBB/BBBA` was accepted and drawn. The derived orders then covered only the point-symmetric
  assignment and rows that read the same both ways. The search of every common-centroid grid now
  finds `ABBB/BBBA`, and the gallery cell `pmos_mir13row2` holds it in signoff's run. On one full row, counts of 3:3 have no common-centroid order. With columns 7,
  `ABB-AAB` is common-centroid by slot, but its islands move the centroids apart, and the error
  says both.

The tests that hold each limit are given in the following table.

| case | test | what it checks |
|---|---|---|
| `w` off the 10 nm step | tests/mos.test, error-wstep and error-lstep | 0.245 um and an `l` of 0.135 um are refused, naming the step and the drawn size |
| `w` on the step each side | tests/mos.test, narrow-below and narrow-above | six fingers of 0.24 um and of 0.25 um, written and drawn alike (GatPoly over Activ in the GDS) |
| 1:3 mirror on two rows | tests/usage.test, mirror-2row-13 and mirror-2row-13-build | auto derives `ABBB/BBBA` and draws it |
| every given order | tests/usage.test, auto-finds-every-given and auto-finds-every-given-3 | for every count of two devices on grids of up to 8 slots and of three devices on up to 6, with and without dummies, auto finds an order exactly when some given order parses |
| a given order that its islands break | tests/usage.test, explicit-islands | `BBBAB/BABBB` is refused at parse |
| 3:3 on one row | tests/mos.test, error-odd | the error names the full row and offers columns 7 by slot |
