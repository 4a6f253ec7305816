// ============================================================================
// be_detff_1.rs : double-edge flop, pulsed feedback
// ============================================================================
//
// A draft: the transistors are settled at schematic level and the cell has
// no placement yet, so `bedge draw` writes its CDL only.

use layout::{CellSource, Direction, MosKind};

// ----------------------------------------------------------------------------
// Sizes (nm)
// ----------------------------------------------------------------------------

/// Restoring inverters after the CLK pin. The second one's NMOS is narrow, so t0
/// falls later than it rises. This moves the falling edge's window later, toward
/// the rising edge's, which opens one chain stage after its edge.
const P_CLK: i64 = 640;
const N_CLK: i64 = 420;
const N_CLK_SLOW: i64 = 150;
/// Delay chain t1 to t4; its four stages set the width of both windows.
const P_CHAIN: i64 = 300;
const N_CHAIN: i64 = 200;
/// Gate load on t4, sized so that the two windows match within 3 ps at tt, ss and ff.
const P_DUMMY: i64 = 900;
const N_DUMMY: i64 = 600;
/// Pulse gates, sized for the gates of MN1 and MN3 (or MN2 and MN4).
const P_NOR: i64 = 1000;
const N_NOR: i64 = 420;
/// Data delay ahead of DB. Hold is the window's close less this delay. The first
/// inverter's long devices set the delay, and its NMOS is the longer one so that a
/// rising and a falling D arrive together. The second inverter restores a sharp
/// edge, which keeps setup from growing more than hold shrinks.
const W_DELAY: i64 = 150;
const L_DELAY_P: i64 = 300;
const L_DELAY_N: i64 = 520;
const P_SHARPEN: i64 = 150;
const N_SHARPEN: i64 = 200;
/// Inverted data, which writes X through MN1 or MN2.
const P_DATA: i64 = 1000;
const N_DATA: i64 = 740;
/// Write devices of X and of the state node.
const N_PASS: i64 = 800;
const N_WRITE: i64 = 600;
const P_STATE: i64 = 600;
/// Keepers: MP1 and MN6 hold X from the state node, MN7 holds the state node low.
const P_WEAK: i64 = 150;
const N_WEAK: i64 = 150;
/// Output buffer and stage; the stage is the kit's _1 output stage.
const P_BUFFER: i64 = 640;
const N_BUFFER: i64 = 420;
const N_OUT: i64 = 740;
const P_OUT: i64 = 1120;

pub fn cell() -> CellSource {
    let mut c = CellSource::new("be_detff_1");

    // ---- ports and function
    c.port("Q", Direction::Output)
        .port("CLK", Direction::Input)
        .port("D", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground);
    c.double_edge("Q", "CLK", "D");

    // ---- restoring inverters: t0 is a sharp copy of CLK
    c.pmos("MPC1", "CKB", "CLK", "VDD", P_CLK).nmos("MNC1", "CKB", "CLK", "VSS", N_CLK);
    c.pmos("MPC2", "T0", "CKB", "VDD", P_CLK).nmos("MNC2", "T0", "CKB", "VSS", N_CLK_SLOW);

    // ---- delay chain
    c.pmos("MPT1", "T1", "T0", "VDD", P_CHAIN).nmos("MNT1", "T1", "T0", "VSS", N_CHAIN);
    c.pmos("MPT2", "T2", "T1", "VDD", P_CHAIN).nmos("MNT2", "T2", "T1", "VSS", N_CHAIN);
    c.pmos("MPT3", "T3", "T2", "VDD", P_CHAIN).nmos("MNT3", "T3", "T2", "VSS", N_CHAIN);
    c.pmos("MPT4", "T4", "T3", "VDD", P_CHAIN).nmos("MNT4", "T4", "T3", "VSS", N_CHAIN);

    // ---- gate load on t4 as on t0 to t3, so that both windows match
    c.pmos("MPT5", "VDD", "T4", "VDD", P_DUMMY).nmos("MNT5", "VSS", "T4", "VSS", N_DUMMY);

    // ---- windows: C1 = NOR(t1, t4) after a rising edge, C2 = NOR(t0, t3) after a falling one
    c.pmos("MPA1", "A1", "T1", "VDD", P_NOR).pmos("MPA2", "C1", "T4", "A1", P_NOR);
    c.nmos("MNA1", "C1", "T1", "VSS", N_NOR).nmos("MNA2", "C1", "T4", "VSS", N_NOR);
    c.pmos("MPB1", "B1", "T0", "VDD", P_NOR).pmos("MPB2", "C2", "T3", "B1", P_NOR);
    c.nmos("MNB1", "C2", "T0", "VSS", N_NOR).nmos("MNB2", "C2", "T3", "VSS", N_NOR);

    // ---- data delay and inverted data
    c.mos("MPD1", MosKind::Pmos, "D1", "D", "VDD", W_DELAY, L_DELAY_P, 1);
    c.mos("MND1", MosKind::Nmos, "D1", "D", "VSS", W_DELAY, L_DELAY_N, 1);
    c.pmos("MPD2", "D2", "D1", "VDD", P_SHARPEN).nmos("MND2", "D2", "D1", "VSS", N_SHARPEN);
    c.pmos("MPD", "DB", "D2", "VDD", P_DATA).nmos("MND", "DB", "D2", "VSS", N_DATA);

    // ---- node X: written from DB in either window, held from the state node
    c.nmos("MN1", "X", "C1", "DB", N_PASS).nmos("MN2", "X", "C2", "DB", N_PASS);
    c.pmos("MP1", "X", "S", "VDD", P_WEAK).nmos("MN6", "X", "S", "VSS", N_WEAK);

    // ---- state node: pulled up by MP3 while X is low, written low in either window while D is low
    c.pmos("MP3", "S", "X", "VDD", P_STATE).nmos("MN7", "S", "X", "VSS", N_WEAK);
    c.nmos("MN3", "S", "C1", "W", N_WRITE).nmos("MN4", "S", "C2", "W", N_WRITE);
    c.nmos("MN5", "W", "DB", "VSS", N_WRITE);

    // ---- output: a small inverter keeps the output stage's gates off the state node
    c.pmos("MPS", "SB", "S", "VDD", P_BUFFER).nmos("MNS", "SB", "S", "VSS", N_BUFFER);
    c.pmos("MPO", "Q", "SB", "VDD", P_OUT).nmos("MNO", "Q", "SB", "VSS", N_OUT);

    c
}
