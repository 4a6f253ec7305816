// ============================================================================
// be_xor3_1.rs : three-input XOR, transmission-gate stages
// ============================================================================

use layout::{At, CellSource, Direction, Orient};

// ----------------------------------------------------------------------------
// Heights (nm from the cell's bottom)
// ----------------------------------------------------------------------------

/// Metal2 over the NMOS devices.
const N1: i64 = 545;
const N2: i64 = 955;
/// Gate lanes in the channel; L3 and the tall pads on L1 reach the 0.42 um track grid.
const L1: i64 = 1340;
const LQ: i64 = 1560;
const L3: i64 = 2100;
/// Metal2 and a jumper over the PMOS devices.
const P2: i64 = 2820;
const PJ: i64 = 2980;
const P1: i64 = 3230;
/// Span of the strips that join an output's NMOS and PMOS contacts.
const CROSS_LOW: i64 = 700;
const CROSS_HIGH: i64 = 2900;
/// Top of the NMOS data strips lengthened for the Metal1 area rule.
const DATA_HIGH: i64 = 1000;
/// Sideways push of a gate pad away from a neighbouring crossing strip.
const PUSH: i64 = 110;
/// B's pad on the strap between its gates, kept Gat.b from column 3's poly and M1.b from P.
const B_PUSH: i64 = 140;

const N_INNER: i64 = 420;
const P_INNER: i64 = 640;
const N_OUT: i64 = 740;
const P_OUT: i64 = 1120;

pub fn cell() -> CellSource {
    let mut c = CellSource::new("be_xor3_1");

    // ---- ports and function
    c.port("X", Direction::Output)
        .port("A", Direction::Input)
        .port("B", Direction::Input)
        .port("C", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground);
    c.function("X", "A ^ B ^ C");

    // ---- input A and its two polarities
    c.pmos("MPA", "AN", "A", "VDD", P_INNER).nmos("MNA", "AN", "A", "VSS", N_INNER);
    c.pmos("MPA2", "AP", "AN", "VDD", P_INNER).nmos("MNA2", "AP", "AN", "VSS", N_INNER);

    // ---- first stage: P = B ? AN : AP
    c.pmos("MPB", "BN", "B", "VDD", P_INNER).nmos("MNB", "BN", "B", "VSS", N_INNER);
    c.nmos("MN1", "P", "B", "AN", N_INNER).pmos("MP1", "P", "BN", "AN", P_INNER);
    c.nmos("MN2", "P", "BN", "AP", N_INNER).pmos("MP2", "P", "B", "AP", P_INNER);

    // ---- restoring inverters on P
    c.pmos("MPP", "PN", "P", "VDD", P_INNER).nmos("MNP", "PN", "P", "VSS", N_INNER);
    c.pmos("MPP2", "PP", "PN", "VDD", P_INNER).nmos("MNP2", "PP", "PN", "VSS", N_INNER);

    // ---- second stage: Q = C ? PP : PN, then X = !Q
    c.pmos("MPC", "CN", "C", "VDD", P_INNER).nmos("MNC", "CN", "C", "VSS", N_INNER);
    c.nmos("MN3", "Q", "C", "PP", N_INNER).pmos("MP3", "Q", "CN", "PP", P_INNER);
    c.nmos("MN4", "Q", "CN", "PN", N_INNER).pmos("MP4", "Q", "C", "PN", P_INNER);
    c.pmos("MPO", "X", "Q", "VDD", P_OUT).nmos("MNO", "X", "Q", "VSS", N_OUT);

    // ---- columns, left to right
    c.column(Some("MPA"), Some("MNA")); //  0  A
    c.column(Some("MPA2"), Some("MNA2")); //  1  AN
    c.column(Some("MP2"), Some("MN1")); //  2  B
    c.column(Some("MPB"), Some("MNB")); //  3  B
    c.column(Some("MP1"), Some("MN2")); //  4  BN
    c.column_oriented(Some("MPP"), Some("MNP"), Orient::SourceLeft); //  5  P
    c.column(Some("MPP2"), Some("MNP2")); //  6  PN
    c.column(Some("MPC"), Some("MNC")); //  7  C
    c.column(Some("MP4"), Some("MN3")); //  8  C
    c.column(Some("MP3"), Some("MN4")); //  9  CN
    c.column(Some("MPO"), Some("MNO")); // 10  Q

    // ---- outputs that join NMOS and PMOS contacts
    for (net, at) in [
        ("AN", At::Left(0)),
        ("AP", At::Right(1)),
        ("P", At::Right(2)),
        ("BN", At::Right(3)),
        ("P", At::Right(4)),
        ("PN", At::Right(5)),
        ("PP", At::Left(6)),
        ("CN", At::Right(7)),
        ("Q", At::Right(8)),
        ("X", At::Right(10)),
    ] {
        c.m1(net, at, CROSS_LOW, CROSS_HIGH);
    }

    // ---- gate pads
    c.tall_pad("A", At::Gate(0), L3, PUSH);
    c.pad("AN", At::Gate(1), L1, -PUSH);
    c.tall_pad("B", At::Left(3), L3, -B_PUSH);
    c.pad("BN", At::Gate(4), L3, -PUSH);
    c.tall_pad("P", At::Gate(5), L1, -PUSH);
    c.tall_pad("PN", At::Gate(6), L3, PUSH);
    c.tall_pad("C", At::Gate(7), L1, -PUSH);
    c.tall_pad("CN", At::Gate(9), L3, PUSH);
    c.pad("Q", At::Gate(10), LQ, -PUSH);

    // ---- first stage data
    c.m1h("AN", L1, At::Left(0), At::Gate(1));
    c.m1("AN", At::Left(2), CROSS_LOW, L1);
    c.m2("AN", L1, &[At::Gate(1), At::Left(2)]);
    c.m2("AN", P1, &[At::Left(0), At::Left(4)]);
    c.m1h("AP", PJ, At::Right(1), At::Left(2));
    c.m2("AP", N1, &[At::Right(1), At::Left(4)]);
    c.m1("AP", At::Left(4), CROSS_LOW, DATA_HIGH);
    c.poly("B", L3, At::Gate(2), At::Gate(3));
    c.m1h("BN", L3, At::Right(3), At::Gate(4));

    // ---- restoring inverters
    c.m2("P", L1, &[At::Right(2), At::Right(4), At::Gate(5)]);
    c.m2("PN", L3, &[At::Right(5), At::Gate(6)]);

    // ---- second stage data
    c.m2("PN", P1, &[At::Right(5), At::Left(8)]);
    c.m2("PN", N1, &[At::Right(5), At::Right(9)]);
    c.m1("PN", At::Right(9), CROSS_LOW, DATA_HIGH);
    c.m2("PP", N2, &[At::Left(6), At::Left(8)]);
    c.m2("PP", P2, &[At::Left(6), At::Right(9)]);
    c.poly("C", L1, At::Gate(7), At::Gate(8));
    c.m2("CN", L3, &[At::Right(7), At::Gate(9)]);
    c.m1h("Q", LQ, At::Right(8), At::Gate(10));
    c
}
