# errandtiles

errandtiles is a Tcl library of Magic layout generators for the open IHP SG13G2 kit. It draws
small, matched analog primitives: interleaved rppd resistor arrays with dummies inside their own
ptap ring, cap_cmim unit arrays in common-centroid order with a dummy ring, common-centroid
sg13_lv_nmos and sg13_lv_pmos pairs and current mirrors with shorted dummies inside their own
tap ring, cross-quad npn13G2 pairs inside a double ring, and guard rings (ptap, ntap, and the
two double rings). From them it builds the quadrature BFSK up-converter of a 902-928 MHz
implant transmitter, cell by cell (`blocks/bfsk_upconv/`, datasheet `doc/bfsk_upconv.md`). Its
two-stage RC poly-phase filter, polarity-switch modulator, passive mixer and driver are signed
off as cells, and the whole block is laid out, DRC- and LVS-clean. Whatever is not built or not
met yet stands in `signoff/pending`.

## Commands

    make          draw every reference and gallery cell into build/cells, and the block's
                  cells into build/blocks
    make test     the tests, then sign-off; the last line is "N passed, N failed"

`make test` runs the Tcl tests (`tests/all.tcl`), the stand-in check of the ring cells
(`make check-rings`), the centroid check of the common-centroid cells (`make check-centroids`),
the guard-ring check of every primitive and of the whole block (`make check-guards`), the
short form of the sensitivity study (`make study-short`),
`signoff run signoff/primitives.toml` and `signoff run signoff/bfsk_upconv.toml`, then prints
`signoff/pending`. It fails when any test fails or when signoff ends in FAIL or ERROR. The
up-converter's sideband and edge benches run there in their short form by harmonic transfer,
with fault F2 (the up-converter's datasheet, sections 8.3 to 8.8); `-D form=none` leaves them
out of a `signoff run`.

`make datasheet` runs what the datasheets quote outside CI: the PPF's nodal calculation, the
ppf, driver and whole-block benches at the corner crossings (`signoff/crossings.toml`), and the
full sensitivity sweep and the mismatch study with their plots in doc/img (`make study-full`
and `make study-mismatch`, which need matplotlib and, for the rows they compare with, the
values of a `make test` run before them).
`make sideband` runs the long forms of the sideband and edge benches (`signoff sim
signoff/bfsk_upconv.toml sideband edge -D form=long`, each run over an hour of one core, an
edge run about an hour and a half) and the short forms at the same points, and writes their
comparison with the digest of the block's sources into `benches/short_form_record.json`. A
test fails CI when the block or either form has changed since, so every such change runs `make
sideband JOBS=N` again.

`make bench` draws the gallery in one Magic session and prints cells per second, and
`make clean` removes build/.

One cell by hand:

    bin/errandtiles rppd_array name=r1 w=1u l=10u resistors=2 segments=4 order=auto out=build/x
    bin/errandtiles cmim_array name=c1 w=10u l=10u units=4,4 rows=2 columns=4 out=build/x
    bin/errandtiles mos_pair name=m1 type=nmos w=2u l=1u fingers=2 order=auto out=build/x
    bin/errandtiles mos_pair name=m2 type=nmos mode=mirror ratio=1:4 w=2u l=1u fingers=2 out=build/x
    bin/errandtiles npn_pair name=q1 nx=1 devices=2 emitters=split out=build/x
    bin/errandtiles guard_ring name=g1 type=p w=2u h=3u net=vss out=build/x

It writes the layout (`NAME.gds`, or `NAME.mag` where no kit core is inside), the xschem symbol
`NAME.sym` and the subcircuit `NAME.spice`, all three or none. A bad parameter is an error that
names the key and the rule. Lengths take SI suffixes (`1u`, `1000n`) or plain microns (`1`).
The symbol carries the subcircuit in its `spice_sym_def`, so a schematic that places it
netlists to the cell's own devices and needs no `.include` of `NAME.spice`. In a parameter file,
a line that is not a Tcl list is an error naming the file and the line, a cell with a bad
parameter is an error naming the cell, and in either case nothing of the file is drawn.

A block cell is laid out from its connection table, after its primitives:

    bin/errandtiles --file blocks/bfsk_upconv/cells.tcl --block blocks/bfsk_upconv/ppf.table out=build/blocks

A table places each instance (`place INSTANCE CELL X Y`, one row) and lists each net on one line
(`net NAME [port] INSTANCE.PIN ...`). Every pin leaves its cell downwards to a channel below the
row, where the net has one Metal3 trunk. A pin on no net, a net or pin given twice, or a name
that is not there is an error naming the table's line, and nothing is drawn.

`make` also writes each block cell's xschem symbol, `build/blocks/NAME.sym`. It holds no
netlist, so xschem descends into the cell's schematic beside it. Its pins follow the `.subckt`
line that xschem writes from that schematic (`build/blocks/NAME.spice`), which is also the port
order of signoff's extraction, so a testbench that places the symbol runs unchanged on the
extracted cell. A netlist that is missing, whose first subcircuit is not the cell's, or whose
ports are not distinct plain names is an error naming the file, and no symbol is written.
`tests/block_sym.test` places every block symbol alone in xschem and runs it on the extracted
cell (the up-converter's datasheet, section 7.1).

Every generator has a datasheet in doc/ (`doc/rppd_array.md`, `doc/cmim_array.md`,
`doc/mos_pair.md`, `doc/npn_pair.md`, `doc/guard_ring.md`) with its design, ports, parameters and
measured figures. `doc/design_review.rst` lists the findings of the design reviews and what covers
each.

## Sign-off

Sign-off is the machine's `signoff` command (`signoff help`). It runs the kit's KLayout DRC,
Magic extraction with netgen LVS, parasitic extraction, and the project's benches on the
extracted netlists at the locked corners and mismatch. Only a last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`; no
release is cut while that list holds a row.

The specification is locked: `signoff/*.limits.toml` are copies of the shared lock
(`rsync -rl --exclude pending ../shared/lock/ .`), and `signoff run` compares them.

## Tools

Magic 8.3 with the kit's magicrc, netgen, KLayout (for the kit's PCells and its DRC deck),
ngspice 45 with the kit's OSDI models, xschem 3.4.7 with the kit's xschemrc, tclsh 8.6 with
tcltest, python3, GNU make, and `signoff`. `PDK_ROOT` must hold `ihp-sg13g2`. xschem in batch
needs `$HOME/.xschem` to exist. `.ci/run` installs by name what the image lacks and runs
`make test` with a private HOME that holds only an empty `.xschem`.

## Times

Measured on this machine (Intel Xeon at 2.0 GHz) limited to two cores with `taskset -c 0,1`, on
2026-12-20:

- `make` from an empty build/ at commit 91b0dca, on 2026-12-21: 35.7 s wall. Then
  `tclsh tests/all.tcl` (271 tests): 148.7 s wall, of which `tests/block_sym.test` (18 tests,
  `signoff extract` of the five block cells included) takes 15 s to 18 s.
- `bash .ci/run` in a fresh clone of commit c77004b (2272b32 below with this list's entry for
  it), on cores 0 and 1 with no other run on the machine, on 2026-12-22: 2658 s wall (44.3
  minutes), "498 passed, 0 failed", `signoff run signoff/bfsk_upconv.toml` spending 1326 s on
  the rows and 953 s on the faults.
- `bash .ci/run` in a fresh clone of commit 2272b32 (as 3bdf860 below, with the hand check of
  the short form's H and Y; 360 Tcl tests), on cores 0 and 1 while four long edge runs held
  four other cores, on 2026-12-22: 2989 s wall (49.8 minutes), "498 passed, 0 failed",
  `signoff run signoff/bfsk_upconv.toml` spending 1590 s on the rows and 909 s on the faults.
  The rows took 395 s longer than on commit 3bdf860 with one other run beside them.
- `bash .ci/run` in a fresh clone of commit 3bdf860 (as cfc4e87 below, the edge runs started 60
  LO periods before their edge; 352 Tcl tests), on cores 0 and 1 while a long sideband run
  held one other core for most of it, on 2026-12-21: 2501 s wall (41.7 minutes), "490 passed,
  0 failed", `signoff run signoff/bfsk_upconv.toml` spending 1195 s on the rows and 893 s on
  the faults.
- `bash .ci/run` in a fresh clone of commit cfc4e87 (71 cells and the whole block with the
  sideband and edge benches in their short form, twelve points and eight edge runs; 350 Tcl
  tests with the short form's, the ring, centroid and guard-ring checks, the sensitivity
  study's short form, `signoff run` of both configurations with faults F1, F2 and F3, F2's
  eight points replayed), on cores 0 and 1 while probe runs held up to three other cores in
  its first ten minutes, on 2026-12-21: 2549 s wall (42.5 minutes), "488 passed, 0 failed".
  In it `signoff run signoff/bfsk_upconv.toml` spent 1242 s on the rows and 957 s on the
  faults.
- `bash .ci/run` in a fresh clone of commit f8a6bfa (71 cells and the whole block, the sideband
  and edge benches left out as `form = "none"`; 334 Tcl tests with the short form's, the ring,
  centroid and guard-ring checks, the sensitivity study's short form, `signoff run` of both
  configurations with faults F1 and F3), on cores 0 and 1 while two sideband runs held two
  other cores, on 2026-12-21: 552 s wall, "472 passed, 0 failed".
- `bash .ci/run` in a fresh clone of commit a777f20 (71 cells and the whole block; 291 Tcl
  tests, the ring, centroid and guard-ring checks, the sensitivity study's short form, `signoff
  run` of both configurations with faults F1 and F3), on cores 0 and 1 while probe runs of the
  sideband bench held four other cores, on 2026-12-21: 498 s wall, "429 passed, 0 failed".
- `make datasheet` in the clone of `bash .ci/run` below, after its `make test`, pulled to commit
  3f8cacd: 425 s wall on cores 0 and 1, and the plots it wrote into doc/img equal the committed
  ones byte for byte.
- `bash .ci/run` in a fresh clone of commit af79c51 (68 cells and the whole block; 254 Tcl
  tests, the ring, centroid and guard-ring checks, the sensitivity study's short form,
  `signoff run` of both configurations with faults F1 and F3), on cores 0 and 1 while
  sideband runs held five other cores, on 2026-12-21: 594 s wall, "386 passed, 0 failed".
- `make datasheet` at commit 88efdc7 (the PPF's calculation, 18 crossing runs, the full
  sensitivity sweep of 130 points and the mismatch study's 303 runs), limited to
  cores 0 and 1 while sideband runs held four other cores, on 2026-12-21: 351 s wall.
- The sideband and edge benches' short form, `signoff sim signoff/bfsk_upconv.toml sideband
  edge -D form=short -j 6` on the uncommitted tree of commit cfc4e87 (twelve points and eight
  edge runs), with one or two other runs beside it on the eight cores, on 2026-12-21: 8.4
  minutes wall; a point took 2.1 minutes of one core and an edge run 2.3 to 2.4 minutes.
  `signoff run signoff/bfsk_upconv.toml -j 6` on the same tree, its clean sideband points kept
  from that run: 10.9 minutes wall, SIGNOFF PASS with faults F1, F2 and F3. The edge runs,
  later started 60 LO periods before their edge (274 periods), took 2.7 to 3.0 minutes of one
  core each with four side by side (`signoff sim ... edge -D form=short -j 4`).
- The same short form before commit cfc4e87 (six copies through RF chokes over 70 LO periods),
  `-j 3` with about twelve runs on the eight cores: 12 to 14 minutes wall a point.
- The edge bench's long form at a 48th of a LO period, `signoff sim signoff/bfsk_upconv.toml
  edge -D form=long -j 4` with about ten runs on the eight cores, on 2026-12-21: 73 to 77
  minutes a corner.
- One run of the sideband bench's long form as a plain ngspice deck at slow_cold, data 1, with
  about ten runs side by side on the eight cores, on 2026-12-21: 26 minutes with the steps held
  to a 48th of a LO period and 54 minutes at a 96th.
- One run of the sideband bench as a plain ngspice deck outside signoff, one core, tt, data 1,
  extracted top of commit f41a7b3 (2026-12-21): 29.1 minutes with the deck as committed; 17.8
  minutes with trtol 50 and 7.8 minutes with the LO as B-sources, both not kept because they
  moved the rejection (the up-converter's datasheet, section 8.2). On the top of commit
  605ed47, trtol 1 took 40.6 minutes and reltol 1e-4 46.7 minutes.
- One run of the sideband bench on the whole block at a 16th of a LO period (then
  `signoff/sideband.toml`, one data value, ngspice with KLU), commit f41a7b3: about 22 minutes
  of one core, two runs side by side on the eight cores; with six or eight side by side, 25 to
  30 minutes each.
- `bash .ci/run` in a fresh clone of commit 4188176 (68 cells, the four cells and the whole
  block; 179 Tcl tests, the checks, `signoff run` of both configurations): 344 s wall. Then
  `signoff run signoff/bfsk_upconv.toml` alone in the same clone, extraction of the top
  included: 133 s wall.
- `bash .ci/run` in a fresh clone of commit d8ce19c (68 cells and the ppf, modulator, mixer and
  driver cells; 179 Tcl tests, the checks, `signoff run` of both configurations): 289 s wall.
- `bash .ci/run` in a fresh clone of commit 5d7ccc6 (68 cells and the ppf, modulator and mixer
  cells; 179 Tcl tests, the ring and centroid checks, `signoff run` of both configurations with
  the mixer's transients, the static bench and fault F1): 285 s wall.
- `bash .ci/run` in a fresh clone of commit 9a213dc (68 cells and the ppf block; 173 Tcl tests,
  the ring and centroid checks, `signoff run` of both configurations with fault F1): 205 s wall.
- `bash .ci/run` in a fresh clone of commit b68014c (66 cells; 131 Tcl tests, the ring and
  centroid checks, `signoff run signoff/primitives.toml`): 185 s wall.
- `make` from an empty build/ (66 cells, one KLayout run for the 11 kit cores), commit 5880063:
  11.9 s wall.
- `signoff run signoff/primitives.toml` (66 cells: drc, lvs, pex; 5 mismatch rows of 40 runs
  and the mirror row at four corners), commit 142210c: 64.8 s wall.
- `make bench` (the 61 gallery cells, one Magic session), commit 5880063: 7.5 cells per second
  with an empty core cache (the kit's PCells drawn in KLayout first), 17.0 cells per second with
  the cores cached.
