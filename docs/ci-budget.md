# CI budget

CI must end within 60 minutes. The table gives the time of each part of `.ci/run`, read from
the clock times that `make check` prints at the start of each part. They come from one run of
`bash .ci/run` on a fresh clone with an empty HOME on an 8-core chip machine, on 2026-12-19 after
the leg array landed. A 2-core machine can take two to three times as long.

| part | command | time |
|------|---------|------|
| set-up | `bash .ci/install` (packages already present) | 7 s |
| build | `make gds spice` (3 generators) | 14 s |
| tests | `python3 -m pytest -v tests` (69 tests) | 13 s |
| own layout check | `make layout-check` | under 1 s |
| sign-off | `signoff run signoff/rhogate.toml` (drc, lvs and pex of 2 cells, 4 planted faults) | 51 s |
| whole | `bash .ci/run` | 85 s |

The planted faults take most of the sign-off time, because each one rebuilds every view in its
own copy of the project. On a machine where the Debian packages are not yet installed, the
set-up part also downloads and installs them.
