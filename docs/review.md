# Design review: what answers each finding

The design review of the rhogate plan found eleven faults in it in its first round (O1 to O5,
L1 to L3, B1 to B3), and five more in its second round on the benches, the LFSR, the leakage
study, the views and the CI budget (N1 to N5), and five in its third round (R1 to R5, below). Each row below gives the test or run that answers
a finding today, or the part of the library that will bring that answer. A row says only what was run. "Open" means that nothing answers the finding yet.

| finding | failing case in short | answered by | state |
|---------|-----------------------|-------------|-------|
| O1 | unit and array had no well tie, so LU.a and floating bodies fail | rg_pmos_unit carries its own n-tap, and rg_leg_array_k4 ties its n-well with its guard ring. The drc, lvs and pex items of both pass in `signoff run signoff/rhogate.toml` (CI log). `tests/test_pmos_unit.py` finds the unit's n-tap on the VDD net. | answered |
| O2 | the device-free ring and strap cannot pass analog LVS alone | rg_guard_ring and rg_rail_strap are not listed alone in signoff/rhogate.toml. Both are drawn in place inside rg_leg_array_k4, whose drc, lvs and pex items pass in `signoff run signoff/rhogate.toml`, and `make layout-check` finds both rings closed there. | answered for the array; the block brings the strap into rhogate_k4 |
| O3 | paper-form SNR curves do not meet at sigma = 1e1 | The paper form uses one step s for every k, fixed from the k = 4 extracted table by the plan's formula before any code: s = 0.0572229 from the cond bench's tt table (rhogate/model/leakage.py, paper_step). On that table the closed form gives max/min over k = 2..6 of 1.011133 at sigma = 1e1, and SNR falling from 488.51 to 1.78985 at sigma = 1e-3: both rules met. `make snr-full` at 1e7 samples gives 1.011320 and the same fall (docs/leakage-study.md). tests/test_leakage.py holds both rules on the closed form of the committed tt table, and each rule just past its limit. | answered |
| O4 | CI built no views and never ran the table compare | `make check` runs `make views` before `signoff run`, and the [[rebuilt]] item compares views/lef/rhogate_k4.lef with the LEF just built. The tran_table bench is a [[bench]] of signoff/rhogate.toml whose post script prints dg_max_lsb, judged by the project's own row table_agreement (at most 0.25 LSB, tt). In `bash .ci/run` of 2026-12-20 on commit 6fb5c3d (the 2-core stand-in) the row read dg_max_lsb = 0.000158 LSB at tt (code 8) and was met, and the LEF was rebuilt and compared; the datasheet lists the row. | answered |
| O5 | a wrong but maximal LFSR tap escapes the period check | tests/cases/lfsr_known_answer.txt writes out the first period from seed 0001, derived from the recurrence. `tests/test_lfsr.py` plants x^4 + x + 1 (4'b1001) in copies of the RTL: `make lfsr-check` passes its period and balance checks on it, and the RTL in Icarus, the Python model and the generated XSPICE subcircuit in ngspice each fail the known answer with "FAIL sequence" (pytest of 2026-12-20). The lfsr_tap fault (taps (4, 2), period 6) was caught by `make lfsr-check` saying "FAIL period" in `signoff run signoff/rhogate.toml --only faults` of 2026-12-20 (the LFSR page). | answered |
| L1 | a single dummy check cannot catch both missing kinds | `make layout-check` tests the two kinds on their own: finger dummies at both ends of every PMOS active (read from the wiring) and an rg_edge_dummy instance beyond every border site (read by cell name). `tests/test_layout_check.py` removes one dummy finger of one unit, and one edge-dummy site, and each fails its own check. The faults no_finger_dummies and no_edge_dummies run in `signoff run signoff/rhogate.toml` (CI log). | answered |
| L2 | the period check could hang on a non-maximal tap mask | `make lfsr-check` clocks the RTL in a loop bounded by count, at most 2^WIDTH + 1 clocks (17). `tests/test_lfsr.py` runs it on copies of the RTL with the bit-reversed mask 4'b0011 and the single-tap masks 4'b0100 and 4'b0001: each run ends and fails "FAIL period: the seed 0001 has not come back within 17 clocks"; the model's sweep stops after the same count and reports the same (pytest of 2026-12-20). | answered |
| L3 | the SNR trend rule had no numbers | The rules are the plan's, written before code: "falls" is SNR(k+1) < SNR(k) for k = 2..5 at sigma = 1e-3, "meet" is max/min over k at sigma = 1e1 at most 1.10 (rhogate/model/leakage.py, falls and meet, with tests just past each limit and with unequal values in both orders). The report of `make snr-study` (CI) and `make snr-full` prints each rule's verdict with the SNR of every k at both ends of the grid, closed form and sampled; docs/leakage-study.md gives them. The literal form's "falls" is not met, as the plan predicted; it stays as a listed miss. | answered |
| B1 | the array and the block were each far over one work item | the leg array was split into placement with drawn rows and dummies, then routing with LVS, and the block came after them. rg_leg_array_k4 measures 2392.9 um2 and rhogate_k4 16799 um2 (with the 67 um decap tiles) in `signoff run signoff/rhogate.toml` of 2026-12-19, and the area row is met. | answered |
| B2 | the settling band was wrong for the smallest step | The settle bench's post script takes each step's band as 1% of its own |V_final - V_initial|, with V_final the mean of the last 10 ns of the period: 1.05 uV (15 -> 14 at ff) to 43 uV (0 -> 15 at ss), and fails a step under 10 uV, whose band would be under the deck's vntol of 0.1 uV (tests/test_settle_measure.py). The deck holds vntol = 0.1 uV and a largest step of 20 ps. `make settle-convergence` of 2026-12-20 ran the short form at tt, ss and ff under six settings from reltol 1e-3 with 100 ps steps to reltol 1e-7 with 10 ps: no step's t_settle moved more than 0.073 ns against the tightest, and at ff 0.072 ns between reltol 1e-3 and 1e-6 (docs/benches.md, section settle). The bench prints the worst step and its codes. | answered |
| B3 | dummies could use up the leakage headroom | the drain-side dummy of rg_pmos_unit has its gate on VDD and both diffusions on VVDD, which `tests/test_pmos_unit.py` checks in the netlist and on the layout. On the schematic, `make sizing` of 2026-12-19 gives an off current at ff and 27 C of 41.0 nA as drawn, 40.2 nA without finger dummies and 80.8 nA with the drain-side dummy's outer diffusion on VDD (docs/sizing.md, section "Finger dummies at the drawn unit"). On the extracted block the leak bench gives 40.7 nA at ff and 27 C in `signoff run signoff/rhogate.toml` of 2026-12-19, 59.3 nA under the stretch row's 100 nA (docs/benches.md). The sizing study keeps the unit at W = 1 um, L = 0.13 um. | answered |
| N1 | the table-against-transient compare passes forever if the behavioural table is rebuilt from the layout just built | The tran_table post script reads its table only from the committed views/verilog/rhogate_k4.v, which `make table-views` writes from a named earlier run and which neither `make views` nor `make check` rewrites. The faults lsb_half_table (the LSB leg at half width in the array generator, about -0.5 LSB on every odd code) and swapped_codes (codes 7 and 8 exchanged in the committed view, about 1 LSB) each must fail spec:table_agreement. In the same run the faults check passed 11 of 11: lsb_half_table was caught by spec:table_agreement at 0.4804 LSB and swapped_codes at 0.9965 LSB. tests/test_tran_table.py fails the compare on a table with the LSB leg halved and on one with two codes swapped. | answered |
| N2 | at 1e5 samples the seed decided the SNR trend test | For each sigma the bytes and the unit normals are drawn once and shared by every k and form, the codes of each k from their own generator, all from fixed seeds; the estimator's bias, sum over x of p_x Var[l|x] (1/n_x - 1/N), is subtracted from the signal term; the standard error is a 50-group jackknife's. Every sampled point is held to the closed form within 3 standard errors, and a point outside fails `make snr-study` in CI; the rules are decided there on the closed form, and the estimate's rules are judged only at 1e7 in `make snr-full`, where paper "meet" reads 1.011320 (docs/leakage-study.md). | answered |
| N3 | the hand-over views had no off state | Both views take GB: every gate at VDD is the off state, G_off = i_off / vdd = 3.15637e-06 mS at tt (i_off 3.78765 nA from the leak bench at 27 C), not code 0; GB at VDD with a code c > 0 gives G(c) - G(0) (docs/views.md). tests/test_views.py drives the Verilog view in Icarus through every code with GB low and high, the off state, and X and Z on each gate (a flagged output, valid = 0), against the table and G_OFF_MS read from the view; a copy that reads the off state as code 0 fails. The Verilog-A model compiled by openvaf gives i_off_na = 3.78764 nA in benches/leak.sp against the block's 3.78765 nA (limit: a factor of 2), and the cond deck on it reads the extracted tt table within 0 LSB at 6 printed digits (limit 0.25 LSB). | answered |
| N4 | the settle short form could push CI past 60 minutes | The short form is one chained run of 8 code periods: forced 0 -> 15, 15 -> 0, 0 -> 7, 7 -> 8, then the LFSR seeded at 7 gives 8 -> 7, 7 -> 15 and 15 -> 14. Its tolerances are in the deck's own .options line; signoff/rhogate.toml has no [spice] section. One corner costs 8.5 CPU-minutes (`make settle-convergence` of 2026-12-20). `bash .ci/run` of 2026-12-20 took 23 min 39 s on the 2-core stand-in, with the spec check at 20 min 15 s (docs/ci-budget.md). `make settle-full` ran whole LFSR periods at every corner, and the short form's worst step bounds every step of the sequence (docs/benches.md). | answered |
| N5 | signoff refuses a catch text that the clean run also prints | a clean `make lfsr-check` prints "lfsr: period 15 clocks, every bit 1 in 8 of 15 states" and no line starting FAIL (`tests/test_lfsr.py`, test_clean_run_never_prints_fail_period); the lfsr_tap entry says "FAIL period". In `signoff run signoff/rhogate.toml --only faults` of 2026-12-20 the unpatched command printed no "FAIL period" and the patched one did, and the item passed. | answered |

## Round 3: release 1.0 figures, the transistor-level study, unpredictable codes, the family

The design review's third round (architecture, sections 11 to 15) found five more faults in the
plan, R1 to R5. This table says what answers each today; the parts of sections 13 and 14 are not
built yet.

| finding | failing case in short | answered by | state |
|---------|-----------------------|-------------|-------|
| R1 | the pulsed case and the circuit study would push CI far past 60 minutes | Each new bench's CPU-minutes a corner are in docs/ci-budget.md with the 2-core stand-in's total (section "With the integrator's figures of release 1.0": 45 min 23 s for `bash .ci/run` on commit dd96350; with the release 1.0 parts, the antenna check, the density rules and the views' tests, 44 min 43 s on commit 2c77bf2). The pulsed case runs in CI at tt for the step 15 -> 0 only (the settle_pulsed bench's short form, nper = 2, about 5.3 CPU-minutes); `make settle-pulsed` runs every step at tt, ss and ff with its convergence run and writes docs/settle/pulsed-full.txt. The locked settling row keeps its held-load case. The circuit study's CI form is the bench sca: U and R on 180 designed cycles at tt, 499 CPU-s of ngspice alone (`signoff sim` of 2026-12-21), 1015 CPU-s on two pinned cores in `bash .ci/run` of commit e290ef2; F, L, the packet load, 500 MHz, ideal gate sources and the decomposition are `make sca-full` (18,915 CPU-s of ngspice, 56 min on six cores), recorded with the 2-core CI time in docs/ci-budget.md (section "With the transistor-level study"): 1 h 4 min on commit e290ef2, over the 60 minutes, with signoff starting eight jobs on the two pinned cores; `make check` now passes `-j $(nproc)`. | open: the 2-core time over 60 minutes at e290ef2 |
| R2 | an unmet stretch row cannot stand in signoff/pending under signoff's key | signoff/pending held `stretch:snr_reduction_circuit`, a row of the locked list, while the row was not built; `signoff lock` passed with it. The row is now measured by the bench sca and met (12.1479 in `bash .ci/run` of commit e290ef2, tt; 15.39 in `make sca-full`), so the row is dropped from signoff/pending and `signoff lock` passes without it; the datasheet (make datasheet-check) fails when a met row keeps its pending row or an unmet one lacks it (tests/test_datasheet_circuit_snr.py). Had it been unmet, the row would have stood under `stretch:snr_reduction_circuit`, never under signoff's key. | answered: the sign-off run of `bash .ci/run` on commit e290ef2 noted the row met at 12.1479 (at least 10) at tt, and at 11.5407 on commit 9591eea |
| R3 | the charge attacker measured the bench, not the header | The study (docs/circuit-leakage-study.md) computes attacker (a) by decomposition over the true law of code pairs from the held-code runs of every cell and code, and checks it against the randomized transient, whose designed stimulus has every ordered code pair 2 or 3 times, for both loads. With ideal gate sources the plan's two terms hold (C_eff = 23.2 pF, g = 2.39 fC; closed form 1008 against the transient's 872 +- 59); with the gate drivers on VDD they do not (closed form 4,581 against 1,060 +- 69): the drivers' charge depends on the code pair, and a table of pairs fits (1128). With packets V_end moves 18 uV over the codes (2.9 mV with the held sink) and the charge attacker's ratio is 173 (218 held). `make sca-full` on commit 9591eea. | answered, with the two-term form's failure with drivers as a listed miss |
| R4 | "hot leakage at each corner's own temperature" misses the worst case | the row leak_hot runs the leak deck at 125 C for the tt, ss and ff processes (figure row: measured, gates nothing); the datasheet's hot-leakage section prints every corner and the largest with its corner, beside the 27 C figures; `make bench-report` compares the tt figure at 125 C with 81 units' off current from the unit deck at 125 C. In `bash .ci/run` of 2026-12-20 on commit dd96350 the off current at 125 C read 231.0 / 47.85 / 1246 nA at tt / ss / ff (the largest at ff, 1.25 uA, 31 times the ff process at 27 C), and the bench report's ratio read 1.00001 (docs/datasheet.md, section Hot leakage at 125 C). | answered |
| R5 | widening the LFSR breaks parts already built | the wider LFSR (architecture, section 13) is not built; the LFSR is still 4 bits wide | open |
