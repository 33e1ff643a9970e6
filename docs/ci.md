# CI times

`.ci/run` on a clean clone (`git clone . ../ci-check && cd ../ci-check && CI=true HOME=$(mktemp -d) bash .ci/run`),
on this project's 8-core machine, for commit a3a3da7 ("Kit DRC deck run serially and read table by table"),
2026-12-19. The times are the "ci wall time" line that .ci/run prints.

| run | wall time | pytest | signoff run signoff/ichor.toml |
|---|---|---|---|
| 8 cores | 51 s | 388 passed in 33 s | SIGNOFF OPEN; drc 6 s, abutment 8 s |
| `taskset -c 0,1` (2 cores) | 63 s | 388 passed in 36 s | SIGNOFF OPEN; drc 15 s, abutment 18 s |

The specification's bound for .ci/run is 45 minutes on 8 cores and 110 on 2 (ICHOR architecture, section 13).
Most of pytest's time is the two runs of the kit's DRC deck in tests/test_access_vias.py. `python3 -m ichor.build
--jobs 1` builds the three cells in 0.44 s of wall time (the bound for `make gds`, all cells: 2 core-minutes).

## The access-via test before and after the repair of design review R3-2

`pytest -q tests/test_access_vias.py` (two runs of the kit's DRC deck on the access-via block), 2026-12-19, on
the 8-core machine, before (commit 012c055) and after (the deck run with --mp=1 and read by ichor/kit_drc.py),
two runs each, taken in turn; and once each under `taskset -c 0,1`.

| run | before (012c055) | after |
|---|---|---|
| 8 cores, first | 33.87 s | 34.55 s |
| 8 cores, second | 33.69 s | 33.65 s |
| `taskset -c 0,1` | 35.53 s | 36.17 s |

The time does not move because the deck already ran serially: the kit's run_drc.py (IHP SG13G2 0.3.0 as
installed) defaults --mp to 1, and takes the machine's core count only for --mp=0. The repair passes --mp=1
itself, so a change of that default cannot make the test parallel, and reads the table list and the log. The
reader's own tests (tests/test_kit_drc.py, on made-up reports and the planted cases) take under 1 s.
