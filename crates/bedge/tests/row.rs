// ============================================================================
// row.rs : row invariants on every library cell
// ============================================================================

use std::path::Path;

use tech::{Kit, KitSides, Rules};

fn kit_and_rules() -> (Kit, Rules) {
    let kit = Kit::from_env(tech::KIT_NAME).unwrap_or_else(|e| panic!("{e}"));
    let rules_path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2_rules.toml");
    let rules = Rules::load(&rules_path).unwrap_or_else(|e| panic!("{e}"));
    (kit, rules)
}

/// Every library cell as the generator draws it; a cell that does not draw
/// is a fault of its own.
fn drawn_cells(kit: &Kit, rules: &Rules, faults: &mut Vec<String>) -> Vec<layout::CellLayout> {
    let library = cells::all();
    assert!(!library.is_empty(), "the library holds no cells");
    let mut drawn = Vec::new();
    for source in &library {
        match layout::generate(source, kit, rules) {
            Ok(layout) => drawn.push(layout),
            Err(e) => faults.push(format!("{e}")),
        }
    }
    drawn
}

#[test]
fn every_cell_keeps_the_row() {
    let (kit, rules) = kit_and_rules();
    let mut faults = Vec::new();
    for drawn in drawn_cells(&kit, &rules, &mut faults) {
        if let Err(found) = layout::invariants::check(&drawn, &kit) {
            faults.extend(found);
        }
    }
    assert!(faults.is_empty(), "row invariants broken:\n{}", faults.join("\n"));
}

#[test]
fn every_cell_keeps_off_the_sides() {
    let (kit, rules) = kit_and_rules();
    let sides = KitSides::read(&kit).unwrap_or_else(|e| panic!("{e}"));
    let mut faults = Vec::new();
    for drawn in drawn_cells(&kit, &rules, &mut faults) {
        if let Err(found) = layout::invariants::edge_keep_out(&drawn, &kit, &rules, &sides) {
            faults.extend(found);
        }
    }
    assert!(faults.is_empty(), "edge keep-out broken:\n{}", faults.join("\n"));
}
