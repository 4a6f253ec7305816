# bedge library specification

## 1 Library

bedge is a library of IHP SG13G2 standard cells that sg13g2_stdcell does not have. Its core is a pair of double-edge triggered flip-flops, and arithmetic cells complete it. Every cell is built from 1.2 V sg13_lv devices, sits in the kit's CoreSite rows (0.48 x 3.78 um) beside the kit's own cells and uses the kit's pin names. Drive _1 matches the output stage of the kit's _1 cells.

Every figure that is not met and every cell, corner, row and fault that is not built is listed in the pending list, which CI prints on every run. In the tables below, "not built" marks such an item.

## 2 Cells

The cells and their functions are given in the following table, in the order in which they are built.

| Cell | Function | Group | Width goal (sites) | Status |
|---|---|---|---|---|
| be_detff_1 | Q takes D at both CLK edges, pulsed feedback flop | central | 22 | not built |
| be_detff_tg_1 | Q takes D at both CLK edges, static latch-mux | central | 26 | built, 32 sites |
| be_fa_1 | S = A^B^CI, CO = maj(A,B,CI) | central | 16 | built, 18 sites |
| be_xor3_1 | X = A^B^C | central | 14 | built, 21 sites |
| be_xnor3_1 | Y = !(A^B^C) | second | 14 | not built |
| be_fa_2 | as be_fa_1, twice the output drive | second | 18 | not built |
| be_ha_1 | S = A^B, CO = A&B | second | 10 | not built |
| be_maj3_1 | X = maj(A,B,C) | second | 8 | not built |
| be_cmp42_1 | S = X1^X2^X3^X4^CI, CO = maj(X1,X2,X3), C = maj(X1^X2^X3, X4, CI) | second | 36 | not built |

In be_cmp42_1, CO does not depend on CI, and CI reaches S and C through one stage. Reset and scan variants of both DET flops and a denser row are left to the next release.

## 3 Corners

The library is characterised at the corners of the following table. Their names are those of the kit's Liberty files.

| Corner | Process | VDD (V) | Temperature (C) | Status |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 | 25 | built |
| slow_1p08V_125C | ss | 1.08 | 125 | built |
| fast_1p32V_m40C | ff | 1.32 | -40 | not built |
| typ_1p50V_25C | tt | 1.50 | 25 | not built |
| slow_1p35V_125C | ss | 1.35 | 125 | not built |
| fast_1p65V_m40C | ff | 1.65 | -40 | not built |

## 4 Specification rows

Each row of the following table is judged by signoff on the extracted netlists at every corner of its configuration, unless its figure names other conditions. The rows of be_detff_tg_1 are built, with CLK and D slews of 18.6 ps. The rows of be_detff_1 are written in signoff/detff.limits.toml, except detff_write_margin, whose statistic signoff does not take and which stands in benches/be_detff_1.limits.toml. Until the cell has a layout, `make bench-detff` judges them on its schematic with `bedge bench`, as the pending list states. A mismatch row is held over 30 samples at the typical and slow corners, and detff_write_margin at the typical, slow and fast corners, the worst deciding. The other rows are listed in the pending list.

| Row | Cell | Figure | Limit |
|---|---|---|---|
| detff_hold | be_detff_1 | hold time after either CLK edge, worst of D rising and falling (ps) | at most 200 |
| detff_pulse | be_detff_1 | shortest CLK high or low phase that still captures (ps) | at most 400 |
| detff_x_quiet | be_detff_1 | transitions of node X over 16 CLK edges with D held (count) | at most 0 |
| detff_mismatch | be_detff_1 | capture at the stated pulse width and hold in every one of 30 mismatch samples (1 = all captured) | at least 1 |
| detff_retention | be_detff_1 | both stored values held for 10 us with CLK stopped at each level and D opposite, ff process at 125 C (1 = both held) | at least 1 |
| detff_slow_clock | be_detff_1 | capture on both CLK edges at a CLK slew of 2.51 ns, the slowest of the tables (1 = both captured) | at least 1 |
| detff_write_margin | be_detff_1 | window width less the width needed to write, over mismatch samples at the worst corner, as mean less 5 sigma (ps) | at least 0 |
| detff_tg_hold | be_detff_tg_1 | as detff_hold (ps) | at most 100 |
| detff_tg_pulse | be_detff_tg_1 | as detff_pulse (ps) | at most 300 |
| cmp42_late_ci | be_cmp42_1 | slowest CI to S or C delay over fastest X4 to S or C delay (ratio) | at most 0.8 |
| synth_wins | library | designs of the synthesis study's four on which the kit with bedge beats the kit alone in area or delay (count) | at least 3 |

## 5 Liberty model of the DET flops

Both DET flops, be_detff_1 and be_detff_tg_1, are marked dont_use in their Liberty. A synthesis mapper therefore never picks them, and a netlist holds them only by explicit instantiation. A mapped netlist is proved against the double-edge Verilog models of the flops, never against models read from Liberty, because an ff group read from Liberty describes a flop of one edge.

The storage of each DET flop is modelled by a statetable in which both edges load D, and Q carries the internal node IQ as its state_function, with internal_node IQ:

    statetable ("CLK D", "IQ") {
      table : "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N";
    }
    pin (Q) { direction : "output"; state_function : "IQ"; internal_node : "IQ"; ... }

A first draft of the table with N in the clock column was refused by OpenSTA ("table input value 'N' not recognized"), so the steady clock levels are written as L and H. Q first carried function "IQ", which OpenSTA and Yosys's library read accept, but the flow's second Yosys read stops on it with "Can't resolve wire name IQ in be_detff_tg_1", as the first routed probe found. Because signoff's liberty check accepts the statetable, its arcs check simulates setup, hold and pulse width again, so no ff group with clocked_on_also is needed.

The tools of the flow read the files that `make` writes as the following table records. The Yosys lines are those of the flow's synthesis script, scripts/synth_stdcells.tcl in FLOW_HOME, run at normal verbosity on build/views/bedge_typ_1p20V_25C.lib at commit 62e6f16, because the flow's own log at -v 3 names only the files. The OpenROAD line is from the logs of the central block's run at commit 545fbd6, and the OpenSTA line was run on the typical file of commit 62e6f16.

| Tool | Read as the flow runs it | Result |
|---|---|---|
| Yosys | `read_liberty -overwrite -setattr liberty_cell -lib` | "Imported 3 cell types from liberty file." with no warning |
| Yosys | `read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses` | "Ignoring cell be_detff_tg_1 with missing function on output Q." and "Imported 2 cell types from liberty file.", so the flop stays the black box of the first read, as a dont_use cell that a design instantiates |
| OpenROAD | every step of flow/block_central from 1_synth to 6_report: `define_corners slow typ`, then `read_liberty -corner slow` and `read_liberty -corner typ` on the kit's and bedge's files of each corner | no warning in any step's log; make test-blocks finds both reads in each of the 16 step logs |
| OpenSTA | `read_liberty`, then `report_lib_cell bedge_typ_1p20V_25C/be_detff_tg_1` | no warning; CLK-to-Q arcs of both edges, setup and hold at both edges, and the pulse width are listed |
| signoff | `signoff run signoff/central.toml --only liberty` | liberty passes |

Setup, hold and pulse width are searched at each point from the neighbouring point's result on the push-out criterion of section 6. The constraint tables are 3 x 3 on D slew and CLK slew, with the kit's constraint index values 0.0186, 0.51636 and 2.5074 ns.

## 6 Characterisation

Every cell is characterised on the netlist that signoff extracts from its layout, with the model files, corner sections and options of signoff's own decks. Inputs are driven by straight ramps whose 20% to 80% time is the table's slew. Delays are taken at 50% of the supply, and transitions from 20% to 80%.

The tables are 5 x 5 on a subset of the kit's index values, given in the following table. The kit's 7 x 7 index was measured on be_xor3_1 and projected to the nine planned cells at 34 minutes of the 20 that CI allows for characterisation on 2 cores, so every second value was dropped where the quoted points allow (CI stage times, section 2).

| Index | Values |
|---|---|
| input slew (ns) | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 |
| output load (pF) | 0.001, 0.0234, 0.0648, 0.18, 0.3 |

A combinational arc is measured in every side-input state that sensitises it at the four corners and the centre of the table (0.3294 ns, 0.0648 pF), separately for each output edge. Every state that is the slowest at one of those five points is then measured on the full table, and each point of the arc's timing tables takes the delay and transition of the state that is slowest there, because the states of be_xor3_1 cross inside the table and a table from one state was up to 9% fast at points where another state is slower. Leakage is given for every input state.

The internal energy of an input event is the supply energy over the event less the leakage of the final state over the same time and less C x VDD x swing of every output load that rises. It is booked once. An event that switches k outputs puts 1/k of its energy into the rise_power or fall_power table of each output that switches, each table measured with its own output at the table's load and every other output at 0.001 pF, so at that load the tables of one event sum to the event's energy. Energy is given per class of side states, a class being the states in which the input makes the same edge and the same other outputs switch the same way, and each class has one internal_power group with its when condition. A class is measured in one state: the slowest of its states that has a timing table, or else its first state, on a full table of its own. The D pin of a flop carries the energy of D edges with CLK steady in every state of CLK and Q, and CLK carries the energy of its edges in the states where D equals Q.

Pin capacitance is the charge drawn from the input's source over a ramp of the smallest slew, divided by the supply. The Liberty's rise_capacitance and fall_capacitance are those of the input's first sensitising state (of !CLK&!Q for D and of !D&!Q for CLK). Capacitance is also measured in every side state: every state of the other inputs of a combinational cell, every state of CLK and Q for D, and the states with D equal to Q for CLK. Where a pin's greatest value exceeds its least by more than 5%, the pin gets rise_capacitance_range and fall_capacitance_range over those states.

A second simulation, written apart from the characteriser, checks one point of each figure kind that signoff does not simulate closely (`make test-figures`), at both CI corners. be_fa_1 is driven with 18.6 ps slews into 0.001 pF loads. be_detff_tg_1 is driven with 96.6 ps slews, with Q loaded with 0.0234 pF where CLK moves it and 0.001 pF where D moves. Its testbenches read the extracted netlists and the merged Liberty of the corner. The following table gives each comparison and its tolerance, each tight enough to catch a factor of 2 or a table of the other edge or output.

| Figure | Case | Tolerance |
|---|---|---|
| internal energy, two outputs | be_fa_1, A falling with B = 0 and CI = 1, against the sum of the S and CO entries whose when holds | 10% |
| internal energy, one output | be_fa_1, A rising with B = CI = 0, against the S entry | 10% |
| leakage | be_fa_1 in state !A&!B&CI and be_detff_tg_1 in state !CLK&!D&!Q | 5% |
| pin capacitance | be_fa_1 A in every side state, both edges, against its range | range widened by 5% at each end |
| D-pin energy | be_detff_tg_1, D rising and falling in every state of CLK and Q | 10% |
| Q energy at CLK edges | be_detff_tg_1, Q rising and Q falling, the mean over the rising and the falling CLK edge against Q's table, which holds that mean | 5%, because an error at one edge moves the mean by half of it |

Setup, hold and pulse width of the DET flops are taken at a push-out of 10% of the CLK-to-Q delay. The settled delay is CLK to Q (50% to 50%) at the same clock slew, data slew and load with D set long before the deciding clock edge, or held long after it for hold. A trial passes when, after the deciding edge's 50% point, Q crosses half the supply exactly once, to the captured value, no later than 1.10 times the settled delay, and then stays within 10% of the supply of the captured rail until the run ends. Setup is the least time from D's 50% point to CLK's 50% point that passes, and hold the least time from CLK's 50% point to D leaving the captured value. The pulse width is the shortest phase for which the pulse's first edge passes against its settled delay with a long phase and Q still holds the value after the second edge. The characteriser loads Q with 0.0234 pF. The specification rows detff_tg_hold and detff_tg_pulse use the same criterion on their own bench at the table's first point (18.6 ps slews and 0.0234 pF), so each is the Liberty's worst at that point. Each point is searched to within 0.5 ps, and the Liberty value is the passing end of the search plus a margin of 2 ps.

The push-out of a hold trial is not monotone in the offset. A D change that reaches the newly transparent latch while Q is still moving slows Q, so on be_detff_tg_1 (typical corner, falling CLK edge, D rising, first point) a D change at about 10 ps passes in the bisection of `second constraints`, Q is 10.1 to 10.2% late from 125 to 150 ps and it passes again from 160 ps on, in the searches of the characterisation of commit ab9bd98. Hold and pulse width are therefore the outermost boundary, the least offset from which every later offset passes. After the search, offsets are tried every 20 ps up to 1.10 times the settled delay, beyond which a D change or a second clock edge cannot move Q's crossing, and where one fails the boundary is searched again between the highest failing offset and the next. A failing region narrower than 20 ps can lie between two of these offsets and be missed. Setup is taken as monotone and has no such scan.

A second method, written apart from the characteriser, checks these figures (`make test-constraints`). It searches each constraint of be_detff_tg_1 at the typical corner's first table point, 18.6 ps slews and 0.0234 pF, on its own testbench and reads the Liberty through the liberty-parser crate. Setup is a bisection from -200 to 300 ps. Hold and pulse width are taken at their outermost boundary by a scan down from 1.10 times the settled delay in equal steps of at most 15 ps until a trial fails, and a bisection to under 0.5 ps between that trial and the passing one above it. Each result plus 2 ps must lie within 5 ps or 5% of the Liberty value, whichever is larger. signoff's arcs check judges the push-out values too. It tries each setup, hold and pulse width at one table point a little above its value, where the cell must work, and 30% short of it, where the cell must be disturbed. In `signoff run signoff/central.toml` at commit c4e74bd all 20 such items of be_detff_tg_1 passed at both corners, so no `[models] differs` entry names the criterion.

The Verilog model's specify delays and the datasheets quote the tables at an input slew of 0.0966 ns and a load of 0.0234 pF.
