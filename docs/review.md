# Design review findings and what covers them

The first review of the plan (the project's design review, findings DR1 to DR13) against the
test, run or item of the order of work that covers each. "Item N" is the plan's order of work
(architecture, section 10); a finding whose item is not built yet is open and its parts stand in
`signoff/pending`. The second review's cases are in `doc/design_review.rst`.

| finding | what it asks | covered by | state |
|---|---|---|---|
| DR1 CI past 60 minutes | a counted CI budget; the first tt sideband run timed | items 1 to 5: `bash .ci/run` timed on two cores, 185 s for the primitive library (README, section "Times"); the sideband timing is item 10 | open until item 10 |
| DR2 items that can't close their own rows | benches hold the cells their item builds | item 1: `rppd_match` runs on `rppd_ref` alone and passes in `signoff run signoff/primitives.toml`; later items close their own rows | met for item 1 |
| DR3 PPF area line | area plan of 34000 um2, S1 unmet until drawn | items 6 and 9 (`block:ppf`, `block:bfsk_upconv` in `signoff/pending`) | open |
| DR4 static current cancelling | sum of max(0, current delivered) | item 7 (`block:mixer` in `signoff/pending`) | open |
| DR5 `NAME:*` rows covered nothing | one pending row a failing item | item 1: `signoff/pending` lists `primitives:spec:cmim_match` ... `npn_match` one row each; `signoff run` ends OPEN on them and `signoff lock` passes | met |
| DR6 F1 broke the build or moved nothing | F1 halves an output-stage resistor; `rppd_array` takes unequal counts with a derived order | item 1: `tests/generate.test` build-4424 (counts 4 4 2 4, order auto), `tests/order.test` auto-1 and auto-2; gallery cell `rppd_unequal` passes drc, lvs and pex. F1 itself is item 6 (`fault:ppf_half_resistor`) | generator part met; F1 open |
| DR7 driver tail headroom at slow_cold | Vbe-replica bias; slow_cold a locked corner | item 8 (`block:driver`); the corner is in both locked limit files | open |
| DR8 guard-ring check masked by other rings | each cell's own closed ring of the right type | items 3 to 5 and 11; every `rppd_array` cell draws its own ptap ring and every `mos_pair` cell its own ptap (nmos) or ntap (pmos) ring, drc-clean in every gallery cell; every `npn_pair` cell draws its own double ring (ptap inside ntap) | open (`check:guard_rings`) |
| DR9 edge figure placement | each edge at a peak of Q, each direction its own reference | item 14 (`bench:edge`) | open |
| DR10 modulator in Q only | identical always-on gates in I; the `ppf` bench loaded by the mixers' operating impedance | items 6, 7 and 10 | open |
| DR11 MOS dummies were transistors | dummies on their own diffusion, tied to the bulk | item 3: `mos_pair` draws a one-finger dummy on its own diffusion at each end, gate, source and drain on the bulk; signoff's lvs matches every mos_pair cell with two devices (the dummies dropped as shorted) and the schematic lists none | met |
| DR12 T1 factor of 2 | plot against the I/Q error, closed-form checks | item 12 (`study:sensitivity_sweep`) | open |
| DR13 unplanned output level | PPF, coupling and driver input chosen by one hand calculation | item 6 (`block:ppf`) | open |
