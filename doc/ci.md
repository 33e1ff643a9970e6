# CI times

## 1. Bound

`.ci/run` installs the Debian packages and the Python venv, builds every cell's GDS and LEF, extracts and
characterises every cell at both corners (`make lib`), routes demo/cells (`make flow`), runs pytest and then
`signoff run signoff/ichor.toml`. The specification ends CI within 60 minutes, and on a 2-core machine its work
is held to 100 core-minutes in all (ICHOR architecture, section 13). Each issue records the time of `.ci/run` on
a clean clone (`git clone` of the project beside it, `HOME` an empty folder) on this project's 8-core machine,
and once under `taskset -c 0,1`. The times are the "ci wall time" line that .ci/run prints, the summary line of
the characteriser and the seconds that signoff gives each check.

## 2. Current landing

The change that states the input-history spreads at 96.6 ps and 23.4 fF alone touches documents and
signoff/pending only. Its runs, on 2026-12-21, are given in the following table.

| run | commit | time | make lib | make flow | pytest | signoff run signoff/ichor.toml |
|---|---|---|---|---|---|---|
| `taskset -c 0,1` (2 cores) | 61d3d46 | 1590 s, 49.2 core-minutes | 780.2 s, 25.9 core-minutes (13.9 in walk searches), 5360 transients | 57 s | 803 passed in 185 s | SIGNOFF OPEN; drc 39 s, routed 55 s, abutment 245 s, spec 308 s, logic 313 s, arcs 323 s, faults 200 s |
| 8 cores | 61d3d46 | 686 s, 58.8 core-minutes | 281.3 s, 33.7 core-minutes (19.3 in walk searches), 5360 transients | 52 s | 803 passed in 133 s | SIGNOFF OPEN; drc 42 s, routed 44 s, logic 51 s, arcs 59 s, abutment 82 s, spec 91 s, faults 60 s |

The core-minutes of .ci/run are its user and system time, those of make lib the characteriser's sessions added
up, and the flow's time is the wall time that `make flow` prints. Both runs end in SIGNOFF OPEN with 14 checks
passed, goals open for the six cells not drawn yet, and lock passed. The 2-core run takes 26.5 of the 60 minutes,
and the work 49 of the 100 core-minutes.

The work is that of 36a48f9, with the same 5360 transients and 803 tests, but every step took longer. make lib
rose from 18.3 to 33.7 core-minutes on 8 workers and from 22.4 to 25.9 on 2. The two runs went one after the
other, with nothing else of this project on the machine beyond a few seconds of git and the duplicate check, and
the cause was not examined. The 8-core figure is past the 30 core-minutes that the bound gives the twelve cells,
and it stands in the budget row of signoff/pending (part:budget:char_transients).

## 3. Earlier landings

The earlier records are listed in the following table.

| commit | date | 8 cores | `taskset -c 0,1` | pytest |
|---|---|---|---|---|
| 5776ffc, 03360ff, 36a48f9 | 2026-12-20 | 430 s, 36.3 core-minutes, make lib 155.5 s, 18.3 core-minutes (10.2 in walk searches), 5360 transients, make flow 36 s (drc 17 s, routed 21 s, logic 30 s, faults 39 s, arcs 40 s, abutment 50 s, spec 64 s), at 36a48f9 | 1165 s, 36.2 core-minutes, make lib 675.0 s, 22.4 core-minutes (10.8 in walk searches), make flow 40 s (drc 20 s, routed 28 s, abutment 160 s, spec 192 s, logic 193 s, arcs 197 s, faults 95 s), at 03360ff | 803 passed, 99 s and 119 s |
| 2d938da, 9e47ba4 | 2026-12-20 | 446 s, 39.9 core-minutes, make lib 168.2 s, 20.6 core-minutes, 4912 transients, make flow 35 s (drc 26 s, routed 28 s, logic 42 s, arcs 58 s, abutment 73 s, spec 75 s, faults 44 s) | 904 s, 28.0 core-minutes, make lib 429.2 s, 14.3 core-minutes, make flow 29 s (drc 34 s, abutment 47 s, routed 70 s, logic 178 s, arcs 192 s, spec 197 s, faults 98 s), with a Metal1 search on the other cores | 744 passed, 86 s and 121 s |
| c63451f, e015dee | 2026-12-20 | 365 s, 29.1 core-minutes, make lib 75.3 s, 9.1 core-minutes, make flow 38 s (drc 13 s, routed 14 s, logic 20 s, abutment 24 s, arcs 31 s, spec 75 s, faults 46 s) | 805 s, 24.4 core-minutes, make lib 261.8 s, 8.7 core-minutes, make flow 42 s (drc 21 s, routed 148 s, abutment 193 s, logic 202 s, arcs 214 s, spec 220 s, faults 129 s) | 686 and 687 passed, 92 s and 114 s |
| ab22797, 5998b8b | 2026-12-20 | 493 s, 36.5 core-minutes, make lib 131.9 s, 16.0 core-minutes (abutment 84 s, drc 85 s, logic 94 s, arcs 96 s, spec 101 s, faults 53 s) | 1186 s, make lib 394.5 s, 13.2 core-minutes (abutment 243 s, drc 270 s, spec 337 s, logic 337 s, arcs 348 s, faults 177 s), both with other work on the machine | 643 passed, 154 s and 204 s |
| 8d9a7ed | 2026-12-20 | 417 s, 35.1 core-minutes, make lib 85.7 s, 10.2 core-minutes (drc 72 s, arcs 75 s, logic 77 s, spec 94 s, abutment 96 s, faults 60 s) | 1026 s, make lib 299.4 s, 10.0 core-minutes (drc 84 s, abutment 101 s, logic 305 s, spec 317 s, arcs 321 s, faults 186 s) | 616 passed, 130 s and 174 s |
| 2095593, b7afdbd | 2026-12-20 | 251 s, 21.9 core-minutes (drc 54 s, abutment 52 s, logic 62 s, spec 86 s, faults 52 s) | 649 s (drc 186 s, abutment 276 s, logic 282 s, spec 264 s, faults 182 s) | 508 passed, 95 s and 165 s |
| 8772bd8 | 2026-12-20 | 183 s (drc 43 s, abutment 50 s, logic 56 s, spec 65 s, faults 33 s) | 391 s (drc 134 s, abutment 170 s, logic 173 s, spec 166 s, faults 117 s) | 507 passed, 81 s and 98 s |
| 657cab3 | 2026-12-19 | 102 s (drc 18 s, abutment 20 s, logic 21 s, spec 35 s, faults 22 s) | 266 s | 463 passed, 38 s and 55 s |
| a3a3da7 | 2026-12-19 | 51 s | 63 s | 388 tests |

At 5776ffc the faults check failed alone, because the patch of liberty_rise_fall_swap no longer applied to the
new Liberty writer, and 03360ff brought the patch to the writer. make lib on 2 workers grew there from 429.2 s to
675.0 s, because the 1758 walk transients were run again (the load's 0 V source changed every deck) and the tables
grew from 3154 to 3602 transients.

At 8772bd8 the hold bench (signoff's spec check, and the keeper-cut fault, which runs it again on the planted
copy) started one ngspice run a core, so its time grew most on 2 cores. In pytest, the two runs of the kit's DRC
deck in tests/test_access_vias.py (about 20 s each on the access-via block of every cell), the hold bench on the
planted dynamic latch (10 s) and the function bench (5 s) took the most (`pytest --durations`, same clone). A
first run of the 8-core case, while a 12-minute planner search held one core, took 187 s.

## 4. Access-via test and the serial DRC deck

`pytest -q tests/test_access_vias.py` (two runs of the kit's DRC deck on the access-via block) was timed on
2026-12-19 on the 8-core machine before (commit 012c055) and after the repair of design review R3-2, which runs
the deck with --mp=1 and reads it with ichor/kit_drc.py. Each was run twice, taken in turn, and once under
`taskset -c 0,1`, as the following table gives.

| run | before (012c055) | after |
|---|---|---|
| 8 cores, first | 33.87 s | 34.55 s |
| 8 cores, second | 33.69 s | 33.65 s |
| `taskset -c 0,1` | 35.53 s | 36.17 s |

The time does not move because the deck already ran serially. The kit's run_drc.py (IHP SG13G2 0.3.0 as
installed) defaults --mp to 1 and takes the machine's core count only for --mp=0. The repair passes --mp=1
itself, so a change of that default cannot make the test parallel. The reader's own tests (tests/test_kit_drc.py,
on made-up reports and the planted cases) take under 1 s.
