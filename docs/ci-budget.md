# CI budget

CI must end within 60 minutes on a 2-core machine. The table gives the time of each part of
`.ci/run`, read from the clock times that `make check` prints at the start of each part, and
signoff's time for each of its checks. Both runs were of `bash .ci/run` with CI=true on a fresh
clone of the same commit (after the benches, the 67 um decap tiles and the sizing study landed),
with an empty HOME and the Debian and Python packages already installed, on 2026-12-20:

- 8 cores: the whole machine (other work, one klayout-pex extraction on one core, ran beside it);
- 2 cores: the same machine with the run pinned to two cores by `taskset -c 0,1`, which stands
  in for a 2-core machine (signoff and make still saw 8 cores and started as many jobs, so the
  2 cores were shared among them).

| part | command | 8 cores | 2 cores |
|------|---------|---------|---------|
| set-up | `bash .ci/install` (packages already present) | 5 s | 5 s |
| build | `make gds spice` (5 primitives and the block) | 21 s | 20 s |
| tests | `python3 -m pytest -v tests` (262 passed, 2 listed misses) | 36 s | 33 s |
| LFSR check | `make lfsr-check` (measured on its own, see below) | 0.45 s | 0.35 s |
| own layout check | `make layout-check` | 1 s | 1 s |
| views | `make views` (the LEF of rhogate_k4) | 1 s | 1 s |
| sign-off | `signoff run signoff/rhogate.toml` | 2 min 29 s | 4 min 38 s |
| bench report | `make bench-report` | 2 s | 2 s |
| whole | `bash .ci/run` | 3 min 35 s | 5 min 40 s |

Inside the sign-off run:

| signoff check | what it runs | 8 cores | 2 cores |
|---------------|--------------|---------|---------|
| drc | the kit's KLayout deck on 4 cells | 12 s | 21 s |
| lvs, pex | Magic and Netgen on 4 cells | 13 s | 15 s |
| spec | cond at tt, ss, ff and 30 mismatch samples at tt (33 runs of 16 operating points), drop, leak and decap at their corners | 63 s | 173 s |
| faults | 8 planted faults, each in its own copy; msb_half and open_gate_g2_mono re-run cond at three corners | 86 s | 104 s |

The cond bench dominates the spec check: one cond run costs about 12 CPU-seconds on the
extracted block (8048 resistors, 363 PMOS fingers and 3 cap_cmim in its netlist), and 33 of them about 6.6 CPU-minutes
(`signoff sim signoff/rhogate.toml cond` of 2026-12-19: 1 min 23 s of wall time, 6 min 37 s of
user time on 8 cores).

Not in CI: `make sizing` (258 schematic runs, 16.3 CPU-minutes; docs/sizing.md) and
`make wiring-report`. The settle bench, whose tight setting costs about 16.5 CPU-minutes per
microsecond of one corner (design review, N4), is not built yet; the 60-minute bound leaves
about 54 minutes of 2-core time for it and the parts still to come.

The LFSR check came after those CI runs: its line gives the slowest of three runs of
`make lfsr-check` alone on 2026-12-20, on 8 cores and on 2 cores by `taskset -c 0,1` (0.32 to
0.45 s and 0.20 to 0.35 s of wall time). Its tests, `python3 -m pytest -q tests/test_lfsr.py`
(56 tests, Icarus and ngspice runs among them), took 2.1 to 3.0 s of wall time on 8 cores the
same day, in three runs.

On a machine where the Debian packages are not yet installed, the set-up part also downloads
and installs them.
