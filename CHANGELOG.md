# Changelog

## Unreleased: rhogate_k4's VSS strap and rule M1.e

- **The VSS strap** under the leg array keeps the kit's wide-line space M1.e, 0.22 um, from the
  Metal1 of the array's p-tap ring. The strap and the decap tiles sit 0.02 um lower against the
  array; the outline, 246.315 um x 68.2 um, is unchanged. In views/lef/rhogate_k4.lef the array's
  pins sit 0.02 um higher, and the Metal3 partial lines of G0..G3 are 0.004 um2 larger (their buses
  run 0.02 um further down to the diodes' levels).
- **tests/test_block_wide_space.py** holds the block's Metal1 to M1.e, notches included: the
  kit's KLayout deck does not mark M1.e across a notch of one polygon (docs/block.md).

## Unreleased: the transistor-level leakage study, part 1 (architecture, section 12)

- **The bench sca and the row snr_reduction_circuit.** A command bench of signoff/rhogate.toml
  (`python3 -m rhogate.sca.study ci`) runs CI's short form at tt: 8 inverters into 1 pF each and
  a held 0.5 mA sink, through the extracted rhogate_k4 with a random code each cycle through gate
  drivers on VDD (R), against the same load on VDD (U), 180 designed cycles at 100 MHz in pieces
  by spicelib's runner. The project's own stretch row snr_reduction_circuit (the least SNR_U /
  SNR_R over attackers (a) to (d), raw and through a 200 MHz filter, at sigma = 1e-3, at least
  10) read 12.1479 in `bash .ci/run` of commit e290ef2 (11.5407 at commit 9591eea, whose samples
  were point samples, not bin averages): met, set by the minimum of the filtered
  current, whose randomized SNR lies near the estimator's floor (listed miss 1 of
  docs/circuit-leakage-study.md). `stretch:snr_reduction_circuit` left signoff/pending.
- **`make sca-full`** (the bench sca_full): U, F, R, L, R with ideal gate sources, the packet
  load, 500 MHz and the decomposition's held-code runs on 720 designed cycles; the generated
  report docs/circuit-leakage/report.md. The runs of commit 9591eea (5.3 CPU-hours of ngspice,
  56 min on six cores), their tables with bin averages: least ratio 15.39; charge attacker 203x;
  an attacker who knows the LFSR's codes gets the charge back (1.2x left); at 500 MHz the least
  ratio is 1.19.
- **The study's code** (rhogate/sca/): the designed stimulus (every cell of the data transition
  with every code once, every ordered code pair 2 or 3 times), the piece decks with warm-up
  cycles, the bench load and gate drivers (benches/sca/), spicelib's runner and raw reader, the
  attackers, Mangard's SNR with jackknife standard errors and floors, the decomposition of the
  charge attacker, the report, the convergence run; tests of every module.
- **The datasheet's SNR section** gains the circuit level from the run's bench sca, and fails
  when a met row keeps its pending row or an unmet one lacks it.
- **Findings** (docs/circuit-leakage-study.md): the plan's two-term decomposition of the charge
  per cycle holds with ideal gate sources and fails with the gate drivers on VDD (its closed form
  overstates the randomized SNR 4.3x); the specification's leak HW(x xor x_prev) is not what the
  inverter load leaks, and on it no header lowers the SNR.
- **CI budget**: the 2-core stand-in of commit e290ef2 took 1 h 4 min, over the 60 minutes, with
  signoff running eight jobs on two pinned cores; `make check` now runs `signoff run -j $(nproc)`
  (docs/ci-budget.md).
- **Listed misses**: the twelve of docs/circuit-leakage-study.md, section Listed misses.

## Unreleased: the candidate for 1.0.0 (no release cut, no tag)

Release 1.0.0 is not cut. A release needs `signoff run signoff/rhogate.toml --release` to end in
SIGNOFF PASS with signoff/pending empty (architecture, section 11), and signoff/pending holds one row (it held a second, `stretch:snr_reduction_circuit`, until the transistor-level study met it; see the section above):

| row | why it stands | what would clear it |
|-----|---------------|---------------------|
| `rhogate:drc:rhogate_k4/density` | as drawn the block misses 9 of the kit's density rules; a copy filled by the kit's filler scripts still misses M5.k (Metal5 95.16%, at most 60%) and TM1.d (TopMetal1 87.23%, at most 70%): the 20 pF decap's plates cover 83% and 81% of the block, and fill cannot lower a maximum (docs/density.md) | a layout decision, not yet made: a larger outline, at least about 26,600 um2 for M5.k with Metal5 and TopMetal1 fill kept out of the added area (within the area row's 50,000 um2); with the kit's fill over the added area too, a hand estimate at a fill of about 45% over the added area (the kit's Metal3 and Metal4 pattern; its Metal5 pattern was not read) needs about 56,000 um2, past the area row. Neither was drawn or run |

With that row the sign-off run ends SIGNOFF OPEN, which is not a sign-off. `signoff run
signoff/rhogate.toml --release` on a fresh clone of commit 2c77bf2 (2026-12-20, signoff 1.6c, 18 min
36 s) ended `SIGNOFF FAIL rhogate (not signed off): 7 passed; failed: drc; not applicable: goals`
and exited 1: under --release the density row's open item fails, as signoff's help says (nothing
may be open). Every row of the specification was met in that run and the faults check caught
all 11 planted faults.

### What the candidate holds

- **Cells** (library `rhogate`, one generator each, IHP SG13G2 core devices only): rg_pmos_unit,
  rg_guard_ring, rg_rail_strap, rg_leg_array_k4, rg_decap_tile and the block rhogate_k4 (the leg
  array, three cap_cmim tiles of 20.23 pF at typical, and four sg13_lv_nmos antenna diodes on
  G0..G3).
- **Rows** (signoff/rhogate.toml with the locked signoff/rhogate.limits.toml): monotonic, dnl,
  dnl_mc, rail_drop, settling, area, leak_off (stretch) and snr_reduction (stretch) of the
  specification; the project's own decap, table_agreement and settling_pulsed; the figure rows
  load_range, leak_hot, gate_cap, wake and skew (measured, gating nothing).
- **Benches** (ngspice decks on the extracted block at tt, ss and ff): cond, drop, leak (27 C and
  125 C), decap, settle, snr, tran_table, load_range, gate_cap, settle_pulsed, wake, skew.
- **Faults** (16 [[fault]] entries, each planted in every sign-off run): no_finger_dummies,
  no_edge_dummies, no_guard_ring, lfsr_tap, array_spacing, open_gate_g2_lvs, open_gate_g2_mono,
  msb_half, lsb_half_table, swapped_codes, rail_short; and five survivors of the random draw of
  mutations of seed 20261220, added after the run below: lfsr_reset_state_zero,
  lfsr_reset_state_1000, lfsr_reset_code_1111, lfsr_seed_8_loads_0001 and
  guard_ring_n_metal_open. The other survivors are pytest cases: an edge dummy's active cut in a
  built GDS and a leakage table with codes exchanged or scaled, which no patch of a source
  plants, and a `4'h0` case item in the view's table, which the tran_table post script refuses
  but which signoff's faults check does not count as caught, since the row is left with no
  value rather than a failing one (docs/benches.md).
- **Checks of our own**: `make layout-check` (finger and edge dummies with their width, the
  guard rings), `make lfsr-check` (period, balance, zero seed, reset state, every seed),
  `make antenna` (the kit's antenna deck on the leg array and the block), the tran_table compare,
  the bench report's second computations.
- **Views**: the LEF abstract with ANTENNAGATEAREA, ANTENNADIFFAREA and the partial metal and cut
  areas on the gate pins, the Liberty view (pins, pin capacitances in both gate states, area,
  pg_pins, no timing arcs), the black-box Verilog stub, the behavioural Verilog (plain `iverilog`) and Verilog-A views, the
  xschem symbol and testbench, the datasheet (docs/datasheet.md).
- **Studies**: the leakage model and its SNR against sigma (docs/leakage-study.md), sizing,
  settling over whole LFSR periods, pulsed-load settling at every corner and step, convergence
  runs, the antenna route lengths (docs/antenna.md), density as drawn and filled
  (docs/density.md).

### The run that stands for it

`bash .ci/run` with CI=true and an empty HOME on a fresh clone of commit 2c77bf2, 2026-12-20,
pinned to two cores of the chip machine: exit 0 in 44 min 43 s; pytest 1188 passed with 3 listed
misses; `make lfsr-check`, `make layout-check` and `make antenna` passed; the sign-off run ended
`SIGNOFF OPEN rhogate (not signed off): 7 passed; open: drc; not applicable: goals` (every row met,
11 of 11 faults caught, the lock check passed, the density item open); the leakage study, the bench
report, the datasheet and the Liberty view on that run passed. The same on eight cores, commit
2cc6743: exit 0 in 26 min 34 s (docs/ci-budget.md). docs/datasheet.md and
views/liberty/rhogate_k4.lib are made from the run of 2cc6743.

### The GDS

`make gds` writes the tape-out GDS build/gds/rhogate_k4.gds; the generators write it without time
stamps, so the same sources give the same bytes (tests/test_gds_reproducible.py). At commit
2c77bf2, built by `make gds` with KLayout 0.30.8 and the kit as installed on the chip machine,
`sha256sum build/gds/rhogate_k4.gds` gives

    9ee8e7bad3de571b301a3c7599733007525a912931a91d20af5fa8c6921d8800

(the same in the clone of commit 2cc6743 that CI ran). The commits after 2c77bf2 change no
generator of a cell, so they build the same GDS.

### Listed misses

Each is written down where it lives; none is waived.

- **Two rows in signoff/pending** (above): no release.
- **The literal form of the leakage model does not fall with k** at low noise (27.01, 26.42,
  25.66, 26.57, 26.65 for k = 2..6 at sigma = 1e-3), as the plan predicted before any code: a
  strict xfail in tests/test_leakage.py (docs/leakage-study.md).
- **An edge dummy turned R180 or R90 about its origin** fails finger dummies as well as edge
  dummies, because its active lands on the neighbouring leg's: two strict xfails in
  tests/test_layout_check.py (docs/leg-array.md).
- **The gate_cap second computation** holds the extracted block to the PSP card's capacitance
  terms; the plan's drawn-area form gives GB 0.692, past the 0.7 bound, and the count leaves out
  the antenna diodes' own 1 fF (docs/second-computations.md).
- **The antenna diodes add 3.2 to 5.1 fF** to G0..G3 (about 1 fF of diode, the rest the wiring to
  the diodes' row), more than the well under a fF the plan expected; a row nearer the buses' ends
  was not tried (docs/antenna.md).
- **The LEF's antenna lines are not read by a router here**: the gate pins carry ANTENNAGATEAREA,
  ANTENNADIFFAREA and the partial metal and cut areas of each pin's net inside the block, which
  OpenROAD reads back without a warning; no router's antenna check has read them. With the
  technology LEF's diode ratio (about 6,800 at 0.34 um2, against the KLayout deck's 20,000) G0's
  longest Metal3 route is about 4.3 mm by hand count (docs/antenna.md). The partial areas are the
  LEF writer's trace; the kit's deck counts 72.41 um2 of Metal2 on GB's net where the trace finds
  50.51 um2, and GB's route-length hand count lies 0.5% outside its bracket from the deck; the
  cause was not found.
- **Density's windowed rules judge nothing on the block alone** (no 800 um window fits inside
  it); no bench ran on the filled copy, whose extracted wiring capacitance is 11% lower, for a
  reason not looked into (docs/density.md).
- **The skew a driver must hold** is about 1 ps (skew_max_ps 1.055 ps at tt) for the excursion to
  stay within one 7 -> 8 step: met by no practical driver; the datasheet states it as the figure.
- **The pulsed-load bench** strobes at the end of each packet, so its bands are 9 to 179 uV; a
  gate edge falling inside a packet is not run (docs/benches.md).
- **The wake bench's "code 15 on" case** drives the code legs on the same edge as GB.
- **The convergence runs of the wake and skew benches** came from scripts that are not committed
  (docs/benches.md gives their figures and says so).
- **`signoff sim --at temp=125`** of the leak bench also judges the leak_off row's 100 nA limit at
  125 C and prints it missed; `signoff run` judges the row at 27 C only, as it says.
- **The behavioural Verilog** has a real output port: plain `iverilog` compiles it, but a strict
  IEEE 1364-2005 tool refuses it (its first lines say so).
- **The Liberty view's VVDD** is a pg_pin of type internal_power, chosen without the Liberty
  manual's text at hand and read without warning by OpenSTA and OpenROAD; switch-cell attributes
  are left out (docs/views.md).
- **The LFSR bench** loads every nonzero seed up to WIDTH 8 and a fixed list above it; its reset
  and seed checks run on the RTL, not on the XSPICE subcircuit (docs/lfsr.md).
- **The layout check's dummy width** judges channel width only, not an active cut along the gate
  length; when two sets of gaps could each close a guard ring, it names one (docs/leg-array.md).
- **The GDS checksum** holds for KLayout 0.30.8 and the kit as installed on the chip machine.
- **Two test files run over the project's twenty seconds a file**: tests/test_layout_check.py
  (33 to 44 s) and tests/test_antenna.py (about 50 s; each test under 20 s).

### Not yet built

- The transistor-level leakage study (architecture, section 12), which the row
  `stretch:snr_reduction_circuit` waits for.
- Codes an attacker cannot predict: the wide LFSR (architecture, section 13).
- The leg-array family and the bias trade-off (architecture, section 14).
- The user's later items of release 2 (architecture, section 15).
