// ============================================================================
// garbled_wire.rs : inverter with a Metal1 strip beside its output
// ============================================================================

use layout::{At, CellSource, Direction};

pub fn cell() -> CellSource {
    let mut c = CellSource::new("case_space_1");

    c.port("Y", Direction::Output)
        .port("A", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground);
    c.function("Y", "!A");

    c.pmos("MP", "Y", "A", "VDD", 640).nmos("MN", "Y", "A", "VSS", 420);
    c.column(Some("MP"), Some("MN"));

    c.m1("Y", At::Right(0), 700, 2900);
    c.tall_pad("A", At::Gate(0), 2100, -110);

    // Metal1 down the gate, half a contacted pitch from the output strip
    c.m1("A", At::Gate(0), 1680, 2100);
    c
}
