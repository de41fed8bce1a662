Design review findings
======================

Every finding of the plan's design reviews (DR1 to DR25, rounds 1, 3, 4 and 5) and both cases
of the second review of the plan are listed below with their severity, their fix and the test, run or
open row of ``signoff/pending`` that covers them. Severity is high where a binding row or a
planted fault would pass wrongly or fail, medium where a figure or check is off but caught
elsewhere, and low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 27 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1, CI past 60 minutes
     - 24 transients at 915 MHz at an untimed 120 s each take 48 minutes on one core before DRC,
       LVS, PEX and the primitives.
     - medium
     - A counted CI budget, the edge bench as one transient a corner, the fewest points per LO
       period that a synthetic test allows, and the first tt sideband run timed once the block
       exists.
     - ``bash .ci/run`` timed on two cores (the README, section Times), with the sideband and
       edge benches in their short form and fault F2 replayed: 2501 s on commit 3bdf860, of
       which 1195 s on the rows and 893 s on the faults. The long form of the sideband bench
       takes over an hour of one core a run at the step it needs; the short form takes 2.1
       minutes of one core a point and 2.3 to 2.4 minutes an edge run (the up-converter's
       datasheet, section 8.4).
   * - DR2, items that could not close their own rows
     - B1, B2 and B4 were measured on the whole block, so the PPF item could hold them only to
       schematics and F1 could not be caught in its own item.
     - medium
     - Benches hold the cells their item builds, and the order of work has 14 items, each ending
       on a signoff run.
     - ``rppd_match`` runs on ``rppd_ref`` alone and passes in
       ``signoff run signoff/primitives.toml``. Later items close their own rows.
   * - DR3, PPF area line
     - The PPF's R and C with dummy and guard rings need about 34000 um2 against a 20000 um2 line,
       which puts the top at about 48000 um2, over S1.
     - medium
     - The area plan states 34000 um2 and names the way to about 20000 um2 (w=0.5u, one shared
       cap array). S1 stays unmet until the layout meets it.
     - The ppf cell, with w=0.5u rppd and no dummy units, measures 22375 um2 in
       ``signoff run signoff/bfsk_upconv.toml`` (project row ``ppf_area``, budget 25000 um2). The
       top and S1 are ``block:bfsk_upconv``.
   * - DR4, static current could cancel
     - At fast_hot with LO_I high, one LO pin sources gate current and the other sinks tunnelling
       current, so a signed sum cancels them and can fall below zero.
     - high
     - B4 is the sum of max(0, current delivered) over vdd_sw, data and the four LO sources,
       checked once against a hand sum of the kit's off-currents.
     - ``benches/static.sp`` sums max(0, current delivered) in all eight data and LO states, and
       row ``static_current`` passes at every corner (23.8 nA at fast_hot). Project row
       ``static_hand`` holds it within 0.7 % of the kit's devices alone at fast_hot
       (``signoff run signoff/bfsk_upconv.toml``, commit 5d7ccc6).
   * - DR5, ``NAME:*`` pending rows covered nothing
     - signoff ignores a row whose check is ``*``, so the unbuilt rows ``cmim_match`` to
       ``npn_match`` fail uncovered at the first item and CI fails.
     - high
     - The project's copy lists one row a failing item, a check-wide row only while nothing under
       it is built, and deletes a row in the commit that meets it.
     - Met at the first item, where ``signoff/pending`` listed ``primitives:spec:cmim_match`` to
       ``npn_match`` one row each, ``signoff run`` ended OPEN on them and ``signoff lock`` passed.
   * - DR6, F1 hardly moved the phase or broke the build
     - Halving a first-stage resistor moves B1 only from +1.41 to +1.13 deg at tt, and halving a
       segment count without a new order made the generator refuse the patched build.
     - high
     - F1 halves the output-stage resistor into ``ppf_qn`` (-4.2 deg at tt in the loaded filter,
       written in the patch; an I-side one moves the phase toward zero and would not be caught),
       and ``rppd_array`` accepts unequal resistors with a derived order.
     - tests/generate.test build-4424 (counts 4 4 2 4, order auto), tests/order.test auto-1 and
       auto-2, and the gallery cell ``rppd_unequal``, which passes drc, lvs and pex. F1 is caught
       by ``spec:ppf_phase`` in ``signoff run signoff/bfsk_upconv.toml``, and tests/ppf.test
       bench-halved reads -4.2 deg on the ideal twin.
   * - DR7, driver tail headroom at slow_cold
     - At ss, 1.08 V and -20 C, a corner that was not run, an rppd base divider leaves the tail
       about 35 mV of Vds, the mirror enters triode and the output collapses.
     - high
     - Base bias from a Vbe replica, slow_cold a locked corner in place of fast_cold, and the
       other crossings run in ``make datasheet``.
     - The driver's bases come from a Vbe replica, and project row ``drv_tail_margin`` holds the
       tail's Vds 67 mV over its Vdsat at slow_cold with the mirror redrawn in one row
       (``signoff run signoff/bfsk_upconv.toml``); before, 69 mV at slow_cold and 67 mV at the
       worst crossing (``make datasheet``, commit d8ce19c).
   * - DR8, guard-ring check masked by other rings
     - Deleting one ring of ``npn_pair``'s double ring leaves every emitter inside the other, and
       a block-wide ring would mask any deletion, so F3 could pass.
     - high
     - Every cell instance with devices holds its own closed ring of the required type (both for
       npn13G2), rings of other cells do not count, and F3 deletes the single ptap ring of an
       nmos pair whose substrate is tapped elsewhere.
     - ``checks/guard_rings.py`` (``make check-guards``, in ``make test``) counts only the rings
       that a device's own cell draws, a neighbour's, a parent's or a kit core's diffusion
       aside. It passes the 55 primitives with devices or rings and the 19 device cells of the
       whole block at commit b367aa4. ``tests/guard_rings.test`` fails a device inside a
       neighbour's ring (both orders of placement), a ring with a 5 nm gap, an ntap ring
       around nmos, and an npn13G2 with a ptap ring alone. Fault F3 deletes the ring of
       ``mod_invn`` alone and is caught (``signoff run signoff/bfsk_upconv.toml --only
       faults``, commit b367aa4).
   * - DR9, edge figure depended on the edge's place
     - An edge at a zero of Q reads near perfect and one at a peak reads worst, and one settled
       reference for both directions makes the other direction read about +3 dB.
     - low
     - Each edge is placed at a peak of Q, and each direction is measured against its own settled
       segment.
     - ``benches/edge.sp`` places its edges at the peaks of the PPF's Q pair that the sideband
       bench measured at tt (569.5 ns after each 1 us at data 1, 462.5 ns at data 0), and
       ``benches/post/edge_fit.py`` compares each edge with its own copy 2 us on.
       ``tests/edge.test`` holds two edges of unequal settling, in both orders, to their closed
       forms within 1 dB (commit a9fc9c6). Outside CI the long form reads -31.8 dB to -40.2 dB of
       the settled output at the four corners, the 1-to-0 edge always the worse by 4.1 dB to 5.2
       dB (``signoff sim signoff/bfsk_upconv.toml edge -D form=long``, the up-converter's
       datasheet, section 8.8).
       The short form, which CI runs, places each edge at the peak of Q, from its own solution,
       whose sign is that of the Q pair's DC offset: on the other peak the 1-to-0 edge read 3.2
       dB to 3.8 dB cleaner (``tests/short_form.test`` peak-negative and peak-positive; section
       8.8).
   * - DR10, modulator in the Q path only
     - With the LO running, a gate of R_on in Q only turns the I/Q phase by about 5 deg and drops
       rejection from 38 dB to 26-31 dB, while an AC bench with the LO frozen reads +1.4 deg
       whatever R_on is.
     - high
     - Identical always-on gates in the I path, and the ``ppf`` bench loaded with the mixers'
       operating input impedance, held within 0.5 deg of the new locked row B1o.
     - The modulator cell holds the same switch cells on both pairs, and the ppf bench with the
       PPF and the modulator extracted reads the I/Q error at the modulator's outputs within
       0.0015 deg of itself at data 0 and 1 (``signoff run signoff/bfsk_upconv.toml``, commit
       6571a20). The load model takes the mixers' measured input resistance (row ``rin_model``).
       Outside CI the short form of the sideband bench reads the PPF's error with the LO running
       at -0.99 deg and -0.91 deg at tt (data 0 and 1), 0.13 deg and 0.21 deg from the model's
       -1.12 deg, and at -0.31 deg and +0.34 deg at slow_hot, 0.31 deg and 0.34 deg from the
       model's -0.00 deg (``signoff sim signoff/bfsk_upconv.toml sideband -D form=short``, the
       up-converter's datasheet, section 8.6). Goals ``dr10_tt`` and ``dr10_slow_hot`` of
       ``signoff/sideband_short.toml`` make the comparison in ``signoff run -D form=short``,
       which was not run at this commit. In CI it waits for
       ``bfsk_upconv:spec:ppf_phase_operating``.
   * - DR11, MOS dummies were transistors
     - In ABBA with 2 fingers a side the row ends on A's drain, so a dummy gate beyond it is an
       off transistor that netgen keeps, and LVS fails or only A's drain carries the extra junction.
     - high
     - Dummies on their own diffusion with every terminal on the bulk, so that netgen drops them
       as shorted.
     - Met. ``mos_pair`` draws a one-finger dummy on its own diffusion at each end, and signoff's
       lvs matches every ``mos_pair`` cell with the dummies dropped and none in the schematic.
   * - DR12, T1 hid a factor of 2
     - Equation 3.8 puts -dphi on one term and +dphi on the other, so on a dphi axis B1's 3 deg of
       I/Q error reads as 6 deg.
     - low
     - T1 is plotted against the I/Q error and checked against the closed form (0.541 V at 45 deg,
       1.00 V at 90 deg, 1.41 V at 180 deg) and against tan(dphi) (-31.6 dB at 3 deg).
     - ``make study-short`` in ``make test`` and ``make study-full`` (130 points within 1 % and
       0.2 dB, commit 4d5ad91). ``tests/sensitivity.test`` fails a point that lost the factor
       of 2 in its label, its V_ERR or its image ratio. The sensitivity study's datasheet,
       section 4, states where the thesis's text departs from its equations.
   * - DR13, output level nobody planned
     - A PPF of about 250 kohm driving the mixers' 2.7 kohm operating load loses about 35-39 dB,
       so the wanted tone at the driver can fall under S3's 10 mV.
     - medium
     - The PPF impedance, coupling capacitance and driver input are chosen together by a written
       hand calculation before the PPF is drawn, and S3 records the result.
     - The calculation in the up-converter's datasheet (section 3.2): -36.9 dB into the 2989 ohm
       load, about 1.8 mV of wanted tone at the driver, so the driver needs 15 dB. The ppf bench
       prints ``gain_db`` at every corner. The sideband bench, outside CI, reads 2.17 mV at tt
       in its short form, under S3's 10 mV; the up-converter's datasheet, section 6.3, says why.
   * - DR14, Vbe replica left the tail no headroom
     - A replica on vss leaves the tail about 24 mV of Vds at slow_cold, a stacked one needs about
       1.43 V from a 1.08 V supply, and B3 still reads about 38 dB.
     - high
     - The replica's emitter sits on an rppd carrying a current derived from the reference, and
       the sideband bench prints the tail's Vds margin and the pair's Vbc, held by binding rows of
       the project's own at every corner.
     - The replica's emitter sits on 3.42 kohm, fed from vdd through 0.98 kohm rather than by a
       current taken from the reference, because the 60 mV that its feed has at slow_cold holds no
       current source; its current spreads by 2.3 over the corners. The driver bench
       holds the tail margin (at least 50 mV) and every npn13G2's Vce (at least 0.3 V) at every
       corner in project rows ``drv_tail_margin`` and ``drv_vce`` (67 mV and 0.380 V at worst
       with the mirror redrawn in one row); the up-converter's datasheet, section 6.2, writes out the stack at
       slow_cold. With the LO running, the short form of the sideband bench reads the tail
       margin at 67 mV and Vbc at 0.369 V at worst (project rows ``sb_tail_margin`` and
       ``sb_vbc`` of ``signoff/sideband_short.toml``, outside CI).
   * - DR15, LO images fold onto the sidebands
     - At 3 points an LO period the square LO's 5th and 7th images fold onto 914.5 MHz, so B3
       cannot tell pass from fail near 25 dB.
     - high
     - The synthetic test uses the same square LO with its images, and the points per LO period
       are a multiple of 4 and at least 16, so images fold only onto the wanted bin.
     - tests/tone_fit.test builds its cases from the same square LO (50 ps edges) commutating
       I and Q, images included, at 16 points a LO period: 24.9 dB and 25.1 dB of rejection read
       back to 0.01 dB at both senses, and a 12-point file is refused. The bench itself runs only
       in ``make sideband`` (``bfsk_upconv:spec:sideband``). Its figures at the default
       tolerances held within 0.3 dB of two runs with tighter ones at tt, but the simulator's
       step moved them by up to 1.55 dB from a 16th to a 48th of a LO period, so the bench now
       steps at a 96th (the up-converter's datasheet, section 8.2).
   * - DR16, a named corner crossing was missing
     - The specification asks for the shortest bench at ff, 85 C and 1.08 V, which the plan's
       crossings left out, so the corners could not count as closed.
     - medium
     - ff at 85 C and 1.08 V, with each set of passives, joins the crossings.
     - ``make datasheet`` runs the ppf bench at six crossings (``signoff/crossings.toml``), ff at
       85 C and 1.08 V with bcs and with wcs passives among them. Every one is within 0.25 deg;
       the up-converter's datasheet, section 3.5, lists them.
   * - DR17, F2 unseen where the forced nets sit past the swapped wires
     - With the forced nets on the mixers' side of the wires that F2 swaps, H and A come out as
       for the good block and ``spec:sideband`` passes at all 8 points.
     - high
     - The short form forces the ``ppf_*`` nets, so the modulator and every wire to the mixers
       lie inside what it measures, and a test traces the PPF's Q pair in the extracted top.
     - ``tests/short_form.test`` f2-clean and f2-swapped extract the top and the copy with F2
       built and trace the PPF's Q pair through the modulator to its mixer's LO pins: the clean
       top joins it to the mixer of ``lo_ip`` and ``lo_in`` and the F2 copy to that of
       ``lo_qp`` and ``lo_qn``. The finding names the clean case the other way round; in this
       block the I mixer takes the LO's Q phase, as equation 3.7 asks (the up-converter's
       datasheet, section 5.1). Fault F2 is declared with the short form
       (``signoff/sideband_short.toml``) and replayed in CI with the short form (section 8.7).
   * - DR18, CI count under the plan's own run rate
     - At 5.5 to 7.5 minutes of one core a microsecond the short runs, the edges and F2's
       replay on one core came to about 58 minutes on two cores before installs and B2's runs.
     - high
     - Every run counted at its measured time, both edges of a corner from one short form,
       the driver's tail mirror drawn with fewer gate stripes, and the first tt run timed.
     - The tail mirror is one 10 um gate a unit in one row (``drv_mir``), which takes the
       block from 130 to 103 MOS devices; the driver passes drc, lvs and pex. The copies were
       cut from 70 LO periods to 16 by feeding them through 1 kohm and starting them from the
       free run's state, and a point now takes 2.1 minutes of one core (the up-converter's
       datasheet, sections 8.3 and 8.4). The edges run as two runs a corner, not one: a second
       edge at a peak of Q would come about a microsecond after the first. The timed
       ``bash .ci/run`` is in the README, section Times.
   * - DR19, ideal sources on the mixer inputs leave out the modulator's switch
     - At slow_cold and 0.35 V the switch is about 700 ohm, and H from the mixer inputs reads
       ``wanted_mv`` 1.5 dB high and 17 deg off.
     - medium
     - Steps at the ``ppf_*`` nets with the modulator at the run's data value, the PPF solved
       alone with Y, and both common-mode ends at slow_cold in the comparison.
     - ``benches/post/harmonic.py`` forces the ``ppf_*`` nets of the whole extracted top, and
       the comparison with the long form (the up-converter's datasheet, section 8.5) holds
       ``wanted_mv`` within its 0.2 dB.
   * - DR20, H's accuracy beside a carrier 7.7 times the wanted tone
     - Near 25 dB an error of about 8e-4 in H_Q, ngspice's default reltol, can put the rejection
       on either side of the row.
     - medium
     - Each pair at +dV and -dV, H from the difference and the carrier from the mean, and the
       figure fails when the last two windows disagree by more than 2e-4 of the carrier.
     - The four difference copies run side by side in a Hadamard pattern, and the figure fails
       when the carrier or any copy's step moves by more than 2e-4 of the carrier between the
       last two windows of 4 LO periods (an even count, which a 15 uV component at half the
       LO's frequency at fast_hot needs); ``tests/short_form.test`` change-* reads changes of
       1.9e-4 and 2.1e-4 in the carrier and in a step, and consistency-under and -over pass and
       fail them. The simulator's step was found to matter more than its tolerances: at
       slow_cold, data 1 the short form read 37.01, 36.30, 35.03 and 34.99 dB at a 16th, 48th,
       96th and 192nd of a LO period, so it runs at a 96th (the up-converter's datasheet,
       section 8.2).
   * - DR21, comparison not tied to what CI signs off
     - A later cell change could move the short form's error past its bounds while CI passes on
       a stale comparison, and the carrier and the edge reference left out the pumped DC and
       the LO harmonics.
     - medium
     - A record of the comparison with a digest of the block's sources, failed in CI when
       stale; the offsets solved from the pumped current; the common-mode ends, the carrier
       and the edge figure in the comparison; the edge reference with the LO-periodic output.
     - ``benches/post/compare_forms.py`` writes ``benches/short_form_record.json`` with the
       digest of the block's tables and cells, the generators and both forms, and
       ``tests/short_form.test`` record-digest fails when it is stale (record-stale fails an
       older record and a missing one). The offsets come from the solve with P and Y and
       match the long form's within 0.02 mV at the points read (section 8.5). The record holds
       102 of 104 comparisons within their bounds: every sideband figure at the twelve points,
       with the long form settled 4 us, and six of the eight edge figures; two edge figures
       miss their 1 dB by 0.3 dB and 0.8 dB, where neither form has settled its step (sections
       8.5 and 8.8). Open.
   * - DR22, ideal sources on the ``ppf_*`` nets short the ripple there
     - On ideal sources Y read 5 % high, A 0.4 dB low and the rejection 0.51 dB low at tt, data 1.
     - high
     - Each source reaches its net through 1 kohm, with the PPF connected behind it, and the
       fit takes the nets' measured levels. RF chokes (2 uH in parallel with 3 kohm) kept more
       of the PPF's impedance but rang with the nets' capacitance for about 60 LO periods.
     - ``benches/post/harmonic.py`` (``copies_netlist``). At tt, data 1 the sources alone read
       the rejection 0.9 dB low, the chokes 0.04 dB and 1 kohm 0.14 dB high against the long
       form (the up-converter's datasheet, section 8.3); the comparison at twelve points holds
       the rejection within 0.28 dB (section 8.5).
   * - DR23, floating RF nets at the operating point kick the driver's bases
     - With every LO switch off at t = 0 the bases settle in 16 ns to 19 ns and move H by 1e-2
       over the first 100 ns.
     - medium
     - Every net of the top but the PPF's starts from the free run's state at a whole LO
       period, with the LO periodic from the run's start.
     - ``benches/post/harmonic.py`` (``carried_nets``, ``free_deck``, ``copies_netlist``);
       ``tests/short_form.test`` nets-* and lo-*. The copies' window change is 1.1e-5 to
       1.0e-4 at all twelve points after 16 LO periods, 0.35 V at slow_cold included (the
       up-converter's datasheet, section 8.6).
   * - DR24, averages of the forcing currents from a resampled grid
     - Resampled at 16 points a LO period the currents read 2.9 uA of common-mode current that
       the long form does not have.
     - medium
     - Currents, levels and harmonics integrated on the simulator's own time points over whole
       LO periods.
     - The sources' currents, the nets' levels and the output's harmonics are integrated by the
       trapezoid rule on the simulator's own points over windows that start an eighth of a
       period after a LO edge (``benches/post/harmonic.py``). ngspice's ``meas ... AVG``
       differed from that by up to 0.3 % on a current with its switching spikes in the window,
       and its echo prints six digits, which moved the phase error by 0.04 deg (the
       up-converter's datasheet, section 8.3).
   * - DR25, Y without its common-mode columns
     - At fast_hot, data 0 the PPF solved with Y's differential columns alone read the rejection
       0.57 dB high.
     - medium
     - Two copies with common-mode steps give Y's common-mode columns.
     - Copies ``ci`` and ``cq`` hold one pair's common mode 1 mV up; ``tests/short_form.test``
       transfer-copies recovers all four columns of a known load (section 8.3).
   * - Case 1, ring grounded only through the substrate
     - Magic joins every ptap ring to the substrate node, so a ring with no metal route to
       ``vss`` still extracts onto ``vss`` and passes LVS, extraction and a closed-ring check.
     - high
     - The guard-ring check traces every ptap ring to the top's ``vss`` pin through metal and vias
       only, ignoring the substrate, and fails this case.
     - Shown by tests/cases/review/substrate_join.tcl (Magic 8.3.629, two ``ring_small`` rings,
       one unrouted, merged into ``vss``). Test ``substrate-join`` of
       ``tests/guard_rings.test`` runs it: the extraction still holds one port, ``vss``, and
       the guard-ring check fails the unrouted ring on its strap, through metal alone, and
       passes the routed one (commit b367aa4).
   * - Case 2, tone common mode and amplitude not fixed
     - The DC-coupled tone pins leave the common mode to the source, and at slow_cold an nmos
       switch gated at 1.08 V has 351 ohm at a 0.2 V common mode, 1.36 kohm at 0.4 V and
       162 kohm at 0.6 V.
     - high
     - The tone's common-mode range and amplitude go into the pin list before the switches are
       sized, every bench drives the stated amplitude, and a row runs the sideband bench at both
       ends of the range at slow_cold.
     - Shown by tests/cases/review/switch_ron_cm.sp (ngspice 45, mos_ss, -20 C, one sg13_lv_nmos
       w=4u l=0.13u). The pin table of the up-converter's datasheet holds the range and the
       amplitude, the benches drive them, project row ``mod_ron`` measures the modulator's switch
       at both ends (994 ohm at slow_cold and 0.35 V) and ``mixer_cm_gain`` the mixer's gain
       (0.53 dB apart at slow_cold), commit 5d7ccc6. The sideband row is
       ``bfsk_upconv:spec:sideband_tone_cm``.
