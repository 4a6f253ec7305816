# CI stage times

## 1 Run

The stage times below were measured by one run of `.ci/run` on a clean clone of commit b11757f, with an empty HOME and the run held to two cores by `taskset -c 0,1`. The clone started with no build folder and no Cargo cache, so the first stage includes fetching and compiling every crate. No other work ran on the machine during this run. The run took 82 min 19 s from start to end, installs included, and ended with exit 0, past the 60 minutes that the plan's section 10 allows, and the pending list holds the miss. signoff central ended in SIGNOFF OPEN, with the hold of be_detff_tg_1 open in the pending list.

The stages and their times are given in the following table, as `make check` printed them, beside those of the run of commit 2040d5f, held to two cores by `taskset -c 6,7` while other work ran on the machine's remaining cores. The budget column is that of the plan, section 10, whose budgets are set for nine cells and two blocks.

| Stage | Seconds, b11757f | Seconds, 2040d5f | Budget (min) | Contents |
|---|---|---|---|---|
| cargo-test | 355.7 | 284.8 | 5 | fetch and compile the workspace in release, run every Rust test, among them be_detff_1's decks on 18 stand-in cells and one of which characterises parts of be_detff_tg_1 |
| views | 1458.5 | 879.7 | 18 | draw, extract and characterise be_xor3_1, be_fa_1 and be_detff_tg_1 at both CI corners, Liberty, Verilog, datasheets and merge |
| block-central | 189.4 | 139.3 | 5 | the central block through the ORFS flow with 2 threads, from an empty folder to the final GDS |
| bench | 767.6 | 545.7 | 5, with the next | the schematic benches of the three cells and the flop's constraint bench at both CI corners, with their cases |
| bench-detff | 848.3 | 547.2 | | be_detff_1's eight decks on its schematic, 14 runs without mismatch, the constraint searches at both CI corners and 90 mismatch samples |
| test-detff-second | 115.9 | 65.1 | 5, with the next seven | the second method's tests, then 20 figures of be_detff_1 at the typical corner against the decks |
| signoff-central | 499.2 | 352.4 | 7 | `signoff run signoff/central.toml`, with the routed block, the abutment with nine kit cells, its specification rows and both Liberty faults |
| test-pins | 603.3 | 351.7 | | the pin access check's 60 cases, then every pin of the three cells at 112 placements |
| test-blocks | 5.4 | 4.5 | | the Liberty read check's 16 cases, then the block's 17 logs |
| abut-cover | 11.4 | 10.0 | | the cover's 30 cases, then the cover of the kit's 84 cells against the committed one |
| test-constraints | 50.5 | 32.5 | 1 | the second method's tests, then the flop's setup, hold and pulse widths at one table point against its Liberty |
| test-figures | 23.7 | 4.9 | | the second method's tests, then energy, leakage and pin capacitance against a second simulation, at one corner at 2040d5f and at both CI corners with every D state and both CLK edges of be_detff_tg_1 at b11757f |
| study-cells | 9.3 | 8.1 | | the comparison of be_fa_1 with the kit's composite and its 14 cases |
| test-plan | 0.3 | 0.2 | | every planned item built or listed |
| total | 4938.5 | 3226.1 | 58 | |

Every stage but test-figures, which now makes four times as many runs, took 1.1 to 1.8 times as long as at commit 2040d5f, the stages whose code did not change among them (bench-detff 1.55, test-pins 1.72), so the machine, not the change, set most of the difference. The characteriser inside the views stage printed 84 jobs and 1237.7 s of CPU at the typical corner and 81 jobs and 1646.8 s at the slow corner. To separate the change from the machine, the characteriser of commit 7c4b0b2 and that of commit b11757f, whose supply charge meter carries the operating point's current in an inductor, characterised be_detff_tg_1 and be_xor3_1 at the typical corner at the same time on this machine, each held to two cores and two workers, on the netlists of one extraction. The earlier one took 1093.6 s of CPU for be_detff_tg_1 and the later one 1106.6 s, 1.2% more, where the run of 2040d5f took 620.5 s. be_xor3_1 took 82.8 s in 23 jobs and 92.8 s in 25, because one more side state crossed another inside a table and took a full table of its own. In the last run of a table job of be_detff_tg_1 at the slow corner, the new meter needed 2.3% more time points and Newton iterations.

The characterisation of the three cells takes most of the time. The 90 mismatch runs of be_detff_1's benches took 524 s of CPU when run alone on 4 cores on the CDL of commit d811eec, about 4.4 minutes on 2 cores. The constraint deck is one ngspice run a corner, and on the CDL before the resize the slow corner's took 2.5 minutes while the typical one took about half of that, so the second core is idle for part of it. Pin access takes most of the own checks, because each cell is placed 112 times. The stages of the second cells, the full block and the other studies do not exist yet and take no time.

The run of commit 2040d5f took 53 min 47 s from start to end, installs included, and its characterisation printed 81 jobs and 787.4 s of CPU at the typical corner and 80 jobs and 951.2 s at the slow corner, of which be_detff_tg_1 took 620.5 s and 758.8 s. The run of commit a0f7bc3, before be_detff_1's benches, took 2692.5 s: cargo-test 218.7, views 938.0, block-central 149.5, bench 610.8, signoff-central 353.6, test-pins 351.3, test-blocks 4.2, abut-cover 8.1, test-constraints 45.5, test-figures 4.3, study-cells 8.3 and test-plan 0.2. The run of commit d9d3662, before the push-out criterion and energy per class, took 1983.5 s: cargo-test 189.8, views 409.9, block-central 77.3, bench 291.4, signoff-central 337.4, test-pins 343.0, test-blocks 4.1, abut-cover 8.2, test-constraints 314.1 (a sweep of 1 ps steps), study-cells 8.0 and test-plan 0.3. The first landing's run, at commit 18def04, took 1989.8 s in the stages of that time: cargo-test 288.7, views 564.5, bench 331.1, signoff-central 381.1, test-constraints 414.3, study-cells 9.7 and test-plan 0.4.

## 2 Characterisation

The characterisation of be_xor3_1 was timed alone at each CI corner with `taskset -c 0,1 target/release/bedge char --all --corner CORNER --jobs 2`, on the extracted netlist of commit fbb4a95, first on the kit's 7 x 7 index and then on the 5 x 5 grid. The job count and the CPU time are those that `bedge char` prints, and the wall time is that of `/usr/bin/time`. The results are given in the following table.

| Corner | Grid | Jobs | CPU (s) | Wall (s) |
|---|---|---|---|---|
| typ_1p20V_25C | 7 x 7 | 16 | 78.5 | 40.4 |
| slow_1p08V_125C | 7 x 7 | 16 | 73.7 | 40.9 |
| typ_1p20V_25C | 5 x 5 | 16 | 42.3 | 21.5 |
| slow_1p08V_125C | 5 x 5 | 16 | 41.5 | 21.7 |
| typ_1p20V_25C | 5 x 5, every crossing state | 23 | 60.8 | 32.1 |
| slow_1p08V_125C | 5 x 5, every crossing state | 22 | 66.5 | 34.1 |

The last two rows are the characteriser as it now stands for be_xor3_1. be_fa_1 was timed the same way on the extracted netlist of commit 6cb8f2a, with the results of the following table.

| Corner | Cell | Jobs | CPU (s) | Wall (s) |
|---|---|---|---|---|
| typ_1p20V_25C | be_fa_1 | 32 | 107.1 | 54.3 |
| slow_1p08V_125C | be_fa_1 | 31 | 111.3 | 56.2 |

The two central combinational cells together took 345.7 s of CPU and 176.7 s of wall time at both corners on 2 cores.

be_detff_tg_1 was timed the same way on the extracted netlist of its first landing, with the results of the following table. Its constraint searches, 4 tables of 9 points for each edge of D and 8 pulse-width searches, each a bisection of 8 runs, take most of the time.

| Corner | Cell | Jobs | CPU (s) | Wall (s) |
|---|---|---|---|---|
| typ_1p20V_25C | be_detff_tg_1 | 18 | 452.2 | 229.4 |
| slow_1p08V_125C | be_detff_tg_1 | 18 | 405.4 | 203.9 |

In the last two be_xor3_1 rows, where two side states are each the slowest at some screening point, their delays cross inside the table, so every such state gets a full table and each point takes the slowest of them (the specification, section 6). Five of the six arcs and edges of be_xor3_1 had more than one such state at each corner.

The projection to the nine planned cells counts, for each cell, its jobs and its transients (screening, tables and pin capacitance, and for the DET flops 4 CLK-to-Q tables, 4 constraint tables of 9 points with 8 bisection steps each at twice a table transient's length, and 16 pulse-width steps). Each job costs 0.55 s of CPU to load the models, and each transient 0.125 s for a cell of 22 devices, scaled by the device count. Both figures come from single jobs of be_xor3_1 at the typical corner (a pin-capacitance job of two transients took 0.69 s, a table job of 49 transients 6.7 s). The model is scaled to the measured CPU time of be_xor3_1 at each grid. The device counts of the cells not yet built are estimates.

The projection is given in the following table, in CPU seconds per corner.

| Cell | Devices | Jobs | 7 x 7 (s) | 5 x 5 (s) |
|---|---|---|---|---|
| be_xor3_1 | 22 | 16 | 76 | 42 |
| be_xnor3_1 | 22 | 16 | 76 | 42 |
| be_fa_1 | 28 | 28 | 172 | 90 |
| be_fa_2 | 32 | 28 | 194 | 100 |
| be_ha_1 | 14 | 19 | 58 | 30 |
| be_maj3_1 | 12 | 16 | 41 | 23 |
| be_cmp42_1 | 60 | 58 | 1116 | 664 |
| be_detff_tg_1 | 26 | 13 | 154 | 106 |
| be_detff_1 | 30 | 13 | 176 | 122 |
| all, one corner | | | 2064 | 1220 |
| both corners on 2 cores (min) | | | 34.4 | 20.3 |

At 7 x 7 the library would take 34 minutes against the budget of 20, so the grid became 5 x 5 on a subset of the kit's index values, as the plan's section 4.5 requires (the specification, section 6). At 5 x 5 the projection is 20.3 minutes, still just over the budget. The tables of every crossing state then raised the CPU time of be_xor3_1 by a factor of 1.52 over both corners. Scaled by that factor for the seven combinational cells, the projection becomes 28.9 minutes. be_fa_1 then measured 109 s a corner against the 137 s so projected, so the other full adder is scaled by the same ratio of 0.80. With the two measured cells in place of their projections, the nine cells come to 1676 s a corner, or 27.9 minutes at both corners on 2 cores. be_detff_tg_1 then measured 429 s a corner against the 106 s projected, and be_detff_1 is now projected at the same 429 s. With the three measured cells, the nine cells come to 2306 s a corner, or 38.4 minutes at both corners on 2 cores, nearly twice the budget, and the pending list holds the miss. The constraint searches of the two flops and the screening of the compressor are two thirds of it. The compressor is more than half of it, because each of its five inputs reaches S in 16 side states, and every state is screened.

The CI run of commit d9d3662 (section 1) characterised the redrawn cells inside its views stage on 2 workers, and `bedge char` printed, as the mean of the two corners, 46.8 s for be_xor3_1, 89.6 s for be_fa_1 and 265.4 s for be_detff_tg_1. With these in place of the three earlier measurements, and be_detff_1 projected at be_detff_tg_1's new figure, the nine cells come to 1942 s a corner, or 32.4 minutes at both corners on 2 cores, against the 18 minutes that the plan's section 10 now gives the views stage, and the pending list holds the miss. The three cells were timed here within a whole CI run and not alone, so part of the drop from the earlier figures may come from a different load on the machine.

The CI run of commit a0f7bc3 (section 1) characterised the cells with energy per class of side states, capacitance in every side state, D-pin energy and constraints at 10% push-out, hold and pulse width at their outermost boundary. On 2 workers `bedge char` printed, as the mean of the two corners, 54.5 s for be_xor3_1, 114.9 s for be_fa_1 and 758.2 s for be_detff_tg_1. The two combinational cells grew by a factor of 1.24 over the run of commit d9d3662, from the extra energy tables and capacitance runs, and the other combinational cells of the projection are scaled by the same factor. With be_detff_1 projected at be_detff_tg_1's new figure, the nine cells come to 3269 s a corner, or 54.5 minutes at both corners on 2 cores, three times the 18 minutes of the plan's section 10, and the pending list holds the miss. The two flops' hold searches are about a third of it.
