# bedge

bedge is a library of IHP SG13G2 standard cells that sg13g2_stdcell does not have, and the Rust tool that draws, characterises and documents them. Every cell sits in the kit's CoreSite rows (0.48 x 3.78 um) beside the kit's own cells and is built from 1.2 V sg13_lv devices. The library's core is a pair of double-edge triggered flip-flops, and arithmetic cells complete it. The cells, corners and specification rows are listed in doc/spec.md.

Each cell has one Rust source in cells/src/, which gives its ports, its logic function, its transistors and a symbolic placement of those transistors and their wires. `bedge draw` turns a source into GDS, a CDL schematic and LEF. `bedge char` characterises the netlist that `signoff extract` writes, at the typical and slow corners, and `bedge liberty`, `bedge verilog` and `bedge sheet` write Liberty, the Verilog model with its timing and the datasheet from those measurements. `bedge merge` joins the views of all cells into the library files in build/views/: bedge.lef, a Liberty file per corner, bedge.v, bedge.cdl and bedge.gds, which holds every cell's layout as `bedge draw` drew it. `bedge bench` runs a bench deck on a cell netlist at named corners and judges the rows of the limits files whose figures it prints, with mismatch samples where a row asks for them. `bedge --help` lists the commands, and `bedge COMMAND --help` lists a command's options. No cell of the kit is copied, and every rule value that the generator uses is traced to the kit's DRC deck in tech/sg13g2_rules.toml.

## 1 Use

Two commands serve on a fresh machine, from the repository's root:

| Command | Result |
|---|---|
| `make` | builds every view of every cell that exists into build/, and the datasheets into doc/datasheets/ |
| `make check` | runs every test and sign-off, prints the pending list and the stage times |

CI runs `.ci/run`, which installs what it needs and calls `make check`. Its stages run the Rust tests, build the views, place and route the central block (`make block-central`), run the schematic benches (`make test-bench`) and those of be_detff_1, whose layout is not drawn yet (`make bench-detff`), sign off, check every pin's access from the router's tracks (`make test-pins`), check that the block's flow read bedge's Liberty at each corner (`make test-blocks`), choose the kit cells for the abutment check (`make abut-cover`), check the flop's constraints by a second method (`make test-constraints`) and the energy, leakage and pin capacitance figures by a second simulation (`make test-figures`), compare the full adder with the kit's composite (`make study-cells`) and check the pending list against the plan (`make test-plan`). The library files in views/ are committed, except the GDS, which stays under build/. `make views` copies the text views of build/views/ into views/ after a change, and signoff fails a landing whose committed views differ from those just built. CI never runs it.

The double-edge flip-flops are marked dont_use in bedge's Liberty, so that no synthesis tool maps a single-edge register onto them. A design instantiates them by name.

## 2 Tools

The tools in the following table must be on PATH, with PDK_ROOT naming the folder that holds the ihp-sg13g2 kit and FLOW_HOME the flow folder of OpenROAD-flow-scripts.

| Tool | Used for |
|---|---|
| Rust (cargo) | the bedge tool and its tests |
| ngspice | the schematic bench and signoff's simulations |
| KLayout | the kit's DRC deck, run by signoff |
| Magic and Netgen | extraction and LVS, run by signoff |
| OpenROAD, OpenSTA and Yosys, with ORFS in FLOW_HOME | the routed block and the pin access check |
| signoff | sign-off of the library |
| make, bash, gawk | the build and the benches |
| Python with the klayout module (PYTHON_EXE) | the abutment cover |

The Rust crates gds21 and lef21 (3.0.0-pre.2) serialise GDS and LEF. The geometry, the rule checks and every other writer are the project's own.

## 3 Sign-off

The library is signed off by the machine's `signoff` command, from signoff/central.toml for the central cells. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which also holds every planned cell, corner, view, study and fault that is not built yet. `make check` fails when signoff says FAIL or ERROR, or ends without a verdict. be_detff_1 has no layout yet, so signoff cannot judge its rows. Until it has, `make bench-detff` judges them on its schematic with `bedge bench`, and the pending list says why under rows whose reasons begin with 'tool:'.

## 4 Use in ORFS

The library is used beside sg13g2_stdcell in the ihp-sg13g2 platform of OpenROAD-flow-scripts, whose rows it shares. A design's config.mk names bedge's merged views, which `make` writes into build/views/ (views/ holds the same LEF, Liberty, Verilog and CDL, committed). The variables that flow/block_central/config.mk sets for bedge are listed in the following table. The platform reads neither ADDITIONAL_LIBS nor a Liberty file that its corner variables do not name.

| Variable | Value |
|---|---|
| ADDITIONAL_LEFS | build/views/bedge.lef, which defines the cells on the kit's CoreSite and needs the platform's technology LEF (the kit's sg13g2_tech.lef) and sg13g2_stdcell.lef read before it |
| ADDITIONAL_GDS | build/views/bedge.gds, every cell's layout |
| ADDITIONAL_TYP_LIBS | build/views/bedge_typ_1p20V_25C.lib |
| ADDITIONAL_SLOW_LIBS | build/views/bedge_slow_1p08V_125C.lib |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2, without the decap cells |
| CORNERS | slow typ, with a HOLD_SLACK_MARGIN, because no fast Liberty is built yet |

The fast corner's Liberty is not built yet, so a flow that sets ADDITIONAL_FAST_LIBS or CORNERS with a fast corner cannot use bedge. The DET flops are dont_use, so they enter a design only by instantiation in its Verilog, for example `be_detff_tg_1 r0 (.CLK(clk), .D(d), .Q(q));`, and an SDC that times them clocks both edges. bedge.v holds the cells' functional models with their timing, for simulating a netlist that contains them, and the LVS of a routed block needs views/bedge.cdl beside the kit's CDL, which holds only the kit's cells.

Every bedge pin is Metal1 and is reached from the stock platform's tracks at every position a row can give it: the Metal2 tracks lie every 0.42 um against sites of 0.48 um and the Metal1 tracks every 0.48 um against rows of 3.78 um, so a cell meets them at 7 x and 8 y offsets, in both row orientations (`make test-pins`). The central block lays its own tracks, at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/block_central/make_tracks.tcl), as the kit's notes of `signoff help closing` advise.
