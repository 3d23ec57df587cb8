# CI budget

CI must end within 60 minutes. The table gives the time of each part of `.ci/run`, read from
the clock times that `make check` prints at the start of each part. They come from one run of
`bash .ci/run` on a fresh clone with an empty HOME on an 8-core chip machine, on 2026-12-19 after
the central block landed. A 2-core machine can take two to three times as long.

| part | command | time |
|------|---------|------|
| set-up | `bash .ci/install` (packages already present) | 7 s |
| build | `make gds spice` (5 primitives and the block) | 29 s |
| tests | `python3 -m pytest -v tests` (133 tests) | 23 s |
| own layout check | `make layout-check` | 1 s |
| views | `make views` (the LEF of rhogate_k4) | 1 s |
| sign-off | `signoff run signoff/rhogate.toml` (drc, lvs and pex of 4 cells, lef, rebuilt, 6 planted faults) | 111 s |
| whole | `bash .ci/run` | 2 min 52 s |

The planted faults take most of the sign-off time, because each one rebuilds views in its own
copy of the project. On a machine where the Debian packages are not yet installed, the set-up
part also downloads and installs them.
