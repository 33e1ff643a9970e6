# ICHOR design review: findings and what shows each

The project's own table of the findings of "ICHOR design review, round 1" (D1 to D12), of the findings that
this project's own runs added while the template and the cells were drawn (T1 to T10), of the cases of the second review of
the plan (R2-1 to R2-4), and of the findings of its third review round ("ICHOR design review", Round 3: R3-1 to
R3-5). Each row names the test or run that shows it, or the pending row (signoff/pending) or
later part that will. "Shown" means the named test or run passes on the current main; "open" means not yet.

## Round 1

| finding | fix in the design | shown by | state |
|---|---|---|---|
| D1 rail leaves no room for a Via1 on tracks 1 and 6 | rail 0.27 um = 2 (0.42 - 0.105 - 0.18), derived in ichor/template.py from the kit's Via1_XY Metal1 pad and M1.b | tests/test_template.py (rail_w against the arithmetic written in the test, and moved by M1.b and the pad height in a copy); tests/test_access_vias.py: the kit's Via1_XY at every declared access point of every cell, in a 3-row block of abutted, mirrored and flipped cells with taps, clean in the kit's DRC deck, and a via moved 0.04 um towards the rail caught as M1.b | shown for the cells; the routed block's DRC is open (ichor:routed) |
| D2 taps missing in small blocks | template.tapcell_distance = 19.68 um (LU.a/LU.b along the row less the tie's offset, one site spare); cell tap drawn with the first central cell, 2 sites, also meant as the end cap | tests/test_template.py (tapcell_distance computed independently); signoff drc places each row cell between taps and passes | the routed block's LU.a/LU.b are open (ichor:routed, part:flow:platform, part:demo:cells) |
| D3 deadlocked FIFO ends Icarus with status 0 | scoreboard line and $finish required, stall and x watch | part:tb:icarus | open |
| D4 checker exits 0 on a negative margin | integer fs, margin <= 0 a violation, non-zero exit for unlisted violations and listed rows met again | part:checker:*, part:fault:checker_margins | open |
| D5 CI cannot fit 120 minutes on 2 cores | CI does not characterise; bounds in core-minutes | doc/ci.md records .ci/run's time on a clean clone, on 8 cores and under `taskset -c 0,1` | shown for this part |
| D6 routed net names lost before the checker's extraction | Magic reads cell GDS, LEF and routed DEF | part:checker:ngspice_source | open |
| D7 a UDP latch cannot be seeded | dlh_x1 and dfrq_x1 keep their state in a reg; C-elements keep UDPs | c2r_x1 uses the UDP ichor7t_udp_c2r (cells/ichor7t_udp.v); signoff logic passes for c2r_x1 at both corners; dlh_x1 is part:cell:dlh_x1 | open for dlh_x1 and dfrq_x1 |
| D8 a sequential cell cannot fit one part | dlh_x1 and dfrq_x1 in parts of their own; make lib CELL= with a cache | the parts "dlh_x1: layout, characterisation and route" and "dfrq_x1: ..." are filed | open (no characteriser yet) |
| D9 a cut keeper can still hold its state | hold bench with charge sharing and an injected charge, both corners: benches/hold.py surveys every walk of three input changes into a hold state on the extracted netlist, takes for each hold vector the walk that moves the state node most, then injects a double-exponential current (5 ps, 50 ps) at the state node; held = node and output back at their rails; 5 fC, below the least critical charge of the kit's sg13g2_dlhq_1 in the same bench | signoff [[bench]] hold_c2r_x1 and hold_c2a_x1 with [[spec]] rows held_share, held_inject and qcrit at both corners; [[fault]] c2r_keeper_cut (tests/cases/faults/c2r_keeper_cut.patch) is caught by spec:c2r_x1_held_inject_1 in signoff's faults check; charge sharing alone did not expose it (its worst walk moved the floating node by 42 mV), while its critical charge fell to 4.4 and 5.5 fC at typ_1p20V_25C and 4.0 and 5.1 fC at slow_1p08V_125C (benches/hold.py on the extracted netlist of a copy with that patch, run 2026-12-19, not repeated by CI); doc/hold.md gives the critical charges beside sg13g2_dlhq_1 (benches/hold_report.py); the bench's critical charge of a planted 50 fF dynamic latch lies within 0.95 to 1.2 times its hand calculation (tests/test_hold_bench.py); c2r_x1 at typ with a 2 ps instead of a 20 ps largest time step raised qcrit by 1.0% and 1.1% (run 2026-12-19, not repeated by CI) | shown; the datasheet with the critical charge is open (part:view:datasheet:c2r_x1) |
| D10 the flow deletes delay chains and spare cells; stock tracks swapped | dont_touch, spare outputs to ports, tracks as the kit's LEF | part:flow:platform, part:tb:flow_instances | open |
| D11 en1- in the specification, en1+ in the circuit | the checker traces the edge the netlist gives | part:checker:mousetrap_hold | open |
| D12 signoff does not see a pin touching the cell's side | signal Metal1 keeps M1.b/2 from the sides (template.m1_side); the builder refuses a source that breaks it | tests/test_pin_sides.py on every built cell, with planted copies of c2r_x1 (pin touching x = 0, 0.005 um inside the limit on either side) that it reports | shown |

## Found while drawing the template (this part's runs)

T2 to T6 came from `signoff run signoff/ichor.toml --only drc,lvs,lef,abutment,original,pex` or the kit's deck on
a built cell, T1 from planning c2r_x1; the fixes are in ichor/template.py and doc/template.md lists the values.

| finding | fix | shown by |
|---|---|---|
| T1 with one gate-contact row at y = 1.32 (ICHOR architecture, section 3.5), the column orders worked through while planning c2r_x1 left no way to wire it in Metal1: a column that joins NMOS and PMOS drains crosses that row, and the gate pads beside it block it (reasoned through, not searched: tools/plan_cell.py searches the two-row grid and was not run with one row) | two gate-contact rows on tracks 3 and 4 (rows L and H) with the PMOS Activ from 1.95 um (Wp 0.69) under them; the middle row stays for wide-PMOS cells | c2r_x1 passes drc, lvs, lef, abutment and pex |
| T2 a pSD band that crossed the top edge left a 0.03 um sliver under a mirrored tap (pSD.a) | pSD ends on the top edge; the PMOS Activ keeps pSD.i below it (top 2.64 um) | signoff abutment |
| T3 the substrate tie's pSD across the bottom edge came 0.18 um from the mirrored row's NFET gates (pSD.j, 0.30), and mirrored taps' contacts were 0.14 um apart (Cnt.b) | the substrate tie and its pSD stay inside the row, pSD.b/2 from the edge | signoff abutment |
| T4 a tap with no pSD in the PMOS band met a logic cell's pSD diagonally across the shared edge at one point (pSD.a, pSD.b) | the tap keeps the pSD band, with a hole around its NWell tie that opens to its left side and stops pSD.a below the top edge | signoff abutment (tap beside and above every cell in every flip) |
| T5 NWell to the top edge left the tallest PMOS 0.30 um inside it (NW.c, 0.31) | NWell to 2.95 um, NW.c above the PMOS; every cell has it along its whole top edge, so it merges with the row above | signoff drc and abutment |
| T6 contacts on track 1 put their M1.c1 endcap 0.155 um from the VSS rail (M1.b) | contact rows N1 and P2 at 0.445 and 2.49 um, M1.b plus the endcap from the rails | the builder's own check and signoff drc |

Found while drawing xnr2_x1 and clken_x1 (part "xnr2_x1 and clken_x1 through the drawn checks"): T7 from the
builder's own checks and signoff drc, T8 and T9 from the builder, T10 from tools/plan_cell.py.

| finding | fix | shown by |
|---|---|---|
| T7 the middle gate-contact row at y = 1.32 is off the Metal1 tracks: its gate pads (0.26 um of Metal1) leave no via row above them (a Via1 on track 4 comes 0.125 um from a pad, M1.b), and the access vias on track 3 overhang them; but a gate contacted on row L (track 3, y = 1.26) already keeps Cnt.e and Gat.d below a PMOS from 1.63 um, the middle row's 1.01 um PMOS | a cell whose gates are all contacted on row L has its PMOS up to 1.01 um wide (xnr2_x1, whose output stage rises through two series PMOS); a gate on row H keeps the PMOS at 0.69; the builder contacts a gate on L where its net stands on both L and H; the middle row (Column's pad "M") is left unused | tests/test_build.py (a 1.01 um PMOS under a gate on L builds, under one on H is Cnt.e, one grid step more is NW.c); xnr2_x1 passes drc, lvs, lef, abutment, original, pex and logic |
| T8 a gate pad's Metal1 stands 0.025 um above and below a row-L or row-H wire (0.26 against the access via's 0.21), so a pad beside a strap of its own net left a notch 0.095 um wide (M1.b) | the builder fills each net's own Metal1 notches under M1.b, across the stretch where both facing edges run (on the 5 nm grid) | tests/test_build.py (the notch of a planted inverter source filled to the hand-worked box, and M1.b with the fill taken out); xnr2_x1 drc |
| T9 two gates side by side at the bare gate pitch (0.31 um) leave their poly pads 0.01 um apart (Gat.b), on one row or on L and H | two neighbouring gates sit gc_poly + Gat.b = 0.48 um apart (template.gate_pitch_pad) | tests/test_build.py, tests/test_template.py |
| T10 the 14-transistor two-stage form of clken_x1, s = NOT(A + B.C), Y = NOT(A.(B + C) + s), needs about seven Metal1 tracks where three inputs, s and the output stage's nodes cross (tools/plan_cell.py found no plan in six rows, with its negotiated router, gates on L and H or on L alone) | clken_x1 takes two transistors more: Y = NOT(A.(B + C) + Ab.nd) with Ab = NOT A and nd = NOT(B.C), 16 transistors, 13 sites | clken_x1 passes drc, lvs, lef, abutment, original, pex and logic; `python3 tools/plan_cell.py clken_c3` prints 0 |

## Second review of the plan

The cases were found by reading the plan; none of the parts they concern is built yet, so none could be
simulated in this part. Each rule now stands in the description of its pending row.

| case | what it says | state |
|---|---|---|
| R2-1 no setup or hold constraint on the data latches and flip-flops | the checker needs a row for every data bit, stage and corner of all three FIFOs: latest data plus setup before the capturing edge, and earliest next data later than that edge plus hold; a buf_x2 chain on the control path adds margin to the control rows only | not built yet: part:checker:data_setup_hold |
| R2-2 the micropipeline FIFO's latch enable pulse may be shorter than dlh_x1 needs | the enable's high time (xnr2_x1 opening, one inverter and c2r_x1 closing) must exceed dlh_x1's minimum pulse width and capture time, from Liberty and from extracted ngspice; a longer request chain does not widen it | not built yet: part:checker:latch_pulse_width |
| R2-3 the Click FIFO deadlocks when Req is high as reset is released | en1 rises while the phase flip-flops are held clear and never falls; a c2r_x1 with A = B = Req, reset by RESET_B, ahead of stage 1's delay chain takes the waiting token; a bench must release reset with Req = 1 | not built yet: part:review2:click_reset_req |
| R2-4 the FIFO area comparison leaves out the taps that only this library needs | both twins must be sized to equal utilisation after tapcell, counting taps and end caps (2 sites each), before the core areas are compared | not built yet: part:review2:fifo_area_taps |

## Third review of the plan (Round 3)

The reviewer's measurement under R3-3 (24 routed c2r_x1) is the review's own and was not run again here.

| finding | fix in the design | shown by | state |
|---|---|---|---|
| R3-1 the kit's run_lvs.py exits 0 when the netlists don't match | the shuttle's second LVS passes only on the log line "Congratulations! Netlists match.", with a planted mismatch that must fail it (ICHOR architecture, section 12) | read in the kit's run_lvs.py (not run): check_lvs_results() asks only that a report exists, and the "Netlists don't match" outcome changes the summary it prints, not the exit status | not built yet: part:shuttle:lvs |
| R3-2 run_drc.py in parallel mode logs a crashed rule table, merges the other results and says "Passed" | ichor/kit_drc.py runs the deck with --mp=1 and reads every table the deck asks for (the main deck's include lines and the maximal rule set, each table's rule names from its own .output calls) and proves each present in the merged results database; a traceback, a KLayout ERROR line, an ERROR log line other than the script's verdict, or a missing or disagreeing verdict fails the run | tests/test_kit_drc.py: the table list equals run_drc.py's own get_list_of_tables plus the maximal set; the planted cases of tests/cases/kit_drc/ (make_cases.py, run 2026-12-19 on cell tap): with a Ruby raise in a copy of the pSD table, run_drc.py --mp=2 exited 0 and printed "KLayout DRC Check Passed"; the reader fails that output (its logged failure), and the same output with the failure lines taken out (the pSD table missing from the database); the clean --mp=2 run passes. The reader of 012c055 passed both planted cases (run 2026-12-19). tests/test_access_vias.py runs the deck through it | shown |
| R3-3 Metal2 tracks half a pitch off every access point with the kit LEF's Metal2 OFFSET 0.0 | track offsets from template.py, die and core origins on the site grid, and a test that every access point of every placed cell lies on a floorplan TRACKS line, with a planted track script at the kit's offset that must fail it (section 9.2) | the route part ("The central cells route") | not built yet: part:flow:access_tracks |
| R3-4 the micropipeline's last stage keeps the short latch-enable pulse: stage 3's closing edge comes from the right Ack, which the R2-2 delay does not reach | the same delay after stage 3's xnr2_x1 branch on its right Ack input, and a pulse-width row driven from the Ack port (section 10.3) | the micropipeline FIFO and the checker | not built yet: part:checker:mp_last_stage_pulse |
| R3-5 stage-1 data hold against the environment: Ack reaches the left about one xnr2_x1 delay before latch 1 closes | a stated minimum environment response from Liberty (t(Ack -> en1 closing) + thold of stage 1 at the slow corner), the floor of the Icarus delay list and of the checker's environment, and its own checker row (section 10.4) | the Icarus benches and the checker | not built yet: part:checker:env_min_response |

What ichor/kit_drc.py does not prove: that every rule of a present table ran. One category a table is enough,
because a table that fails in either mode leaves none of its categories in the merged database (serial: the
script stops before the merge; parallel: the failed table's database is not merged); a rule skipped without a
failure (the kit skips Seal.l and MIM.gR on conditions of the layout) is not required.
