# CI budget

CI must end within 60 minutes on a 2-core machine. The table gives the time of each part of
`.ci/run`, read from the clock times that `make check` prints at the start of each part, and
signoff's time for each of its checks. Both runs were of `bash .ci/run` with CI=true on a fresh
clone of commit 633c628 (the settle bench, the LFSR and its lfsr_tap fault in), with an empty
HOME and the Debian and Python packages already installed, on 2026-12-20:

- 8 cores: the whole machine, with nothing else running;
- 2 cores: the same machine with the run pinned to two cores by `taskset -c 6,7`, which stands
  in for a 2-core machine, while the settle bench's convergence run used cores 0 to 5. signoff
  and make still saw 8 cores and started as many jobs, so the 2 cores were shared among them.

| part | command | 8 cores | 2 cores |
|------|---------|---------|---------|
| set-up | `bash .ci/install` (packages already present) | 5 s | 4 s |
| build | `make gds spice` (5 primitives and the block) | 16 s | 16 s |
| tests | `python3 -m pytest -v tests` (390 passed, 2 listed misses) | 55 s | 61 s |
| LFSR check | `make lfsr-check` | 1 s | under 1 s |
| own layout check | `make layout-check` | under 1 s | 1 s |
| views | `make views` (the LEF of rhogate_k4) | 1 s | under 1 s |
| sign-off | `signoff run signoff/rhogate.toml` | 9 min 51 s | 22 min 14 s |
| bench report | `make bench-report` | 3 s | 3 s |
| whole | `bash .ci/run` | 11 min 11 s | 23 min 39 s |

Inside the sign-off run:

| signoff check | what it runs | 8 cores | 2 cores |
|---------------|--------------|---------|---------|
| drc | the kit's KLayout deck on 4 cells | 12 s | 20 s |
| lvs, pex | Magic and Netgen on 4 cells | 10 s | 17 s |
| spec | cond at tt, ss, ff and 30 mismatch samples at tt (33 runs of 16 operating points), drop, leak and decap at their corners, and settle at tt, ss and ff | 518 s | 1215 s |
| faults | 9 planted faults, each in its own copy; msb_half and open_gate_g2_mono re-run cond at three corners; lfsr_tap runs `make lfsr-check` | 73 s | 118 s |

The settle bench dominates the spec check. One run of its short form (800 ns of the extracted
block with the XSPICE LFSR, reltol 1e-6 and 20 ps steps) costs 8.5 CPU-minutes: 511, 508 and
530 CPU-seconds at tt, ss and ff in `make settle-convergence` of 2026-12-20 (docs/benches.md), so
its three corners take about 26 CPU-minutes. On 8 cores they run side by side and set the spec
check's 518 s; on 2 cores they share the cores with the 33 cond runs (about 6.6 CPU-minutes,
12 CPU-seconds each) and the other benches, which gives the 20 minutes of the spec check. On a
2-core machine that shows signoff only 2 cores, about 33 CPU-minutes of spec runs would take
about 17 minutes of wall time; the stand-in's 22 minutes are the upper figure. The settle bench's
run limit in signoff/rhogate.toml is 60 minutes, for the wall time of a run on 2 shared cores.

The whole 2-core run leaves 36 minutes of the 60.

## With the snr bench and the leakage study (commit d98c7d1)

`bash .ci/run` with CI=true on a fresh clone of commit d98c7d1, with an empty HOME and the
packages already installed, on 8 cores with nothing else running, on 2026-12-20. This machine
is slower than the one of the runs above: the same settle short form took 12.8 minutes a
corner here (its three runs went side by side from 11:00:58 to 11:13:46), against 8.5
CPU-minutes there.

| part | command | 8 cores |
|------|---------|---------|
| set-up | `bash .ci/install` (packages already present) | 9 s |
| build | `make gds spice` | 35 s |
| tests | `python3 -m pytest -v tests` (511 passed, 3 listed misses) | 2 min 13 s |
| LFSR check, own layout check, views | `make lfsr-check`, `make layout-check`, `make views` | 3 s |
| sign-off | `signoff run signoff/rhogate.toml`: spec 854 s, faults 136 s, drc 32 s, pex 14 s, lvs 6 s, lef 2 s | 16 min 32 s |
| leakage study | `make snr-study` (1e5 samples a sigma, 9 sigmas, 13 curves) | 1.2 s |
| bench report | `make bench-report` | 4 s |
| whole | `bash .ci/run` | 19 min 37 s |

The run used 59 min 45 s of user and 49 s of system CPU time. The new parts cost little: the snr
bench's three runs (the cond deck and the model at 1e5 samples and one sigma) ended within
10 to 20 s of their start in the spec check, and `make snr-study` takes 1.2 s and 52 MB.

**2-core estimate, and what was then measured.** The whole run's 60.6 CPU-minutes on 2 cores
take at least 30.3 minutes. The tests run on one core (2 min 13 s), which adds about 1 minute.
That made an estimate of 32 to 36 minutes. The stand-in run that followed was longer:
`bash .ci/run` on a fresh clone of commit c1d8789 (the same CI steps as d98c7d1), pinned to
cores 6 and 7 with other work on cores 0 to 5, took 41 min 20 s (spec 2051 s, faults 254 s).
The estimate from CPU time was thus low by 5 to 9 minutes. Read alone, it would have
understated the 2-core time.

## With the views, the tran_table bench and its two faults (commit 6fb5c3d)

`bash .ci/run` with CI=true on a fresh clone of commit 6fb5c3d, with an empty HOME and the
packages already installed, pinned to cores 6 and 7 (`taskset -c 6,7`, the 2-core stand-in),
with a helper's single ngspice run on cores 0 to 5 for part of the time, on 2026-12-20:

| part | command | 2 cores |
|------|---------|---------|
| set-up | `bash .ci/install` (packages already present) | 8 s |
| build | `make gds spice` | 32 s |
| tests | `python3 -m pytest -v tests` (702 passed, 3 listed misses) | 2 min 51 s |
| LFSR check, own layout check, views | `make lfsr-check`, `make layout-check`, `make views` | 2 s |
| sign-off | `signoff run signoff/rhogate.toml`: spec 1744 s, faults 253 s (11 faults), drc 32 s, pex 29 s, lvs 20 s | 33 min 18 s |
| leakage study | `make snr-study` | 2 s |
| bench report | `make bench-report` | 3 s |
| whole | `bash .ci/run` | 36 min 57 s |

It used 57 min 21 s of user and 46 s of system CPU time. The tran_table bench at tt ended 34 s
after its deck was written (12:39:17 to 12:39:51 in its run folder), and each of its two faults
is one more such run; lsb_half_table also rebuilds the layout. Two 2-core runs of nearly the same
work took 36 min 57 s here and 41 min 20 s above. The spread comes from what else the machine was
doing, so the larger figure is the one to plan with: 41 minutes on 2 cores, 19 within the 60.
The settle bench, whose three runs take about 13 CPU-minutes each on this machine, is most of
the spec check.

**8 cores.** `bash .ci/run` with CI=true on a fresh clone of commit 4dce281 (the same CI steps
as 6fb5c3d, after a refactor of two studies that CI does not run), with an empty HOME, on 8
cores with nothing else running, on 2026-12-20: exit 0 in 23 min 1 s, with 71 min 39 s of user
and 1 min 4 s of system CPU time. Its parts: set-up 10 s, build 32 s, tests 2 min 53 s
(702 passed, 3 listed misses), LFSR check, layout check and views 3 s, sign-off 19 min 16 s
(spec 1001 s, faults 153 s), leakage study 2 s, bench report 4 s. The run of d98c7d1 above took
19 min 37 s on 8 cores; the tran_table bench and its two faults, and the longer tests, make up
most of the difference.

Not in CI: `make snr-full` (the study at 1e7 samples: 46.2 s of wall time and 175 MB at peak,
docs/leakage-study.md), `make sizing` (258 schematic runs, 16.3 CPU-minutes; docs/sizing.md), `make
wiring-report`, `make settle-full` (about 21 CPU-minutes a corner, 63 CPU-minutes and 22 min 54 s
of wall time at three corners at once; docs/benches.md) and `make settle-convergence` (143
CPU-minutes, 32 min 28 s of wall time at five runs at once).

The LFSR check's tests, `python3 -m pytest -q tests/test_lfsr.py` (56 tests, Icarus and ngspice
runs among them), took 2.1 to 3.0 s of wall time on 8 cores on 2026-12-20, in three runs. The
settle deck's tests on a stand-in block, tests/test_settle_bench.py, take about 26 s, most of it
one 800 ns and one 2.1 us transient of the stand-in.

On a machine where the Debian packages are not yet installed, the set-up part also downloads
and installs them.

## With the integrator's figures of release 1.0 (commit dd96350)

Six new rows run their benches in the spec check: load_range, leak_hot (the leak deck at 125 C),
gate_cap, settling_pulsed (the settle_pulsed bench's short form, tt only), wake and skew (tt
only). Their cost on this machine, one ngspice thread a run, each measured by the engineer who
built the bench on 2026-12-20 with other work on the machine:

| bench | corners in CI | CPU a corner | how it was measured |
|-------|---------------|--------------|---------------------|
| load_range | tt, ss, ff | 13.0 / 15.9 / 14.1 CPU-s of ngspice, plus 1.1 to 1.6 CPU-s of post script | the run's deck run again alone (commit c51e297) |
| leak at 125 C | tt, ss, ff | 1.9 CPU-s | the same |
| gate_cap | tt, ss, ff | 20.0 / 16.3 / 26.1 CPU-s | `signoff sim ... gate_cap --corner C -j 1` under /usr/bin/time, extraction included (commit 9688e8f) |
| settle_pulsed, short form | tt | 5.3 CPU-minutes (315.1 s user, 0.8 s system) | `signoff sim ... settle_pulsed --corner tt` under /usr/bin/time, extraction included (deck of f3e97ad) |
| wake | tt, ss, ff | 49.3 / 50.1 / 50.2 CPU-s | `signoff sim ... wake --corner C -j 1` under /usr/bin/time, extraction included (deck of 1dee983) |
| skew | tt | 6.1 CPU-minutes (368 CPU-s of ngspice) | wait4 of the deck's run in its convergence run (commit 3a18349) |

About 16 CPU-minutes in all, of which settle_pulsed and skew at tt are 11.4. Their tests add
about 1.5 minutes to pytest (test_settle_pulsed.py 18 to 33 s, test_skew_*.py 20 s,
test_wake.py 11 s, test_load_range*.py and test_leak_hot.py 11 s, test_gate_cap_*.py 8 s, and the
datasheet's tests grew to 132 cases, 15 to 30 s). `make check` also writes the datasheet of its
run into build/datasheet (`make datasheet-check`, a few seconds), and `make bench-report` runs the
new second computations (its unit decks for the wake and hot-leakage checks among them).

`bash .ci/run` with CI=true on a fresh clone of commit dd96350, with an empty HOME and the packages
already installed, pinned to cores 6 and 7 (`taskset -c 6,7`, the 2-core stand-in), on 2026-12-20.
Other work used cores 0 to 5 for part of the time (the last ten minutes of `make settle-pulsed`'s
convergence run, and one pytest run pinned to cores 0 to 5); signoff and make saw 8 cores.

| part | command | 2 cores |
|------|---------|---------|
| set-up | `bash .ci/install` (packages already present) | 6 s |
| build | `make gds spice` | 22 s |
| tests | `python3 -m pytest -v tests` (1052 passed, 3 listed misses) | 3 min 7 s |
| LFSR check, own layout check, views | `make lfsr-check`, `make layout-check`, `make views` | 2 s |
| sign-off | `signoff run signoff/rhogate.toml`: spec 2192 s, faults 299 s (11 faults), drc 38 s, pex 26 s, lvs 6 s | 41 min 33 s |
| leakage study | `make snr-study` | 2 s |
| bench report | `make bench-report` (with the new second computations and their unit decks) | 8 s |
| datasheet | `make datasheet-check` | 3 s |
| whole | `bash .ci/run` | 45 min 23 s |

The sign-off run ended in SIGNOFF PASS, and every ratio of the bench report was within its
tolerance. The run exited 2 all the same: on dd96350 the pulsed bench's report
docs/settle/pulsed-full.txt, which the datasheet reads, was not committed yet, and
`make datasheet-check` failed on its absence, as it must. The report was committed after it;
dd96350 and the commits after it differ in no bench deck but for comments.

The spec check took 2192 s against 1744 s at 6fb5c3d: the new benches' 16 CPU-minutes on two
cores, about 8 minutes of wall time. The whole run, 45 min 23 s, is the figure to plan with now:
it leaves about 15 of the 60 minutes for the parts still to come (the transistor-level study's CI
form, the wider LFSR, the leg-array family), each of which must bring its own CPU-minutes here
first.

Not in CI: `make settle-pulsed`, the pulsed bench's full form at tt, ss and ff (13.0 / 13.3 / 13.2
CPU-minutes of ngspice's analysis time) and its convergence run, 117.6 CPU-minutes and 41 min 54 s
of wall time in all on 2026-12-20 (docs/benches.md, section settle_pulsed); the convergence runs
of the wake bench (28 CPU-minutes) and the skew bench (22 CPU-minutes), which were run from
scripts that are not committed.

**8 cores.** `bash .ci/run` with CI=true on a fresh clone of commit 19afc98 (the same decks as
dd96350, with the pulsed bench's report committed), with an empty HOME, on 8 cores with nothing
else running, on 2026-12-20: exit 0 in 30 min 46 s. Its parts: set-up 6 s, build 34 s, tests
4 min 16 s (1052 passed, 3 listed misses), LFSR check, layout check and views 3 s, sign-off
25 min 30 s (spec 1324 s, faults 204 s, drc 27 s, pex 13 s), leakage study 2 s, bench report
10 s, datasheet 5 s. On 8 cores the spec check waits on its longest runs, the settle bench's
three corners (about 13 CPU-minutes each) beside the pulsed and skew benches at tt.


## With the release 1.0 parts: antenna, density, the integration views and the random draw's survivors (commit 2c77bf2)

No bench was added. What came into CI: `make antenna` (the kit's antenna deck on the leg array
and the block, two KLayout runs of one thread), the density rules on rhogate_k4 inside signoff's
drc check, `make liberty` after the sign-off run, the tests of the new views, of the antenna
check, of the reproducible GDS and of the survivors' cases, and the LFSR bench's reset and seed
checks. The block itself gained four antenna diodes, so every bench ran on the changed block.

**2 cores.** `bash .ci/run` with CI=true on a fresh clone of commit 2c77bf2, with an empty HOME
and the packages already present, pinned to cores 6 and 7 by `taskset -c 6,7` (a stand-in for a
2-core machine; signoff and make still saw 8 cores) while a `signoff run --release` of the same
commit ran on cores 0 to 5, on 2026-12-20: exit 0 in 44 min 43 s, 79.8 CPU-minutes of user time.

| part | command | 2 cores |
|------|---------|---------|
| set-up | `bash .ci/install` (packages already present) | 7 s |
| build | `make gds spice` | 23 s |
| tests | `python3 -m pytest -v tests` (1188 passed, 3 listed misses) | 4 min 54 s |
| LFSR check, own layout check | `make lfsr-check`, `make layout-check` | 2 s |
| antenna check | `make antenna` | 16 s |
| views | `make views` (the LEF and the black-box stub) | 1 s |
| sign-off | `signoff run signoff/rhogate.toml`: spec 2072 s, faults 253 s (11 faults), drc 59 s (with the density rules), pex 29 s, lvs 13 s | 38 min 46 s |
| leakage study, bench report, datasheet, Liberty view | `make snr-study`, `make bench-report`, `make datasheet-check`, `make liberty` | 14 s |
| whole | `bash .ci/run` | 44 min 43 s |

The sign-off run ended in `SIGNOFF OPEN rhogate (not signed off): 7 passed; open: drc; not
applicable: goals`: the drc check's density item is on signoff/pending (docs/density.md). Every
row of the specification was met and the faults check caught 11 of 11. The whole run leaves about
15 of the 60 minutes, as before: the antenna check costs 0.3 CPU-minutes, the density rules under
a minute, the new tests about two minutes on one core.

**8 cores.** `bash .ci/run` with CI=true on a fresh clone of commit 2cc6743 (the same benches
and checks as 2c77bf2; the commits between them changed docs, the Liberty view with its test and
fixture, and one sentence of the datasheet generator),
with an empty HOME, on 8 cores with nothing else running, on 2026-12-20: exit 0 in 26 min 34 s.
Its parts: set-up 10 s, build 33 s, tests 5 min 31 s (1188 passed, 3 listed misses), LFSR check
and layout check 2 s, antenna check 17 s, views 1 s, sign-off 19 min 49 s (spec 1076 s, faults
112 s, drc 35 s, pex 14 s, lvs 6 s), then 12 s for the leakage study, bench report, datasheet and
Liberty view.

Not in CI: the antenna route study (`python3 -m rhogate.checks.antenna_routes`, 5.4 and 4.1
CPU-minutes before and after the diodes, docs/antenna.md); the density run on a filled copy
(docs/density.md); `signoff run signoff/rhogate.toml --release` (18 min 36 s on six cores of the
same machine, on commit 2c77bf2).

## With the transistor-level study (commit 9591eea)

One new bench in the spec check: sca, the study's CI form (architecture, section 12; design
review R1), a command bench at tt that runs U and R on 180 designed cycles of 10 ns each in four
pieces, two at a time on two cores, one ngspice thread each, and then computes every attacker's
SNR with its standard error and floor. Its cost, measured:

| run | ngspice | the whole command |
|-----|---------|-------------------|
| `signoff sim signoff/rhogate.toml sca --corner tt` on 2026-12-21 (the code of commit 9591eea), the machine shared with two helpers' test runs | 499 CPU-s: R's two pieces 237 and 219 s, U's two 46 and 36 s | 219 s of wall time for the command; 8 min 36 s of user CPU for the whole `signoff sim` with its extraction |
| the bench in `bash .ci/run` below, on two cores beside six busy ones | 1029 CPU-s: R's pieces 467 and 437 s, U's 57 and 68 s | 531 s of wall time (03:36:13 to 03:45:07 in its run folder) |

About 9 CPU-minutes on a quiet machine: 5 minutes of wall time on two cores, if nothing else
ran. Its limit in signoff/rhogate.toml is 40 minutes, for a run on two shared cores. The tests of
the study's modules (tests/test_sca_*.py, 286 tests) add about 40 s to pytest on one core; the
datasheet's new tests about 25 s.

**2 cores, loaded machine.** `bash .ci/run` with CI=true on a fresh clone of commit 9591eea, with
an empty HOME and the packages already present, pinned to cores 6 and 7 (`taskset -c 6,7`) while
`make sca-full` ran six ngspice processes on cores 0 to 5 and two helpers ran tests, on
2026-12-21: 1 h 8 min 10 s, 113.8 CPU-minutes of user time (79.8 at commit 2c77bf2). Its parts:
set-up 9 s, build 31 s, tests 5 min 15 s (1277 passed, 4 listed misses), LFSR check, layout
check, antenna and views 22 s, sign-off 61 min 40 s (spec 3411 s, faults 288 s, 16 of 16),
then 13 s for the leakage study, bench report, datasheet and Liberty view. The run exited 2:
`make datasheet-check` failed (the datasheet of commit 9591eea did not yet read a command
bench's log; the datasheet of this page's commit does). This run is over the 60 minutes, and
the machine's load set much of it: the sca bench's ngspice pieces took twice the CPU time of the
same pieces on a quieter machine (467 s against 237 s), and the whole run's user time grew by
34 CPU-minutes where the new bench brings about 9 to 18. A run on two otherwise idle cores
stands for the budget:

**2 cores, the other six idle.** `bash .ci/run` with CI=true on a fresh clone of commit e290ef2
(the samples as 10 ps bin averages), pinned to cores 6 and 7, with only short commands of the
engineer on the other cores, on 2026-12-21: 1 h 4 min 5 s. Its parts: set-up and build 57 s,
tests 6 min 32 s (1538 passed, 5 listed misses), checks and views 19 s, sign-off 56 min 15 s
(spec 2964 s, faults 410 s), then 17 s. The sca bench took 1015 CPU-s of ngspice (R's pieces
about 450 s each against 237 s alone) and 535 s of wall time. The run exited 2 on `make
datasheet-check`, rightly: the row was met (12.1479) and that commit's signoff/pending still
held its row. **Over the 60 minutes.** signoff ran without -j and took every core of the
machine: pinned to two, it started eight jobs on them, and every ngspice run's CPU time grew
(the sca pieces' doubled). From the commit of this paragraph on, `make check` runs `signoff run -j $(nproc)`, the
cores the run may use (2 when pinned, and on a 2-core machine), as signoff would on a real
2-core machine.

Not in CI: `make sca-full` (18,915 CPU-s of ngspice, 56 min of wall time on six cores, commit
9591eea) and `python3 -m rhogate.sca.convergence` (docs/circuit-leakage-study.md, section
Convergence).
