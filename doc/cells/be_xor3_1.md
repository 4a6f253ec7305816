# be_xor3_1

## 1 Function

be_xor3_1 is a three-input exclusive OR, X = A^B^C, with the drive of the kit's _1 cells. It is built from transmission-gate XOR stages with restoring inverters and 22 sg13_lv devices, and each input sees only gates.

The pins are listed in the following table, in the CDL's order.

| Pin | Direction | Function |
|---|---|---|
| X | output | A^B^C |
| A | input | |
| B | input | |
| C | input | |
| VDD | supply | 1.2 V |
| VSS | ground | |

## 2 Circuit

Input A is inverted twice, to AN and AP. The first stage passes AN when B is high and AP when B is low, so its node P carries A^B. P is restored by two inverters to PN and PP, and the second stage passes PP when C is high and PN when C is low, so its node Q carries the inverse of A^B^C. An output inverter drives X from Q. Each stage is a pair of transmission gates whose controls come from the input pin and its inverter.

The device sizes are given in the following table. Widths are in um, and every length is 0.13 um.

| Devices | Role | NMOS W | PMOS W |
|---|---|---|---|
| MNA, MPA, MNA2, MPA2 | AN and AP from A | 0.42 | 0.64 |
| MNB, MPB | BN from B | 0.42 | 0.64 |
| MN1, MP1, MN2, MP2 | first stage, node P | 0.42 | 0.64 |
| MNP, MPP, MNP2, MPP2 | PN and PP from P | 0.42 | 0.64 |
| MNC, MPC | CN from C | 0.42 | 0.64 |
| MN3, MP3, MN4, MP4 | second stage, node Q | 0.42 | 0.64 |
| MNO, MPO | output inverter | 0.74 | 1.12 |

The output inverter matches the output stage of sg13g2_xor2_1, whose pull-up path ends in a 1.12 um PMOS and whose pull-down in 0.74 um NMOS.

## 3 Schematic bench

The CDL schematic that `bedge draw` writes was simulated by `benches/schematic.sh be_xor3_1` before the layout was drawn, with a 10 fF load on X and input edges of 100 ps from 20% to 80%. Every input toggles in every side state. At both CI corners X settles within 1% of a rail for all eight input vectors, on the correct side. The run is repeated on every landing by `make test-bench`, which also shows that a netlist with two gates exchanged (tests/cases/be_xor3_1_wrong.cdl) and a missing or garbled netlist are refused.

## 4 Layout

The cell is 21 sites wide (10.08 um), against the plan's goal of 14 sites. The width was given by `bedge draw be_xor3_1` at commit 62e6f16. It was 19 sites before B was redrawn as one pin pad for the routed block.

The 11 gate columns sit on a contacted pitch of 0.51 um. Six diffusion breaks, each the width of one contact place, separate the two inverters on A, the first stage's B half, the inverter on B, the first stage's BN half, the inverters on P and PN, the inverter on C, the second stage and the output inverter. The inverter on B stands beside the first stage's B gate, so that the two gates of B are joined on poly and B is one pad between them, which the router reaches from a Metal2 track at every offset. A transmission-gate pair passes its two data nets on opposite sides in the PMOS and NMOS rows, so neither side of a stage can share diffusion with an inverter whose output crosses the cell. Gate pads are pushed 110 nm away from any neighbouring strip that joins an output's NMOS and PMOS contacts, and pads of adjacent columns alternate between two lanes of the channel. The data nets of both stages cross between the rows on Metal2, which the LEF covers with OBS. A denser placement needs gate columns with separate PMOS and NMOS gates, which the generator does not draw yet.
