# CI times

`.ci/run` on a clean clone (`git clone` of the project beside it, `HOME` an empty folder), on this project's
8-core machine, for commit 8772bd8 ("xnr2_x1 and clken_x1 drawn; ..."), 2026-12-20. The times are the "ci wall
time" line that .ci/run prints and the seconds signoff gives each check.

| run | wall time | pytest | signoff run signoff/ichor.toml |
|---|---|---|---|
| 8 cores | 183 s | 507 passed in 81 s | SIGNOFF OPEN; drc 43 s, abutment 50 s, logic 56 s, spec 65 s, faults 33 s |
| `taskset -c 0,1` (2 cores) | 391 s | 507 passed in 98 s | SIGNOFF OPEN; drc 134 s, abutment 170 s, logic 173 s, spec 166 s, faults 117 s |

The specification's bound for .ci/run is 45 minutes on 8 cores and 110 on 2 (ICHOR architecture, section 13).
The hold bench (signoff's spec check, and the keeper-cut fault, which runs it again on the planted copy) starts
one ngspice run a core; on 2 cores its time grows most. In pytest, the two runs of the kit's DRC deck in
tests/test_access_vias.py (about 20 s each on the access-via block of every cell, now six), the hold bench on the
planted dynamic latch (10 s) and the function bench (5 s) take the most (`pytest --durations`, same clone). A
first run of the 8-core case, while a 12-minute planner search held one core, took 187 s.

Before this part: commit 657cab3, 2026-12-19, 102 s on 8 cores (463 passed in 38 s; drc 18 s, abutment 20 s,
logic 21 s, spec 35 s, faults 22 s) and 266 s under `taskset -c 0,1` (463 passed in 55 s); commit a3a3da7,
51 s and 63 s, 388 tests.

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
