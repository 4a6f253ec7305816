// ============================================================================
// good_inverter.rs : inverter that draws cleanly, the control
// ============================================================================

use layout::{At, CellSource, Direction};

pub fn cell() -> CellSource {
    let mut c = CellSource::new("case_inv_1");

    c.port("Y", Direction::Output)
        .port("A", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground);
    c.function("Y", "!A");

    c.pmos("MP", "Y", "A", "VDD", 640).nmos("MN", "Y", "A", "VSS", 420);
    c.column(Some("MP"), Some("MN"));

    c.m1("Y", At::Right(0), 700, 2900);
    c.tall_pad("A", At::Gate(0), 2100, -110);
    c
}
