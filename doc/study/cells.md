<!-- Written by make study-cells (flow/synth/cells_doc.sh); do not edit. -->
# Study: be_fa_1 against the kit's full adder

## 1 Design

be_fa_1 is the library's one-bit full adder, S = A^B^CI and CO = maj(A, B, CI), 18 sites wide. The kit has no full-adder cell, so a design that needs one gets the composite that synthesis maps from RTL to the kit's gates. This study sets be_fa_1 against that composite at the typical corner, 1.20 V and 25 C.

The composite is tests/cases/fa1.v, `assign {co, s} = a + b + ci`, mapped by Yosys and ABC to the kit's typical Liberty alone. The cell is tests/cases/fa1_bedge.v, the same module holding one be_fa_1. Both netlists are timed by OpenSTA with their Liberty files, every input driven by a transition of 96.6 ps and every output loaded by 23.4 fF, grid points of both Liberty files. No clock is defined: the worst delay is the latest arrival of report_checks -unconstrained.

The composite's area is the sum of its cells' areas and its internal nets carry pin capacitance only, with no wire load. Both omissions favour the composite, while be_fa_1's tables come from its extracted layout and include its internal wiring.

## 2 Results

The area, cell count and worst delay of each design are given in the following table. Area is in um^2 and delay in ps.

| Design | Cells | Area | Worst delay | Worst path |
|---|---:|---:|---:|---|
| Kit composite | 4 | 50.803 | 396.1 | a rise > xor2_1 A-X > xor2_1 B-X > s rise |
| be_fa_1 | 1 | 32.659 | 370.0 | a rise > be_fa_1 A-S > s rise |

The composite's cells are 1 sg13g2_a21o_1, 1 sg13g2_and2_1, 2 sg13g2_xor2_1. be_fa_1 takes 64 % of the composite's area, and its worst delay is 93 % of the composite's.

The worst delay to each output is given in the following table, in ps.

| Design | To S | Path to S | To CO | Path to CO |
|---|---:|---|---:|---|
| Kit composite | 396.1 | a rise > xor2_1 A-X > xor2_1 B-X > s rise | 348.6 | a rise > xor2_1 A-X > a21o_1 A2-X > co rise |
| be_fa_1 | 370.0 | a rise > be_fa_1 A-S > s rise | 264.2 | a fall > be_fa_1 A-CO > co fall |

The carry delay of be_fa_1 is 76 % of the composite's.

## 3 Equivalence

The mapped netlist is proved equal to the RTL: Yosys builds a miter of the two, with the kit's cells modelled by their Liberty functions, and a SAT proof shows its trigger output low for every input. Yosys reported the proof SUCCESS. The same proof of tests/cases/fa1_bedge.v, with be_fa_1 modelled by its Liberty functions, was reported SUCCESS, so the cell's pins are wired as the RTL expects.

## 4 Second method

Each reported path is summed again from Liberty tables by flow/synth/pathcheck.awk, outside OpenSTA. A stage's load is the output load on a port plus the capacitance of every cell input on the net, the upper end of its range where the Liberty gives one, as a max-delay analysis takes it. The first slew is the input transition and each later slew comes from the stage before. A delay is the largest of the arc's timing groups whose sense allows its edges, interpolated bilinearly. The sum must match the OpenSTA arrival within 1 % or 1 ps, the larger, or the run fails.

The stages of both worst paths are given in the following table. Slews and delays are in ps, loads in fF.

| Design | Cell | Arc | Edges | Slew in | Load | Table delay | OpenSTA delay |
|---|---|---|---|---:|---:|---:|---:|
| Kit composite | sg13g2_xor2_1 | A to X | rise to rise | 96.6 | 9.10 | 156.6 | 156.6 |
| Kit composite | sg13g2_xor2_1 | B to X | rise to rise | 106.2 | 23.40 | 239.5 | 239.5 |
| be_fa_1 | be_fa_1 | A to S | rise to rise | 96.6 | 23.40 | 370.0 | 370.0 |

The sums of all six paths are given in the following table, in ps.

| Design | Path | OpenSTA | Table sum | Difference |
|---|---|---:|---:|---:|
| Kit composite | worst | 396.1 | 396.1 | 0.0 |
| Kit composite | to S | 396.1 | 396.1 | 0.0 |
| Kit composite | to CO | 348.6 | 348.6 | 0.0 |
| be_fa_1 | worst | 370.0 | 370.0 | 0.0 |
| be_fa_1 | to S | 370.0 | 370.0 | 0.0 |
| be_fa_1 | to CO | 264.2 | 264.2 | 0.0 |

## 5 Commands

Every figure above was made by `make study-cells` at commit 7d59e21, working tree clean, with Yosys 0.69+post and OpenSTA 3.1.0. The run reads the kit's $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and build/views/bedge_typ_1p20V_25C.lib, whose SHA-256 begins 8f7e7d8808d1. The target runs flow/synth/composite.sh build/study/cells/run, whose commands are listed in the following table.

| Figure | Command |
|---|---|
| Composite netlist, cells and area | `yosys -c flow/synth/composite.tcl`: synth -top fa1; abc -liberty KIT; opt_clean; stat -liberty KIT |
| be_fa_1 cells and area | `yosys -c flow/synth/stat.tcl`: read_liberty -lib BEDGE; stat -liberty BEDGE |
| Equivalence | `yosys -c flow/synth/equiv.tcl`: miter -equiv -flatten; sat -verify -prove trigger 0 |
| Worst delays and paths | `sta -exit flow/synth/timing.tcl`: set_input_transition; set_load; report_checks -unconstrained -path_delay max |
| Table sums | `awk -f flow/synth/pathcheck.awk` on each report_checks path |

The run stops with a non-zero status if a Liberty file is missing or lacks be_fa_1, if a report lacks its expected line, if a proof is undecided or fails, or if a table sum disagrees. Its tests, flow/synth/composite_test.sh, run first in the target and show each of these refusals.
