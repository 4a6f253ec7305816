# be_detff_1 double-edge feedback flip-flop

Draft datasheet. The schematic is sized and simulated (section 4). The cell has no layout yet, so `bedge draw be_detff_1` writes only its CDL, and the cell stays out of the library that `make all` builds.

## 1 Function

be_detff_1 is a double-edge triggered flip-flop. Q takes the value of D at each rising and each falling edge of CLK and holds it between edges. The cell has the pins CLK and D, the output Q and the supplies VDD and VSS. It sits in one CoreSite row with a width goal of 22 sites.

The cell follows the double-edge triggered feedback flip-flop of the paper "Double Edge Triggered Feedback Flip-Flop in Sub 100nm Technology", sized again for 1.2 V sg13_lv devices. The paper's figure is not in the reference copy, so the circuit is rebuilt from the paper's text.

## 2 Circuit

### 2.1 Clock and pulse windows

The CLK pin drives two restoring inverters in series, whose output t0 is a sharp copy of CLK. A chain of four inverters follows, with outputs t1 to t4. Every tap is taken after the restoring inverters, so the pulse gates never see the CLK pin's own edge. Two NOR2 gates form the pulse windows:

- C1 = NOR(t1, t4) is high for three inverter delays after a rising CLK edge;
- C2 = NOR(t0, t3) is high for three inverter delays after a falling CLK edge.

This is the plan's C2 = NOR(CLK, t3) with CLK taken after the restoring inverters. C1 opens from t1, one chain stage later than C2 opens from t0, so the rising edge's window closes later after its edge than the falling edge's. The NMOS of the second restoring inverter (MNC2) is therefore narrow, so t0 falls later than it rises and the two windows close at more nearly the same time after their edges.

t0 to t3 each drive a chain inverter and a pulse gate, while t4 drives only C1's gate, so t4 carries a gate load of its own (MPT5 and MNT5, a PMOS and an NMOS with source and drain on their supply). The load is sized so that the two windows match within 3 ps at the typical, slow and fast corners (section 4.4). The pulse gates are sized for the gate load of MN1 and MN3 (or MN2 and MN4). The CLK pin load is the first restoring inverter.

### 2.2 Storage

The data input D passes through two small inverters (nets D1 and D2) and then the data inverter, whose output DB is the inverted data. A D change that reaches DB while a window is open is written, so hold is the time from CLK to the window's close less the delay from D to DB, and the two small inverters lengthen that delay. The first one sets the delay with long devices, and its NMOS is longer than its PMOS so that a rising and a falling D reach DB at nearly the same time. The second one has minimum length and restores a sharp edge for the data inverter, because a slow edge at DB lengthens setup by more than it shortens hold. The D pin load is the first small inverter.

MN1, gated by C1, and MN2, gated by C2, each connect node X to DB, so X is discharged through one transistor during either window and takes the value of DB. MP3 pulls the state node S high while X is low, so S holds the value of D. S is pulled low through MN3 (gate C1) or MN4 (gate C2) in series with MN5, whose gate is DB. S is therefore written low directly by the window while D is low, and never waits for X to rise through an NMOS pass device. X moves only when D differs from the stored value, so a run of constant D makes no transition on X.

The keepers are weak devices of minimum width. MP1 and MN6 form an inverter from S back to X, so X is held at both of its levels. MP1 is the weak pull-up of X. MN7, gated by X, holds S low while X is high, and MP3 holds it high while X is low, so S is static at both levels. MP1 loses to MN1 or MN2 when a 1 is written, and MN6 loses when a 0 is written. MN7 never fights a write, because it turns off as MP3 turns on.

### 2.3 Output

S holds the value of D, so Q is driven through two static inverters. A small inverter (MPS, MNS) drives SB, and the output stage, sized like the kit's _1 cells (1.12 um PMOS and 0.74 um NMOS), drives Q from SB. The state node carries only the small inverter and the keepers' gates and never sees the output load.

### 2.4 Transistor count

The cell has 41 transistors, against the paper's 21. The counts are given in this table.

| Part | Devices |
|---|---|
| restoring inverters after CLK | 4 |
| delay chain t1 to t4 | 8 |
| gate load on t4 (MPT5, MNT5) | 2 |
| pulse gates C1 and C2 | 8 |
| data delay and data inverter | 6 |
| MN1 to MN5, MP1, MP3 | 7 |
| keepers MN6 and MN7 | 2 |
| output buffer and stage | 4 |
| total | 41 |

The paper counts three clocked transistors. Here 26 gates are driven by CLK or by a net derived from it: the 22 devices of the clock path and the pulse gates, and MN1 to MN4.

### 2.5 Schematic

The connections of every transistor are given in this table, as `bedge draw be_detff_1` writes them into the CDL (commit d811eec). Each bulk is on its supply, VDD for a PMOS and VSS for an NMOS. MPT5 and MNT5 have their source and drain on the supply, so they are gate load only.

| Device | Kind | Drain | Gate | Source |
|---|---|---|---|---|
| MPC1 | PMOS | CKB | CLK | VDD |
| MNC1 | NMOS | CKB | CLK | VSS |
| MPC2 | PMOS | T0 | CKB | VDD |
| MNC2 | NMOS | T0 | CKB | VSS |
| MPT1 | PMOS | T1 | T0 | VDD |
| MNT1 | NMOS | T1 | T0 | VSS |
| MPT2 | PMOS | T2 | T1 | VDD |
| MNT2 | NMOS | T2 | T1 | VSS |
| MPT3 | PMOS | T3 | T2 | VDD |
| MNT3 | NMOS | T3 | T2 | VSS |
| MPT4 | PMOS | T4 | T3 | VDD |
| MNT4 | NMOS | T4 | T3 | VSS |
| MPT5 | PMOS | VDD | T4 | VDD |
| MNT5 | NMOS | VSS | T4 | VSS |
| MPA1 | PMOS | A1 | T1 | VDD |
| MPA2 | PMOS | C1 | T4 | A1 |
| MNA1 | NMOS | C1 | T1 | VSS |
| MNA2 | NMOS | C1 | T4 | VSS |
| MPB1 | PMOS | B1 | T0 | VDD |
| MPB2 | PMOS | C2 | T3 | B1 |
| MNB1 | NMOS | C2 | T0 | VSS |
| MNB2 | NMOS | C2 | T3 | VSS |
| MPD1 | PMOS | D1 | D | VDD |
| MND1 | NMOS | D1 | D | VSS |
| MPD2 | PMOS | D2 | D1 | VDD |
| MND2 | NMOS | D2 | D1 | VSS |
| MPD | PMOS | DB | D2 | VDD |
| MND | NMOS | DB | D2 | VSS |
| MN1 | NMOS | X | C1 | DB |
| MN2 | NMOS | X | C2 | DB |
| MP1 | PMOS | X | S | VDD |
| MN6 | NMOS | X | S | VSS |
| MP3 | PMOS | S | X | VDD |
| MN7 | NMOS | S | X | VSS |
| MN3 | NMOS | S | C1 | W |
| MN4 | NMOS | S | C2 | W |
| MN5 | NMOS | W | DB | VSS |
| MPS | PMOS | SB | S | VDD |
| MNS | NMOS | SB | S | VSS |
| MPO | PMOS | Q | SB | VDD |
| MNO | NMOS | Q | SB | VSS |

## 3 Requirements

1. Node X and the state node are static. With CLK stopped at either level and D opposite to the stored value, the keepers hold both stored values at the leakiest condition. The row detff_retention judges this.
2. The CLK pin drives two restoring inverters, and every tap of the pulse gates is taken after them. The sizing study is run at the slowest CLK slew of the tables as well as at the fast ones, and the row detff_slow_clock judges capture on both edges at that slew.
3. The window writes X and the state node at the slow corner with margin. The row detff_write_margin judges the window width less the width needed to write, over mismatch samples at the worst corner, as the mean less five standard deviations.
4. MP1 and both keepers lose every fight against MN1 or MN2 at the fast corner.
5. Exchanging the delayed taps (C1 = NOR(t1, t3), C2 = NOR(t0, t4)) turns both windows into levels, so that Q follows D while CLK is steady. The schematic study shows this before the planted fault dfff_taps_swapped is added.
6. The cell meets the rows detff_hold, detff_pulse, detff_x_quiet, detff_mismatch, detff_retention, detff_slow_clock and detff_write_margin, with the limits and conditions of the library specification, section 4.

## 4 Sizing and schematic study

### 4.1 Sizing

The cell is sized at schematic level in ngspice. Every device has one finger and L = 0.13 um, except MPD1 and MND1, whose lengths are given in parentheses. The widths are given in this table.

| Devices | Function | PMOS W (um) | NMOS W (um) |
|---|---|---|---|
| MPC1, MNC1 | first restoring inverter, CLK to CKB | 0.64 | 0.42 |
| MPC2, MNC2 | second restoring inverter, CKB to t0 | 0.64 | 0.15 |
| MPT1 to MPT4, MNT1 to MNT4 | delay chain, t0 to t4 | 0.30 | 0.20 |
| MPT5, MNT5 | gate load on t4 | 0.90 | 0.60 |
| MPA1, MPA2, MNA1, MNA2 | C1 = NOR(t1, t4), PMOS in series | 1.00 | 0.42 |
| MPB1, MPB2, MNB1, MNB2 | C2 = NOR(t0, t3), PMOS in series | 1.00 | 0.42 |
| MPD1, MND1 | data delay, D to D1 | 0.15 (L 0.30) | 0.15 (L 0.52) |
| MPD2, MND2 | data delay, D1 to D2 | 0.15 | 0.20 |
| MPD, MND | data inverter, D2 to DB | 1.00 | 0.74 |
| MN1, MN2 | X from DB in C1 or C2 | | 0.80 |
| MP3 | S high while X is low | 0.60 | |
| MN3, MN4, MN5 | S low in C1 or C2 while DB is high | | 0.60 |
| MP1, MN6 | weak inverter from S to X | 0.15 | 0.15 |
| MN7 | weak hold of S low while X is high | | 0.15 |
| MPS, MNS | output buffer, S to SB | 0.64 | 0.42 |
| MPO, MNO | output stage, SB to Q | 1.12 | 0.74 |

### 4.2 Benches

The schematic decks are given in this table. Each prints its figures as `name = value` lines.

| Deck | Stimulus | Figures |
|---|---|---|
| benches/detff_capture.sp | 8 edges 4 ns apart, 31 ps ramps, D captured as 0 0 1 0 0 1 0 0, one instance into 1 fF and one into 300 fF | capture at every edge, CLK to Q for each edge and direction |
| benches/detff_windows.sp | as detff_capture.sp, into 23.4 fF | width and peak of each window, stray level of each window at the other edge, write margin of X and of S for each edge and value |
| benches/detff_levels.sp | CLK held high for 18 ns and low for 18 ns, D changing every 4 ns | C1 and C2 in mid-phase, whether Q follows D |
| benches/detff_constraints.sp | the search of the push-out criterion (library specification, section 6), 18.6 ps slews, 23.4 fF | hold and the shortest CLK phase, each the worst of four cases |
| benches/detff_activity.sp | 18 edges 2 ns apart, D held at 0 in one instance and at 1 in another | crossings of X over the last 16 edges, X's largest departure, Q held |
| benches/detff_retention.sp | CLK stopped high or low after loading 1 or 0, then D opposite for 10 us, four instances | each value held, largest departure of Q, S and X |
| benches/detff_slow_clock.sp | 8 edges 10 ns apart with 2.5074 ns CLK slews, D changing 5 ns before an edge | Q before and after every edge, CLK to Q, window widths |
| benches/detff_mismatch.sp | 30 samples of the kit's mismatch models, one 48 ns transient each, 15 events | captures at the stated hold and pulse width, write margins |

A write margin is the time from the node's 50% crossing to the 50% crossing at which its window closes. A positive margin of X means that the keeper on X lost its fight within the window.

`make bench-detff` runs the decks with `bedge bench`, which composes each run as signoff composes a bench: the deck's title line, the kit's ngspice model sections of the corner's process, `.option seed`, `.temp`, `.param vdd`, the CDL of `bedge draw be_detff_1` with its devices as the kit's subcircuits, and the deck's body. Each run is one ngspice process with one thread in a folder of its own under build/bench/, and the runs of a deck go in parallel. The runner then judges the rows of the limits files whose figures the deck prints. The rows of the library specification are in signoff/detff.limits.toml, and the rows of this study (capture, window skew, the least write margin, levels, Q held in the activity run, and detff_write_margin) are in benches/be_detff_1.limits.toml. A row listed in the pending list under bench:ROW is printed as open and does not fail the target. The corners are those of signoff/central.limits.toml and benches/corners.toml, given in this table.

| Corner | Process | VDD (V) | Temperature (C) | Decks |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 | 25 | all but retention |
| slow_1p08V_125C | ss | 1.08 | 125 | all but retention |
| fast_1p32V_m40C | ff | 1.32 | -40 | capture, windows, levels, mismatch |
| sf_1p32V_m40C, fs_1p32V_m40C | sf, fs | 1.32 | -40 | windows |
| ff_1p32V_125C | ff | 1.32 | 125 | retention |

The exchanged taps of section 4.5 are a copy of the CDL that the target writes with the gates of MPA2 and MNA2 on t3 and those of MPB2 and MNB2 on t4, and it fails unless exactly these four lines change. The mismatch deck runs on the kit's mismatch sections of the same processes (mos_tt_mismatch and so on), one run a sample with seeds 1 to 30.

The figures of sections 4.3 to 4.10 are those that `make bench-detff` printed in the two-core CI run of commit 2040d5f, on the CDL that commit d811eec introduced. The figures of the sf and fs corners in section 4.3, the rows sf slow and fs slow (sf and fs at 1.08 V and 125 C) in section 4.4, the fast rows of sections 4.7 and 4.9, the setup figures and the mismatch runs at the nominal constraints and at sf and fs come from study runs of the same CDL outside the target, each composed the same way. Figures of commit 0968d57, the sizing before the data delay was added, are named as such. Every run exited with status 0 and no error in its log.

### 4.3 Capture and CLK to Q

Both loads captured the value of D at all 8 edges at every corner of the table (capture_1f = 1 and capture_300f = 1). CLK to Q is given in this table, in ps, as the slowest of the four edge and direction cases and, in parentheses, the fastest.

| Corner | 1 fF | 300 fF |
|---|---|---|
| typ | 303.3 (250.5) | 1130.7 (910.0) |
| slow | 480.5 (396.5) | 1777.1 (1433.4) |
| fast | 201.3 (168.2) | 726.7 (610.4) |
| sf fast | 242.7 (205.3) | 832.8 (800.3) |
| fs fast | 245.2 (202.2) | 967.4 (688.5) |
| sf slow | 377.4 (319.0) | 1326.7 (1233.5) |
| fs slow | 383.7 (313.1) | 1529.7 (1075.0) |

The slowest case is the rising edge with Q rising at every corner but sf slow, where it is the rising edge with Q falling at 300 fF. The fastest case is now slower than at commit 0968d57, because the narrow MNC2 delays the falling edge's window.

### 4.4 Windows and writes

The windows and the least write margin are given in this table, in ps. The peak is the highest level of each window, and the stray level is the highest level of each window within 1 ns of the other edge.

| Corner | C1 width | C2 width | C1 less C2 | Peaks C1, C2 (V) | Stray C1, C2 (mV) | Least write margin | Node and write |
|---|---|---|---|---|---|---|---|
| typ | 137.4 | 136.6 | 0.8 | 1.25, 1.26 | 9.3, 19.6 | 48.8 | S, 1 at the falling edge |
| slow | 225.6 | 222.6 | 3.0 | 1.14, 1.13 | 8.6, 19.7 | 84.6 | S, 1 at the falling edge |
| fast | 88.5 | 88.0 | 0.6 | 1.35, 1.38 | 12.9, 23.2 | 30.7 | S, 1 at the falling edge |
| sf fast | 113.1 | 109.9 | 3.2 | 1.40, 1.40 | 11.5, 23.5 | 41.7 | S, 1 at the falling edge |
| fs fast | 107.7 | 108.3 | -0.6 | 1.35, 1.37 | 9.7, 20.1 | 37.2 | S, 1 at the rising edge |
| sf slow | 176.5 | 171.3 | 5.2 | 1.13, 1.14 | 10.8, 21.5 | 62.6 | S, 1 at the falling edge |
| fs slow | 168.6 | 170.3 | -1.8 | 1.08, 1.11 | 9.3, 18.3 | 57.0 | S, 1 at the rising edge |

Every one of the eight write margins is positive at every corner, so X and S are both written inside the window, and MP1 and MN6 lose every fight against MN1 or MN2, the fast, sf and fs corners included. The least margin of X is 36.5 ps (a 0 at the rising edge, fast corner). At the slow corner the write of S leaves 84.6 ps of a 225.6 ps window.

### 4.5 Exchanged taps

benches/detff_levels.sp was run on the CDL and on a copy of it in which the gates of MPA2 and MNA2 were moved from t4 to t3 and those of MPB2 and MNB2 from t3 to t4 (C1 = NOR(t1, t3), C2 = NOR(t0, t4)). The results are given in this table.

| Corner | Netlist | C1 in the high phase (V) | C2 in the low phase (V) | Q follows D, high phase | Q follows D, low phase |
|---|---|---|---|---|---|
| typ | cell | 0.000 | 0.000 | 0 | 0 |
| slow | cell | 0.000 | 0.000 | 0 | 0 |
| fast | cell | 0.000 | 0.000 | 0 | 0 |
| typ | taps exchanged | 1.200 | 1.200 | 1 | 1 |
| slow | taps exchanged | 1.080 | 1.080 | 1 | 1 |
| fast | taps exchanged | 1.320 | 1.320 | 1 | 1 |

With the exchanged taps each window is a level for the whole phase, and Q follows D while CLK is steady, as requirement 5 states.

### 4.6 Hold and shortest CLK phase

benches/detff_constraints.sp searches hold and the shortest CLK phase on the push-out criterion of the library specification (section 6), at the outermost boundary, with 18.6 ps CLK and D slews and Q into 23.4 fF. It is the search of benches/detff_tg_constraints.sp with be_detff_1 in place of be_detff_tg_1. `make bench-detff` runs it at the typical and slow corners. In the study runs of the same CDL no scan point above a first boundary was rejected. The results are given in this table, in ps.

| Case | typ | slow |
|---|---|---|
| hold, rising edge, D rising (captures 0) | 102.1 | 148.9 |
| hold, rising edge, D falling (captures 1) | 111.3 | 164.3 |
| hold, falling edge, D rising (captures 0) | 78.2 | 108.6 |
| hold, falling edge, D falling (captures 1) | 86.7 | 123.6 |
| detff_hold, worst (limit at most 200) | 111.3 | 164.3 |
| high phase, captures 1 | 75.9 | 123.4 |
| high phase, captures 0 | 79.1 | 129.1 |
| low phase, captures 1 | 112.0 | 178.8 |
| low phase, captures 0 | 124.6 | 202.2 |
| detff_pulse, worst (limit at most 400) | 124.6 | 202.2 |

detff_hold and detff_pulse meet their limits at both corners. The hold of this circuit is set by the time from CLK to the closing of the window less the delay from D to DB, because a D change that reaches X or S while the window is open is written. At commit 0968d57, with one inverter from D to DB, the hold was 231.3 ps at the typical corner and 370.8 ps at the slow one, a miss at both. The data delay of section 2.2 now leaves 88.7 ps to the limit at the typical corner and 35.7 ps at the slow one, and the windows were not narrowed.

The rising edge's hold was 46 ps longer than the falling edge's at commit 0968d57, because C1 opens from t1, one inverter later than C2 opens from t0. With the narrow MNC2 it is 24.6 ps longer at the typical corner and 40.7 ps at the slow one. The later fall of t0 also lengthens the shortest low phase, from 102.6 ps to 124.6 ps at the typical corner and from 165.4 ps to 202.2 ps at the slow one, while the shortest high phase shortens.

Setup has no row of its own. A copy of benches/detff_constraints.sp that bisects setup on the same criterion, which is not among the benches, gave the figures of this table, in ps, on the CDL of commit d811eec and, in parentheses, of commit 0968d57. A negative setup is a D change after the CLK edge that is still captured.

| Case | typ | slow |
|---|---|---|
| setup, rising edge, D rising (captures 1) | -35.1 (-179.3) | -29.5 (-288.6) |
| setup, rising edge, D falling (captures 0) | -18.1 (-154.5) | -11.6 (-249.9) |
| setup, falling edge, D rising (captures 1) | -9.4 (-131.9) | 14.4 (-207.6) |
| setup, falling edge, D falling (captures 0) | 5.3 (-108.8) | 28.2 (-173.1) |

Setup moves later by more than hold moves earlier. With a first sizing of the data delay as two minimum-width inverters of long devices (commit 43796a8), the hold was within 2.1 ps of the current one, while the worst setup was 20.8 ps at the typical corner and 52.5 ps at the slow one. The second inverter was therefore given minimum length.

### 4.7 Node X with D held

benches/detff_activity.sp counts the crossings of VDD/2 by node X over 16 CLK edges with D held at 0 in one instance and at 1 in another. `make bench-detff` runs it at the typical and slow corners, and the fast row comes from a study run of the same CDL. The results are given in this table.

| Corner | Crossings, D = 0 | Crossings, D = 1 | detff_x_quiet (limit at most 0) | Largest departure of X, D = 0, D = 1 (mV) | Q held |
|---|---|---|---|---|---|
| typ | 0 | 0 | 0 | 67.1, 37.6 | 1 |
| slow | 0 | 0 | 0 | 61.3, 30.9 | 1 |
| fast | 0 | 0 | 0 | 72.7, 50.3 | 1 |

The departures are the coupling of the windows into X through MN1 and MN2. On the CDL of commit 0968d57, a copy of the deck with D pulsed high from 8 to 14 ns and from 22 to 28 ns counted 4 crossings at the typical corner and reported Q held as 0, so the count sees a moving X.

### 4.8 Retention

benches/detff_retention.sp loads 1 or 0, stops CLK high or low, turns D opposite and holds it for 10 us, in four instances of one transient. `make bench-detff` runs it at ff_1p32V_125C (the mos_ff section at 1.32 V and 125 C). All four values were held, so detff_retention is 1 (limit at least 1). The largest departures from the rail over the 10 us were 0.03 mV on Q, 2.2 mV on S and 5.0 mV on X.

### 4.9 Slowest CLK slew

benches/detff_slow_clock.sp drives CLK with ramps of 2.5074 ns from 20% to 80%, the slowest input slew of the tables, and samples Q before and after each of 8 edges. `make bench-detff` runs it at the typical and slow corners, and the fast row comes from a study run of the same CDL. The results are given in this table, with times in ps.

| Corner | Capture, rising edges | Capture, falling edges | detff_slow_clock (limit at least 1) | CLK to Q, slowest | C1 width | C2 width |
|---|---|---|---|---|---|---|
| typ | 1 | 1 | 1 | 616.5 (rise, Q rising) | 137.8 | 143.3 |
| slow | 1 | 1 | 1 | 948.5 (rise, Q rising) | 225.4 | 227.5 |
| fast | 1 | 1 | 1 | 412.6 (rise, Q rising) | 89.4 | 96.0 |

The restoring inverters keep both windows within 8.1 ps of their width at 18.6 ps slews (section 4.4).

### 4.10 Mismatch

benches/detff_mismatch.sp is one 48 ns transient of one instance, and each of 30 samples is a run of its own with `.option seed` set to the sample's number. With the kit's mismatch section of the MOS corner library (mos_tt_mismatch and so on), the sg13_lv devices draw Gaussian deviations of width, length, threshold and mobility for every instance while their parameter mm_ok is 1, its default. A probe of an inverter chain on mos_tt_mismatch gave different delays for seeds 1, 2 and 3 and the same delay for seed 1 twice.

Each transient holds 15 events, and an event captures when Q crosses VDD/2 once after the edge, to the expected value, and stays within 10% of VDD of that rail until the next edge. Four events write 1 and 0 at both edges with D held, seven return D at the stated hold after the edge, and four follow the edge by the opposite edge at the stated pulse width with D held. The stated hold and pulse width are the specification's limits of detff_hold and detff_pulse, 200 ps and 400 ps, because the cell has no Liberty yet; a test holds the deck's two values to the rows. The write margin of a sample is the least of its eight write margins, as defined in section 4.2, and detff_write_margin is their mean less five standard deviations at each corner, the worst corner deciding. The results are given in this table, with times in ps.

| Corner | Samples that missed an event | detff_mismatch (limit at least 1) | Mean write margin | Standard deviation | Least | Mean less 5 sigma |
|---|---|---|---|---|---|---|
| typ | 0 | 1 | 46.1 | 6.2 | 34.5 | 15.3 |
| slow | 0 | 1 | 79.5 | 12.0 | 51.4 | 19.7 |
| fast | 0 | 1 | 29.1 | 3.7 | 22.2 | 10.4 |

The fast corner is the worst of the three for the write margin, so detff_write_margin is 10.4 ps (limit at least 0). A study run at commit 3b94d44 put the same deck through `bedge bench` on mos_sf_mismatch and mos_fs_mismatch at 1.32 V and -40 C, with two rows of its own held at those corners. Every one of the 30 samples captured at both, and the mean less 5 sigma was 16.6 ps at sf (mean 40.2 ps, sigma 4.7 ps) and 12.5 ps at fs (mean 35.4 ps, sigma 4.6 ps), so neither is worse than the fast corner.

Note that the Liberty of the layout issue will state each constraint as the characteriser's boundary plus 2 ps. A study run of the CDL of commit d811eec, with the deck's hold and pulse width set to the nominal figures of section 4.6 plus 2 ps (113.3 ps and 126.6 ps at the typical corner, 166.3 ps and 204.2 ps at the slow one) in a copy of the deck that also printed every missed event, missed in 8 of 30 samples at the typical corner and 10 at the slow one, and in none at the fast corner with the typical values. The missed events are given in this table.

| Corner | Pulse width, low phase, captures 0 (46 ns) | Hold, rising edge, D rising (30 ns) | Hold, rising edge, D falling (18 and 22 ns) | Capture with D held |
|---|---|---|---|---|
| typ | 7 samples | none | 1 sample (13) | none |
| slow | 9 samples | 1 sample (13) | 1 sample (13) | none |

In every hold miss Q did not move at the edge, so the returning D was written in the window. Each hold miss is followed by a miss of the next event, because Q already holds that event's value and does not cross. Mismatch moves the boundaries of these cases by more than 2 ps, so a Liberty that states them with the characteriser's margin alone will not hold in every sample.

### 4.11 Second method

`second detff` (make test-detff-second) measures CLK to Q of both edges and directions into 1 fF and 300 fF, both window widths, one write margin of X and one of S, and the four holds and four shortest phases again at the typical corner, with stimuli and measurements of its own, and compares each with the deck's figure within the larger of 5 ps and 5%. A run of `second detff` at commit 2040d5f on the typical logs of `make bench-detff` passed all 20 figures, each within 1.2% of the deck's, for example hold with CLK rising and D falling 111.1 ps against 111.3 ps and CLK to Q of the rising edge with Q rising into 300 fF 1130.5 ps against 1130.7 ps. Some swaps cannot be seen at that tolerance, because the design makes the two figures alike: the two window widths (0.8 ps apart), the write margins of the other edge, CLK to Q at 300 fF of the other edge (about 25 ps apart), and the shortest high phase with D = 1 and D = 0 (3.3 ps apart).

### 4.12 Not covered

The mismatch deck is run on the sf and fs sections only by the study run of section 4.10, not by `make bench-detff`. Setup has no row and no committed bench, and its figures in section 4.6 come from a study run. The stated constraints of the mismatch row will change to the Liberty's when the layout issue characterises the cell.
