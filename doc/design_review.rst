==========================
bedge design review record
==========================

This record follows each finding of the design review and each case found in a
second reading of the plan to the test or run that covers it. A row is closed
only when that test or run exists in the project and passes on every landing.
A row whose part is not built stays open and names the part, which the pending
list holds. The record is brought up to date in the landing that builds the
part.

1 Findings of the design review
===============================

The findings below are those of the design review, section 1, each restated as
the case that fails.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 18 22 12

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - DR1
     - Measuring every sensitising side state on full tables, with a process
       per point, needs hours of one core for each run, far beyond the time
       that CI gives to characterisation.
     - high
     - One ngspice process per table, side states screened at five points,
       3 x 3 constraint tables, bisection of 8 steps, a printed job count and
       CPU time, and a 5 x 5 grid if the budget is missed (the plan, sections
       4.5 and 10).
     - The characteriser's printed job count and CPU time, and the stage
       times recorded under two cores.
     - Partly closed. The characteriser runs one ngspice process per table,
       screens side states at five points and prints its job count and CPU
       time, and its measurement on be_xor3_1 under two cores is recorded in
       the CI stage times. That measurement projects the nine cells past the
       budget at 7 x 7, so the grid is 5 x 5 (the specification, section 6).
       The projection still misses the budget at 5 x 5 and is listed. The
       constraint tables of be_detff_tg_1 are 3 x 3, each point a bisection
       of 8 steps started from its neighbour's result.
   * - DR2
     - With Q pulled low only through the window's series devices, Q does not
       reach half swing on the larger loads of the CLK-to-Q tables within the
       window, and at the slow corner not even on 10 fF.
     - high
     - The state is kept on an internal node, and Q is driven from it by a
       static inverter (the plan, section 5.1).
     - CLK-to-Q tables complete up to 300 fF at both corners, and the
       schematic study of be_detff_1.
     - Open until the extracted netlist passes. On the schematic,
       benches/detff_capture.sp captures at all 8 edges into 1 fF and
       300 fF at the typical, slow and fast corners (rows capture_1f and
       capture_300f of make bench-detff), with CLK to Q at most 303.3 and
       1130.7 ps at the typical corner and 480.5 and 1777.1 ps at the slow
       one (two-core CI run of commit 2040d5f).
   * - DR3
     - MN1 and MN2 are parallel devices, as are MN3 and MN4, so exchanging C1
       and C2 yields the same netlist with names exchanged, and the logic
       check cannot see the fault.
     - high
     - C1 and C2 are formed from different taps of the chain, and the fault
       exchanges the delayed taps, which turns both windows into levels (the
       plan, sections 5.1 and 7.3).
     - A schematic run of the exchanged taps, and the fault dfff_taps_swapped
       caught by logic.
     - Open until the layout and the fault dfff_taps_swapped are built. On
       the schematic, make bench-detff runs benches/detff_levels.sp on the
       cell and on a copy with the taps exchanged. Both windows stay at VDD
       for the whole phase in the copy, and Q follows D in both phases
       (rows taps_follow_high and taps_follow_low), while in the cell it
       follows in neither (rows follows_high and follows_low), at the
       typical, slow and fast corners.
   * - DR4
     - A NOR of CLKB and CLKD gives no window, and a NOR of CLKB and CLKBD
       gives a level that lasts the whole high phase.
     - high
     - C1 = NOR(t1, t4) and C2 = NOR(CLK, t3), with matched windows at the
       slow and fast corners (the plan, section 5.1). CLK and the taps are
       now taken after two restoring inverters (SR2).
     - Schematic runs of both windows at the typical, slow and fast corners
       in the sizing table of be_detff_1.
     - Open until the extracted netlist passes. On the schematic,
       benches/detff_windows.sp gives C1 137.4 and C2 136.6 ps at the
       typical corner, 225.6 and 222.6 ps at the slow one and 88.6 and
       88.0 ps at the fast one, and the row window_skew holds them within
       10 ps of each other at those corners and at sf and fs at 1.32 V and
       -40 C (make bench-detff).
   * - DR5
     - The flow's platform reads bedge's Liberty only through its per-corner
       variables, so synthesis stops on a missing module, and CI builds no
       fast Liberty for a flow that asks for one.
     - high
     - The typical and slow Liberty are given through their own variables,
       CI runs the slow and typical corners, and a test reads the flow's logs
       (the plan, section 8).
     - make test-blocks.
     - Closed for the central block. flow/block_central gives bedge's
       Liberty through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS with
       CORNERS slow and typ, and make test-blocks finds that synthesis read
       the typical file and each of the 16 OpenROAD steps read both files
       at their corners, at commit 545fbd6. The full block is not built.
   * - DR6
     - A block of all nine cells cannot be built while only the central cells
       exist, and the central configuration's routed LVS lacks the other
       cells' schematics.
     - high
     - A central block for the central configuration and a full block for the
       library's (the plan, sections 7.1 and 8).
     - The routed check in both signoff runs.
     - Partly closed. The central configuration's routed check passes on
       flow/block_central at commit 545fbd6 (1,766 devices matched by LVS, no
       DRC violation). The full block of flow/block and the library's
       configuration are not built.
   * - DR7
     - Building into the committed views makes the rebuilt check compare a
       file with itself, and a Liberty fault that rebuilds only the cell's
       file never reaches the merged file that arcs reads.
     - high
     - Views are merged under build, the committed views are compared with
       them, and each Liberty fault's build ends with the merge (the plan,
       sections 2, 7.1 and 7.3).
     - The rebuilt entries of both configurations, and arcs catching both
       Liberty faults.
     - Closed. Views are merged into build/views, the rebuilt entries of the
       central configuration hold views/ to them, and both Liberty faults
       end their build with the merge and are caught by arcs.
   * - DR8
     - A fault build that characterises a broken flop runs for minutes and
       ends in a characteriser error, which the faults check counts as no
       catch.
     - high
     - Fault builds draw and extract only, and logic judges the patched
       transistors against the clean Liberty (the plan, section 7.3).
     - The faults check's time in the recorded stage times, and each fault
       caught by its named check, none by a crash.
     - Partly closed. The two Liberty faults build with make relib, which
       writes Liberty and the merge from the clean measurements and
       characterises nothing, and both are caught by arcs. The layout
       faults of be_detff_1 stay open until that cell is built.
   * - DR9
     - A mismatch row that reuses the constraint deck repeats the whole
       search for each of 30 samples.
     - medium
     - One transient a sample at the stated pulse width and hold (the plan,
       section 7.2).
     - The mismatch bench of the row detff_mismatch.
     - Open until the extracted netlist passes. benches/detff_mismatch.sp is
       one 48 ns transient a sample with 15 events, and make bench-detff
       runs 30 samples at the typical, slow and fast corners on the
       schematic, where every sample captures at the specification's hold
       and pulse width.
   * - DR10
     - The compressor's stages need more contacted columns than a width of
       30 sites holds.
     - medium
     - A width goal of 36 sites (the plan, section 1.1).
     - The measured width in the datasheet of be_cmp42_1.
     - Open until be_cmp42_1 is built.

2 Cases of a second reading
===========================

The plan was read a second time for the states a DET flop meets outside
ordinary clocking and for what its models tell other tools. The four cases
below were found. None of them has been simulated yet, because be_detff_1 and
be_detff_tg_1 are not built. Each fix is now in the part's description, and a
row of the pending list holds the case open.

.. list-table::
   :header-rows: 1
   :widths: 6 32 16 28 18

   * - No.
     - Case
     - Where it bites
     - Fix in the part's description
     - Pending row
   * - SR1
     - When CLK stops, nothing holds node X or the internal state node at one
       of their levels. Leakage then moves the node, most of all in the fast
       process when hot and with D opposite to the stored value, and the
       flop loses its state.
     - be_detff_1 with CLK stopped at either level
     - Weak keepers on X and on the state node, each losing to its write
       path, and the retention row detff_retention. On the schematic,
       benches/detff_retention.sp holds both values with CLK stopped at
       either level for 10 us at ff, 1.32 V and 125 C (make bench-detff),
       and the least write margin is 30.7 ps at the fast corner (row
       write_worst, also at sf and fs), so both keepers lose their fights.
     - tool:schematic-rows, until signoff judges the row on the extracted
       netlist
   * - SR2
     - C2 = NOR(CLK, t3) compares the CLK pin itself with a tap behind the
       first inverter. The NOR and that inverter switch at different
       thresholds, and on a slow CLK edge the time between the two crossings
       can exceed the chain's delay, so the falling-edge window shrinks or
       vanishes. The design review, section 3, records full windows at the
       slowest table slew for a chain of kit gates, and the case stays open
       until the sized cell is simulated.
     - be_detff_1 at the slowest CLK slew of the tables
     - Two restoring inverters between the CLK pin and the chain, with every
       tap taken after them, and the slowest table slew in the sizing study
       and in the row detff_slow_clock. On the schematic,
       benches/detff_slow_clock.sp captures at both edges at the typical
       and slow corners with 2.51 ns CLK slews, where the windows are
       within 6.7 ps of their width at 18.6 ps slews (make bench-detff).
     - tool:schematic-rows, until signoff judges the row on the extracted
       netlist
   * - SR3
     - The fallback Liberty model, an ff group with clocked_on_also, is read
       by a mapper as a flop of one edge, which may then put a DET flop where
       a single-edge flop was meant, or the reverse.
     - Synthesis with bedge's Liberty, and equivalence proofs that read
       models from it
     - Both DET flops are marked dont_use in their Liberty, so that no mapper
       picks them and a netlist holds them only by explicit instantiation.
       Mapped netlists are proved against the double-edge Verilog models,
       never against models read from Liberty. be_detff_tg_1's Liberty is
       dont_use and models its storage by a statetable of both edges, not
       by the fallback ff group.
     - unbuilt:study:synthesis and unbuilt:cell:be_detff_1
   * - SR4
     - Thirty passing mismatch samples bound the failure rate of one flop only
       loosely, and a block holds many flops, so the row detff_mismatch alone
       says little about a block's yield.
     - be_detff_1's write window under mismatch
     - The row detff_write_margin, judged as the mean less five standard
       deviations, beside detff_mismatch. On the schematic it is 15.3,
       19.7 and 10.4 ps at the typical, slow and fast corners over 30
       samples each (make bench-detff). signoff's statistics stop at three
       standard deviations, so bedge bench judges the row.
     - unbuilt:spec:detff_write_margin

3 Findings of the review of the plan's changes
==============================================

The review of the plan's changes after the first landing, the design review,
section 4, found the five cases RV1 to RV5. RV1 and RV3 concern the time
and the tables of the characteriser, and the other three the routed block
and its cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 18 22 12

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - RV1
     - CI cannot end within 60 minutes on two cores once the nine cells and
       two blocks are built, because the constraint sweep, the flops'
       constraint searches and energy per side state take most of the time.
     - high
     - The second method becomes a bisection at one table point, the
       constraint searches step by a secant on the push-out and simulate a
       shorter window, and energy is measured per class of side states (the
       plan, sections 4.5 and 10).
     - The stage times of doc/ci-times.md under taskset -c 0,1, and the
       budget rows of the pending list.
     - Partly closed. The second method is now a bisection at one table
       point and took 45.5 s in the two-core CI run of commit a0f7bc3,
       against 314.1 s for the sweep, so its budget row is gone. Energy is
       measured per class of side states, which added about a quarter to
       the combinational cells' characterisation. The constraint searches
       step by a secant and simulate a shorter window, about 30% less time
       a run, but the push-out criterion needs a settled run per clock slew
       and a finer bracket, and the outermost hold boundary needs a scan
       every 20 ps, so be_detff_tg_1 took 758 s a corner against 265 s
       before. The whole run took 2692.5 s, within 60 minutes for the three
       cells, but the projection for nine cells is 54.5 minutes of
       characterisation alone, and the characterisation, bench and own
       checks budgets stay open in the pending list.
   * - RV3
     - A push-out criterion breaks the constraint checks: the sweep fails
       every value more than 3 ps from the pass or fail boundary, the
       specification rows use the capture criterion and so give the cell a
       second hold figure, and signoff's arcs check judges push-out.
     - high
     - One criterion, 10% push-out of CLK to Q, for the characteriser, the
       second method and the specification rows, and a differs entry only
       where signoff's trial cannot judge a push-out value (the plan,
       section 4.5).
     - make test-constraints on the push-out criterion; the specification
       bench of detff_tg_hold and detff_tg_pulse; signoff's arcs check.
     - Closed. The characteriser, `second constraints` and the
       specification bench take setup, hold and pulse width on the same
       criterion, hold and pulse width at their outermost boundary, and the
       bench at the table's first point (18.6 ps, 23.4 fF), so the cell has
       one hold figure. make test-constraints passes all 10 figures at the
       typical corner's first point. signoff's arcs check judged all 20
       constraint items at push-out values and passed them in the run at
       commit c4e74bd, so no differs entry is needed. The hold figure,
       150.3 ps typical and 170.5 ps slow, misses the 100 ps limit of
       detff_tg_hold, which stays in the pending list.
   * - RV2
     - An abutment run allows 500 junctions, so signoff's abutment check
       cannot place every kit cell beside every bedge cell in CI, and
       classes of exact side geometry do not reduce the kit's 168 sides.
     - high
     - make abut-cover picks a small set of kit cells that come nearest
       each side on each layer in each 0.1 um band of y, CI names the first
       nine in library.abuts, the release run names every kit cell, and the
       generator keeps an edge keep-out from the sides (the plan, section 6).
     - make abut-cover; signoff's abutment with the nine kit cells; the row
       invariant every_cell_keeps_off_the_sides in cargo test; the release
       run.
     - Partly closed. The cover of all 84 kit row cells takes 29 cells, and
       its first nine attain 229 of the 272 side minima (signoff/abuts.md).
       signoff's abutment with those nine passed on 129 junctions in 44.8 s
       on two cores, in a run of `signoff run --only abutment` on the cells
       of commit 9a66f1c, and passes in every central sign-off since. The
       three cells keep the edge keep-out in cargo test. On the drawing of
       commit 9a66f1c, before the pins were redrawn, the least margin to
       spare was 10 nm (be_detff_tg_1's Activ); it was not measured again on
       the redrawn cells. The release run is not built and is listed, with
       the 43 minima that CI does not reach.
   * - RV4
     - Putting a pin's Metal2 join into its PIN makes a Metal2 pin, which
       breaks the rule that pins are Metal1 on the 0.42 um grid.
     - medium
     - A pin whose parts lie apart is joined on Metal1, and the nets that
       cross it move to Metal2 (the plan, sections 4.3 and 6).
     - The row invariants in cargo test: pins on Metal1, labels on the track
       grid, and each pin one piece of Metal1 (pin_in_two_pieces_fails).
     - Closed. be_xor3_1's B is one pad on its two gates joined by poly,
       be_detff_tg_1's D is one pad on its two data inverters' joined gates,
       and be_fa_1's A, B and CI each run on one Metal1 lane that COn and Sn
       cross on Metal2. The invariant holds on all three cells.
   * - RV5
     - A landing count at every Metal2 track offset fails the kit's own
       narrow pins, which OpenROAD reaches off track with a Metal1 patch.
     - medium
     - The rule is what OpenROAD's pin_access measures at the 7 x offsets of
       the platform's Metal2 tracks in N and FS (the plan, sections 4.3 and
       6).
     - make test-pins, at the 7 x offsets and at the 8 y offsets that a row
       of 3.78 um meets on the platform's Metal1 tracks of 0.48 um, in N and
       FS (112 placements a cell).
     - Closed for the three cells, which reach every pin at all 112
       placements. The fix's statement that row offsets do not matter did
       not hold: a draft of be_detff_tg_1's Q was reached in rows 0, 3, 4
       and 7 and not in rows 1, 2, 5 and 6, because the row's y position
       against the Metal1 tracks decides where a via may land, so the check
       places every cell at each y offset too. The fixture pins_window_narrow
       passes in the two rows of the first check and fails in four others.

