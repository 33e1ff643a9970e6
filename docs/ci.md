# CI times

`.ci/run` on a clean clone (`git clone . ../ci-check && cd ../ci-check && CI=true HOME=$(mktemp -d) bash .ci/run`),
on this project's 8-core machine, for commit 66b28ae ("make test: accept the verdict line with its summary"),
2026-12-19. The times are the "ci wall time" line that .ci/run prints.

| run | wall time | pytest | signoff run signoff/ichor.toml |
|---|---|---|---|
| 8 cores | 56 s | 352 passed in 36 s | SIGNOFF OPEN; drc 9 s, abutment 9 s |
| `taskset -c 0,1` (2 cores) | 70 s | 352 passed in 37 s | SIGNOFF OPEN; drc 23 s, abutment 17 s |

The specification's bound for .ci/run is 45 minutes on 8 cores and 110 on 2 (ICHOR architecture, section 13).
Most of pytest's time is the two runs of the kit's DRC deck in tests/test_access_vias.py. `python3 -m ichor.build
--jobs 1` builds the three cells in 0.44 s of wall time (the bound for `make gds`, all cells: 2 core-minutes).
