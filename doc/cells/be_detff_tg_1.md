# be_detff_tg_1

## 1 Function

be_detff_tg_1 is a double-edge triggered D flip-flop: Q takes the value of D at every rising and every falling edge of CLK and holds it between edges. It is the static alternative to be_detff_1. Every internal node is driven at all times, so the cell holds its state with the clock stopped at either level. It is built from 30 sg13_lv devices, of which the four clock buffer devices have two fingers each.

The pins are listed in the following table, in the CDL's order.

| Pin | Direction | Function |
|---|---|---|
| Q | output | D at the last CLK edge |
| CLK | input | clock, both edges |
| D | input | data |
| VDD | supply | 1.2 V |
| VSS | ground | |

## 2 Circuit

Two inverters buffer the clock into CKN and CKP, so the CLK pin sees one inverter. Latch 1 is transparent while CLK is low and latch 2 while CLK is high. Each latch is a pair of transmission gates on its storage node M1 or M2, one passing the inverted data and the other the latch's own feedback, followed by two inverters that produce the feedback F1 or F2. A pair of transmission gates selects F1 while CLK is high and F2 while CLK is low, which is always the latch that is holding, and an inverter drives Q from the selected node Y. The data is inverted twice, by two inverters that share their gates (DN1 for latch 1 and DN2 for latch 2), so that D is one pin pad and each latch's data net ends in its own strip between the rows.

The device sizes are given in the following table. Widths are in um, and every length is 0.13 um.

| Devices | Role | NMOS W | PMOS W |
|---|---|---|---|
| MNK1, MPK1, MNK2, MPK2 | clock buffer, CKN and CKP, two fingers each | 0.80 | 1.28 |
| MND1, MPD1, MND2, MPD2 | data inverters, DN1 and DN2 | 0.40 | 0.64 |
| MNT1, MPT1, MNF1, MPF1 | latch 1 input and feedback gates | 0.40 | 0.64 |
| MNL1, MPL1, MNR1, MPR1 | latch 1 inverters, M1B and F1 | 0.40 | 0.64 |
| MNT2, MPT2, MNF2, MPF2 | latch 2 input and feedback gates | 0.40 | 0.64 |
| MNL2, MPL2, MNR2, MPR2 | latch 2 inverters, M2B and F2 | 0.40 | 0.64 |
| MNM1, MPM1, MNM2, MPM2 | output selection, Y | 0.40 | 0.64 |
| MNO, MPO | output inverter | 0.74 | 1.12 |

The clock buffer has two fingers a stage because the first layout, with single 0.40 um and 0.64 um devices, held D for 125 ps after a falling CLK edge at the slow corner, against the specification's 100 ps. Latch 2 closes only when CKP has fallen through both buffer stages, while D reaches it through one inverter. With the buffer doubled, `bedge char` (run by `make` at commit 18def04) measured a hold of 20 ps for that case at the slow corner, at 18.6 ps slews. The 125 ps came from `bedge char` on the first layout, which was never committed.

## 3 Schematic bench

The CDL schematic is simulated by `benches/schematic.sh be_detff_tg_1` at both CI corners: 20 CLK edges with D changing in mid-phase, 10 fF on Q, once with a CLK slew of 18.6 ps and once with 2.51 ns, where both internal clock phases overlap for a long time. Q holds the value of D at every edge in both runs at both corners. A netlist in which latch 2's input gate runs on latch 1's clock phases (tests/cases/be_detff_tg_1_wrong.cdl) is refused. The bench was written while the layout was drawn.

## 4 Layout

The cell is 32 sites wide (15.36 um), against the plan's goal of 26 sites. The width was given by `bedge draw` at commit 62e6f16. It was 30 sites before the pins were redrawn for the routed block.

The columns run, from left to right, the two data inverters, the two clock stages, latch 1, the output selection, latch 2, two empty columns and the output inverter. The 17 gate columns sit on the contacted pitch of 0.51 um, and the two fingers of each clock stage share their supply contact. Each pair of transmission gates passes its two data nets on opposite sides in the PMOS and NMOS rows, so no pair shares diffusion with its neighbours. The feedback and data nets run on Metal2 tracks over the rows, and the clocks on two lanes of the channel.

The pins are drawn for the router, which reaches a pin from a Metal2 track. D and CLK are each one tall pad on the poly that joins the gates of their two devices, and the Metal2 tracks that pass over each pad leave a free span of at least 1.2 um around it. DN2 crosses the cell on a Metal2 track over the NMOS row and rises to the PMOS row in the first empty column, so that no Metal2 crosses Q's inverter, which stands alone beyond it with Y arriving on its own Metal2 lane. Every pin has an access point at each of the seven x offsets of the Metal2 tracks and the eight y offsets of the Metal1 tracks, in both row orientations (make test-pins in the CI run of commit d9d3662, CI stage times, section 1).

## 5 Timing beside the kit's flop

The following table sets the cell's timing beside sg13g2_dfrbp_1, the kit's rising-edge flop with reset, at both CI corners. CLK-to-Q is read at a CLK slew of 96.6 ps and a load of 23.4 fF, and setup, hold and pulse width at the smallest slews, 18.6 ps, all in ps. bedge's figures come from its Liberty as `make` writes it at commit a336441, and the kit's from its own Liberty files. Setup and hold are the worst of D rising and falling, and for be_detff_tg_1 the worst of both edges. be_detff_tg_1's setup, hold and pulse width are taken at 10% push-out of CLK to Q (the specification, section 6), and the kit's Liberty does not state its criterion.

| Figure | be_detff_tg_1 typ | sg13g2_dfrbp_1 typ | be_detff_tg_1 slow | sg13g2_dfrbp_1 slow |
|---|---:|---:|---:|---:|
| CLK to Q, rising edge (Q rise / fall) | 298.0 / 244.1 | 286.6 / 261.6 | 462.5 / 374.3 | 429.1 / 398.3 |
| CLK to Q, falling edge (Q rise / fall) | 253.5 / 310.9 | | 384.3 / 480.4 | |
| setup | 107.6 | 114.9 | 171.7 | 188.3 |
| hold | 153.6 | -31.8 | 171.7 | -46.5 |
| pulse width high / low | 120.3 / 143.4 | 111.8 / 131.1 | 194.7 / 229.2 | 175.9 / 214.4 |

Taken as the boundary between capture and failure, as before commit a0f7bc3, setup was 78.2 ps and hold 0.0 ps at the typical corner and 125.0 ps and -7.8 ps at the slow one. The hold grew most, because a D change that reaches the newly transparent latch while Q is still moving slows Q by about 10% up to 150 ps after the edge, and it misses the specification's 100 ps (the pending list). The first layout, at commit 18def04, gave CLK to Q of 279.8 / 236.7 and 247.0 / 287.2 ps at the typical corner, setup 56.7 ps and hold 15.7 ps. The layout redrawn for the router carries DN2 and Y across the cell on Metal2, and its CLK to Q is up to 8% longer at the typical corner.

Because it captures on both edges, the cell moves data at the rate of sg13g2_dfrbp_1 with its clock at half that rate.
