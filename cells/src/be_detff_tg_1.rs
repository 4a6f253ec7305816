// ============================================================================
// be_detff_tg_1.rs : double-edge flop, static latch-mux
// ============================================================================

use layout::{At, CellSource, Direction, MosKind, Orient};

// ----------------------------------------------------------------------------
// Heights (nm from the cell's bottom)
// ----------------------------------------------------------------------------

/// Metal2 over the NMOS and over the PMOS devices; N2 carries DN2 across the cell.
const N1: i64 = 545;
const N2: i64 = 955;
const P2: i64 = 2820;
const P1: i64 = 3230;
/// Metal1 jumpers inside the NMOS row, across a diffusion break.
const NJ: i64 = 700;
/// Gate lanes in the channel: the D and CLK pins, the latches' own wires, CKP, CKN.
/// LP keeps the pins' pads clear of the Metal2 on N2 and LB above and below them.
const LP: i64 = 1450;
/// Y's Metal2 to Q's inverter, above that inverter's wider NMOS contacts.
const LY: i64 = 1500;
const LY_TOP: i64 = 1780;
const LD: i64 = 1540;
const LB: i64 = 1945;
const LC: i64 = 2355;
/// Span of the strips that join an output's NMOS and PMOS contacts.
const CROSS_LOW: i64 = 700;
const CROSS_HIGH: i64 = 2900;
/// Reach of the Metal1 under lone pads, and top of the lengthened NMOS strips.
const CLEAR_LOW: i64 = 1880;
const CLEAR_HIGH: i64 = 2220;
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

    // ---- columns, left to right: D and the clock at one end, Q's inverter at the other
    c.column_flipped(Some("MPD1"), Some("MND1")); //  0  D
    c.column_oriented(Some("MPD2"), Some("MND2"), Orient::SourceLeft); //  1  D
    c.column_flipped(Some("MPK1"), Some("MNK1")); //  2  CLK
    c.column(Some("MPK1"), Some("MNK1")); //  3  CLK
    c.column_oriented(Some("MPK2"), Some("MNK2"), Orient::SourceLeft); //  4  CKN
    c.column(Some("MPK2"), Some("MNK2")); //  5  CKN
    c.column(Some("MPF1"), Some("MNT1")); //  6  CKN
    c.column(Some("MPT1"), Some("MNF1")); //  7  CKP
    c.column_oriented(Some("MPL1"), Some("MNL1"), Orient::SourceLeft); //  8  M1
    c.column_oriented(Some("MPR1"), Some("MNR1"), Orient::SourceLeft); //  9  M1B
    c.column(Some("MPM2"), Some("MNM1")); // 10  CKP
    c.column(Some("MPM1"), Some("MNM2")); // 11  CKN
    c.column_flipped(Some("MPR2"), Some("MNR2")); // 12  M2B
    c.column_flipped(Some("MPL2"), Some("MNL2")); // 13  M2
    c.column(Some("MPT2"), Some("MNF2")); // 14  CKN
    c.column(Some("MPF2"), Some("MNT2")); // 15  CKP
    c.column(None, None); // 16  DN2 between the rows
    c.column(None, None); // 17
    c.column_oriented(Some("MPO"), Some("MNO"), Orient::SourceLeft); // 18  Y

    // ---- outputs that join NMOS and PMOS contacts
    for (net, at) in [
        ("DN1", At::Left(0)),
        ("DN2", At::Right(1)),
        ("CKN", At::Left(2)),
        ("CKN", At::Right(3)),
        ("CKP", At::Right(4)),
        ("M1", At::Right(6)),
        ("M1B", At::Right(8)),
        ("F1", At::Right(9)),
        ("Y", At::Right(10)),
        ("Q", At::Right(18)),
        ("F2", At::Left(12)),
        ("M2B", At::Left(13)),
        ("M2", At::Right(14)),
    ] {
        c.m1(net, at, CROSS_LOW, CROSS_HIGH);
    }

    // ---- pins: each input is one pad on the poly that joins its two gates
    c.poly("D", LP, At::Gate(0), At::Gate(1));
    c.tall_pad("D", At::Gate(0), LP, PUSH);
    c.poly("CLK", LP, At::Gate(2), At::Gate(3));
    c.tall_pad("CLK", At::Gate(2), LP, PUSH);

    // ---- gate pads
    c.pad("CKN", At::Gate(4), LC, -PUSH);
    c.pad("CKN", At::Gate(6), LC, -PUSH);
    c.pad("CKP", At::Gate(7), LB, PUSH);
    c.pad("M1", At::Gate(8), LD, -PUSH);
    c.pad("M1B", At::Gate(9), LD, -PUSH);
    c.pad("CKP", At::Gate(10), LB, -PUSH);
    c.pad("CKN", At::Gate(11), LC, PUSH);
    c.pad("Y", At::Gate(18), LY, -PUSH);
    c.pad("M2B", At::Gate(12), LD, PUSH);
    c.pad("M2", At::Gate(13), LD, PUSH);
    c.pad("CKN", At::Gate(14), LC, -PUSH);
    c.pad("CKP", At::Gate(15), LB, PUSH);

    // ---- clocks
    c.poly("CKN", LC, At::Gate(4), At::Gate(5));
    c.m1h("CKN", LC, At::Left(2), At::Gate(4));
    c.m2("CKN", LC, &[At::Left(2), At::Gate(6), At::Gate(11), At::Gate(14)]);
    c.m2("CKP", LB, &[At::Right(4), At::Gate(7), At::Gate(10), At::Gate(15)]);

    // ---- the holding latch's output to Q's inverter at the far end
    c.m2("Y", LY, &[At::Right(10), At::Gate(18)]);
    c.m1_beside("Y", At::Gate(18), -PUSH, LY, LY_TOP);

    // ---- each inverter's input from its left or right neighbour
    c.m1h("M1", LD, At::Right(6), At::Gate(8));
    c.m1h("M1B", LD, At::Right(8), At::Gate(9));
    c.m1h("M2B", LD, At::Left(13), At::Gate(12));
    c.m1h("M2", LD, At::Right(14), At::Gate(13));

    // ---- Metal1 under lone pads, for the area rule, kept clear of the other lanes
    for (net, at, dx, from, to) in [
        ("CKN", At::Gate(6), -PUSH, CLEAR_LOW, LC),
        ("CKP", At::Gate(7), PUSH, LB, CLEAR_HIGH),
        ("CKP", At::Gate(10), -PUSH, LB, CLEAR_HIGH),
        ("CKN", At::Gate(11), PUSH, CLEAR_LOW, LC),
        ("CKN", At::Gate(14), -PUSH, CLEAR_LOW, LC),
        ("CKP", At::Gate(15), PUSH, LB, CLEAR_HIGH),
    ] {
        c.m1_beside(net, at, dx, from, to);
    }
    for (net, at) in [("DN1", At::Left(6)), ("F1", At::Right(7)), ("F2", At::Right(11)), ("F2", At::Left(14))] {
        c.m1(net, at, CROSS_LOW, N_STRIP_HIGH);
    }

    // ---- latch 1: data from the left end, feedback and the multiplexer
    c.m2("DN1", N1, &[At::Left(0), At::Left(6)]);
    c.m2("DN1", P2, &[At::Left(0), At::Right(7)]);
    c.m1h("F1", NJ, At::Right(9), At::Left(10));
    c.m2("F1", N1, &[At::Right(7), At::Right(9)]);
    c.m2("F1", P1, &[At::Left(6), At::Right(9), At::Right(11)]);

    // ---- latch 2: feedback, and data across the cell to a strip between the rows
    c.m2("F2", N1, &[At::Right(11), At::Left(12), At::Left(14)]);
    c.m2("F2", P2, &[At::Left(10), At::Left(12), At::Right(15)]);
    c.m2("DN2", N2, &[At::Right(1), At::Right(15), At::Right(16)]);
    c.m1("DN2", At::Right(15), CROSS_LOW, N2);
    c.m1("DN2", At::Right(16), N2, P1);
    c.m2("DN2", P1, &[At::Left(14), At::Right(16)]);
    c
}
