# be_detff_1 double-edge feedback flip-flop

Draft datasheet. The cell is not built, and its sizing table and schematic study are not done yet.

## 1 Function

be_detff_1 is a double-edge triggered flip-flop. Q takes the value of D at each rising and each falling edge of CLK and holds it between edges. The cell has the pins CLK and D, the output Q and the supplies VDD and VSS. It sits in one CoreSite row with a width goal of 22 sites.

The cell follows the double-edge triggered feedback flip-flop of the paper "Double Edge Triggered Feedback Flip-Flop in Sub 100nm Technology", sized again for 1.2 V sg13_lv devices. The paper's figure is not in the reference copy, so the circuit is rebuilt from the paper's text.

## 2 Circuit

### 2.1 Clock and pulse windows

The CLK pin drives two restoring inverters in series, whose output t0 is a sharp copy of CLK. A chain of four inverters follows, with outputs t1 to t4. Every tap is taken after the restoring inverters, so the pulse gates never see the CLK pin's own edge. Two NOR2 gates form the pulse windows:

- C1 = NOR(t1, t4) is high for three inverter delays after a rising CLK edge;
- C2 = NOR(t0, t3) is high for three inverter delays after a falling CLK edge.

This is the plan's C2 = NOR(CLK, t3) with CLK taken after the restoring inverters. The two windows are matched at the slow and fast corners, and the pulse gates are sized for the gate load of MN1 to MN4. The CLK pin load is the first restoring inverter.

### 2.2 Storage

MN1, gated by C1, and MN2, gated by C2, each connect node X to the inverted data, so X is discharged through one transistor during either window. MP1 is a weak pull-up on X that keeps contention low. MP3 pulls the internal state node high when X is low. The state node is pulled low through MN3 (gate C1) or MN4 (gate C2) in series with MN5. X moves only when D differs from the stored value, so a run of constant D makes no transition on X.

A weak keeper holds X at both of its levels, and a second weak keeper holds the state node at both of its levels. Each keeper loses to its write path in every window.

### 2.3 Output

Q is driven from the state node by a static inverter sized like the output stage of the kit's _1 cells (about 1.12 um PMOS and 0.74 um NMOS). The state node carries only a few fF and never sees the output load.

### 2.4 Transistor count

The paper counts 21 transistors, three of them clocked. The restoring inverters, the second pulse gate, the keepers and the output inverter add to that count. The cell's count is given beside the paper's once the schematic is drawn.

## 3 Requirements

1. Node X and the state node are static. With CLK stopped at either level and D opposite to the stored value, the keepers hold both stored values at the leakiest condition. The row detff_retention judges this.
2. The CLK pin drives two restoring inverters, and every tap of the pulse gates is taken after them. The sizing study is run at the slowest CLK slew of the tables as well as at the fast ones, and the row detff_slow_clock judges capture on both edges at that slew.
3. The window writes X and the state node at the slow corner with margin. The row detff_write_margin judges the window width less the width needed to write, over mismatch samples at the worst corner, as the mean less five standard deviations.
4. MP1 and both keepers lose every fight against MN1 or MN2 at the fast corner.
5. Exchanging the delayed taps (C1 = NOR(t1, t3), C2 = NOR(t0, t4)) turns both windows into levels, so that Q follows D while CLK is steady. The schematic study shows this before the planted fault dfff_taps_swapped is added.
6. The cell meets the rows detff_hold, detff_pulse, detff_x_quiet, detff_mismatch, detff_retention, detff_slow_clock and detff_write_margin, with the limits and conditions of the library specification, section 4.

## 4 Sizing and schematic study

The sizing table and the schematic study are not done yet. Sizing will be done at schematic level in ngspice at the typical, slow and fast corners and with 30 mismatch samples, and its table will be given here before layout starts.
