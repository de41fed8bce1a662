# guard_ring datasheet

## 1. Design

The generator `guard_ring` (lib/errandtiles/guard_ring.tcl) draws closed tap rings around an
empty inner box, each ring's net a labelled port. A ptap ring is p+ Activ on the substrate, and an
ntap ring is n+ Activ in a ring of n-well. Two double rings are available, a ptap ring inside an
ntap ring and the reverse. The same drawing procedures draw the rings of every other generator, so
every device of the library sits in a ring of its own cell. The ring of `rppd_array` is a ptap
ring, that of `mos_pair` a ptap ring (nmos) or an ntap ring (pmos), and that of `npn_pair` the
ptap-inside-ntap double ring. The layout check that every device sits inside a closed ring of its
own cell, traced to its supply pin through metal and vias, is not written yet and stands in
`signoff/pending` as `check:guard_rings`.

Each ring is Activ over its whole width, covered by Metal1, with a contact strip 0.16 um wide
along the middle of the ring. The port label of the ring's net is placed in Metal1 on the middle of
the bottom side. The n-well of an ntap ring extends 0.31 um beyond its Activ on both edges (NW.e
asks 0.24 um). When the inner box is too small to leave an opening, the n-well covers the whole
box. In a double ring the two rings stand 0.7 um apart, Activ to Activ, which keeps each ring's
Activ 0.31 um or more from the n-well edge between them (NW.f asks 0.24 um to a ptap).

The outer size of a cell follows from these values. A single ptap ring measures the inner box plus
twice the ring width, and its pSD reaches another 0.03 um outside. An ntap ring adds its 0.31 um
of n-well on each side. The layout is written as Magic's `NAME.mag`, since the cell holds no kit
core.

## 2. Ports

The ports are the ring nets from the inside out, as given in the following table.

| type | rings, inside out | ports (defaults) |
|---|---|---|
| `p` | ptap | `sub` |
| `n` | ntap in n-well | `nw` |
| `pn` | ptap inside ntap | `sub nw` |
| `np` | ntap inside ptap | `nw sub` |

## 3. Parameters

Parameters are given as `key=value` on the command line or as `key value` pairs in a cell file
(cells/gallery.tcl). For example:

    bin/errandtiles guard_ring name=g1 type=p w=2u h=3u net=vss out=build/x

The keys are listed in the following table. Lengths take SI suffixes (`1u`, `1000n`) or plain
microns and must lie on the 5 nm grid. A value outside its range is an error that names the key and
the rule, and no file is written.

| key | default | range | meaning |
|---|---|---|---|
| `name` | required | lower-case letter, then letters, digits, `_` | cell name |
| `type` | `p` | `p`, `n`, `pn`, `np` | ring or rings, section 2 |
| `w`, `h` | required | 0.3 .. 1000 um | width and height of the inner box |
| `ring` | 0.36 um | 0.3 .. 10 um | width of each ring |
| `net` | `sub` (`nw` for type `n`) | a net name | net of a single ring, or of the ptap ring of a double ring |
| `nnet` | `nw` | a net name | net of the ntap ring of a double ring |

The least ring width of 0.3 um is the 0.16 um contact with 0.07 um of Activ on each side (Cnt.c).
A single ntap ring takes its net from `net`, and `nnet` is refused there. The two rings of a double
ring need two different nets.

## 4. Gallery

The figures in this section come from `bash .ci/run` on a fresh clone of commit 6b5c1a2,
2026-12-20. The six gallery rings pass the kit's DRC with no violation. signoff's lvs fails each of
them with "the schematic holds no device", since a lone tap ring has none, and `signoff/pending`
carries one `tool:` row a ring for it (`primitives:lvs:ring_small` and the others). The project's
stand-in, `make check-rings` (checks/ring_lvs.py), extracts each ring with Magic and passes all six
with no device on either side and the same ports as the subcircuit.

The gallery rings, their areas (signoff LVS figure `area_um2`) and their wiring capacitance
(signoff pex figure `wiring_fF`) are given in the following table.

| cell | parameters | ports | area | wiring |
|---|---|---|---|---|
| ring_small | type p, w 1u, h 1u | `sub` | 3.168 um2 | 0 fF |
| ring_wide | type p, w 20u, h 5u, ring 1u | `sub` | 155.7 um2 | 0 fF |
| ring_tall | type p, w 2u, h 30u, ring 0.3u, net vss | `vss` | 81.56 um2 | 0 fF |
| ring_n | type n, w 4u, h 3u | `nw` | 23.18 um2 | 0.844 fF |
| ring_pn | type pn, w 5u, h 4u | `sub nw` | 63.11 um2 | 2.243 fF |
| ring_np | type np, w 5u, h 4u, nnet vdd | `vdd sub` | 54.51 um2 | 1.616 fF |

Every area agrees with the outer size of section 1. For ring_small it is 1.78 um x 1.78 um, the
1 um inner box plus two rings of 0.36 um plus 0.03 um of pSD on each side.

tests/generate.test, build-ring, builds a ptap ring with `net=vss` and checks that it writes
`NAME.mag`, `NAME.spice` and `NAME.sym` and that `vss` is the one port.
