# CI budget

CI must end within 60 minutes. The table gives the time of each part of `.ci/run`, measured
on a fresh clone with an empty HOME on an 8-core chip machine, each part run on its own
(2026-12-19, after rg_pmos_unit and rg_guard_ring landed). A 2-core machine can take two to
three times as long.

| part | command | time |
|------|---------|------|
| set-up | `bash .ci/install` (packages already present) | 6 s |
| build | `make gds spice` (2 generators) | 7 s |
| tests | `python3 -m pytest -q tests` (31 tests) | 1 s |
| sign-off | `signoff run signoff/rhogate.toml` (drc, lvs, pex of rg_pmos_unit) | 9 s |
| whole | `bash .ci/run` | 27 s |

On a machine where the Debian packages are not yet installed, the set-up part also downloads
and installs them.
