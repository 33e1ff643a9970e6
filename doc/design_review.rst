.. ==================================================================================================
..  design_review.rst
..  Design review findings, fixes and what covers them
.. ==================================================================================================

ICHOR design review
===================

The plan of the ichor7t library was reviewed in five rounds, the first before any design work and the others as
the template and the cells were built, and the first project review measured the landed template. Each finding
below keeps its failing case, its severity, the fix taken or the reason for none, and the test or run that covers
it. A finding is shown when that test or run passes on the current main, and open while the part it needs is not
built; an open finding names its row of the pending list (signoff/pending). Findings that the project's own runs
added while the template and the cells were drawn are kept in the same form.

Severity is high for a wrong chip or a false pass, medium for a check that cannot run or a lost margin, and low
otherwise.

1. Round 1
----------

The first round worked concrete cases through the whole plan, ran a trial cell through signoff and read the
survey and the kit. Its findings and their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 27 8

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - D1. A 0.30 um rail leaves 0.165 um to a Via1 pad on track 1 (M1.b 0.18)
     - high
     - Rail 0.27 um, derived in ichor/template.py from the kit's Via1 pad and M1.b
     - tests/test_template.py, tests/test_access_vias.py (kit Via1 at every access point, kit DRC deck); signoff routed on demo/cells
     - shown
   * - D2. No tap in a row shorter than the tapcell distance, LU.a and LU.b fail
     - high
     - template.tapcell_distance 19.68 um, LU.a and LU.b less the tie's offset with one site spare; tap is also the end cap
     - tests/test_template.py; signoff drc with each cell between taps; signoff routed on demo/cells (kit DRC of the block)
     - shown for demo/cells; each FIFO alone open (part:demo:mousetrap_fifo, part:demo:click_fifo)
   * - D3. A deadlocked FIFO ends Icarus with exit status 0
     - high
     - A run passes only on the scoreboard line and $finish; x and stall watch
     - part:tb:icarus
     - open
   * - D4. The checker exits 0 on a negative margin
     - high
     - Integer femtoseconds, margin <= 0 a violation, non-zero exit for unlisted violations
     - the part:checker rows, part:fault:checker_margins
     - open
   * - D5. CI cannot fit its time bound on 2 cores
     - medium
     - Bounds in core-minutes, times recorded at each landing
     - doc/ci.md (.ci/run on 8 cores and under taskset -c 0,1)
     - shown for the parts built
   * - D6. Routed net names are lost before the checker's extraction
     - medium
     - Magic reads the cells' GDS and LEF and the routed DEF with its net names
     - part:checker:ngspice_source
     - open
   * - D7. A UDP latch cannot be seeded, so the Mousetrap bench stays at x
     - medium
     - dlh_x1 and dfrq_x1 keep their state in a reg; the C-elements keep UDPs
     - signoff logic for c2r_x1 (UDP); part:cell:dlh_x1, part:cell:dfrq_x1
     - open for dlh_x1 and dfrq_x1
   * - D8. A sequential cell does not fit one issue
     - low
     - dlh_x1 and dfrq_x1 have issues of their own; make lib CELL= with a cache
     - the filed parts for dlh_x1 and dfrq_x1; make lib CELL= and its cache (doc/characterisation.md, section 5)
     - open for dlh_x1 and dfrq_x1
   * - D9. A cut keeper holds its state in a short extracted simulation
     - high
     - Hold bench with the walk of most charge sharing and 5 fC injected at the state node, both corners
     - signoff hold_c2r_x1 and hold_c2a_x1 specs; fault c2r_keeper_cut caught by c2r_x1_held_inject_1; section 8
     - shown; datasheet open (part:view:datasheet:c2r_x1)
   * - D10. The flow deletes delay chains and spare cells; the stock tracks are swapped
     - high
     - Every instance dont_touch, spare outputs to ports, tracks from the template
     - tests/test_flow.py (every instance of demo/cells kept with its master and supplies; access points on tracks)
     - shown for demo/cells
   * - D11. The checker looks for en1- where the circuit gives en1+
     - high
     - The checker traces the edge that the netlist gives
     - part:checker:mousetrap_hold
     - open
   * - D12. signoff does not see a pin that touches the cell's side
     - high
     - Signal Metal1 keeps M1.b/2 from the sides (template.m1_side); the builder refuses a source that breaks it
     - tests/test_pin_sides.py on every cell, with planted pins at and 0.005 um inside the limit
     - shown

2. Found while drawing the template and the cells
-------------------------------------------------

These findings came from planning c2r_x1 (T1, T10), from signoff's drawn checks and the kit's deck on built cells
(T2 to T7), and from the builder (T8, T9). The fixes are in ichor/template.py and ichor/build.py, and
doc/template.md lists the values. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 27 8

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - T1. With one gate-contact row at y = 1.32 no column order of c2r_x1 can be wired in Metal1
     - low
     - Two gate-contact rows, L and H, with the PMOS from 1.95 um (Wp 0.69)
     - c2r_x1 through drc, lvs, lef, abutment and pex
     - shown
   * - T2. A pSD band across the top edge leaves a 0.03 um sliver under a mirrored tap (pSD.a)
     - high
     - pSD ends on the top edge; the PMOS keeps pSD.i below it
     - signoff abutment
     - shown
   * - T3. The substrate tie's pSD across the bottom edge meets the mirrored row's NFET gates (pSD.j) and ties (Cnt.b)
     - high
     - The tie and its pSD stay inside the row, pSD.b/2 from the edge
     - signoff abutment
     - shown
   * - T4. A tap without pSD meets a cell's pSD diagonally at one point (pSD.a, pSD.b)
     - high
     - The tap keeps the pSD band with a hole around its NWell tie
     - signoff abutment, tap beside and above every cell in every flip
     - shown
   * - T5. NWell to the top edge leaves the tallest PMOS under NW.c
     - high
     - NWell to 2.95 um along every cell's top edge
     - signoff drc and abutment
     - shown
   * - T6. Contacts on track 1 come 0.155 um from the VSS rail (M1.b)
     - high
     - Contact rows N1 and P2 at 0.445 and 2.49 um
     - the builder's own check, signoff drc
     - shown
   * - T7. The middle gate-contact row at y = 1.32 lies off the Metal1 tracks (M1.b to a via on track 4)
     - high
     - Gates all on row L allow a 1.01 um PMOS; a gate on row H keeps 0.69 um; the middle row is unused
     - tests/test_build.py; xnr2_x1 through every drawn check
     - shown
   * - T8. A gate pad beside a strap of its own net leaves a 0.095 um notch (M1.b)
     - high
     - The builder fills each net's own Metal1 notches under M1.b
     - tests/test_build.py (planted inverter source); xnr2_x1 drc
     - shown
   * - T9. Two gates at the bare gate pitch leave their pads 0.01 um apart (Gat.b)
     - high
     - Neighbouring contacted gates sit 0.48 um apart (template.gate_pitch_pad)
     - tests/test_build.py, tests/test_template.py
     - shown
   * - T10. The 14-transistor form of clken_x1 needs about seven Metal1 tracks
     - low
     - clken_x1 takes 16 transistors, Y = NOT(A.(B + C) + Ab.nd)
     - clken_x1 through every drawn check; tools/plan_cell.py clken_c3 finds no plan
     - shown

3. Second review of the plan
----------------------------

The second review read four cases from the plan and the specification. None of their parts is built yet, so each
stands as a pending row, as the following table lists.

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 27 8

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - R2-1. A data bit reaches its latch 5 ps before en2 falls and no constraint sees it
     - high
     - Checker rows for every data bit, stage and corner of all three FIFOs
     - part:checker:data_setup_hold
     - open
   * - R2-2. The micropipeline's latch-enable pulse (about 90 ps) is shorter than a latch may need
     - high
     - Delay the C(i+1) to C(i) path after the xnr2_x1 branch; a pulse-width row
     - part:checker:latch_pulse_width
     - open
   * - R2-3. The Click FIFO deadlocks when Req is high as RESET_B is released
     - high
     - The left Req passes a c2r_x1 with A = B = Req, reset by RESET_B
     - part:review2:click_reset_req
     - open
   * - R2-4. Equal CORE_UTILIZATION hides the taps, so a larger FIFO reads 4% smaller
     - high
     - Both cores sized after tapcell, taps and end caps counted
     - part:review2:fifo_area_taps
     - open

4. First project review
-----------------------

The first project review measured the landed template and c2r_x1. Its cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 27 8

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - An output stage at Wp 0.69 rises 1.30 x slower than sg13g2_inv_1 into 10 fF (Wp 1.01, 1.06 x)
     - medium
     - Output stages on row L alone (Wp up to 1.01) or with PMOS fingers; delay beside the kit is a target
     - doc/delay.md from the Liberty; the part:delay rows
     - open
   * - c2r_x1 extracted rises in 205 ps and falls in 186 ps (B to Q, 10 fF), at 0.61 x its kit composition's area
     - low
     - None needed: the figures of record come with the Liberty
     - lib/ from make lib; doc/delay.md (c2r_x1 beside its composition, 0.89 to 1.05 x at typ)
     - shown; misses in part:delay:c2r_x1
   * - The kit's run_drc.py reports LU.a and LU.b, and run_lvs.py floating bulks, on a cell alone
     - medium
     - The kit's scripts run on blocks with taps
     - tests/test_access_vias.py (block with taps); part:shuttle:drc, part:shuttle:lvs
     - shown for DRC; LVS open

5. Round 3
----------

The third round looked at limits, errors and mode changes, on the plan with the template as built. Its findings
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 27 8

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - R3-1. The kit's run_lvs.py exits 0 on a mismatch
     - high
     - Pass only on "Congratulations! Netlists match.", with a planted mismatch that must fail
     - part:shuttle:lvs
     - open
   * - R3-2. run_drc.py in parallel mode logs a crashed rule table and still prints "Passed"
     - high
     - ichor/kit_drc.py runs --mp=1 and proves every table present in the results
     - tests/test_kit_drc.py with the planted cases of tests/cases/kit_drc/; section 8
     - shown
   * - R3-3. The kit LEF's Metal2 OFFSET 0.0 puts every access point half a pitch between tracks
     - medium
     - Track offsets from template.py, origins on the site grid, a test of every placed access point
     - tests/test_flow.py on demo/cells, with the planted track script tracks_kit_offset.patch that must fail it
     - shown
   * - R3-4. The micropipeline's last stage keeps the short latch-enable pulse
     - high
     - The same delay on stage 3's right Ack input; a pulse-width row from the Ack port
     - part:checker:mp_last_stage_pulse
     - open
   * - R3-5. Ack reaches the left about one xnr2_x1 delay before latch 1 closes
     - high
     - A minimum environment response from Liberty, as the floor of every environment, with its own checker row
     - part:checker:env_min_response
     - open

6. Round 4
----------

The fourth round read the demonstrator work items and sections 9 to 14 of the plan. R4-1 and R4-2 were run
during the review on Icarus 13.0 and OpenSTA 3.1.0, and R4-6 on the extracted netlists with a delay probe of the
review's own. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 27 8

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - R4-1. Every clean Icarus run fails on the SDF's TIMINGCHECK warnings
     - medium
     - Icarus reads a copy without TIMINGCHECK blocks and fails on any other SDF message
     - part:tb:sdf_timingcheck
     - open
   * - R4-2. write_sdf without -include_typ leaves the typical field empty, so no SDF delay is applied
     - high
     - -include_typ, and a test that scales one buf_x2 IOPATH by 10 and needs the latency to follow
     - part:tb:sdf_include_typ
     - open
   * - R4-3. Seeded latches take x at start-up because en2 opens before Ri2 is known
     - medium
     - The bench holds every en_i low until the longest chain and an xnr2_x1 delay have passed
     - part:tb:seeded_start
     - open
   * - R4-4. The drain bound of three right handshakes is one short
     - medium
     - The bound is stages + 1
     - part:tb:drain_bound
     - open
   * - R4-5. CI misses 60 minutes on 2 cores and leaves out characterisation, so a swapped characteriser passes
     - high
     - CI runs make lib whole and signoff's rebuilt check compares the committed Liberty
     - .ci/run (make lib, then signoff rebuilt and arcs); fault liberty_rise_fall_swap caught by rebuilt; doc/ci.md
     - shown
   * - R4-6. clken_x1 rises 1.43 and 1.72 x its kit composition at 23.4 and 64.8 fF; xnr2_x1 1.05 to 1.10 x
     - medium
     - clken_x1's B and C in three fingers joined in poly, its PMOS 1.01 um where the gate is on row L; xnr2_x1's output B in two fingers; c2a_x1's A in two fingers with 1.01 um PMOS; c2r_x1 not redrawn yet
     - doc/delay.md from the Liberty (clken_x1 rises at most 0.92 x, xnr2_x1 0.88 x at 64.8 fF); doc/cells.md section 9; part:delay:c2r_x1
     - open
   * - Also found. The review table is not where the specification puts it, and the files do not follow the house style
     - low
     - This table at doc/design_review.rst; banners, label comments and numbered documents
     - the repair "the team's house style" (every source file opens with its banner)
     - shown

7. Round 5
----------

The fifth round probed the committed Liberty of dfa6593 with plain ngspice on the extracted netlists, read the
repair drafts of the characteriser, and took a 40-instance block of the four logic cells through ORFS on a
trial platform folder. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 27 8

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - P5-1. clken_x1 A to Y rising with B = C = 1 takes 137.0 or 154.5 ps by the walk into that state (inner node m floats); the Liberty gives 146.5 ps
     - high
     - Every table starts from the state of its slowest walk of up to three changes, searched at 96.6 ps and 23.4 fF at both corners; the redraw of clken_x1 that removes the spread found no Metal1 plan within 21 sites
     - tests/test_walks.py (both walks simulated, the Liberty within 3% of the slower, failing on the Liberty of dfa6593); part:walks:clken_x1:a_rise_bc
     - open
   * - Also found. clken_x1 A to Y rising with B = C = 0 spreads 22% over its walks (node k floats), xnr2_x1 B to Y falling with A = 1 by 3.7 to 4.6%, c2r_x1 reset release by 4.9%, each at 96.6 ps and 23.4 fF
     - high
     - Slowest walk in each table, the fastest beside it; xnr2_x1's fix needs an eleventh site and c2r_x1's tried one does not work
     - Characterisation, section 3; part:walks:clken_x1:a_rise_nbnc, part:walks:xnr2_x1:b_fall_a, part:walks:c2r_x1:reset_rise
     - open
   * - Also found. At light loads arcs not listed spread above 3%, so an early path read from the spread table or ichor_fastest_* is optimistic
     - medium
     - Characterisation, section 3, limits both to 96.6 ps and 23.4 fF
     - none
     - open
   * - P5-2. clken_x1 A to Y falling is 9.5% optimistic between grid points at typ, 150 ps and 10 fF
     - high
     - The library's own 8 x 7 index, with 5 and 12 fF and 50 and 460 ps added where the grid benchmark found boxes over 3%; every box centre up to 64.8 fF and 640.8 ps within 3% at both corners
     - benches/grid_bench.py (Characterisation, section 8); tests/test_grid.py (the point at 1.76% on the new Liberty, failing at 9.44% on the Liberty of dfa6593)
     - shown
   * - P5-3. xnr2_x1's A rise_power holds 1.76 fJ between neighbours of about 4.0 fJ
     - medium
     - Found on the kit's grid: ngspice's supply integral at reltol 1e-3 strayed by 2 fC from the load's Cload x swing; the load's charge is now read through a 0 V source by the same integral, and 180 and 300 fF left the grid. c2r_x1's 5% step came from taking the slowest side state's energy, now the greatest of them
     - tests/test_surface.py (0.5 fJ plus 0.1% of CV^2 along both indexes; the planted table of dfa6593 fails); Characterisation, section 9
     - shown
   * - P5-4. Energy compared edge by edge misleads, the two libraries split a cycle's energy differently
     - medium
     - Energy beside the kit per output cycle, compositions with their inner nets' and fed-back pins' CV^2, and leakage beside the kit, in doc/delay.md sections 7 and 8
     - tests/test_kit_compare.py (xnr2_x1 A when B simulated again within 15% or 0.5 fJ an edge); part:energy and part:leakage rows for each ratio above 1.0
     - open
   * - P5-5. Yosys silently drops our Liberty from a merged abc -liberty when ABC rejects it alone
     - medium
     - The demonstrators instantiate their cells, so ABC maps nothing
     - tests/test_flow.py (no cell added or removed in demo/cells)
     - shown for demo/cells
   * - P5-6. set_dont_touch before global_connect leaves every kept cell without VDD and VSS
     - high
     - tech/ichor7t/keep.tcl ties the supplies, then marks every instance
     - tests/test_flow.py (each instance's VDD and VSS on their nets in the routed database); signoff routed LVS
     - shown
   * - P5-7. Yosys inserts xnr2_x1 as a buffer on output assigns, and ORFS stops for want of buffers
     - high
     - SYNTH_INSBUF=0, the platform's skips, and repair and clock-tree steps stubbed in its hooks (tech/ichor7t/no_buffers.tcl)
     - make flow on demo/cells; tests/test_flow.py (no cell added)
     - shown
   * - R5-1. make lib's bound breaks for twelve cells with the sequential cells' constraint searches
     - medium
     - The characteriser's means of section 7.8, and a projection at each issue
     - part:budget:char_transients
     - open
   * - R5-2 to R5-4. A slowest-walk table can fail signoff's re-simulation, makes early paths optimistic, and its pick can be wrong and still pass
     - high
     - The fastest walk's delay and walk beside every kept spread (ichor_fastest_cell_rise, _fall); both review walks kept and simulated; each edge its own walk, an empty walk set an error; the spreads above 3% not yet fixed in the circuit
     - tests/test_walks.py (selection with unequal delays in both orders, a table start state against its walk in full); signoff arcs, 173 of 173 with the slowest-walk tables; part:walks
     - open
   * - R5-5. The dense region of the grid leaves out the Click CLK nets
     - medium
     - The benchmark runs to 640.8 ps, with a pytest point at 0.35 ns and 15 fF at the slow corner; the routed FIFOs' pin slews and loads are not checked yet (no FIFO is built)
     - tests/test_grid.py (-0.15% on the new Liberty, -4.39% on that of dfa6593); Characterisation, section 8
     - shown

8. Runs behind the shown findings
---------------------------------

D9 rests on signoff's hold benches and faults check, which CI runs at every landing. With the keeper cut, the
worst walk of charge sharing moved the floating node by only 42 mV, while the critical charge fell to 4.4 and
5.5 fC at typ_1p20V_25C and to 4.0 and 5.1 fC at slow_1p08V_125C (benches/hold.py on the extracted netlist of a
patched copy, run 2026-12-19, not repeated by CI). Charge sharing alone therefore does not expose the fault, and
the injected 5 fC does. The bench's critical charge of a planted 50 fF dynamic latch lies within 0.95 to 1.2
times its hand calculation (tests/test_hold_bench.py), and a 2 ps instead of a 20 ps largest time step raised
c2r_x1's critical charge at typ by 1.0% and 1.1% (run 2026-12-19, not repeated by CI).

R3-2 rests on the planted cases of tests/cases/kit_drc/, which make_cases.py cut from runs of the kit's deck on
cell tap on 2026-12-19. With a Ruby raise in a copy of the pSD table, run_drc.py --mp=2 exited 0 and printed
"KLayout DRC Check Passed". ichor/kit_drc.py fails that output on its logged failure, and fails the same output
with the failure lines taken out because the pSD table is missing from the results. The clean --mp=2 run passes,
and the reader of commit 012c055 passed both planted cases. One category a table is enough, because a table that
fails in either mode leaves none of its categories in the merged results. A rule skipped without a failure (the
kit skips Seal.l and MIM.gR on conditions of the layout) is not required, so the reader does not prove that every
rule of a present table ran.

R3-3 was measured during the review itself and not run again here: 24 c2r_x1 with taps and fill1, placed and
routed by OpenROAD on Metal2 to Metal5, were clean in the kit's run_drc.py with the Metal2 offset at 0.24 and at
0.0, and matched in run_lvs.py at 0.24. c2r_x1's long pins leave the router other places for its Via1, so the fix
stays for pins with one access point. Its fix is now shown on demo/cells: with the template's offset every access
point of the 24 logic cells lies on a Metal2 and a Metal1 track, and the planted track script at the kit's
offset puts every one of them off the Metal2 tracks (tests/test_flow.py, doc/flow.md).
