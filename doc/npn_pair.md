# npn_pair datasheet

## 1. Design

The generator `npn_pair` (lib/errandtiles/npn_pair.tcl) draws a matched pair of npn13G2. Each side
is one or more devices, and each device is a core of the kit's KLayout PCell npn13G2, read into
Magic with `gds readonly true` with its TEXT labels kept, by which the kit's DRC deck knows the
device. Magic's own npn generator is not used, as the kit's deck refuses its GDS. When a side has
two or more devices, the cores are arranged cross-quad on two rows. The array sits inside a ptap
ring, which sits inside an ntap ring in n-well.

A core's terminals were measured from the PCell. The emitter lies on a Metal2 pad over its emitter
windows, the collector on the top Metal1 strip and the base on the bottom one. Every terminal of
every device gets the same stub. The emitter pad takes a Via2. The collector strip (at its right
end) and the base strip (at its left end) take a Via1, a Metal2 pad and a Via2. From there Metal3
runs up (emitter, collector) or down (base) across all the Metal4 buses of the channel beside the
row, and a Via3 lands it on its own net's bus. Each channel holds four emitter and collector buses
above a row and two base buses below it. The buses of one net in several channels join on a Metal5
spine left of the array, where the ports are labelled.

## 2. Ports

The ports are listed below in the order of the subcircuit and of the symbol.

| emitters | ports |
|---|---|
| `split` | `c_a b_a e_a c_b b_b e_b sub nw` |
| `common` | `c_a b_a c_b b_b e sub nw` |

The nets behind the port names are given in the next table.

| port | net |
|---|---|
| `c_a`, `b_a`, `e_a` | collector, base and emitter of side A |
| `c_b`, `b_b`, `e_b` | the same for side B |
| `e` | the joined emitters of both sides (`emitters=common`) |
| `sub` | the ptap ring, the devices' substrate terminal |
| `nw` | the ntap ring and its n-well |

## 3. Parameters

Parameters are given as `key=value` on the command line or as `key value` pairs in a cell file
(cells/reference.tcl, cells/gallery.tcl). For example:

    bin/errandtiles npn_pair name=q1 nx=1 devices=2 emitters=split out=build/x

The keys are listed in the following table. A value outside its range is an error that names the
key and the rule, and no file is written.

| key | default | range | meaning |
|---|---|---|---|
| `name` | required | lower-case letter, then letters, digits, `_` | cell name |
| `nx` | 1 | 1 .. 10 | emitters side by side in each device (the PCell's Nx, with Ny 1) |
| `devices` | 1 | 1 .. 8 | devices a side |
| `order` | `auto` | section 4 | placement of the devices |
| `cc` | 1 | 0, 1 | with 1, an order that is not common-centroid is refused |
| `emitters` | `split` | `split`, `common` | one emitter port a side, or one for both |
| `ring` | 0.36 um | 0.3 .. 10 um | width of each of the two rings |

The range of `nx` is that of the kit's npn13G2 PCell. One device a side gives one row, `A B`,
which cannot be common-centroid, so it needs `cc=0`.

## 4. Order strings

With two or more devices a side, the grid has two rows of `devices` slots. An order is written row
by row from the top row, the rows separated by `/`, one capital letter a device (A and B are the
sides). An example is `ABBA/BAAB`. A side's centroid is the mean of its slots on equal pitches,
and with `cc=1` both centroids must fall exactly on the middle of the grid. An order that fails is
refused, and the error gives each side's centroid offset in slots. With `order=auto` the generator
takes a point-symmetric assignment, in which each slot and its point reflection hold the same side.

## 5. npn_ref (cross-quad, two Nx=1 devices a side, emitters split)

Runs: `signoff sim signoff/primitives.toml npn_match --corner tt --samples 0` (no mismatch) and
`--corner tt` (40 mismatch samples), on the tree of commit 718d003 ("Item 5: npn_pair ..."),
2026-12-20. Each side diode-connected at 100 uA, tt, 27 C.

The figures of npn_ref from these runs are given in the following table.

| figure | value |
|---|---|
| Vbe of side A, no mismatch | 770.35 mV |
| systematic offset Vbe_A - Vbe_B, no mismatch | -5.8e-12 mV |
| offset, 40 samples | -3.99 .. 7.76 mV, sigma 2.72 mV |
| mean -/+ 3 sigma (row `npn_match`, bound -13 .. 13 mV) | -7.21 .. 9.12 mV, met |
| area with the double ring (signoff LVS figure, same tree) | 567.9 um2 |
| wiring capacitance, all nets (signoff pex figure) | 55.6 fF |

The four cores take 4 x 6.70 um x 7.11 um = 190.5 um2 of their own frames (the PCell's pSD
frame). The rest is the channels, the spines and the two rings.

Two further checks cover the cell.

- Hand check (tests/handcalc.test, npn-ref-dvbe). With 20 uA into side A and 10 uA into side B,
  extracted, at tt, Vbe_A - Vbe_B = 18.49 mV against (kT/q) ln 2 = 17.93 mV, 0.56 mV apart (bound
  1 mV).
- Centroids (make check-centroids, checks/centroids.py by emitter window area). npn_ref,
  npn_nx2, npn_quad4, npn_ce, npn_ce4 and npn_split pass with 0.0000 um between the sides.
  npn_single (one device a side, cc off) is reported with 7.3000 um.

## 6. Gallery areas

The areas of the gallery cells, from the same signoff run, are given in the following table.

| cell | parameters | area |
|---|---|---|
| npn_single | nx 1, devices 1, cc 0 | 331.6 um2 |
| npn_nx2 | nx 2, devices 2 | 673.8 um2 |
| npn_quad4 | nx 1, devices 4 | 985.9 um2 |
| npn_ce | nx 1, devices 2, emitters common | 527.6 um2 |
| npn_ce4 | nx 1, devices 4, emitters common | 928.1 um2 |
| npn_split | nx 1, devices 2, order AB/BA | 567.9 um2 |
