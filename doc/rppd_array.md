# rppd_array datasheet

## 1. Design

The generator `rppd_array` (lib/errandtiles/rppd_array.tcl) draws one or more resistors, each a
chain of series rppd segments of one size, interleaved along one row in a common-centroid order.
A dummy segment stands at each end of the row, and the row sits inside the cell's own ptap ring,
which is the substrate net of every segment.

Each segment is a core of the kit's rppd PCell, drawn in KLayout and read into Magic with
`gds readonly true`. Only the PCell's GDS carries the EXTBlock layer over the body, without which
signoff's LVS does not see an rppd. The segments sit on one pitch, 0.36 um apart, so the EXTBlock
of neighbouring heads touches and merges (EXTB.b), and a resistor's centroid is the mean of its
slots. The ring's Activ stands 0.4 um from the array's EXTBlock, because EXTB.c asks 0.31 um from
EXTBlock to pSD and the ring's pSD reaches 0.03 um outside its Activ.

A resistor's segments chain from left to right, alternating between the top and bottom heads.
Every head gets the same connection: a Via1 on the head, a Metal2 stub across the ring and a Via2
onto a Metal3 track outside the ring, one track a net. Tracks of the top heads run above the ring
and tracks of the bottom heads below it, at 0.6 um pitch, and nets whose spans do not overlap share
a track row. The resistors' ports are labelled on their tracks and the bulk port on the ring.
The heads of the two dummies are joined on Metal1 to the ring, so they are shorted devices and the
subcircuit lists none.

## 2. Ports

The ports are listed below in the order of the subcircuit and of the symbol.

| port | net |
|---|---|
| `a1`, `a2` | first and last head of resistor A |
| `b1`, `b2`, ... | the same for resistor B and every further resistor |
| `bn` (the `bulk` key) | the ptap ring, the substrate of every segment and both ends of the dummies |

## 3. Parameters

Parameters are given as `key=value` on the command line or as `key value` pairs in a cell file
(cells/reference.tcl, cells/gallery.tcl). For example:

    bin/errandtiles rppd_array name=r1 w=1u l=10u resistors=2 segments=4 order=auto out=build/x

The keys are listed in the following table. Lengths take SI suffixes (`1u`, `1000n`) or plain
microns and must lie on the 5 nm grid. A value outside its range is an error that names the key and
the rule, and no file is written.

| key | default | range | meaning |
|---|---|---|---|
| `name` | required | lower-case letter, then letters, digits, `_` | cell name |
| `w` | required | 0.5 .. 100 um | width of a segment |
| `l` | required | 0.5 .. 1000 um | length of a segment |
| `resistors` | from `segments` | 1 .. 26 | number of resistors |
| `segments` | required | 1 .. 64 a count | one count for every resistor (with `resistors`), or one count a resistor (`4,4,2,4`) |
| `order` | `auto` | section 4 | placement of the segments |
| `cc` | 1 | 0, 1 | with 1, an order that is not common-centroid is refused |
| `dummies` | 1 | 0, 1 | the dummy segment at each end of the row |
| `ring` | 0.36 um | 0.3 .. 10 um | width of the ptap ring |
| `bulk` | `bn` | lower-case letter, then letters, digits, `_` | name of the substrate net and port |

The lower bound of `w` is the kit's rule Rppd.a and that of `l` is the least length of the kit's
rppd PCell. Resistors may have unequal segment counts, so that a planted fault that halves one
resistor still builds.

## 4. Order strings

An order is one row of capital letters, one a segment (A is the first resistor), such as
`ABBAABBA`. The dummies are not written in the order. A resistor's centroid is the mean of its
slots, and with `cc=1` every resistor's centroid must fall exactly on the middle of the row. An
order that fails is refused, and the error gives each resistor's centroid offset in slots.

With `order=auto` the generator takes a mirror-symmetric order where one exists, with the pairs
interleaved from the left in passes of alternating direction and an odd resistor in the middle.
When two or more counts are odd, it searches for a common-centroid order and gives up after 200000
tried placements. When no common-centroid order exists, `cc=1` is an error and `cc=0` accepts a
round-robin interleave.

## 5. rppd_ref (2 resistors x 4 segments of w=1u l=10u, dummies, order ABBAABBA)

The figures in this section and the next come from `bash .ci/run` on a fresh clone of commit
6b5c1a2, 2026-12-20. Within that run, row `rppd_match` of `signoff run signoff/primitives.toml` puts
each resistor of the extracted cell across the supply on its own, with `bn` at ground, and reads
R_A/R_B - 1 as I_B/I_A - 1 at tt with 40 mismatch samples.

The match and resistance figures of rppd_ref are given in the following table.

| figure | value |
|---|---|
| R_A/R_B - 1, 40 samples | -0.803 .. +1.037 %, sigma 0.412 % |
| mean -/+ 3 sigma (row `rppd_match`, bound -2 .. 2 %) | -1.261 .. +1.214 %, met |
| R_A and R_B at tt, no mismatch (tests/handcalc.test, rppd-ref-ra) | 10556.7 ohm each |
| area (signoff LVS figure `area_um2`) | 235.0 um2 |
| wiring capacitance, all nets (signoff pex figure `wiring_fF`) | 25.01 fF |

The drawn value of R_A is 4 x (260 ohm/sq x 10 squares + 2 x 35 ohm of head resistance) =
10680 ohm, and the extracted value lies 1.15 % below it. The kit widens the body twice. Its rppd
subcircuit passes W = w + 6 nm to the r3_cmc model (`weff` in resistors_mod.lib), and the model
adds its own width offset `xw` of 6 nm, so the squares are counted on 1.012 um. The hand value
is therefore 4 x (260 x 10 / 1.012 + 2 x 35) = 10556.68 ohm.

The terms between the drawn and the extracted R_A are given in the following table. They come
from tests/handcalc.test, rppd-ref-ra, at commit e38720a (2026-12-21), which reads R_A at 1.2 V
(10556.710 ohm) and at 1 mV (10556.680 ohm).

| term | kit parameter | effect on R_A |
|---|---|---|
| width offset of the rppd subcircuit | `weff` = w + 6 nm | -0.581 % |
| width offset of the model | `xw` = 6 nm | -0.574 % |
| bias dependence of the body at 1.2 V | `dfinf`, `dp`, `ecrit` | +0.0003 % |
| sum, and the extracted R_A against 10680 ohm | | -1.154 % |

No other term adds to R_A in this test. The heads add exactly 2 x 35 ohm, because rz =
rzspec / w takes the drawn width. The temperature coefficients (`tc1`, `tc2`, `tc1rc`) act only
away from the model's nominal 27 C, which is the test's temperature. The length is the drawn
10 um, as b = 0 and the model sets no length offset. Self-heating is off (sw_et = 0), and
res_typ applies no statistical offset. The extracted netlist passes the drawn w = 1u and
l = 10u and holds wiring capacitance only, no wiring resistance. R_A at 1 mV equals the hand
value to 0.0001 ohm.

The test holds R_A within 0.1 % of the hand value. A dropped or doubled segment, or a wrong w or
l, would move it by 25 % or more, and the loss of either width offset by 0.57 %.

## 6. Gallery

Every rppd_array cell of the gallery passes drc, lvs and pex in the same run. The centroid check
(`make check-centroids`, checks/centroids.py by rppd body area) passes every cell of two or more
resistors with 0.0000 um between the centroids, and `rppd_long`, one resistor, is not judged.
tests/generate.test, build-4424, builds counts 4,4,2,4 with a derived order, which gives four
resistors of 4, 4, 2 and 4 segments.

The gallery cells, their areas and their wiring capacitance are given in the following table.

| cell | parameters | area | wiring |
|---|---|---|---|
| rppd_ref | w 1u, l 10u, 2 x 4 segments | 235.0 um2 | 25.01 fF |
| rppd_min | w 0.5u, l 0.5u, 2 x 2 segments | 40.27 um2 | 4.017 fF |
| rppd_long | w 2u, l 100u, 1 x 1 segment | 906.9 um2 | 81.44 fF |
| rppd_r3 | w 1u, l 5u, 3 x 2 segments (ABCCBA) | 130.5 um2 | 13.80 fF |
| rppd_r4 | w 0.5u, l 4u, 4 x 4 segments, order ABCDDCBAABCDDCBA | 202.5 um2 | 27.88 fF |
| rppd_unequal | w 1u, l 5u, segments 4,4,2,4 | 286.2 um2 | 32.69 fF |
| rppd_odd | w 0.5u, l 2u, segments 3,3,3 (ABCBCACAB) | 95.73 um2 | 12.30 fF |
| rppd_auto | w 1u, l 2u, 2 x 6 segments | 153.7 um2 | 17.50 fF |
| rppd_given | w 1u, l 3u, 2 x 4 segments, order ABABBABA | 128.5 um2 | 13.76 fF |
| rppd_nodummy | w 1u, l 3u, 2 x 2 segments, no dummies | 55.35 um2 | 6.236 fF |
