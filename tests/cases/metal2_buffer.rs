// ============================================================================
// metal2_buffer.rs : buffer whose inner net crosses on Metal2
// ============================================================================

use layout::{At, CellSource, Direction};

/// AN joins its NMOS and PMOS contacts and reaches the second gate on
/// Metal2 alone, so the cell draws only if both Metal2 forms connect.
pub fn cell() -> CellSource {
    let mut c = CellSource::new("case_buf_1");

    c.port("X", Direction::Output)
        .port("A", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground);
    c.function("X", "A");

    c.pmos("MP1", "AN", "A", "VDD", 640).nmos("MN1", "AN", "A", "VSS", 420);
    c.pmos("MP2", "X", "AN", "VDD", 640).nmos("MN2", "X", "AN", "VSS", 420);
    c.column_flipped(Some("MP1"), Some("MN1"));
    c.column(Some("MP2"), Some("MN2"));

    // inner net
    c.m1("AN", At::Left(0), 700, 900);
    c.m1("AN", At::Left(0), 2700, 2900);
    c.m2v("AN", At::Left(0), &[900, 2700]);
    c.pad("AN", At::Gate(1), 1540, -110);
    c.m1_beside("AN", At::Gate(1), -110, 1280, 1540);
    c.m2_to("AN", 1540, &[At::Gate(1)], &[At::Left(0)]);

    c.m1("X", At::Right(1), 700, 2900);
    c.tall_pad("A", At::Gate(0), 2100, 110);
    c
}

/// The same buffer with each Metal2 form short of a via.
pub fn without_vias(vertical: bool) -> CellSource {
    let mut c = cell();
    c.name = "case_buf_2".to_string();
    c.wires.retain(|w| !matches!(w, layout::Wire::M2v { .. } | layout::Wire::M2 { .. }));
    if vertical {
        c.m2v("AN", At::Left(0), &[900]);
        c.m2_to("AN", 1540, &[At::Gate(1)], &[At::Left(0)]);
    } else {
        c.m2v("AN", At::Left(0), &[900, 2700]);
        c.m2_to("AN", 1540, &[], &[At::Gate(1), At::Left(0)]);
    }
    c
}
