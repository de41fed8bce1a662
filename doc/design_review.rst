Design review cases
===================

Cases from the second review of the plan that held when tried here. Each names the shortest run
that showed it, what it showed, and where the fix stands. The first review's findings and the
tests or runs that cover them are in ``docs/review.md``.

Case 1: a ring joined to ground only through the substrate
-----------------------------------------------------------

Magic joins every ptap ring to the substrate node, so a ring with no metal route to ``vss``
still extracts onto ``vss``. LVS, extraction and a guard-ring check that only looks for a closed
ring all pass, while on silicon that ring's local substrate is not held at ground and any current
it carries returns through the substrate.

Run: ``tests/cases/review/substrate_join.tcl`` (Magic 8.3.629, the kit's magicrc, two
``ring_small`` rings in one parent, one routed to a ``vss`` label in Metal1, one not routed).
The extraction merges the unrouted ring into ``vss``: ``merge "x2/sub" "x1/sub"``,
``merge "x1/sub" "sub!"``, ``merge "sub!" "vss"``.

Status: not built yet. The guard-ring check is item 11 of the order of work. Its row in
``signoff/pending`` (``check:guard_rings``) now carries the rule: trace every ptap ring to the
top's ``vss`` pin through metal and vias only, ignoring the substrate, and fail this case.

Case 2: the tone's common mode and amplitude are not fixed
----------------------------------------------------------

The tone pins are DC-coupled and the plan leaves their common mode to the source. That level
reaches the modulator and mixer switches through the PPF resistors. For an nmos switch at
slow_cold, a mid-supply common mode leaves too little gate drive.

Run: ``tests/cases/review/switch_ron_cm.sp`` (ngspice 45, mos_ss, -20 C, one sg13_lv_nmos
w=4u l=0.13u, gate at 1.08 V, bulk at 0). On-resistance: 351 ohm at a 0.2 V common mode,
1.36 kohm at 0.4 V, 162 kohm at 0.6 V. At mid-supply the switch is nearly off.

Status: not built yet. The mixer, the block and its sideband bench are items 7 to 10. Their rule
now stands in ``signoff/pending``: the tone's common-mode range and amplitude go into the pin
list before the switches are sized (``block:mixer``); every bench drives the stated amplitude; and
a row of the project's configuration runs the sideband bench at both ends of that range at
slow_cold (``bfsk_upconv:spec:sideband_tone_cm``).
