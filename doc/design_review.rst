Design review findings
======================

Every finding of the plan's design review (DR1 to DR16, rounds 1 and 3) and both cases of the
second review of the plan are listed below with their severity, their fix and the test, run or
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
     - ``bash .ci/run`` timed on two cores, 344 s with the whole block (the README, section
       Times). The sideband runs on the extracted top take 22 to 30 minutes each on one core,
       far over the plan's 90 s, and the edge bench about an hour a corner. A B-source LO and a
       looser trtol cut a run to 8 and 18 minutes, but each moved the rejection by 2.8 dB or
       more (the up-converter's datasheet, section 8.2). So the 20 sideband runs and the 4 edge
       runs cannot fit CI and run in ``make sideband``; their rows stay in ``signoff/pending``
       (``bfsk_upconv:spec:sideband``, ``bench:edge`` and the rest). Open.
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
       tail's Vds 69 mV over its Vdsat at slow_cold, 67 mV at the worst crossing
       (``signoff run signoff/bfsk_upconv.toml`` and ``make datasheet``, commit d8ce19c).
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
       reference for both directions makes the other direction read about +3 dBc.
     - low
     - Each edge is placed at a peak of Q, and each direction is measured against its own settled
       segment.
     - ``benches/edge.sp`` places its edges at the peaks of the PPF's Q pair that the sideband
       bench measured at tt (569.5 ns after each 1 us at data 1, 462.5 ns at data 0), and
       ``benches/post/edge_fit.py`` compares each edge with its own copy 2 us on.
       ``tests/edge.test`` holds two edges of unequal settling, in both orders, to their closed
       forms within 1 dB (commit a9fc9c6). Outside CI the bench reads -31.8 dBc to -40.1 dBc at
       the four corners, the 1-to-0 edge always the worse by 4.1 dB to 4.6 dB (``signoff sim
       signoff/sideband.toml edge``, the up-converter's datasheet, section 8.7). In CI it waits
       on ``bench:edge``.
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
       Outside CI the sideband bench reads the PPF's error with the LO running at -0.95 deg and
       -0.88 deg at tt, 0.17 deg and 0.23 deg from the model's -1.12 deg, and at -0.24 deg and
       +0.43 deg at slow_hot, 0.24 deg and 0.43 deg from the model's -0.00 deg (commit 605ed47,
       the two runs' figures set side by side). Goals ``dr10_tt`` and ``dr10_slow_hot`` of ``signoff/sideband.toml``
       make the comparison in ``make sideband``; they have not run yet. In CI it waits for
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
       prints ``gain_db`` at every corner. The sideband bench, outside CI, reads 2.11 mV at tt
       (commit 605ed47), under S3's 10 mV; the up-converter's datasheet, section 6.3, says why.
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
       corner in project rows ``drv_tail_margin`` and ``drv_vce`` (69 mV and 0.389 V at worst,
       commit d8ce19c); the up-converter's datasheet, section 6.2, writes out the stack at
       slow_cold. The same figures in the sideband bench wait for ``block:bfsk_upconv``.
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
       tolerances held within 0.3 dB of two runs with tighter ones at tt (the up-converter's
       datasheet, section 8.2).
   * - DR16, a named corner crossing was missing
     - The specification asks for the shortest bench at ff, 85 C and 1.08 V, which the plan's
       crossings left out, so the corners could not count as closed.
     - medium
     - ff at 85 C and 1.08 V, with each set of passives, joins the crossings.
     - ``make datasheet`` runs the ppf bench at six crossings (``signoff/crossings.toml``), ff at
       85 C and 1.08 V with bcs and with wcs passives among them. Every one is within 0.25 deg;
       the up-converter's datasheet, section 3.5, lists them.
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
