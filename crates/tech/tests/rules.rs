// ============================================================================
// rules.rs : rule table against the kit's rule values
// ============================================================================

mod common;

use std::fs;
use std::path::Path;

use common::{kit, rules_file, temp_file};
use tech::Rules;

fn table() -> Rules {
    Rules::load(&rules_file()).unwrap_or_else(|e| panic!("{e}"))
}

/// The table with one key's value moved by delta um.
fn shifted(key: &str, delta: f64) -> Rules {
    let mut rules = table();
    rules.rules.get_mut(key).unwrap().value += delta;
    rules
}

#[test]
fn every_value_equals_the_kits() {
    table().trace(kit()).unwrap_or_else(|e| panic!("{e}"));
}

#[test]
fn table_values_are_whole_nm() {
    let rules = table();
    assert_eq!(rules.nm("grid").unwrap(), kit().grid);
    for rule in rules.rules.values() {
        assert_eq!(rule.nm2() % 1000, 0, "{} is off the nm grid", rule.key);
    }
}

#[test]
fn value_one_grid_step_off_fails() {
    let step = kit().grid as f64 / 1e3;
    for delta in [step, -step] {
        let rules = shifted("M1_b", delta);
        let error = rules.trace(kit()).unwrap_err();
        let expected = format!("{}", 0.18 + delta);
        assert!(error.message.contains("M1_b"), "{error}");
        assert!(
            error.message.contains(&expected) && error.message.contains("0.18"),
            "{error}"
        );
        assert_eq!(error.file, rules_file());
    }
}

#[test]
fn deck_traced_value_equals_the_decks() {
    let rules = table();
    let endcap = rules.get("M2_c1").unwrap();
    assert_eq!(endcap.deck.as_deref(), Some("sg13g2_maximal.drc"));
    assert!(!kit().rule_values.contains_key("M2_c1"));
    assert_eq!(rules.nm("M2_c1").unwrap(), 50);
    rules.trace(kit()).unwrap_or_else(|e| panic!("{e}"));
}

#[test]
fn deck_value_one_grid_step_off_fails() {
    let step = kit().grid as f64 / 1e3;
    for delta in [step, -step] {
        let error = shifted("M2_c1", delta).trace(kit()).unwrap_err();
        assert!(
            error.message.contains("M2_c1") && error.message.contains("sg13g2_maximal.drc"),
            "{error}"
        );
        assert_eq!(error.file, rules_file());
    }
}

#[test]
fn rule_absent_from_deck_fails() {
    let text = fs::read_to_string(rules_file()).unwrap()
        + "\n[M2_c9]\nvalue = 0.05\nrule  = \"M2.c9\"\ntext  = \"Min. Metal2 endcap enclosure of Via1\"\ndeck  = \"sg13g2_maximal.drc\"\n";
    let rules = Rules::parse(&text, Path::new("with_absent_rule.toml")).unwrap();
    let error = rules.trace(kit()).unwrap_err();
    assert!(
        error.message.contains("M2.c9") && error.message.contains("sg13g2_maximal.drc"),
        "{error}"
    );
    assert_eq!(error.file, Path::new("with_absent_rule.toml"));
}

#[test]
fn deck_other_than_the_read_deck_fails() {
    let text = fs::read_to_string(rules_file()).unwrap().replace(
        "deck  = \"sg13g2_maximal.drc\"",
        "deck  = \"sg13g2_minimal.drc\"",
    );
    let rules = Rules::parse(&text, Path::new("other_deck.toml")).unwrap();
    let error = rules.trace(kit()).unwrap_err();
    assert!(error.message.contains("sg13g2_minimal.drc"), "{error}");
}

#[test]
fn deck_that_is_not_a_string_fails() {
    let text = "[M2_c1]\nvalue = 0.05\nrule  = \"M2.c1\"\ntext  = \"Min. Metal2 endcap enclosure of Via1\"\ndeck  = 1\n";
    let error = Rules::parse(text, Path::new("number_deck.toml")).unwrap_err();
    assert!(error.message.contains("deck"), "{error}");
}

#[test]
fn area_value_below_one_nm_off_fails() {
    let rules = shifted("Act_d", 0.0004);
    assert_eq!(
        rules.get("Act_d").unwrap().nm(),
        table().get("Act_d").unwrap().nm()
    );
    assert!(rules.trace(kit()).unwrap_err().message.contains("Act_d"));
}

#[test]
fn key_absent_from_kit_fails() {
    let text = fs::read_to_string(rules_file()).unwrap()
        + "\n[M1_nokey]\nvalue = 0.18\nrule  = \"M1.b\"\ntext  = \"Min. Metal1 space or notch\"\n";
    let rules = Rules::parse(&text, Path::new("with_extra_key.toml")).unwrap();
    let error = rules.trace(kit()).unwrap_err();
    assert!(
        error.message.contains("M1_nokey") && error.message.contains("0.18"),
        "{error}"
    );
    assert_eq!(error.file, Path::new("with_extra_key.toml"));
}

#[test]
fn absent_key_lookup_fails() {
    let error = table().nm("M1_nokey").unwrap_err();
    assert!(error.message.contains("M1_nokey"));
    assert_eq!(error.file, rules_file());
    assert!(table().nm2("M1_nokey").is_err());
}

#[test]
fn garbled_table_fails() {
    let path = temp_file("garbled.toml", "[M1_b]\nvalue = 0.18\nrule  = \"M1.b\n");
    let error = Rules::load(&path).unwrap_err();
    fs::remove_file(&path).unwrap();
    assert_eq!(error.file, path);
}

#[test]
fn missing_table_file_fails() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("no_such_rules.toml");
    assert_eq!(Rules::load(&path).unwrap_err().file, path);
}

#[test]
fn table_missing_a_field_fails() {
    let whole = "[M1_b]\nvalue = 0.18\nrule  = \"M1.b\"\ntext  = \"Min. Metal1 space or notch\"\n";
    assert!(Rules::parse(whole, Path::new("whole.toml")).is_ok());
    for line in whole.lines().skip(1) {
        let text = whole.replace(&format!("{line}\n"), "");
        let error = Rules::parse(&text, Path::new("short.toml")).unwrap_err();
        assert_eq!(error.file, Path::new("short.toml"), "{error}");
    }
}

#[test]
fn non_number_value_fails() {
    let text =
        "[M1_b]\nvalue = \"0.18\"\nrule  = \"M1.b\"\ntext  = \"Min. Metal1 space or notch\"\n";
    let error = Rules::parse(text, Path::new("text_value.toml")).unwrap_err();
    assert!(error.message.contains("not a number"), "{error}");
}

#[test]
fn unknown_field_and_empty_table_fail() {
    let text = "[M1_b]\nvalue = 0.18\nrule  = \"M1.b\"\ntext  = \"Min. Metal1 space or notch\"\nunit = \"um\"\n";
    assert!(Rules::parse(text, Path::new("extra.toml")).is_err());
    assert!(Rules::parse("", Path::new("empty.toml")).is_err());
}
