// ============================================================================
// bench.rs : bench runs on a stand-in ngspice, judged and refused
// ============================================================================

mod common;

use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;

use charz::bench::{self, Outcome, Setup};
use common::*;

const TYPICAL: &str = "typ_1p20V_25C";
const SLOW:    &str = "slow_1p08V_125C";

const CORNERS: &str = r#"
kind = "cells"

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25

[[corner]]
name    = "slow_1p08V_125C"
process = "ss"
vdd     = 1.08
temp    = 125

[[corner]]
name    = "fast_1p32V_m40C"
process = "ff"
vdd     = 1.32
temp    = -40
"#;

/// One row with a max and one with a min, of the probe bench.
const ROWS: &str = r#"
[[spec]]
name   = "probe_delay"
figure = "probe.delay"
max    = 100
unit   = "ps"
cell   = "bench_inverter"

[[spec]]
name   = "probe_swing"
figure = "probe.swing"
min    = 50
unit   = "mV"
"#;

struct Bench {
    folder: PathBuf,
    setup: Setup,
}

impl Drop for Bench {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.folder);
    }
}

/// A probe deck of the given lines, with its limits, at the given corners.
fn bench(name: &str, deck: &str, rows: &str, corners: &[&str]) -> Bench {
    let folder = build(&format!("bench-{name}"));
    fs::write(folder.join("probe.sp"), format!("probe bench of the bench runner\n{deck}\n.end\n")).unwrap();
    fs::write(folder.join("probe.limits.toml"), format!("{CORNERS}\n{rows}")).unwrap();
    let setup = Setup {
        deck: folder.join("probe.sp"),
        netlist: case("bench_inverter.cdl"),
        limits: vec![folder.join("probe.limits.toml")],
        corners: corners.iter().map(|c| c.to_string()).collect(),
        pdk_root: PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT names the folder that holds the kit")),
        build: folder.clone(),
        workers: 2,
        ngspice: case("bench_ngspice.sh"),
        listed: BTreeMap::new(),
    };
    Bench { folder, setup }
}

fn judged(name: &str, deck: &str, corners: &[&str]) -> Outcome {
    let bench = bench(name, deck, ROWS, corners);
    bench::run(&bench.setup).unwrap()
}

fn failure(name: &str, deck: &str) -> String {
    let bench = bench(name, deck, ROWS, &[TYPICAL, SLOW]);
    match bench::run(&bench.setup) {
        Ok(outcome) => panic!("the run passed:\n{}", outcome.table),
        Err(error) => error,
    }
}

/// The table line of a row, as words.
fn row<'a>(outcome: &'a Outcome, name: &str) -> Vec<&'a str> {
    let line = outcome.table.lines().find(|line| line.starts_with(&format!("{name} "))).unwrap();
    line.split_whitespace().collect()
}

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

#[test]
fn a_figure_just_inside_each_limit_passes_and_at_it_too() {
    let outcome = judged("inside", "*> 1.2 delay = 99.999\n*> 1.08 delay = 100\n*> any swing = 50.001", &[TYPICAL, SLOW]);
    assert_eq!((outcome.passed, outcome.failed), (2, 0), "{}", outcome.table);
    assert!(outcome.table.ends_with("2 passed, 0 open, 0 failed\n"), "{}", outcome.table);
}

#[test]
fn a_figure_just_past_the_max_fails() {
    let outcome = judged("past_max", "*> any delay = 100.001\n*> any swing = 60", &[TYPICAL, SLOW]);
    assert_eq!((outcome.passed, outcome.failed), (1, 1), "{}", outcome.table);
    assert_eq!(row(&outcome, "probe_delay").last(), Some(&"FAIL"), "{}", outcome.table);
    assert!(outcome.table.ends_with("1 passed, 0 open, 1 failed\n"), "{}", outcome.table);
}

#[test]
fn a_figure_just_past_the_min_fails() {
    let outcome = judged("past_min", "*> any delay = 10\n*> 1.08 swing = 49.999\n*> 1.2 swing = 80", &[TYPICAL, SLOW]);
    assert_eq!((outcome.passed, outcome.failed), (1, 1), "{}", outcome.table);
    assert_eq!(row(&outcome, "probe_swing")[3..], ["mV", "80.0000", "49.9990", "49.9990", SLOW, "FAIL"], "{}", outcome.table);
}

#[test]
fn a_row_with_both_limits_fails_past_either() {
    let rows = r#"
[[spec]]
name   = "probe_window"
figure = "probe.window"
min    = 40
max    = 70
"#;
    for (value, verdict) in [("39.99", "FAIL"), ("40.01", "pass"), ("69.99", "pass"), ("70.01", "FAIL")] {
        let bench = bench(&format!("both_{value}"), &format!("*> any window = {value}"), rows, &[TYPICAL]);
        let outcome = bench::run(&bench.setup).unwrap();
        assert_eq!(row(&outcome, "probe_window").last(), Some(&verdict), "{value}: {}", outcome.table);
    }
}

// ----------------------------------------------------------------------------
// Worst over corners
// ----------------------------------------------------------------------------

#[test]
fn the_greatest_value_is_judged_against_a_max_in_either_order() {
    let outcome = judged("max_slow", "*> 1.2 delay = 90\n*> 1.08 delay = 110\n*> any swing = 60", &[TYPICAL, SLOW]);
    assert_eq!(row(&outcome, "probe_delay")[3..], ["ps", "90.0000", "110.0000", "110.0000", SLOW, "FAIL"], "{}", outcome.table);

    let outcome = judged("max_typ", "*> 1.2 delay = 110\n*> 1.08 delay = 90\n*> any swing = 60", &[TYPICAL, SLOW]);
    assert_eq!(row(&outcome, "probe_delay")[3..], ["ps", "110.0000", "90.0000", "110.0000", TYPICAL, "FAIL"], "{}", outcome.table);
}

#[test]
fn the_least_value_is_judged_against_a_min_in_either_order() {
    let outcome = judged("min_slow", "*> any delay = 1\n*> 1.2 swing = 70\n*> 1.08 swing = 55", &[TYPICAL, SLOW]);
    assert_eq!(row(&outcome, "probe_swing")[3..], ["mV", "70.0000", "55.0000", "55.0000", SLOW, "pass"], "{}", outcome.table);

    let outcome = judged("min_typ", "*> any delay = 1\n*> 1.2 swing = 55\n*> 1.08 swing = 70", &[TYPICAL, SLOW]);
    assert_eq!(row(&outcome, "probe_swing")[3..], ["mV", "55.0000", "70.0000", "55.0000", TYPICAL, "pass"], "{}", outcome.table);
}

#[test]
fn every_value_printed_under_a_name_is_judged_in_either_order() {
    let outcome = judged("repeat_late", "*> any delay = 20\n*> any delay = 120\n*> any swing = 60", &[TYPICAL]);
    assert_eq!(row(&outcome, "probe_delay").last(), Some(&"FAIL"), "{}", outcome.table);
    let outcome = judged("repeat_early", "*> any delay = 120\n*> any delay = 20\n*> any swing = 60", &[TYPICAL]);
    assert_eq!(row(&outcome, "probe_delay").last(), Some(&"FAIL"), "{}", outcome.table);
}

#[test]
fn mismatch_samples_are_runs_of_their_own_seeds_at_the_typical_corner() {
    let rows = r#"
[[spec]]
name    = "probe_capture"
figure  = "probe.capture"
min     = 1
samples = 3
"#;
    let deck = "*> seed1 capture = 1\n*> seed2 capture = 0\n*> seed3 capture = 1";
    let bench = bench("samples", deck, rows, &[TYPICAL, SLOW]);
    let outcome = bench::run(&bench.setup).unwrap();
    assert_eq!(row(&outcome, "probe_capture")[3..], ["0.0000", "-", "0.0000", TYPICAL, "sample", "2", "FAIL"], "{}", outcome.table);

    let runs = bench.folder.join("bench/probe");
    let mut folders: Vec<String> = fs::read_dir(&runs).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect();
    folders.sort();
    assert_eq!(folders, ["typ_1p20V_25C_sample001", "typ_1p20V_25C_sample002", "typ_1p20V_25C_sample003"]);
    let deck = fs::read_to_string(runs.join("typ_1p20V_25C_sample002/deck.sp")).unwrap();
    assert!(deck.contains(" mos_tt_mismatch\n") && deck.contains(".option seed=2\n"), "{deck}");
}

#[test]
fn five_sigma_is_judged_on_the_mean_less_five_standard_deviations() {
    // samples 10, 12 and 14: mean 12, standard deviation 2, so 2 less 5 sigma
    let rows = |min: f64| format!("[[spec]]\nname = \"probe_margin\"\nfigure = \"probe.margin\"\nmin = {min}\nsamples = 3\nstatistic = \"5sigma\"\n");
    let deck = "*> seed1 margin = 10\n*> seed2 margin = 12\n*> seed3 margin = 14";
    for (min, verdict) in [(1.999, "pass"), (2.0, "pass"), (2.001, "FAIL")] {
        let bench = bench(&format!("sigma_{min}"), deck, &rows(min), &[TYPICAL]);
        let outcome = bench::run(&bench.setup).unwrap();
        assert_eq!(row(&outcome, "probe_margin")[5..], ["2.0000", "2.0000", TYPICAL, verdict], "{}", outcome.table);
    }
}

#[test]
fn five_sigma_takes_the_worst_corner_in_either_order() {
    let rows = "[[spec]]\nname = \"probe_margin\"\nfigure = \"probe.margin\"\nmin = 0\nsamples = 2\nstatistic = \"5sigma\"\ncorners = [\"tt\", \"ss\"]\n";
    // 10 and 12 give 11 less 5 x 1.41421, 3.9289; 20 and 20.1 give 19.6964
    let wide = |vdd: &str| format!("*> {vdd}/seed1 margin = 10\n*> {vdd}/seed2 margin = 12\n");
    let narrow = |vdd: &str| format!("*> {vdd}/seed1 margin = 20\n*> {vdd}/seed2 margin = 20.1\n");

    let probe = bench("sigma_typ", &format!("{}{}", wide("1.2"), narrow("1.08")), rows, &[TYPICAL, SLOW]);
    let outcome = bench::run(&probe.setup).unwrap();
    assert_eq!(row(&outcome, "probe_margin")[5..], ["3.9289", "19.6964", "3.9289", TYPICAL, "pass"], "{}", outcome.table);

    let probe = bench("sigma_slow", &format!("{}{}", narrow("1.2"), wide("1.08")), rows, &[TYPICAL, SLOW]);
    let outcome = bench::run(&probe.setup).unwrap();
    assert_eq!(row(&outcome, "probe_margin")[5..], ["19.6964", "3.9289", "3.9289", SLOW, "pass"], "{}", outcome.table);
}

#[test]
fn a_listed_row_that_fails_is_open_and_one_that_passes_fails() {
    let mut probe = bench("listed_open", "*> any delay = 120\n*> any swing = 60", ROWS, &[TYPICAL]);
    probe.setup.listed.insert("probe_delay".to_string(), "a reason".to_string());
    let outcome = bench::run(&probe.setup).unwrap();
    assert_eq!((outcome.passed, outcome.open, outcome.failed), (1, 1, 0), "{}", outcome.table);
    assert_eq!(row(&outcome, "probe_delay")[6..], [TYPICAL, "open", "(listed)"], "{}", outcome.table);

    let mut probe = bench("listed_met", "*> any delay = 90\n*> any swing = 60", ROWS, &[TYPICAL]);
    probe.setup.listed.insert("probe_delay".to_string(), "a reason".to_string());
    let outcome = bench::run(&probe.setup).unwrap();
    assert_eq!((outcome.passed, outcome.open, outcome.failed), (1, 0, 1), "{}", outcome.table);
    assert!(outcome.table.contains("FAIL (met, but listed as not met)"), "{}", outcome.table);
}

#[test]
fn every_printed_figure_is_tabled_and_samples_are_summed_up() {
    let rows = "[[spec]]\nname = \"probe_margin\"\nfigure = \"probe.margin\"\nmin = 0\nsamples = 3\n";
    let deck = "*> seed1 margin = 10\n*> seed2 margin = 12\n*> seed3 margin = 14\n*> any spare = 3";
    let bench = bench("table", deck, rows, &[TYPICAL]);
    let outcome = bench::run(&bench.setup).unwrap();
    let margin = outcome.figures.lines().find(|l| l.starts_with("margin ")).unwrap();
    assert!(margin.ends_with("3 samples: mean 12.0000 sigma 2.0000 from 10.0000 to 14.0000"), "{}", outcome.figures);
    assert!(outcome.figures.lines().any(|l| l.starts_with("spare ")), "{}", outcome.figures);
}

#[test]
fn a_log_without_its_figures_line_fails() {
    let error = failure("bare", "*bare\n*> any delay = 10\n*> any swing = 60");
    assert!(names_deck_and_corner(&error), "{error}");
    assert!(error.contains("no line 'figures' in the log"), "{error}");
}

// ----------------------------------------------------------------------------
// Composed deck
// ----------------------------------------------------------------------------

#[test]
fn each_corner_runs_its_own_deck_in_its_own_folder() {
    let bench = bench("compose", "*> any delay = 1\n*> any swing = 60\nvin a 0 {vdd}", ROWS, &[TYPICAL, "fast_1p32V_m40C"]);
    let outcome = bench::run(&bench.setup).unwrap();
    assert_eq!(outcome.failed, 0, "{}", outcome.table);

    let folder = bench.folder.join("bench/probe/fast_1p32V_m40C");
    let deck = fs::read_to_string(folder.join("deck.sp")).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert_eq!(lines[0], "probe bench of the bench runner");
    assert!(lines[1].starts_with(".lib ") && lines[1].ends_with("cornerMOSlv.lib mos_ff"), "{deck}");
    let at = lines.iter().position(|l| *l == ".temp -40").expect(".temp");
    assert_eq!(lines[at + 1..at + 3], [".param vdd=1.32", ".include \"bench_inverter.spice\""]);
    assert_eq!(lines[lines.len() - 2..], [".param vdd=1.32", ".end"]);
    assert_eq!(deck.matches(".end\n").count(), 1, "{deck}");
    assert!(deck.contains("\nvin a 0 {vdd}\n"), "{deck}");

    let netlist = fs::read_to_string(folder.join("bench_inverter.spice")).unwrap();
    assert!(netlist.contains("\nXMP Y A VDD VDD sg13_lv_pmos "), "{netlist}");
    assert!(folder.join(".spiceinit").is_file());
    assert!(bench.folder.join("bench/probe/typ_1p20V_25C/deck.sp").is_file());
}

// ----------------------------------------------------------------------------
// Runs that fail
// ----------------------------------------------------------------------------

fn names_deck_and_corner(error: &str) -> bool {
    error.starts_with(&format!("deck probe at {TYPICAL}: ")) || error.starts_with(&format!("deck probe at {SLOW}: "))
}

#[test]
fn a_missing_figure_fails() {
    let error = failure("missing", "*> any delay = 10\n*> 1.2 swing = 60");
    assert!(error.starts_with(&format!("deck probe at {SLOW}: no figure swing in the log")), "{error}");
}

#[test]
fn a_garbled_number_fails() {
    let error = failure("garbled", "*> any delay = 1.2x\n*> any swing = 60");
    assert!(names_deck_and_corner(&error), "{error}");
    assert!(error.contains("delay: unparsed value in 'delay = 1.2x'"), "{error}");

    let error = failure("nan", "*> any delay = nan\n*> any swing = 60");
    assert!(error.contains("delay: unparsed value"), "{error}");
    let error = failure("trailing", "*> any delay = 12 ps\n*> any swing = 60");
    assert!(error.contains("delay: unparsed value"), "{error}");
}

#[test]
fn an_error_line_fails() {
    let error = failure("error", "*> any delay = 10\n*> any swing = 60\n*> 1.08 Error: measure swing trig(TRIG) : out of interval");
    assert!(error.starts_with(&format!("deck probe at {SLOW}: ngspice: ")), "{error}");
    assert!(error.contains("out of interval"), "{error}");
    assert!(error.contains("ngspice.log"), "{error}");
}

#[test]
fn a_failed_exit_fails() {
    let error = failure("exit", "*> any delay = 10\n*> any swing = 60\n*exit 1");
    assert!(names_deck_and_corner(&error), "{error}");
    assert!(error.contains("ngspice exited with status 1"), "{error}");
}

#[test]
fn a_missing_deck_or_netlist_fails() {
    let mut probe = bench("no_deck", "*> any delay = 1", ROWS, &[TYPICAL]);
    probe.setup.deck = probe.folder.join("absent.sp");
    let error = bench::run(&probe.setup).err().unwrap();
    assert!(error.starts_with("deck ") && error.contains("absent.sp"), "{error}");

    let mut probe = bench("no_netlist", "*> any delay = 1", ROWS, &[TYPICAL]);
    probe.setup.netlist = probe.folder.join("absent.cdl");
    let error = bench::run(&probe.setup).err().unwrap();
    assert!(error.starts_with("netlist ") && error.contains("absent.cdl"), "{error}");
    assert!(!probe.folder.join("bench").exists());
}

#[test]
fn a_wrong_analysis_temperature_fails() {
    // the stand-in prints the last .temp, the deck's own
    let probe = bench("temperature", "*> any delay = 1\n*> any swing = 60", ROWS, &[TYPICAL]);
    fs::write(&probe.setup.deck, "probe\n*> any delay = 1\n*> any swing = 60\n.TEMP 27\n.end\n").unwrap();
    let error = bench::run(&probe.setup).err().unwrap();
    assert!(error.contains("line 4: .temp: the run gives the corner's temperature"), "{error}");
}

#[test]
fn an_unknown_corner_or_a_row_at_none_fails() {
    let probe = bench("corner", "*> any delay = 1", ROWS, &["nocorner"]);
    let error = bench::run(&probe.setup).err().unwrap();
    assert!(error.contains("no [[corner]] named nocorner"), "{error}");

    let rows = "[[spec]]\nname = \"probe_fast\"\nfigure = \"probe.delay\"\nmax = 1\ncorners = [\"ff\"]\n";
    let probe = bench("row_corner", "*> any delay = 1", rows, &[TYPICAL]);
    let error = bench::run(&probe.setup).err().unwrap();
    assert_eq!(error, format!("row probe_fast is held at none of the corners {TYPICAL}"));
}

#[test]
fn a_deck_without_rows_or_of_another_cell_fails() {
    let rows = "[[spec]]\nname = \"other\"\nfigure = \"other.delay\"\nmax = 1\n";
    let probe = bench("no_rows", "*> any delay = 1", rows, &[TYPICAL]);
    assert_eq!(bench::run(&probe.setup).err().unwrap(), "no [[spec]] row has a figure of bench probe");

    let rows = "[[spec]]\nname = \"probe_other\"\nfigure = \"probe.delay\"\nmax = 1\ncell = \"be_fa_1\"\n";
    let probe = bench("other_cell", "*> any delay = 1", rows, &[TYPICAL]);
    let error = bench::run(&probe.setup).err().unwrap();
    assert_eq!(error, "row probe_other holds cell be_fa_1, the netlist's is bench_inverter");
}
