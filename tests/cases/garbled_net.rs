// ============================================================================
// garbled_net.rs : inverter with a gate on an unknown net
// ============================================================================

use layout::{At, CellSource, Direction};

pub fn cell() -> CellSource {
    let mut c = CellSource::new("case_net_1");

    c.port("Y", Direction::Output)
        .port("A", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground);
    c.function("Y", "!A");

    // AX is on no port and no wire
    c.pmos("MP", "Y", "A", "VDD", 640).nmos("MN", "Y", "AX", "VSS", 420);
    c.column(Some("MP"), Some("MN"));

    c.m1("Y", At::Right(0), 700, 2900);
    c.tall_pad("A", At::Gate(0), 2100, -110);
    c
}
