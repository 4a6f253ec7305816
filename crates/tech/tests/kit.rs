// ============================================================================
// kit.rs : facts and failures of the kit readers
// ============================================================================

mod common;

use std::ffi::OsStr;
use std::fs;
use std::path::PathBuf;

use common::{kit, pdk_root, TempKit, KIT_FILES};
use tech::{
    Band, Direction, Kit, CELL_GDS, CELL_LEF, KIT_NAME, LAYER_MAP, LAYER_PROPERTIES, RULE_DECK,
    RULE_VALUES, TECH_LEF,
};

// ----------------------------------------------------------------------------
// Facts
// ----------------------------------------------------------------------------

#[test]
fn site_is_one_core_site() {
    let site = &kit().site;
    assert_eq!(
        (site.name.as_str(), site.width, site.height),
        ("CoreSite", 480, 3780)
    );
}

#[test]
fn routing_pitches_and_grid() {
    let metal1 = kit().routing_layer("Metal1").unwrap();
    assert_eq!(
        (metal1.direction, metal1.pitch, metal1.offset, metal1.width),
        (Direction::Horizontal, 420, 0, 160)
    );
    let metal2 = kit().routing_layer("Metal2").unwrap();
    assert_eq!((metal2.direction, metal2.pitch), (Direction::Vertical, 480));
    assert_eq!(kit().routing.len(), 5);
    assert_eq!(kit().grid, 5);
}

#[test]
fn layers_from_properties() {
    assert_eq!(kit().layer("Metal1.pin").unwrap(), (8, 2));
    assert_eq!(kit().layer("prBoundary.boundary").unwrap(), (189, 4));
    let metal1 = kit().metal("Metal1").unwrap();
    assert_eq!(
        (metal1.drawing, metal1.pin, metal1.label),
        ((8, 0), (8, 2), (8, 25))
    );
    assert_eq!(kit().metal("Metal2").unwrap().label, (10, 25));
}

#[test]
fn unknown_names_fail() {
    assert_eq!(
        kit().layer("Metal9.drawing").unwrap_err().file,
        kit().path(LAYER_PROPERTIES)
    );
    assert_eq!(
        kit().routing_layer("Metal9").unwrap_err().file,
        kit().path(TECH_LEF)
    );
    assert!(kit().metal("Activ").is_err());
}

#[test]
fn rails_span_the_row_edges() {
    let row = &kit().row;
    assert_eq!(
        row.vss_rail,
        Band {
            overhang: 0,
            y0: -220,
            y1: 220
        }
    );
    assert_eq!(
        row.vdd_rail,
        Band {
            overhang: 0,
            y0: 3560,
            y1: 4000
        }
    );
    assert_eq!(row.vss_rail.y1 - row.vss_rail.y0, 440);
    assert_eq!(row.vdd_rail.y1 - row.vdd_rail.y0, 440);
}

#[test]
fn wells_and_implants() {
    let row = &kit().row;
    assert_eq!((row.nwell.overhang, row.nwell.y0), (240, 1750));
    assert_eq!(
        row.psd,
        vec![
            Band {
                overhang: 70,
                y0: -180,
                y1: 180
            },
            Band {
                overhang: 70,
                y0: 1760,
                y1: 3600
            }
        ]
    );
}

#[test]
fn ties_and_contacts() {
    let row = &kit().row;
    assert_eq!(
        row.vss_tie,
        Band {
            overhang: 0,
            y0: -150,
            y1: 150
        }
    );
    assert_eq!(
        row.vdd_tie,
        Band {
            overhang: 0,
            y0: 3630,
            y1: 3930
        }
    );
    for contacts in [row.vss_contacts, row.vdd_contacts] {
        assert_eq!(
            (contacts.size, contacts.pitch, contacts.offset),
            (160, 480, 160)
        );
    }
    assert_eq!((row.vss_contacts.y0, row.vss_contacts.y1), (-80, 80));
    assert_eq!((row.vdd_contacts.y0, row.vdd_contacts.y1), (3700, 3860));
}

#[test]
fn rule_values_from_the_deck() {
    assert_eq!(kit().rule_values.get("M1_b"), Some(&0.18));
    assert!(!kit().rule_values.contains_key("LBE_h"));
}

#[test]
fn deck_values_from_output_lines() {
    assert_eq!(kit().deck_values.get("M2.c1"), Some(&0.05));
    assert_eq!(kit().deck_values.get("M1.d"), Some(&0.09));
    assert!(!kit().deck_values.contains_key("Cnt.h"));
}

// ----------------------------------------------------------------------------
// Failures
// ----------------------------------------------------------------------------

#[test]
fn missing_pdk_root_fails() {
    for value in [None, Some(OsStr::new(""))] {
        let error = Kit::from_pdk_root(value, KIT_NAME).unwrap_err();
        assert_eq!(error.file, PathBuf::from("PDK_ROOT"));
        assert!(error.message.contains("PDK_ROOT"));
    }
}

#[test]
fn unknown_kit_fails() {
    let error = Kit::load(&pdk_root(), "nokit").unwrap_err();
    assert_eq!(error.file, pdk_root().join("nokit"));
}

#[test]
fn missing_kit_folder_fails() {
    let empty = TempKit::new("no-folder");
    fs::remove_dir_all(empty.pdk_root.join(KIT_NAME)).unwrap();
    assert_eq!(
        empty.load().unwrap_err().file,
        empty.pdk_root.join(KIT_NAME)
    );
}

#[test]
fn copied_kit_loads() {
    let copy = TempKit::new("whole");
    assert_eq!(copy.load().unwrap().row, kit().row);
}

#[test]
fn each_missing_file_fails() {
    for relative in KIT_FILES {
        let copy = TempKit::new("missing");
        fs::remove_file(copy.file(relative)).unwrap();
        let error = copy
            .load()
            .err()
            .unwrap_or_else(|| panic!("loads without {relative}"));
        assert_eq!(error.file, copy.file(relative), "{error}");
    }
}

/// Loads a copy of the kit with one file rewritten by garble.
fn load_garbled(relative: &str, garble: impl Fn(Vec<u8>) -> Vec<u8>) -> tech::TechError {
    let copy = TempKit::new("garbled");
    let path = copy.file(relative);
    let bytes = fs::read(&path).unwrap();
    fs::write(&path, garble(bytes)).unwrap();
    let error = copy
        .load()
        .err()
        .unwrap_or_else(|| panic!("{relative} loads after garbling"));
    assert_eq!(error.file, path, "{error}");
    error
}

fn halved(mut bytes: Vec<u8>) -> Vec<u8> {
    bytes.truncate(bytes.len() / 2);
    bytes
}

fn replaced(from: &str, to: &str) -> impl Fn(Vec<u8>) -> Vec<u8> {
    let (from, to) = (from.to_string(), to.to_string());
    move |bytes| {
        let text = String::from_utf8(bytes).unwrap();
        assert!(text.contains(&from), "{from:?} not in the file");
        text.replacen(&from, &to, 1).into_bytes()
    }
}

#[test]
fn truncated_layer_properties_fail() {
    load_garbled(LAYER_PROPERTIES, halved);
}

#[test]
fn layer_map_that_disagrees_fails() {
    let error = load_garbled(
        LAYER_MAP,
        replaced(
            "NAME             Metal1/PIN                   8                  25",
            "NAME Metal1/PIN 8 1",
        ),
    );
    assert!(error.message.contains("Metal1"), "{error}");
}

#[test]
fn corrupt_tech_lef_fails() {
    load_garbled(TECH_LEF, replaced("PITCH\t\t0.42 ;", "PITCH\t\tzero ;"));
    load_garbled(TECH_LEF, halved);
}

#[test]
fn cell_lef_without_site_size_fails() {
    load_garbled(CELL_LEF, replaced("SIZE        0.48 BY 3.78 ;", ""));
}

#[test]
fn truncated_rule_values_fail() {
    load_garbled(RULE_VALUES, halved);
}

#[test]
fn missing_rule_deck_fails() {
    let copy = TempKit::new("no-deck");
    fs::remove_file(copy.file(RULE_DECK)).unwrap();
    let error = copy.load().unwrap_err();
    assert_eq!(error.file, copy.file(RULE_DECK));
    assert!(error.to_string().contains("sg13g2_maximal.drc"), "{error}");
}

#[test]
fn deck_value_not_a_number_fails() {
    let error = load_garbled(
        RULE_DECK,
        replaced(
            "rule M2.c can be applied.) = 0.05\")",
            "rule M2.c can be applied.) = O.05\")",
        ),
    );
    assert!(error.message.contains("M2.c1"), "{error}");
}

#[test]
fn truncated_gds_fails() {
    load_garbled(CELL_GDS, halved);
}
