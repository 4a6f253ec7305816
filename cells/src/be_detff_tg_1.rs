// ============================================================================
// be_detff_tg_1.rs : double-edge flop, static latch-mux
// ============================================================================

use layout::{At, CellSource, Direction, MosKind, Orient};

// ----------------------------------------------------------------------------
// Heights (nm from the cell's bottom)
// ----------------------------------------------------------------------------

/// Metal2 over the NMOS and over the PMOS devices.
const N1: i64 = 545;
const P2: i64 = 2820;
const P1: i64 = 3230;
/// Metal1 jumpers inside the NMOS row, across a diffusion break.
const NJ: i64 = 700;
/// Gate lanes in the channel: D and CLK, the latches' own wires, CKP, CKN.
const LA: i64 = 1260;
const LD: i64 = 1540;
const LB: i64 = 1945;
const LC: i64 = 2355;
/// Span of the strips that join an output's NMOS and PMOS contacts.
const CROSS_LOW: i64 = 700;
const CROSS_HIGH: i64 = 2900;
/// Reach of the Metal1 under lone pads, and top of the lengthened NMOS strips.
const CLEAR_LOW: i64 = 1880;
const CLEAR_HIGH: i64 = 2220;
const PIN_LOW: i64 = 1070;
const N_STRIP_HIGH: i64 = 795;
/// Sideways push of a gate pad away from a neighbouring crossing strip.
const PUSH: i64 = 110;

const N_INNER: i64 = 400;
const P_INNER: i64 = 640;
const N_OUT: i64 = 740;
const P_OUT: i64 = 1120;

pub fn cell() -> CellSource {
    let mut c = CellSource::new("be_detff_tg_1");

    // ---- ports and function
    c.port("Q", Direction::Output)
        .port("CLK", Direction::Input)
        .port("D", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground);
    c.double_edge("Q", "CLK", "D");

    // ---- clock buffer of two fingers a stage: the CLK pin sees one inverter
    c.mos("MPK1", MosKind::Pmos, "CKN", "CLK", "VDD", 2 * P_INNER, 130, 2);
    c.mos("MNK1", MosKind::Nmos, "CKN", "CLK", "VSS", 2 * N_INNER, 130, 2);
    c.mos("MPK2", MosKind::Pmos, "CKP", "CKN", "VDD", 2 * P_INNER, 130, 2);
    c.mos("MNK2", MosKind::Nmos, "CKP", "CKN", "VSS", 2 * N_INNER, 130, 2);

    // ---- data, inverted once for each latch
    c.pmos("MPD1", "DN1", "D", "VDD", P_INNER).nmos("MND1", "DN1", "D", "VSS", N_INNER);
    c.pmos("MPD2", "DN2", "D", "VDD", P_INNER).nmos("MND2", "DN2", "D", "VSS", N_INNER);

    // ---- latch 1, open while CLK is low
    c.nmos("MNT1", "M1", "CKN", "DN1", N_INNER).pmos("MPT1", "M1", "CKP", "DN1", P_INNER);
    c.nmos("MNF1", "M1", "CKP", "F1", N_INNER).pmos("MPF1", "M1", "CKN", "F1", P_INNER);
    c.pmos("MPL1", "M1B", "M1", "VDD", P_INNER).nmos("MNL1", "M1B", "M1", "VSS", N_INNER);
    c.pmos("MPR1", "F1", "M1B", "VDD", P_INNER).nmos("MNR1", "F1", "M1B", "VSS", N_INNER);

    // ---- latch 2, open while CLK is high
    c.nmos("MNT2", "M2", "CKP", "DN2", N_INNER).pmos("MPT2", "M2", "CKN", "DN2", P_INNER);
    c.nmos("MNF2", "M2", "CKN", "F2", N_INNER).pmos("MPF2", "M2", "CKP", "F2", P_INNER);
    c.pmos("MPL2", "M2B", "M2", "VDD", P_INNER).nmos("MNL2", "M2B", "M2", "VSS", N_INNER);
    c.pmos("MPR2", "F2", "M2B", "VDD", P_INNER).nmos("MNR2", "F2", "M2B", "VSS", N_INNER);

    // ---- output: the holding latch drives Y, Q = !Y
    c.nmos("MNM1", "Y", "CKP", "F1", N_INNER).pmos("MPM1", "Y", "CKN", "F1", P_INNER);
    c.nmos("MNM2", "Y", "CKN", "F2", N_INNER).pmos("MPM2", "Y", "CKP", "F2", P_INNER);
    c.pmos("MPO", "Q", "Y", "VDD", P_OUT).nmos("MNO", "Q", "Y", "VSS", N_OUT);

    // ---- columns, left to right
    c.column_flipped(Some("MPK1"), Some("MNK1")); //  0  CLK
    c.column(Some("MPK1"), Some("MNK1")); //  1  CLK
    c.column_oriented(Some("MPK2"), Some("MNK2"), Orient::SourceLeft); //  2  CKN
    c.column(Some("MPK2"), Some("MNK2")); //  3  CKN
    c.column_oriented(Some("MPD1"), Some("MND1"), Orient::SourceLeft); //  4  D
    c.column(Some("MPF1"), Some("MNT1")); //  5  CKN
    c.column(Some("MPT1"), Some("MNF1")); //  6  CKP
    c.column_oriented(Some("MPL1"), Some("MNL1"), Orient::SourceLeft); //  7  M1
    c.column_oriented(Some("MPR1"), Some("MNR1"), Orient::SourceLeft); //  8  M1B
    c.column(Some("MPM2"), Some("MNM1")); //  9  CKP
    c.column(Some("MPM1"), Some("MNM2")); // 10  CKN
    c.column_oriented(Some("MPO"), Some("MNO"), Orient::SourceLeft); // 11  Y
    c.column_flipped(Some("MPR2"), Some("MNR2")); // 12  M2B
    c.column_flipped(Some("MPL2"), Some("MNL2")); // 13  M2
    c.column(Some("MPT2"), Some("MNF2")); // 14  CKN
    c.column(Some("MPF2"), Some("MNT2")); // 15  CKP
    c.column_flipped(Some("MPD2"), Some("MND2")); // 16  D

    // ---- outputs that join NMOS and PMOS contacts
    for (net, at) in [
        ("CKN", At::Left(0)),
        ("CKN", At::Right(1)),
        ("CKP", At::Right(2)),
        ("DN1", At::Right(4)),
        ("M1", At::Right(5)),
        ("M1B", At::Right(7)),
        ("F1", At::Right(8)),
        ("Y", At::Right(9)),
        ("Q", At::Right(11)),
        ("F2", At::Left(12)),
        ("M2B", At::Left(13)),
        ("M2", At::Right(14)),
        ("DN2", At::Left(16)),
    ] {
        c.m1(net, at, CROSS_LOW, CROSS_HIGH);
    }

    // ---- gate pads
    c.pad("CLK", At::Gate(0), LA, PUSH);
    c.pad("CKN", At::Gate(2), LC, -PUSH);
    c.pad("D", At::Gate(4), LA, -PUSH);
    c.pad("CKN", At::Gate(5), LC, -PUSH);
    c.pad("CKP", At::Gate(6), LB, PUSH);
    c.pad("M1", At::Gate(7), LD, -PUSH);
    c.pad("M1B", At::Gate(8), LD, -PUSH);
    c.pad("CKP", At::Gate(9), LB, -PUSH);
    c.pad("CKN", At::Gate(10), LC, PUSH);
    c.pad("Y", At::Gate(11), LD, -PUSH);
    c.pad("M2B", At::Gate(12), LD, PUSH);
    c.pad("M2", At::Gate(13), LD, PUSH);
    c.pad("CKN", At::Gate(14), LC, -PUSH);
    c.pad("CKP", At::Gate(15), LB, PUSH);
    c.pad("D", At::Gate(16), LA, PUSH);

    // ---- clocks
    c.poly("CLK", LA, At::Gate(0), At::Gate(1));
    c.poly("CKN", LC, At::Gate(2), At::Gate(3));
    c.m1h("CKN", LC, At::Left(0), At::Gate(2));
    c.m2("CKN", LC, &[At::Left(0), At::Gate(5), At::Gate(10), At::Gate(14)]);
    c.m2("CKP", LB, &[At::Right(2), At::Gate(6), At::Gate(9), At::Gate(15)]);

    // ---- inputs, reaching along their lane to meet the track grid
    c.m1h("CLK", LA, At::Gate(0), At::Right(0));
    c.m2("D", LA, &[At::Gate(4), At::Gate(16)]);
    c.m1h("D", LA, At::Gate(16), At::Right(16));
    c.m1h("D", LA, At::Left(4), At::Gate(4));

    // ---- each inverter's input from its left or right neighbour
    c.m1h("M1", LD, At::Right(5), At::Gate(7));
    c.m1h("M1B", LD, At::Right(7), At::Gate(8));
    c.m1h("Y", LD, At::Right(9), At::Gate(11));
    c.m1h("M2B", LD, At::Left(13), At::Gate(12));
    c.m1h("M2", LD, At::Right(14), At::Gate(13));

    // ---- Metal1 under lone pads, for the area rule, kept clear of the other lanes
    for (net, at, dx, from, to) in [
        ("CKN", At::Gate(5), -PUSH, CLEAR_LOW, LC),
        ("CKP", At::Gate(6), PUSH, LB, CLEAR_HIGH),
        ("CKP", At::Gate(9), -PUSH, LB, CLEAR_HIGH),
        ("CKN", At::Gate(10), PUSH, CLEAR_LOW, LC),
        ("CKN", At::Gate(14), -PUSH, CLEAR_LOW, LC),
        ("CKP", At::Gate(15), PUSH, LB, CLEAR_HIGH),
        ("CLK", At::Gate(0), PUSH, PIN_LOW, LA),
        ("D", At::Gate(4), -PUSH, PIN_LOW, LA),
        ("D", At::Gate(16), PUSH, PIN_LOW, LA),
    ] {
        c.m1_beside(net, at, dx, from, to);
    }
    for (net, at) in [("F1", At::Right(6)), ("F2", At::Right(10)), ("F2", At::Left(14))] {
        c.m1(net, at, CROSS_LOW, N_STRIP_HIGH);
    }

    // ---- data and feedback between the rows
    c.m1h("DN1", NJ, At::Right(4), At::Left(5));
    c.m2("DN1", P2, &[At::Right(4), At::Right(6)]);
    c.m1h("F1", NJ, At::Right(8), At::Left(9));
    c.m2("F1", N1, &[At::Right(6), At::Right(8)]);
    c.m2("F1", P1, &[At::Left(5), At::Right(8), At::Right(10)]);
    c.m2("F2", N1, &[At::Right(10), At::Left(12), At::Left(14)]);
    c.m2("F2", P2, &[At::Left(9), At::Left(12), At::Right(15)]);
    c.m1h("DN2", NJ, At::Left(16), At::Right(15));
    c.m2("DN2", P1, &[At::Left(14), At::Left(16)]);
    c
}
