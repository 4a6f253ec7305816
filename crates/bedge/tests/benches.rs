// ============================================================================
// benches.rs : be_detff_1's decks against the specification's rows
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};

use charz::bench::Limits;

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// The value of `.param NAME = VALUE` in a deck, in seconds.
fn param(deck: &str, name: &str) -> f64 {
    let line = deck
        .lines()
        .find(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 4 && words[0] == ".param" && words[1] == name && words[2] == "="
        })
        .unwrap_or_else(|| panic!("no .param {name} = VALUE"));
    let value = line.split_whitespace().nth(3).unwrap();
    let number = value.strip_suffix('p').unwrap_or_else(|| panic!("{name} = {value} is not in ps"));
    number.parse::<f64>().unwrap() * 1e-12
}

#[test]
fn the_mismatch_deck_states_the_limits_of_hold_and_pulse_width() {
    let root = repository();
    let limits = Limits::load(&[root.join("signoff/detff.limits.toml")]).unwrap();
    let limit = |name: &str| {
        let row = limits.rows.iter().find(|r| r.name == name).unwrap_or_else(|| panic!("no row {name}"));
        assert_eq!(row.unit, "ps", "{name}");
        row.max.unwrap_or_else(|| panic!("{name} has no max")) * 1e-12
    };
    let deck = fs::read_to_string(root.join("benches/detff_mismatch.sp")).unwrap();
    assert!((param(&deck, "hold_offset") - limit("detff_hold")).abs() < 1e-15);
    assert!((param(&deck, "pulse_width") - limit("detff_pulse")).abs() < 1e-15);
}
