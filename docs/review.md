# Design review: what answers each finding

The design review of the rhogate plan found eleven faults in it. Each row below gives the
test or run that answers a finding today, or the part of the library that will bring that
answer. A row says only what was run. "Open" means that nothing answers the finding yet.

| finding | failing case in short | answered by | state |
|---------|-----------------------|-------------|-------|
| O1 | unit and array had no well tie, so LU.a and floating bodies fail | rg_pmos_unit carries its own n-tap. Its drc, lvs and pex items pass in `signoff run signoff/rhogate.toml` (CI log). `tests/test_pmos_unit.py` finds the n-tap on the VDD net. The array's items come with the leg array. | unit answered, array open |
| O2 | the device-free ring and strap cannot pass analog LVS alone | rg_guard_ring is not listed in signoff/rhogate.toml. It is drawn in place inside rg_leg_array_k4, whose drc item passes in `signoff run signoff/rhogate.toml`, and `make layout-check` finds both rings closed there. The array's lvs item waits for its routing. | drc answered, lvs open |
| O3 | paper-form SNR curves do not meet at sigma = 1e1 | trend tests in closed form and at 1e5 samples, in the leakage study | open |
| O4 | CI built no views and never ran the table compare | `make views` before `signoff run` in CI, and the tran_table bench | open |
| O5 | a wrong but maximal LFSR tap escapes the period check | known-answer first period from seed 0001 in tests/cases, and the lfsr_tap fault | open |
| L1 | a single dummy check cannot catch both missing kinds | `make layout-check` tests the two kinds on their own: finger dummies at both ends of every PMOS active (read from the wiring) and an rg_edge_dummy instance beyond every border site (read by cell name). `tests/test_layout_check.py` removes one dummy finger of one unit, and one edge-dummy site, and each fails its own check. The faults no_finger_dummies and no_edge_dummies run in `signoff run signoff/rhogate.toml` (CI log). | answered |
| L2 | the period check could hang on a non-maximal tap mask | `make lfsr-check` stopping after 2^WIDTH + 1 clocks | open |
| L3 | the SNR trend rule had no numbers | rules fixed in the architecture before code, closed-form values in the study report | open |
| B1 | the array and the block were each far over one work item | the leg array is split into placement with drawn rows and dummies (rg_leg_array_k4 placed, DRC clean, 763.17 um2 in `signoff run`) and routing with LVS. The block's area figure comes with rhogate_k4. | split done, area open |
| B2 | the settling band was wrong for the smallest step | the settle bench with a per-corner band, and the recorded reltol run at ff | open |
| B3 | dummies could use up the leakage headroom | the drain-side dummy of rg_pmos_unit has its gate on VDD and both diffusions on VVDD, which `tests/test_pmos_unit.py` checks in the netlist and on the layout. The leak bench at ff with and without dummies comes with the benches. | layout answered, leakage figure open |
