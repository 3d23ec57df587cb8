# Design review: what answers each finding

The design review of the rhogate plan found eleven faults in it. Each row below gives the
test or run that answers a finding today, or the part of the library that will bring that
answer. A row says only what was run. "Open" means that nothing answers the finding yet.

| finding | failing case in short | answered by | state |
|---------|-----------------------|-------------|-------|
| O1 | unit and array had no well tie, so LU.a and floating bodies fail | rg_pmos_unit carries its own n-tap, and rg_leg_array_k4 ties its n-well with its guard ring. The drc, lvs and pex items of both pass in `signoff run signoff/rhogate.toml` (CI log). `tests/test_pmos_unit.py` finds the unit's n-tap on the VDD net. | answered |
| O2 | the device-free ring and strap cannot pass analog LVS alone | rg_guard_ring and rg_rail_strap are not listed alone in signoff/rhogate.toml. Both are drawn in place inside rg_leg_array_k4, whose drc, lvs and pex items pass in `signoff run signoff/rhogate.toml`, and `make layout-check` finds both rings closed there. | answered for the array; the block brings the strap into rhogate_k4 |
| O3 | paper-form SNR curves do not meet at sigma = 1e1 | trend tests in closed form and at 1e5 samples, in the leakage study | open |
| O4 | CI built no views and never ran the table compare | `make check` runs `make views` before `signoff run`, and the [[rebuilt]] item compares views/lef/rhogate_k4.lef with the LEF just built (CI log). The tran_table bench and its table_agreement row come with the benches. | views answered, table compare open |
| O5 | a wrong but maximal LFSR tap escapes the period check | known-answer first period from seed 0001 in tests/cases, and the lfsr_tap fault | open |
| L1 | a single dummy check cannot catch both missing kinds | `make layout-check` tests the two kinds on their own: finger dummies at both ends of every PMOS active (read from the wiring) and an rg_edge_dummy instance beyond every border site (read by cell name). `tests/test_layout_check.py` removes one dummy finger of one unit, and one edge-dummy site, and each fails its own check. The faults no_finger_dummies and no_edge_dummies run in `signoff run signoff/rhogate.toml` (CI log). | answered |
| L2 | the period check could hang on a non-maximal tap mask | `make lfsr-check` stopping after 2^WIDTH + 1 clocks | open |
| L3 | the SNR trend rule had no numbers | rules fixed in the architecture before code, closed-form values in the study report | open |
| B1 | the array and the block were each far over one work item | the leg array was split into placement with drawn rows and dummies, then routing with LVS, and the block came after them. rg_leg_array_k4 measures 2392.9 um2 and rhogate_k4 16618.8 um2 in `signoff run signoff/rhogate.toml`, and the area row is met. | answered |
| B2 | the settling band was wrong for the smallest step | the settle bench with a per-corner band, and the recorded reltol run at ff | open |
| B3 | dummies could use up the leakage headroom | the drain-side dummy of rg_pmos_unit has its gate on VDD and both diffusions on VVDD, which `tests/test_pmos_unit.py` checks in the netlist and on the layout. The leak bench at ff with and without dummies comes with the benches. | layout answered, leakage figure open |
