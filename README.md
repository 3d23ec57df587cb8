# rhogate-primitives

rhogate is a leakage-randomizing supply header for a crypto coprocessor tile on IHP SG13G2,
built with the 1.2 V core devices only. Binary-weighted PMOS legs of 1, 2, 4 and 8 units sit in
parallel with an always-on bias leg of 64 units between VDD and the protected block's virtual
rail VVDD, with a 20 pF cap_cmim decap on VVDD. An LFSR loads a new 4-bit code every cycle, so the
header's resistance changes from cycle to cycle. The circuit is the binary-weighted randomized
power gate of *Fully-Digital Randomization Based Side-Channel Security*, section II-A.

This repository holds the primitive library, the central block rhogate_k4, its benches, the
leakage and SNR study and the hand-over views. Each cell has one generator, a KLayout Python
module that draws the layout with the kit's SG13_dev PCells and plain shapes on kit layers and
writes its SPICE netlist from the same parameters.

## Set-up

You need a chip machine (Debian 13 with KLayout, Magic, Netgen, ngspice, OpenVAF, Icarus Verilog,
Yosys, OpenSTA and OpenROAD, and the kit ihp-sg13g2 under `PDK_ROOT`) and the sign-off tool
`signoff`, which this project uses as installed on that machine. `.ci/install` installs the Debian
and Python packages and stops with an error naming any machine tool that is missing.

The locked specification is not in this repository: `../shared`, beside the repository's folder,
holds it (lock/signoff/rhogate.limits.toml and the locked pending list). signoff/rhogate.limits.toml
is its copy here, and `signoff lock` and the lock check that opens every `signoff run` compare
signoff/ with ../shared/lock; a working copy without ../shared beside it gets no lock check.

Run the main job (build every GDS and netlist from source, then sign off):

    bash .ci/install && make signoff

Run the tests (what CI runs: build, pytest, the LFSR check, the layout check, the antenna check,
the views, the whole sign-off run, the leakage study, the bench report, the datasheet and the
Liberty view on that run, the open items):

    bash .ci/install && make check

Only a last line of `SIGNOFF PASS` from `signoff run signoff/rhogate.toml` is signed off.
`SIGNOFF OPEN` means that everything failing is on the pending list, which is not a sign-off.

How long they take: `bash .ci/run` of 2026-12-20 on commit 2c77bf2, pinned to two cores of the
chip machine, took 44 min 43 s, of which `make check` after the set-up 44 min 36 s and its
sign-off run 38 min 46 s; on eight cores (commit 2cc6743) the whole run took 26 min 34 s and the
sign-off run 19 min 49 s (docs/ci-budget.md). `make signoff` is that sign-off run after about
25 s of build and views. The sign-off run prints its first checks within two minutes, then
nothing for about 35 minutes on two cores (18 on eight) while the spec check runs the benches at
every corner; its line then comes with the time it took. That silence is the benches, not a
hang: each bench writes its run folder under build/signoff/rhogate/spec/ as it goes.

## Where things are

| what | where |
|------|-------|
| tape-out GDS | `make gds` writes build/gds/rhogate_k4.gds (and each primitive's GDS beside it); never committed |
| netlists | build/spice/ (schematic, from the generators); signoff's extracted netlists under build/signoff/ |
| views | views/: lef/rhogate_k4.lef, liberty/rhogate_k4.lib, verilog/rhogate_k4_bb.v (black box), verilog/rhogate_k4.v (behavioural), veriloga/, xschem/ (docs/views.md) |
| datasheet | docs/datasheet.md, generated from a named sign-off run |
| open items | signoff/pending |
| release record | CHANGELOG.md |

## Reproducible GDS

`make gds` writes every GDS with zero time fields, the cell's name as the library name and no
cell or file properties, so the same sources give the same bytes in any folder.
tests/test_gds_reproducible.py builds rhogate_k4 twice in two folders, two seconds apart and under
two Python hash seeds, and once with `make build/gds/rhogate_k4.gds` in a copy of the sources at
another path, then compares the SHA-256. To name the GDS of a commit, run `make gds` and then
`sha256sum build/gds/rhogate_k4.gds`; a release names that checksum in CHANGELOG.md. At commit 2c77bf2 it is
9ee8e7bad3de571b301a3c7599733007525a912931a91d20af5fa8c6921d8800 (KLayout 0.30.8, the kit as
installed on the chip machine).
Another KLayout or kit version may give other bytes.

## Using the views

To place the xschem symbol, set `PDK=ihp-sg13g2` and `XSCHEM_USER_LIBRARY_PATH` to this
repository's views/xschem folder, and start xschem with `--rcfile
$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc`; the kit's xschemrc appends that folder to
XSCHEM_LIBRARY_PATH. To simulate the extracted netlist in a deck of one's own, put a .spiceinit
beside the deck with `osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/X.osdi'` for X = mosvar,
psp103, psp103_nqs and r3_cmc, and `setcs sourcepath = ( $sourcepath
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )`; then take the corner libraries by name (`.lib
cornerMOSlv.lib mos_tt` and the others) and include the cells.spice that signoff writes beside
each run's deck (docs/views.md, sections The xschem symbol's library path and A deck of one's own
on the extracted netlist). The Liberty view and the black-box stub are read as
tests/test_liberty.py reads them in OpenSTA, OpenROAD and Yosys (docs/views.md).

## State

In `bash .ci/run` of 2026-12-21 on commit e290ef2 (two cores) the sign-off run ended in
`SIGNOFF OPEN rhogate (not signed off): 7 passed; open: drc; not applicable: goals`: every row
of the specification is met on the extracted block at tt, ss and ff and over 30 mismatch
samples, both stretch rows among them, with the project's own rows decap, table_agreement,
settling_pulsed and snr_reduction_circuit (the transistor-level study's least ratio, 12.15 at tt,
at least 10, which holds with the code edges on the data edges); the figure rows are measured;
the faults check caught every planted fault; the lock check passed. What is open, in
signoff/pending:

- `rhogate:drc:rhogate_k4/density`: the kit's density rules, on for the block, fail as drawn, and
  a copy filled by the kit's filler scripts still misses the Metal5 and TopMetal1 maxima, which
  the 20 pF decap's plates set (docs/density.md).

So no release is cut: `signoff run signoff/rhogate.toml --release` on commit 2c77bf2 ended in
SIGNOFF FAIL on the density item, and CHANGELOG.md records the candidate for 1.0.0, its run, its
GDS checksum and its listed misses, with no tag. docs/datasheet.md gives every figure of the
two-core run of commit e290ef2.

The leakage study (docs/leakage-study.md) runs in the same CI job after the sign-off run. It
reproduces the trend of the randomization paper's SNR figure in the paper's additive form; the
specification's literal form does not fall with k at low noise, as the plan predicted, and that
rule is the study's listed miss. The transistor-level study (docs/circuit-leakage-study.md)
measures what an attacker at VDD sees through the extracted block: CI runs its short form as the
bench sca, `make sca-full` every set-up; the behavioural model's 78,486x becomes 218x for the
charge per cycle and 15x for the weakest attacker at the circuit level (`make sca-full`).

## Cells

| cell | what it is | ports | signed off |
|------|------------|-------|------------|
| rg_pmos_unit | one sg13_lv_pmos leg, W = 1 um, L = 0.13 um, between a dummy finger at each end of its active, with its own n-tap | VDD VVDD G | alone |
| rg_guard_ring | n-tap ring (VDD) around the n-well, p-tap ring (VSS) outside it | VDD VSS | in place, inside the leg array |
| rg_leg_array_k4 | all 79 units of the k = 4 header and 2 fillers on a common-centroid 9 x 9 grid, a ring of edge-dummy sites, the guard ring, gate buses and source and drain straps (docs/leg-array.md) | VDD VVDD VSS G0 G1 G2 G3 GB | alone |
| rg_rail_strap | a strap drawn on every metal from Metal1 to TopMetal1 with a via array on every level | A | in place, inside the leg array and the block |
| rg_decap_tile | one cap_cmim tile of 67 um x 67 um, 6.74 pF at typical (docs/block.md gives the figure and its run) | TOP BOT | alone |
| rhogate_k4 | the central block: the leg array, three decap tiles (20.23 pF at typical), their straps, and an sg13_lv_nmos antenna diode on each of G0..G3 (docs/block.md, docs/antenna.md) | VDD VVDD VSS G0 G1 G2 G3 GB | alone, with every row of the specification |

In rg_pmos_unit the source-side dummy has every terminal on VDD. The drain-side dummy has its
gate on VDD and both diffusions on VVDD, so it sees no drain-source voltage and adds no leakage.

## Benches

Each bench is an ngspice deck in benches/ that `signoff run signoff/rhogate.toml` runs on the
extracted rhogate_k4 at tt, ss and ff; `signoff sim signoff/rhogate.toml BENCH` runs one while
designing. docs/benches.md gives every figure with its corner, limit, margin and run.

| bench | measures | rows |
|-------|----------|------|
| cond | G(c) of each of the 16 codes at a 1 mA DC load; monotonic, DNL, INL, smallest step; also 30 fixed-seed mismatch samples at tt | monotonic, dnl, dnl_mc |
| drop | VDD - VVDD at a 1 mA DC load and code 0 | rail_drop |
| leak | current from VDD in the off state (every gate at VDD, VVDD at 0 V), at 27 C | leak_off (stretch) |
| decap | the three decap tiles by a 1 MHz AC point | decap (the project's own row: at least 20 pF at typical) |
| settle | VVDD after each code step, the codes from the XSPICE LFSR and a bench register, 0.5 mA load; t_settle of the worst step from its post script rhogate/measure/settle.py (short form: 0->15, 15->0, 0->7, 7->8, 8->7, then the LFSR's 7->15 and 15->14) | settling |
| snr | the cond deck's table, then Mangard's SNR of the leakage model at sigma = 1e-3 (1e5 samples), unprotected over randomized, from its post script rhogate/measure/snr.py | snr_reduction (stretch) |
| tran_table | an XSPICE counter steps the code through 0..15 at a 1 mA load; at the end of each 10 ns code period, rail current over rail drop gives G_tran(c), which its post script rhogate/measure/tran_table.py compares with the committed table of views/verilog/rhogate_k4.v: dg_max_lsb, the largest absolute G_tran(c) - T(c) over the codes in LSB of the table (tt only) | table_agreement (the project's own row: at most 0.25 LSB) |
| load_range | the DC load at which VDD - VVDD reaches 100 mV, at code 0 and code 15, and the drop at 2 mA, from DC sweeps (post script rhogate/measure/load_range.py) | load_range (a figure row: measured, gates nothing) |
| leak at 125 C | the leak deck at 125 C at every process corner | leak_hot (a figure row) |
| gate_cap | the input capacitance of G0..G3 and GB, each gate at 0 V and at VDD, by a 1 MHz AC point at a 1 mA load | gate_cap (a figure row) |
| settle_pulsed | VVDD after each code step into 100 MHz triangular packets of 5 pC (0.5 mA mean), judged stroboscopically against the new code's periodic steady state; CI runs the step 15 -> 0 at tt, `make settle-pulsed` every step at every corner (post script rhogate/measure/settle_pulsed.py) | settling_pulsed (the project's own row: at most 50 ns, tt) |
| wake | wake-up from VVDD at 0 V: peak in-rush current from VDD and time to 99% for a 100 ps and a 40 ns GB edge, code legs off and code 15, 10 pF bench load | wake (a figure row) |
| skew | the VVDD excursion beyond the steps 7 -> 8 and 15 -> 0 with G3 late or early, and the skew that keeps it within one step (post script rhogate/measure/skew.py; tt) | skew (a figure row) |
| sca | the transistor-level leakage study's CI form (a command bench, `python3 -m rhogate.sca.study ci`): the current from VDD of 8 inverters into 1 pF each and a held 0.5 mA sink, through the extracted block with a random code each cycle (R) and on VDD with no header (U), 180 designed cycles at 100 MHz in pieces by spicelib's runner; Mangard's SNR of attackers (a) to (e), raw and through a 200 MHz filter, with standard errors and floors (tt; docs/circuit-leakage-study.md) | snr_reduction_circuit (the project's own stretch row: the least ratio SNR_U / SNR_R at least 10) |

## Make targets

| target | what it does |
|--------|--------------|
| `gds`, `spice` | runs every generator into build/gds and build/spice |
| `test` | pytest on the built views |
| `layout-check` | the project's own check of finger dummies, edge dummies and the guard ring on the leg array |
| `lfsr-check` | the LFSR's Icarus bench on rtl/rg_lfsr.v: period and per-bit balance from seed 0001 in at most 2^WIDTH + 1 clocks, the zero-seed guard, the reset state and code, and every nonzero seed loading as itself; prints "FAIL ..." and fails on a fault (docs/lfsr.md) |
| `lfsr-xspice` | writes the LFSR's XSPICE subcircuit benches/rg_lfsr_xspice.sp from rtl/rg_lfsr.v's WIDTH and TAPS |
| `settle-full` | the settle bench over 21 code periods at tt, ss and ff: the forced steps, then a whole LFSR period (about 21 CPU-minutes a corner; docs/benches.md) |
| `settle-pulsed` | the pulsed-load settle bench over every step (15 -> 0, 0 -> 15, 15 -> 7, 7 -> 8, 8 -> 7) at tt, ss and ff, then its convergence run, then the committed, generated report docs/settle/pulsed-full.txt that the datasheet reads (docs/benches.md, section settle_pulsed) |
| `settle-convergence` | the settle bench's short form at every corner, then again under five other solver settings from reltol 1e-3 with 100 ps steps to reltol 1e-7 with 10 ps steps, each step's t_settle against the tightest (docs/benches.md) |
| `tran-table-convergence` | the tran_table bench at tt, then its deck again under four solver settings from reltol 1e-3 with 200 ps steps to reltol 1e-7 with 10 ps steps and a 20 ns code period, each code's G_tran against the tightest in LSB (docs/benches.md) |
| `pictures` | PNG pictures of the layouts in docs/img, drawn from the built GDS |
| `views` | `lef` and `blackbox` |
| `lef` | the LEF abstract of rhogate_k4 in build/lef, from its built GDS, with ANTENNAGATEAREA and ANTENNADIFFAREA on every gate pin from the layout (docs/antenna.md); the committed copy is views/lef/rhogate_k4.lef, which signoff compares with the built one |
| `liberty` | the Liberty view (pins, the gate_cap bench's pin capacitances at tt in both gate states, area from the LEF's SIZE, VDD, VVDD and VSS as pg_pins, no timing arcs) from the gate_cap log at tt of the last `signoff run`, into build/liberty; LIBERTY_LOG, LIBERTY_RUN and LIBERTY_OUT name another run's log, the run, and the file (views/liberty/rhogate_k4.lib for the committed view) (docs/views.md) |
| `blackbox` | the black-box Verilog stub views/verilog/rhogate_k4_bb.v from views/lef/rhogate_k4.lef: the block's ports in the LEF's order, for Yosys and OpenSTA |
| `antenna` | the kit's antenna deck (its KLayout DRC runner, antenna rules only) on rg_leg_array_k4 and rhogate_k4; fails on any marker and on a report it cannot read (docs/antenna.md) |
| `lef-openroad` | reads the kit's technology LEF and views/lef/rhogate_k4.lef in OpenROAD and prints the macro's size and pins from its database; fails when OpenROAD refuses the LEF or warns reading it, the size differs from the SIZE line or a port is missing or of another direction or use (docs/xschem.md) |
| `xschem-symbol` | writes the xschem symbol views/xschem/rhogate_k4.sym from the block's ports, in netlist order |
| `xschem-netlist` | netlists the xschem testbench views/xschem/rhogate_k4_cond_tb.sch into build/xschem with the kit's xschemrc and checks the deck: the block's instance against build/spice/rhogate_k4.spice's ports, the sources and load against benches/cond.sp (docs/xschem.md) |
| `table-views` | writes the behavioural Verilog and Verilog-A views (docs/views.md) from the cond table at tt and the off current at tt and 27 C of the last `signoff run`; TABLE_COND, TABLE_LEAK and TABLE_RUN name other logs and their run. Not part of `views` or `check`: CI never rewrites the committed table |
| `veriloga` | compiles the Verilog-A view with openvaf into build/veriloga/rhogate_k4.osdi |
| `wiring-report` | gate widths and code-0 wiring resistance of the extracted leg array against closed-form estimates (docs/wiring.md) |
| `bench-report` | G(0), the drop, the off current, the 7 -> 8 mismatch sigma and the 7 -> 8 settling time of the last sign-off run at tt against a simulation of one unit leg or a closed-form estimate (docs/second-computations.md); and the integrator's figures: the load range, the off current at 125 C, the gate pins' capacitance, the pulsed-load settling and droop, the wake-up in-rush and the code skew, each against its second computation |
| `snr-study` | the leakage study (docs/leakage-study.md) at 1e5 samples a sigma on the cond bench's tt table of the last `signoff run` (SNR_TABLE names another): Mangard's SNR against sigma for k = 2..6, literal and paper forms, closed form and sampled; fails on an estimate more than 3 standard errors from its closed form, or a trend rule that the plan predicts to hold and is not met on the closed form |
| `sca-full` | the transistor-level leakage study's full form, the bench sca_full through `signoff sim` at tt: U, F, R, L, R with ideal gate sources, the packet load, 500 MHz and the decomposition's held-code runs on 720 designed cycles, about 4 CPU-hours of ngspice; then the generated report and plots in docs/circuit-leakage/ (docs/circuit-leakage-study.md) |
| `snr-full` | the same study at 1e7 samples, where the sampled trend rules are judged too; writes docs/leakage/snr-1e7.txt and draws docs/img/snr_sigma.png |
| `snr-plot` | docs/img/snr_sigma.png again from docs/leakage/snr-1e7.txt |
| `datasheet` | docs/datasheet.md and its plots docs/img/datasheet_g_code.png and docs/img/datasheet_settle_tt.png from the folder of one `signoff run` (`DATASHEET_RUN`, by default build/signoff/rhogate) and the run's name as the datasheet gives it (`DATASHEET_RUN_NAME`, required), with the leakage study's committed report and plot; fails on a missing or garbled file, row or figure of the run, and on a value of spec/values.csv that is not the figure its bench printed or that disagrees with signoff's report.json |
| `datasheet-check` | the datasheet of the last `signoff run` (build/signoff/rhogate) into build/datasheet/ (datasheet.md and img/), named "the signoff run of make check"; fails on any missing or garbled file, row, figure or line, as `datasheet` does; leaves docs/datasheet.md as it is |
| `sizing` | sizing study of the unit leg on the schematic: drop at ss, worst DNL over 30 mismatch samples, off current at ff and 27 C, and areas, at four unit sizes (docs/sizing.md); needs benches/cond.sp |
| `signoff` | `signoff run signoff/rhogate.toml` on the built views |
| `check` | clean build, pytest, `lfsr-check`, `layout-check`, `antenna`, `views`, the whole sign-off run, `snr-study`, `bench-report`, `datasheet-check` and `liberty` on that run, then prints signoff/pending |
| `pending` | prints signoff/pending |

## Open items

`signoff/pending` lists every item of the specification that is not met or not built yet, a
row each. CI prints it at the end of every run. No release is cut while it holds a row.

## Repository

| folder | contents |
|--------|----------|
| rhogate/ | generators (primitives/, blocks/), the placement map, checks/, measure/ (the settle, snr and tran_table benches' post scripts), model/ (the LFSR and the leakage model), views/ (the LEF, the LFSR's XSPICE subcircuit, the behavioural views, the xschem symbol, the datasheet and its plots), sca/ (the transistor-level leakage study: designed stimulus, piece decks, spicelib runs, attackers, SNR, decomposition, report), reports/, studies/ (sizing, convergence, the SNR plot), kit access and drawing helpers |
| views/ | committed hand-over views: lef/, liberty/ (the Liberty view), verilog/ (behavioural Verilog for plain `iverilog`, and the black-box stub), veriloga/ (Verilog-A and its ngspice subcircuit), xschem/ (the block's symbol and the cond circuit's testbench); docs/views.md |
| benches/ | ngspice decks that signoff runs on the extracted block: cond, drop, leak, decap, settle, tran_table and the release 1.0 benches; the LFSR's generated XSPICE subcircuit; sca/, the leakage study's bench load (8 inverters into 1 pF) and gate drivers, stimulus only |
| rtl/, tb/ | the LFSR rg_lfsr (its WIDTH and TAPS are the one source of truth for the model and the XSPICE subcircuit) and its Icarus bench; the Icarus bench of the behavioural Verilog view |
| signoff/ | rhogate.toml, the locked rhogate.limits.toml, pending |
| tests/ | pytest; cases/ holds inputs the project writes, fixtures/ files from elsewhere, faults/ planted patches |
| docs/ | the datasheet (generated), block, leg array, wiring, benches, LFSR, views (and the xschem views and the LEF in OpenROAD), leakage study (its 1e7 report in leakage/), second computations for the benches, extraction, sizing, review table, CI budget, pictures, the SNR plot and the datasheet's plots in img/ |
