// ============================================================================
// second.rs : tests of the second method on the cases of tests/cases/second
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use second::constraints;
use second::figures::{self, compare_capacitance, compare_energy, compare_leakage};
use second::liberty::Library;
use second::when::state;

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/second")
}

fn case_text() -> String {
    std::fs::read_to_string(cases().join("cells.lib")).unwrap()
}

fn library() -> Library {
    Library::read(&cases().join("cells.lib")).unwrap()
}

fn edited(from: &str, to: &str) -> Result<Library, String> {
    let text = case_text();
    assert_eq!(text.matches(from).count(), 1, "{from}");
    Library::parse(&text.replacen(from, to, 1), "edited.lib")
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1.0)
}

// ----------------------------------------------------------------------------
// Liberty entries
// ----------------------------------------------------------------------------

#[test]
fn two_output_event_sums_both_tables() {
    let (energy, parts) = figures::adder_event(&library(), false, true, false).unwrap();
    assert!(close(energy, 11.1 + 11.4), "{energy}");
    assert!(parts.contains("S rise_power") && parts.contains("CO fall_power"), "{parts}");
}

#[test]
fn one_output_event_reads_s_alone() {
    let (energy, parts) = figures::adder_event(&library(), false, false, true).unwrap();
    assert!(close(energy, 0.87), "{energy}");
    assert!(!parts.contains("CO"), "{parts}");
}

#[test]
fn d_pin_and_leakage_entries() {
    let library = library();
    let levels = state(&[("CLK", false), ("Q", false)]);
    let rise = library.internal_energy("be_detff_tg_1", "D", None, "rise_power", &levels, 0.0186, None).unwrap();
    let fall = library.internal_energy("be_detff_tg_1", "D", None, "fall_power", &levels, 0.0186, None).unwrap();
    assert!(close(rise, 0.0125) && close(fall, 0.0093));
    let leakage = library.leakage("be_fa_1", &state(&[("A", false), ("B", false), ("CI", true)])).unwrap();
    assert!(close(leakage, 274.931));
    let capacitance = library.capacitance("be_fa_1", "A").unwrap();
    assert_eq!(capacitance.rise_range, Some((0.00700, 0.00804)));
    assert_eq!(library.capacitance("be_fa_1", "B").unwrap().rise_range, None);
}

#[test]
fn constraint_entries() {
    let library = library();
    let setup = library.constraint("be_detff_tg_1", "D", "setup_rising", "fall_constraint", 0.0186).unwrap();
    assert!(close(setup, -0.042));
    let pulse = library.constraint("be_detff_tg_1", "CLK", "min_pulse_width", "fall_constraint", 0.0186).unwrap();
    assert!(close(pulse, 0.1436));
    let error = library.constraint("be_detff_tg_1", "D", "hold_rising", "rise_constraint", 0.0186).unwrap_err();
    assert!(error.contains("no such timing group"), "{error}");
}

#[test]
fn when_that_no_group_satisfies() {
    let library = edited("when : \"(!B&CI)|(B&!CI)\";\n        rise_power (POWER_2x2) {\n          index_1 (\"0.0186, 0.0966\");\n          index_2 (\"0.001, 0.0234\");\n          values ( \\\n            \"0.0111", "when : \"(!B&CI)&(B&!CI)\";\n        rise_power (POWER_2x2) {\n          index_1 (\"0.0186, 0.0966\");\n          index_2 (\"0.001, 0.0234\");\n          values ( \\\n            \"0.0111").unwrap();
    let error = figures::adder_event(&library, false, true, false).unwrap_err();
    assert!(error.contains("no group's when holds"), "{error}");
    let leakage = library.leakage("be_fa_1", &state(&[("A", true), ("B", false), ("CI", false)])).unwrap_err();
    assert!(leakage.contains("no group's when holds"), "{leakage}");
}

#[test]
fn two_groups_that_both_match() {
    // S's second group made to hold in every state as well
    let library = edited("when : \"(!B&!CI)|(B&CI)\";", "when : \"1\";").unwrap();
    let error = figures::adder_event(&library, false, true, false).unwrap_err();
    assert!(error.contains("2 groups' when hold"), "{error}");
    let library = edited("value : 274.931;\n      when : \"!A&!B&CI\";", "value : 274.931;\n      when : \"!A&!B\";").unwrap();
    let error = library.leakage("be_fa_1", &state(&[("A", false), ("B", false), ("CI", false)])).unwrap_err();
    assert!(error.contains("2 groups' when hold"), "{error}");
}

#[test]
fn missing_entries() {
    let library = edited("pin (CO) {", "pin (CX) {").unwrap();
    assert!(figures::adder_event(&library, false, true, false).unwrap_err().contains("no pin CO"));
    let library = edited("when : \"!CLK&!Q\";", "when : \"CLK&!Q\";").unwrap();
    let levels = state(&[("CLK", false), ("Q", false)]);
    let error = library.internal_energy("be_detff_tg_1", "D", None, "rise_power", &levels, 0.0186, None).unwrap_err();
    assert!(error.contains("no group's when holds"), "{error}");
    let library = edited("rise_capacitance : 0.00709;", "").unwrap();
    assert!(library.capacitance("be_fa_1", "A").unwrap_err().contains("no rise_capacitance"));
    let library = edited("index_2 (\"0.001, 0.0234\");\n          values ( \\\n            \"0.0102", "index_2 (\"0.002, 0.0234\");\n          values ( \\\n            \"0.0102").unwrap();
    let error = figures::adder_event(&library, true, false, true).unwrap_err();
    assert!(error.contains("index_2 holds no 0.001"), "{error}");
}

#[test]
fn garbled_and_absent_liberty() {
    assert!(Library::read(&cases().join("garbled.lib")).is_err());
    assert!(Library::read(&cases().join("absent.lib")).is_err());
    assert!(Library::parse(&case_text().replace("\"0.0114, 0.0118\"", "\"0.0114 0.0118,\""), "x").is_err()
        || figures::adder_event(&Library::parse(&case_text().replace("\"0.0114, 0.0118\"", "\"0.0114 0.0118,\""), "x").unwrap(), false, true, false).is_err());
    assert!(edited("time_unit : \"1ns\";", "time_unit : \"1ps\";").unwrap_err().contains("time_unit"));
    assert!(edited("leakage_power_unit : \"1pW\";", "leakage_power_unit : \"1nW\";").is_err());
    assert!(edited("when : \"CLK&D&Q\";", "when : \"CLK&D&Q+\";").unwrap().leakage("be_detff_tg_1", &state(&[("CLK", true), ("D", true), ("Q", true)])).is_err());
}

// ----------------------------------------------------------------------------
// Tolerances, just past each side
// ----------------------------------------------------------------------------

#[test]
fn energy_within_ten_percent() {
    let (liberty, _) = figures::adder_event(&library(), false, true, false).unwrap();
    for (second, passes) in [(liberty / 1.0999, true), (liberty / 1.1001, false), (liberty / 0.9001, true), (liberty / 0.8999, false)] {
        let row = compare_energy("two-output", second, figures::adder_event(&library(), false, true, false));
        assert_eq!(row.passed, passes, "{second}");
    }
    let (liberty, _) = figures::adder_event(&library(), false, false, true).unwrap();
    for (second, passes) in [(liberty / 1.0999, true), (liberty / 1.1001, false), (liberty / 0.9001, true), (liberty / 0.8999, false)] {
        let row = compare_energy("one-output", second, figures::adder_event(&library(), false, false, true));
        assert_eq!(row.passed, passes, "{second}");
    }
    // a factor of 2 and the other edge's tables
    assert!(!compare_energy("double", 22.5 / 2.0, Ok((22.5, String::new()))).passed);
    let swapped = figures::adder_event(&library(), false, true, true).unwrap();
    assert!(!compare_energy("swapped", 22.5, Ok(swapped)).passed);
}

#[test]
fn d_pin_energy_within_ten_percent() {
    let levels = state(&[("CLK", false), ("Q", false)]);
    for (table, value) in [("rise_power", 12.5), ("fall_power", 9.3)] {
        let read = || library().internal_energy("be_detff_tg_1", "D", None, table, &levels, 0.0186, None).map(|pj| (pj * 1e3, String::new()));
        for (second, passes) in [(value / 1.0999, true), (value / 1.1001, false), (value / 0.9001, true), (value / 0.8999, false)] {
            assert_eq!(compare_energy(table, second, read()).passed, passes, "{table} {second}");
        }
    }
    let missing = compare_energy("D rise", 12.5, Err("no group".to_string()));
    assert!(!missing.passed && missing.second == Some(12.5));
}

#[test]
fn leakage_within_five_percent() {
    let read = || library().leakage("be_detff_tg_1", &state(&[("CLK", false), ("D", false), ("Q", false)]));
    let value = 399.066;
    for (second, passes) in [(value / 1.0499, true), (value / 1.0501, false), (value / 0.9501, true), (value / 0.9499, false)] {
        assert_eq!(compare_leakage("leakage", second, read()).passed, passes, "{second}");
    }
    assert!(!compare_leakage("leakage", value, Err("none".to_string())).passed);
}

#[test]
fn capacitance_within_range_or_five_percent() {
    let ranged = library().capacitance("be_fa_1", "A");
    for (second, passes) in [(7.00 * 0.9501, true), (7.00 * 0.9499, false), (8.04 * 1.0499, true), (8.04 * 1.0501, false)] {
        assert_eq!(compare_capacitance("A rise", second, true, &ranged).passed, passes, "{second}");
    }
    for (second, passes) in [(7.03 * 0.9501, true), (7.03 * 0.9499, false), (7.86 * 1.0499, true), (7.86 * 1.0501, false)] {
        assert_eq!(compare_capacitance("A fall", second, false, &ranged).passed, passes, "{second}");
    }
    let plain = library().capacitance("be_fa_1", "B");
    for (second, passes) in [(8.43 / 1.0499, true), (8.43 / 1.0501, false), (8.43 / 0.9501, true), (8.43 / 0.9499, false)] {
        assert_eq!(compare_capacitance("B rise", second, true, &plain).passed, passes, "{second}");
    }
    assert!(!compare_capacitance("A rise", 7.5, true, &Err("none".to_string())).passed);
}

#[test]
fn constraint_within_five_ps_or_five_percent() {
    // floor: Liberty -42 ps, search plus the 2 ps margin compared
    let liberty = library().constraint("be_detff_tg_1", "D", "setup_rising", "fall_constraint", 0.0186).unwrap() * 1e3;
    for (found, passes) in [(-44.0 + 4.99, true), (-44.0 + 5.01, false), (-44.0 - 4.99, true), (-44.0 - 5.01, false)] {
        assert_eq!(constraints::compare("setup", liberty, found, String::new()).passed, passes, "{found}");
    }
    // share: Liberty 143.6 ps, bound 7.18 ps
    let liberty = library().constraint("be_detff_tg_1", "CLK", "min_pulse_width", "fall_constraint", 0.0186).unwrap() * 1e3;
    for (found, passes) in [(141.6 + 7.17, true), (141.6 + 7.19, false), (141.6 - 7.17, true), (141.6 - 7.19, false)] {
        assert_eq!(constraints::compare("pulse", liberty, found, String::new()).passed, passes, "{found}");
    }
}

// ----------------------------------------------------------------------------
// Runs that cannot be judged
// ----------------------------------------------------------------------------

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("second").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    let kit = folder.join("pdk/ihp-sg13g2/libs.tech/ngspice");
    std::fs::create_dir_all(kit.join("models")).unwrap();
    std::fs::write(kit.join("models/cornerMOSlv.lib"), "").unwrap();
    std::fs::write(kit.join(".spiceinit"), "").unwrap();
    folder
}

fn second(name: &str, command: &str, netlists: &Path, ngspice: &str) -> (bool, String) {
    let folder = scratch(name);
    let output = Command::new(env!("CARGO_BIN_EXE_second"))
        .args([command, "--liberty"])
        .arg(cases().join("cells.lib"))
        .arg("--netlists")
        .arg(netlists)
        .arg("--out")
        .arg(folder.join("out"))
        .arg("--ngspice")
        .arg(cases().join(ngspice))
        .env("PDK_ROOT", folder.join("pdk"))
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

#[test]
fn missing_netlist_fails() {
    for command in ["constraints", "figures"] {
        let (passed, text) = second(&format!("no_netlist_{command}"), command, &cases().join("absent"), "ngspice_silent.sh");
        assert!(!passed, "{text}");
        assert!(text.contains("not found"), "{text}");
    }
}

#[test]
fn failing_ngspice_fails() {
    for command in ["constraints", "figures"] {
        let (passed, text) = second(&format!("fails_{command}"), command, &cases(), "ngspice_fails.sh");
        assert!(!passed, "{text}");
        assert!(text.contains("ngspice ended early") && text.contains("\n0 passed"), "{text}");
    }
}

#[test]
fn silent_ngspice_fails() {
    let (passed, text) = second("silent_constraints", "constraints", &cases(), "ngspice_silent.sh");
    assert!(!passed, "{text}");
    assert!(text.contains("no waveform") && text.contains("\n0 passed"), "{text}");
    let (passed, text) = second("silent_figures", "figures", &cases(), "ngspice_silent.sh");
    assert!(!passed, "{text}");
    assert!(text.contains("printed no supply current") && text.contains("\n0 passed"), "{text}");
}

#[test]
fn absent_kit_fails() {
    let output = Command::new(env!("CARGO_BIN_EXE_second"))
        .args(["figures", "--liberty"])
        .arg(cases().join("cells.lib"))
        .env("PDK_ROOT", cases().join("absent"))
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("kit file"));
}
