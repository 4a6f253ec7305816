// ============================================================================
// second.rs : tests of the second method on the cases of tests/cases/second
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use second::constraints;
use second::figures::{self, compare_capacitance, compare_clock_edges, compare_energy, compare_leakage};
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
fn d_entries_in_every_state_and_q_tables_of_both_directions() {
    let library = library();
    let wanted = [
        ((false, false), 13.1, 9.7),
        ((false, true), 13.2, 21.1),
        ((true, false), 15.0, 19.7),
        ((true, true), 21.1, 8.8),
    ];
    for ((clock, stored), rise, fall) in wanted {
        let (value, parts) = figures::data_event(&library, clock, stored, true).unwrap();
        assert!(close(value, rise) && parts == "D rise_power", "{clock} {stored}: {value} {parts}");
        let (value, parts) = figures::data_event(&library, clock, stored, false).unwrap();
        assert!(close(value, fall) && parts == "D fall_power", "{clock} {stored}: {value} {parts}");
    }
    let (rise, parts) = figures::clock_event(&library, true).unwrap();
    assert!(close(rise, 35.9) && parts == "Q rise_power", "{rise} {parts}");
    let (fall, parts) = figures::clock_event(&library, false).unwrap();
    assert!(close(fall, 36.3) && parts == "Q fall_power", "{fall} {parts}");

    // a group gone, and a table read off its index
    let library = edited("when : \"CLK&!Q\";", "when : \"CLK&Q&!Q\";").unwrap();
    assert!(figures::data_event(&library, true, false, true).unwrap_err().contains("no group's when holds"));
    let library = edited("related_pin : \"CLK\";\n        rise_power", "related_pin : \"D\";\n        rise_power").unwrap();
    assert!(figures::clock_event(&library, true).unwrap_err().contains("no group's when holds"));
    let library = edited("index_2 (\"0.001, 0.0234\");\n          values ( \\\n            \"0.0322", "index_2 (\"0.001, 0.0233\");\n          values ( \\\n            \"0.0322").unwrap();
    assert!(figures::clock_event(&library, false).unwrap_err().contains("index_2 holds no 0.0234"));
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
fn d_energy_of_every_state_within_ten_percent() {
    for (clock, stored) in figures::FLOP_STATES {
        for rising in [true, false] {
            let (value, _) = figures::data_event(&library(), clock, stored, rising).unwrap();
            for (second, passes) in [(value / 1.0999, true), (value / 1.1001, false), (value / 0.9001, true), (value / 0.8999, false)] {
                let row = compare_energy("D", second, figures::data_event(&library(), clock, stored, rising));
                assert_eq!(row.passed, passes, "{clock} {stored} {rising} {second}");
            }
        }
    }
    // the other edge's table of the state CLK&!Q, which differs by a third
    let (rise, _) = figures::data_event(&library(), true, false, true).unwrap();
    assert!(!compare_energy("D", rise, figures::data_event(&library(), true, false, false)).passed);
}

#[test]
fn q_energy_mean_of_both_edges_within_five_percent() {
    let liberty = || figures::clock_event(&library(), true);
    let value = 35.9;
    // unequal edges in both orders: only their mean is judged
    for (rising_edge, falling_edge) in [(33.0, 38.8), (38.8, 33.0)] {
        assert!(compare_clock_edges("Q rise", rising_edge, falling_edge, liberty()).passed);
    }
    for (mean, passes) in [(value / 1.0499, true), (value / 1.0501, false), (value / 0.9501, true), (value / 0.9499, false)] {
        for (rising_edge, falling_edge) in [(mean - 2.0, mean + 2.0), (mean + 2.0, mean - 2.0)] {
            let row = compare_clock_edges("Q rise", rising_edge, falling_edge, liberty());
            assert_eq!(row.passed, passes, "{rising_edge} {falling_edge}");
            assert!(row.note.contains("Q rise_power") && row.note.contains("rising edge"), "{}", row.note);
        }
    }
    // one edge 11% off moves the mean 5.5%, and one edge 9% off 4.5%
    assert!(!compare_clock_edges("Q rise", value * 1.11, value, liberty()).passed);
    assert!(!compare_clock_edges("Q rise", value, value * 1.11, liberty()).passed);
    assert!(compare_clock_edges("Q rise", value * 1.09, value, liberty()).passed);
    assert!(compare_clock_edges("Q rise", value, value * 1.09, liberty()).passed);
    // the other direction's table, a factor of 2, and a missing table
    assert!(!compare_clock_edges("Q rise", 33.0, 32.0, figures::clock_event(&library(), false)).passed);
    assert!(!compare_clock_edges("Q rise", value / 2.0, value / 2.0, liberty()).passed);
    let missing = compare_clock_edges("Q rise", value, value, Err("no group".to_string()));
    assert!(!missing.passed && missing.second == Some(value));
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
fn corner_unknown_or_unlike_the_liberty_fails() {
    let run = |arguments: &[&str]| {
        let folder = scratch(&format!("corner_{}", arguments.join("_")));
        let output = Command::new(env!("CARGO_BIN_EXE_second"))
            .args(arguments)
            .arg("--liberty")
            .arg(cases().join("cells.lib"))
            .arg("--netlists")
            .arg(cases())
            .arg("--out")
            .arg(folder.join("out"))
            .arg("--ngspice")
            .arg(cases().join("ngspice_silent.sh"))
            .env("PDK_ROOT", folder.join("pdk"))
            .output()
            .unwrap();
        (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
    };
    let (passed, text) = run(&["figures", "--corner", "nocorner"]);
    assert!(!passed && text.contains("no corner nocorner"), "{text}");
    let (passed, text) = run(&["figures", "--corner", "slow_1p08V_125C"]);
    assert!(!passed && text.contains("not the corner slow_1p08V_125C"), "{text}");
    let (passed, text) = run(&["constraints", "--corner", "slow_1p08V_125C"]);
    assert!(!passed && text.contains("unknown option --corner"), "{text}");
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

// ----------------------------------------------------------------------------
// Corners and runs
// ----------------------------------------------------------------------------

#[test]
fn corners_by_name_with_their_abstol() {
    use second::session::{Corner, SLOW, TYPICAL};
    assert_eq!(Corner::named("typ_1p20V_25C").unwrap(), TYPICAL);
    assert_eq!(Corner::named("slow_1p08V_125C").unwrap(), SLOW);
    assert!(Corner::named("nocorner").unwrap_err().contains("no corner nocorner"));
    assert_eq!((TYPICAL.abstol(), SLOW.abstol()), ("4e-10".to_string(), "3.6e-10".to_string()));
    assert_eq!((SLOW.section, SLOW.vdd, SLOW.temperature), ("mos_ss", 1.08, 125.0));
}

#[test]
fn edges_ramp_about_their_centres_and_d_runs_give_each_direction() {
    let points = figures::edges(true, &[1000.0, 3000.0], 96.6, 1.08);
    let ramp = 96.6 / 0.6;
    let want = [
        (0.0, 1.08),
        (1000.0 - ramp / 2.0, 1.08),
        (1000.0 + ramp / 2.0, 0.0),
        (3000.0 - ramp / 2.0, 0.0),
        (3000.0 + ramp / 2.0, 1.08),
    ];
    assert_eq!(points.len(), want.len());
    for ((t, v), (wt, wv)) in points.iter().zip(want) {
        assert!((t - wt * 1e-12).abs() < 1e-18 && *v == wv, "{t} {v}");
    }

    let edge = |energy: f64| figures::Edge { energy, capacitance: 1.0, leakage: 1.0 };
    for stored in [false, true] {
        let run = figures::DataRun { clock: true, stored, leave: edge(1.0), back: edge(2.0) };
        // D rises when it leaves a stored 0 and when it returns to a stored 1
        assert_eq!(run.edge(true).energy, if stored { 2.0 } else { 1.0 });
        assert_eq!(run.edge(false).energy, if stored { 1.0 } else { 2.0 });
    }
}

#[test]
fn corners_as_the_specification_states_them() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/central.limits.toml");
    let limits: toml::Value = std::fs::read_to_string(path).unwrap().parse().unwrap();
    let corners = limits["corner"].as_array().unwrap();
    assert_eq!(corners.len(), second::session::CORNERS.len());
    for corner in second::session::CORNERS {
        let stated = corners.iter().find(|c| c["name"].as_str() == Some(corner.name)).unwrap_or_else(|| panic!("no corner {}", corner.name));
        let number = |key: &str| stated[key].as_float().or_else(|| stated[key].as_integer().map(|n| n as f64)).unwrap();
        assert_eq!(format!("mos_{}", stated["process"].as_str().unwrap()), corner.section);
        assert_eq!((number("vdd"), number("temp")), (corner.vdd, corner.temperature));
    }
}
