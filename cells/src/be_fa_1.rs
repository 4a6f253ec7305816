// ============================================================================
// be_fa_1.rs : full adder, static mirror circuit
// ============================================================================

use layout::{At, CellSource, Direction};

// ----------------------------------------------------------------------------
// Heights (nm from the cell's bottom)
// ----------------------------------------------------------------------------

/// Metal2 over the NMOS and over the PMOS devices.
const N1: i64 = 545;
const P1: i64 = 3230;
/// Gate lanes in the channel: A, the outputs' Metal1, B, CI.
const LA: i64 = 1135;
const LD: i64 = 1540;
const LB: i64 = 1945;
const LC: i64 = 2355;
/// Span of the strips that join an output's NMOS and PMOS contacts.
const CROSS_LOW: i64 = 700;
const CROSS_HIGH: i64 = 2900;
/// Via from the PMOS contact of COn and Sn to the Metal2 that crosses the input lanes.
const P_VIA: i64 = 2775;
/// Reach of the pin tabs that stand in the uncontacted series nodes.
const TAB_LOW: i64 = 700;
const TAB_HIGH: i64 = 2940;
/// Lowest reach of Metal1 above the output lane, and top of the lengthened NMOS strips.
const LD_CLEAR: i64 = 1880;
const N_STRIP_HIGH: i64 = 795;
/// Sideways push of a gate pad away from a neighbouring crossing strip.
const PUSH: i64 = 110;

const N_INNER: i64 = 400;
const P_INNER: i64 = 640;
const N_OUT: i64 = 740;
const P_OUT: i64 = 1120;

pub fn cell() -> CellSource {
    let mut c = CellSource::new("be_fa_1");

    // ---- ports and function
    c.port("CO", Direction::Output)
        .port("S", Direction::Output)
        .port("A", Direction::Input)
        .port("B", Direction::Input)
        .port("CI", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground);
    c.function("CO", "A & B | CI & (A | B)");
    c.function("S", "A ^ B ^ CI");

    // ---- carry: COn = !maj(A, B, CI)
    c.nmos("MNC1", "cx", "A", "VSS", N_INNER).pmos("MPC1", "cxp", "A", "VDD", P_INNER);
    c.nmos("MNC2", "COn", "B", "cx", N_INNER).pmos("MPC2", "COn", "B", "cxp", P_INNER);
    c.nmos("MNC3", "COn", "CI", "cy", N_INNER).pmos("MPC3", "COn", "CI", "cyp", P_INNER);
    c.nmos("MNC4", "cy", "A", "VSS", N_INNER).pmos("MPC4", "cyp", "A", "VDD", P_INNER);
    c.nmos("MNC5", "cy", "B", "VSS", N_INNER).pmos("MPC5", "cyp", "B", "VDD", P_INNER);

    // ---- sum: Sn = !(A B CI + !CO (A + B + CI))
    c.nmos("MNS1", "Sn", "A", "sp", N_INNER).pmos("MPS1", "Sn", "A", "spp", P_INNER);
    c.nmos("MNS2", "sp", "CI", "sq", N_INNER).pmos("MPS2", "spp", "CI", "sqp", P_INNER);
    c.nmos("MNS3", "sq", "B", "VSS", N_INNER).pmos("MPS3", "sqp", "B", "VDD", P_INNER);
    c.nmos("MNS4", "sz", "B", "VSS", N_INNER).pmos("MPS4", "szp", "B", "VDD", P_INNER);
    c.nmos("MNS5", "sz", "A", "VSS", N_INNER).pmos("MPS5", "szp", "A", "VDD", P_INNER);
    c.nmos("MNS6", "sz", "CI", "VSS", N_INNER).pmos("MPS6", "szp", "CI", "VDD", P_INNER);
    c.nmos("MNS7", "Sn", "COn", "sz", N_INNER).pmos("MPS7", "Sn", "COn", "szp", P_INNER);

    // ---- output inverters
    c.pmos("MPO1", "CO", "COn", "VDD", P_OUT).nmos("MNO1", "CO", "COn", "VSS", N_OUT);
    c.pmos("MPO2", "S", "Sn", "VDD", P_OUT).nmos("MNO2", "S", "Sn", "VSS", N_OUT);

    // ---- columns, left to right
    c.column_flipped(Some("MPO1"), Some("MNO1")); //  0  COn
    c.column(Some("MPC3"), Some("MNC3")); //  1  CI
    c.column(Some("MPC2"), Some("MNC2")); //  2  B
    c.column(Some("MPC1"), Some("MNC1")); //  3  A
    c.column(Some("MPC4"), Some("MNC4")); //  4  A
    c.column(Some("MPC5"), Some("MNC5")); //  5  B
    c.column(Some("MPS4"), Some("MNS4")); //  6  B
    c.column(Some("MPS5"), Some("MNS5")); //  7  A
    c.column(Some("MPS6"), Some("MNS6")); //  8  CI
    c.column(Some("MPS7"), Some("MNS7")); //  9  COn
    c.column(Some("MPS1"), Some("MNS1")); // 10  A
    c.column(Some("MPS2"), Some("MNS2")); // 11  CI
    c.column(Some("MPS3"), Some("MNS3")); // 12  B
    c.column(Some("MPO2"), Some("MNO2")); // 13  Sn

    // ---- outputs that join NMOS and PMOS contacts
    for (net, at) in [("CO", At::Left(0)), ("S", At::Right(13))] {
        c.m1(net, at, CROSS_LOW, CROSS_HIGH);
    }

    // ---- COn and Sn cross the input lanes on Metal2, so that each input is one piece of Metal1;
    // Sn meets its lane beyond the pads of COn and A that flank its strip
    c.m1("COn", At::Right(1), CROSS_LOW, LD);
    c.m2v("COn", At::Right(1), &[LD, P_VIA]);
    c.m1("COn", At::Right(1), P_VIA, CROSS_HIGH);
    c.m1("Sn", At::Right(9), CROSS_LOW, N_STRIP_HIGH);
    c.m2v("Sn", At::Right(9), &[N1, P_VIA]);
    c.m2_to("Sn", LD, &[At::Gate(11)], &[At::Right(9)]);
    c.m1("Sn", At::Right(9), P_VIA, CROSS_HIGH);

    // ---- gate pads
    c.pad("COn", At::Gate(0), LD, PUSH);
    c.pad("CI", At::Gate(1), LC, -PUSH);
    c.pad("B", At::Gate(2), LB, PUSH);
    c.pad("A", At::Gate(3), LA, -PUSH);
    c.pad("B", At::Gate(5), LB, 0);
    c.pad("A", At::Gate(7), LA, PUSH);
    c.pad("CI", At::Gate(8), LC, 0);
    c.pad("COn", At::Gate(9), LD, -PUSH);
    c.pad("A", At::Gate(10), LA, PUSH);
    c.pad("CI", At::Gate(11), LC, -PUSH);
    c.pad("B", At::Gate(12), LB, -PUSH);
    c.pad("Sn", At::Gate(13), LD, -PUSH);
    c.poly("A", LA, At::Gate(3), At::Gate(4));
    c.poly("B", LB, At::Gate(5), At::Gate(6));

    // ---- outputs to the gates they drive
    c.m1h("COn", LD, At::Gate(0), At::Gate(9));
    c.m1h("Sn", LD, At::Right(9), At::Gate(13));

    // ---- inputs on Metal1 along their lanes, with pin tabs in the uncontacted series nodes
    c.m1h("A", LA, At::Right(2), At::Gate(7));
    c.m1("A", At::Right(2), TAB_LOW, LA);
    c.m1h("A", LA, At::Gate(7), At::Gate(10));
    c.m1h("A", LA, At::Gate(10), At::Gate(11));
    c.m1("A", At::Right(10), TAB_LOW, LA);
    c.m1h("B", LB, At::Gate(2), At::Gate(5));
    c.m1h("B", LB, At::Gate(5), At::Gate(12));
    c.m1h("B", LB, At::Left(12), At::Gate(12));
    c.m1("B", At::Left(12), LB, TAB_HIGH);
    c.m1h("CI", LC, At::Gate(1), At::Gate(11));
    c.m1_beside("CI", At::Gate(1), -PUSH, LD_CLEAR, LC);
    c.m1h("CI", LC, At::Left(8), At::Right(8));
    c.m1h("CI", LC, At::Right(10), At::Gate(11));
    c.m1("CI", At::Right(10), LC, TAB_HIGH);

    // ---- inner nodes shared by three devices, their NMOS strips lengthened for the Metal1 area rule
    for at in [At::Left(1), At::Right(4)] {
        c.m1("cy", at, CROSS_LOW, N_STRIP_HIGH);
    }
    for at in [At::Right(6), At::Right(8)] {
        c.m1("sz", at, CROSS_LOW, N_STRIP_HIGH);
    }
    c.m2("cy", N1, &[At::Left(1), At::Right(4)]);
    c.m2("cyp", P1, &[At::Left(1), At::Right(4)]);
    c.m2("sz", N1, &[At::Right(6), At::Right(8)]);
    c.m2("szp", P1, &[At::Right(6), At::Right(8)]);
    c
}
