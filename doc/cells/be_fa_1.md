# be_fa_1

## 1 Function

be_fa_1 is a one-bit full adder with the drive of the kit's _1 cells. It is a static mirror adder of 24 sg13_lv devices with an inverter on each output, 28 devices in all.

The pins are listed in the following table, in the CDL's order.

| Pin | Direction | Function |
|---|---|---|
| CO | output | A&B \| CI&(A\|B) |
| S | output | A^B^CI |
| A | input | |
| B | input | |
| CI | input | |
| VDD | supply | 1.2 V |
| VSS | ground | |

## 2 Circuit

The carry stage pulls its node COn low through A and B in series, or through CI in series with A and B in parallel, and its PMOS network is the mirror of the NMOS one. COn is therefore the inverse of the majority of A, B and CI. The sum stage pulls Sn low through A, CI and B in series, or through COn in series with A, B and CI in parallel, which makes Sn the inverse of A^B^CI. CO and S are driven by inverters from COn and Sn.

The device sizes are given in the following table. Widths are in um, and every length is 0.13 um.

| Devices | Role | NMOS W | PMOS W |
|---|---|---|---|
| MNC1 to MNC5, MPC1 to MPC5 | carry stage, node COn | 0.40 | 0.64 |
| MNS1 to MNS7, MPS1 to MPS7 | sum stage, node Sn | 0.40 | 0.64 |
| MNO1, MPO1 | CO inverter | 0.74 | 1.12 |
| MNO2, MPO2 | S inverter | 0.74 | 1.12 |

The output inverters match the output stage of the kit's _1 cells. The stage devices are kept at 0.40 um and 0.64 um so that four lanes of gate contacts and wires fit between the NMOS and PMOS rows.

## 3 Schematic bench

The CDL schematic that `bedge draw` writes is simulated by `benches/schematic.sh be_fa_1` at both CI corners, with 10 fF on S and on CO and input edges of 100 ps from 20% to 80%. Every input toggles in every side state. At both corners both outputs settle within 2 uV of the correct rail for all eight input vectors. The run is repeated on every landing by `make test-bench`, which also shows that a netlist with two gates of the carry stage exchanged (tests/cases/be_fa_1_wrong.cdl) is refused. The bench was written after the layout was drawn, and the cell's first simulation was signoff's logic check of the extracted layout.

## 4 Layout

The cell is 18 sites wide (8.64 um), against the plan's goal of 16 sites. The width was given by `bedge draw be_fa_1` at commit 6cb8f2a, and is unchanged by the redrawn pins.

The 14 gate columns follow one Euler path through each stage, so the carry and sum stages share diffusion with each other and with the S inverter, and the CO inverter stands apart behind one diffusion break. The series nodes of the two stages carry no contact, which frees their places for the pin tabs of A, B and CI. The channel holds four lanes: A, B and CI each run on a lane of their own in Metal1, so that each pin is one piece of Metal1 that the router reaches at every Metal2 track offset, and COn and Sn reach the gates they drive on the fourth lane in Metal1. COn and Sn join their NMOS and PMOS contacts on Metal2 where they cross the input lanes, and Sn meets its lane beyond the pads of COn and A that flank its strip. Before the routed block the inputs crossed the output strips on Metal2 instead, so each input pin was two or three pieces of Metal1. The width is set by the 14 columns at the contacted pitch of 0.51 um, the one break and the margins at both sides.
