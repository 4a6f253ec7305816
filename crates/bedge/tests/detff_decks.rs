// ============================================================================
// detff_decks.rs : be_detff_1's decks on stand-in cells with planted faults
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{self, Command, Output};
use std::sync::atomic::{AtomicUsize, Ordering};

const TYPICAL:   &str = "typ_1p20V_25C";
const RETENTION: &str = "ff_1p32V_125C";

// limits files as make bench-detff passes them
const DETFF:    [&str; 4] = ["signoff/central.limits.toml", "benches/corners.toml", "signoff/detff.limits.toml", "benches/be_detff_1.limits.toml"];
const TAPS:     [&str; 3] = ["signoff/central.limits.toml", "benches/corners.toml", "benches/be_detff_1_taps.limits.toml"];
const MISMATCH: [&str; 2] = ["signoff/central.limits.toml", "tests/cases/detff_mismatch_few.limits.toml"];

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

struct Run {
    folder: PathBuf,
    output: Output,
}

impl Drop for Run {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.folder);
    }
}

impl Run {
    fn stdout(&self) -> String {
        String::from_utf8_lossy(&self.output.stdout).to_string()
    }

    fn stderr(&self) -> String {
        String::from_utf8_lossy(&self.output.stderr).to_string()
    }

    /// Cells of a line of the figure table (0) or the row table (1), which
    /// the runner parts by two spaces or more.
    fn line(&self, table: usize, name: &str) -> Vec<String> {
        let stdout = self.stdout();
        let text = stdout.split("\n\n").nth(table).unwrap_or_default();
        let line = text
            .lines()
            .find(|line| line.split("  ").next() == Some(name))
            .unwrap_or_else(|| panic!("no line {name} in:\n{stdout}\n{}", self.stderr()));
        line.split("  ").map(str::trim).filter(|cell| !cell.is_empty()).map(str::to_string).collect()
    }

    /// A figure of the figure table at the one corner.
    fn figure(&self, name: &str) -> f64 {
        let line = self.line(0, name);
        line[1].parse().unwrap_or_else(|_| panic!("figure {name}: {line:?}"))
    }

    /// A row's worst value and verdict.
    fn row(&self, name: &str) -> (f64, String) {
        let line = self.line(1, name);
        let [.., worst, _, verdict] = &line[..] else { panic!("row {name}: {line:?}") };
        (worst.parse().unwrap_or_else(|_| panic!("row {name}: {line:?}")), verdict.clone())
    }

    /// The run failed, and its message holds each text.
    fn fails_with(&self, texts: &[&str]) {
        let stderr = self.stderr();
        assert!(!self.output.status.success(), "the run passed:\n{}", self.stdout());
        for text in texts {
            assert!(stderr.contains(text), "no '{text}' in:\n{stderr}");
        }
    }
}

/// `bedge bench` of a deck on a stand-in cell at one corner, with NGSPICE
/// naming a wrapper of tests/cases where one is given.
fn bench(deck: &str, case: &str, limits: &[&str], corner: &str, ngspice: Option<&str>) -> Run {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let number = COUNT.fetch_add(1, Ordering::Relaxed);
    let root = repository();
    let folder = root.join("build/test-decks").join(format!("{case}-{deck}-{}-{number}", process::id()));
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    let mut command = Command::new(env!("CARGO_BIN_EXE_bedge"));
    command.current_dir(&root).args(["bench", "--jobs", "2", "--build"]).arg(&folder);
    for file in limits {
        command.args(["--limits", file]);
    }
    command
        .arg(format!("benches/{deck}.sp"))
        .arg(format!("tests/cases/detff_standin_{case}.cdl"))
        .args(["--corner", corner]);
    if let Some(wrapper) = ngspice {
        command.env("NGSPICE", root.join("tests/cases").join(wrapper));
    }
    let output = command.output().expect("bedge runs");
    Run { folder, output }
}

/// A row that fails at the value, and a row of the same run that passes.
fn fails(run: &Run, name: &str, value: f64, tolerance: f64, passing: Option<&str>) {
    let (worst, verdict) = run.row(name);
    assert_eq!(verdict, "FAIL", "{name}:\n{}", run.stdout());
    assert!((worst - value).abs() <= tolerance, "{name} is {worst}, not {value}:\n{}", run.stdout());
    if let Some(other) = passing {
        assert_eq!(run.row(other).1, "pass", "{other}:\n{}", run.stdout());
    }
    run.fails_with(&["rows failed"]);
}

// ----------------------------------------------------------------------------
// Capture and windows
// ----------------------------------------------------------------------------

#[test]
fn a_q_that_leaks_from_1_ff_is_not_captured() {
    let run = bench("detff_capture", "capture_1f", &DETFF, TYPICAL, None);
    fails(&run, "capture_1f", 0.0, 0.0, Some("capture_300f"));
}

#[test]
fn a_q_too_weak_for_300_ff_is_not_captured() {
    let run = bench("detff_capture", "capture_300f", &DETFF, TYPICAL, None);
    fails(&run, "capture_300f", 0.0, 0.0, Some("capture_1f"));
}

#[test]
fn a_window_skew_just_over_10_ps_fails() {
    let run = bench("detff_windows", "window_skew", &DETFF, TYPICAL, None);
    fails(&run, "window_skew", 10.235e-12, 0.05e-12, Some("write_worst"));
}

#[test]
fn a_write_after_its_window_closes_fails_in_either_place() {
    // the late write comes second of the eight, then sixth
    for (case, late, early) in [("write_worst", "write_s_rise_1", "write_s_fall_1"), ("write_worst_fall", "write_s_fall_1", "write_s_rise_1")] {
        let run = bench("detff_windows", case, &DETFF, TYPICAL, None);
        fails(&run, "write_worst", -2.79e-12, 0.05e-12, Some("window_skew"));
        assert_eq!(run.figure(late), run.row("write_worst").0, "{case}");
        assert!(run.figure(early) > 0.0, "{case}:\n{}", run.stdout());
    }
}

// ----------------------------------------------------------------------------
// Steady CLK
// ----------------------------------------------------------------------------

#[test]
fn q_following_d_in_one_phase_fails() {
    let run = bench("detff_levels", "follows_high", &DETFF, TYPICAL, None);
    fails(&run, "follows_high", 1.0, 0.0, Some("follows_low"));
    let run = bench("detff_levels", "follows_low", &DETFF, TYPICAL, None);
    fails(&run, "follows_low", 1.0, 0.0, Some("follows_high"));
}

#[test]
fn exchanged_taps_that_leave_one_phase_a_pulse_fail() {
    let run = bench("detff_levels", "follows_high", &TAPS, TYPICAL, None);
    fails(&run, "taps_follow_low", 0.0, 0.0, Some("taps_follow_high"));
    let run = bench("detff_levels", "follows_low", &TAPS, TYPICAL, None);
    fails(&run, "taps_follow_high", 0.0, 0.0, Some("taps_follow_low"));
}

// ----------------------------------------------------------------------------
// Node X, slow CLK and retention
// ----------------------------------------------------------------------------

#[test]
fn one_crossing_of_x_with_d_held_fails() {
    let run = bench("detff_activity", "x_quiet", &DETFF, TYPICAL, None);
    fails(&run, "detff_x_quiet", 1.0, 0.0, Some("activity_q_held"));
    assert_eq!((run.figure("x_transitions_d0"), run.figure("x_transitions_d1")), (1.0, 0.0));
}

#[test]
fn a_q_short_of_its_rail_voids_the_x_count() {
    let run = bench("detff_activity", "q_held", &DETFF, TYPICAL, None);
    fails(&run, "activity_q_held", 0.0, 0.0, Some("detff_x_quiet"));
}

#[test]
fn runt_windows_at_the_slowest_clock_slew_fail() {
    let run = bench("detff_slow_clock", "slow_clock", &DETFF, TYPICAL, None);
    fails(&run, "detff_slow_clock", 0.0, 0.0, None);
    assert!(!run.stdout().contains("window_rise"), "{}", run.stdout());
}

#[test]
fn a_stored_1_lost_to_leakage_fails() {
    let run = bench("detff_retention", "retention", &DETFF, RETENTION, None);
    fails(&run, "detff_retention", 0.0, 0.0, None);
    assert_eq!((run.figure("held_1_high"), run.figure("held_1_low")), (0.0, 0.0));
    assert_eq!((run.figure("held_0_high"), run.figure("held_0_low")), (1.0, 1.0));
}

// ----------------------------------------------------------------------------
// Constraints
// ----------------------------------------------------------------------------

#[test]
fn a_hold_just_over_200_ps_fails_after_either_edge() {
    // the worst case comes before smaller ones, then after them
    for case in ["hold", "hold_fall"] {
        let run = bench("detff_constraints", case, &DETFF, TYPICAL, None);
        fails(&run, "detff_hold", 201.9, 0.1, Some("detff_pulse"));
    }
}

#[test]
fn a_clock_phase_just_over_400_ps_fails() {
    let run = bench("detff_constraints", "pulse", &DETFF, TYPICAL, None);
    fails(&run, "detff_pulse", 406.8, 0.1, Some("detff_hold"));
}

// ----------------------------------------------------------------------------
// Mismatch
// ----------------------------------------------------------------------------

#[test]
fn a_sample_that_misses_at_the_stated_hold_fails() {
    let run = bench("detff_mismatch", "hold", &MISMATCH, TYPICAL, None);
    fails(&run, "detff_mismatch", 0.0, 0.0, Some("detff_write_margin"));
    assert!(run.line(1, "detff_mismatch").contains(&format!("{TYPICAL} sample 1")), "{}", run.stdout());
}

#[test]
fn a_write_margin_below_0_at_5_sigma_fails_though_every_sample_writes() {
    let run = bench("detff_mismatch", "write_margin", &MISMATCH, TYPICAL, None);
    fails(&run, "detff_write_margin", -1.90e-12, 0.05e-12, Some("detff_mismatch"));

    // 5 samples: mean 2.1246e-11 sigma 4.6290e-12 from 1.4479e-11 to 2.7180e-11
    let line = run.line(0, "write_margin");
    let words: Vec<&str> = line[1].split_whitespace().collect();
    let least: f64 = words[words.len() - 3].parse().unwrap();
    let sigma: f64 = words[5].parse().unwrap();
    assert!(least > 0.0 && sigma > 1e-12, "{line:?}");
}

#[test]
fn a_write_margin_below_0_in_every_sample_fails() {
    // the late write is the second of the eight, after a positive one
    let run = bench("detff_mismatch", "write_worst", &MISMATCH, TYPICAL, None);
    fails(&run, "detff_write_margin", -2.81e-12, 0.05e-12, Some("detff_mismatch"));
}

// ----------------------------------------------------------------------------
// Runs that fail
// ----------------------------------------------------------------------------

#[test]
fn a_net_that_a_deck_probes_and_the_cell_lacks_fails_the_run() {
    let run = bench("detff_windows", "missing_c2", &DETFF, TYPICAL, None);
    run.fails_with(&["deck detff_windows at typ_1p20V_25C", "no such vector as 'v(xdut.c2)'"]);
    assert!(!run.stdout().contains("rows"), "{}", run.stdout());
}

#[test]
fn a_simulation_that_stops_on_an_error_fails_the_run() {
    let run = bench("detff_windows", "sim_error", &DETFF, TYPICAL, None);
    run.fails_with(&["ngspice exited with status 1", "unknown subckt"]);
}

#[test]
fn a_garbled_cut_or_failed_ngspice_log_fails_the_run() {
    let run = bench("detff_windows", "good", &DETFF, TYPICAL, None);
    assert!(run.output.status.success(), "{}\n{}", run.stdout(), run.stderr());

    let run = bench("detff_windows", "good", &DETFF, TYPICAL, Some("detff_ngspice_garbled.sh"));
    run.fails_with(&["window_skew: unparsed value in 'window_skew = "]);
    let run = bench("detff_windows", "good", &DETFF, TYPICAL, Some("detff_ngspice_cut.sh"));
    run.fails_with(&["no figure window_skew in the log"]);
    let run = bench("detff_windows", "good", &DETFF, TYPICAL, Some("detff_ngspice_failed.sh"));
    run.fails_with(&["ngspice exited with status 1"]);
}
