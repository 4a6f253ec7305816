// ============================================================================
// detff.rs : tests of second detff on the cases of tests/cases/second/detff
// ============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use second::detff::{self, compare, deck_value, parse_log, spice_of_cdl, Figure, FIGURES};

const DECKS: [&str; 3] = ["detff_capture", "detff_windows", "detff_constraints"];

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/second/detff")
}

fn log_text(deck: &str) -> String {
    std::fs::read_to_string(cases().join(format!("{deck}.txt"))).unwrap()
}

type Logs = BTreeMap<&'static str, Result<BTreeMap<String, f64>, String>>;

fn logs_of(edit: impl Fn(&str, String) -> String) -> Logs {
    DECKS.iter().map(|deck| (*deck, parse_log(&edit(deck, log_text(deck))))).collect()
}

fn logs() -> Logs {
    logs_of(|_, text| text)
}

fn figure(name: &str) -> &'static Figure {
    FIGURES.iter().find(|f| f.name == name).unwrap()
}

// ----------------------------------------------------------------------------
// Logs
// ----------------------------------------------------------------------------

#[test]
fn every_figure_read_in_ps() {
    let logs = logs();
    for figure in &FIGURES {
        let value = deck_value(&logs, figure).unwrap();
        assert!(value > 40.0 && value < 1200.0, "{}: {value}", figure.name);
    }
    assert!((deck_value(&logs, figure("cq_rise_up_300f")).unwrap() - 1138.315).abs() < 1e-6);
    assert!((deck_value(&logs, figure("hold_fall_d_fall")).unwrap() - 185.498).abs() < 1e-6);
}

#[test]
fn figures_after_the_last_figures_line() {
    let text = log_text("detff_constraints").replacen("\nfigures\n", "\nfigures\nhold_rise_d_rise = 5.0\nfigures\n", 1);
    let figures = parse_log(&text).unwrap();
    assert_eq!(figures.get("hold_rise_d_rise"), Some(&221.7285));
    assert!(figures.contains_key("pulse_low_d0"));
}

#[test]
fn missing_figure_fails() {
    let logs = logs_of(|deck, text| if deck == "detff_capture" { text.replace("cq_fall_up_300f = 1.091417e-09\n", "") } else { text });
    let error = deck_value(&logs, figure("cq_fall_up_300f")).unwrap_err();
    assert!(error.contains("no figure cq_fall_up_300f"), "{error}");
    let row = compare("cq_fall_up_300f", Err(error), Ok(1091.4), String::new());
    assert!(!row.passed && row.second == Some(1091.4) && row.liberty.is_none());

    let without = log_text("detff_windows").replace("\nfigures\n", "\n");
    assert!(parse_log(&without).unwrap_err().contains("no line \"figures\""));
}

#[test]
fn garbled_logs_fail() {
    let text = log_text("detff_capture");
    for (from, to) in [
        ("cq_rise_up_1f = 3.107837e-10", "cq_rise_up_1f = 3.107837e-1x"),
        ("cq_rise_up_1f = 3.107837e-10", "cq_rise_up_1f = "),
        ("cq_rise_up_1f = 3.107837e-10", "cq_rise_up_1f = 3.1e-10 3.2e-10"),
        ("cq_rise_up_1f = 3.107837e-10", "cq_rise_up_1f 3.107837e-10"),
        ("cq_rise_up_1f = 3.107837e-10", "cq_rise_up_1f = nan"),
        ("cq_rise_up_1f = 3.107837e-10", "cq rise_up_1f = 3.107837e-10"),
        ("cq_fall_down_1f = 2.351096e-10", "cq_rise_up_1f = 2.351096e-10"),
        ("capture_1f = 1.000000e+00", "Error: no such vector cq_rise_up_1f"),
        ("TEMP = 25.000000", "TEMP = 125.000000"),
        ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""),
    ] {
        assert_eq!(text.matches(from).count(), 1, "{from}");
        let garbled = text.replacen(from, to, 1);
        assert!(parse_log(&garbled).is_err(), "{to}");
    }
    assert!(parse_log("").is_err());

    // a failure before the figures
    let failed = text.replacen("\nfigures\n", "\nError: measure  t_rise_up_1f  (TRIG) : out of interval\nfigures\n", 1);
    assert!(parse_log(&failed).unwrap_err().contains("out of interval"));
    let stopped = text.replacen("\nfigures\n", "\ndoAnalyses: TRAN:  Timestep too small\nfigures\n", 1);
    assert!(parse_log(&stopped).unwrap_err().contains("too small"));
    let logs = logs_of(|deck, text| if deck == "detff_windows" { text.replace("window_rise = 1.316600e-10", "window_rise = 1.3166e-10e") } else { text });
    assert!(deck_value(&logs, figure("window_rise")).unwrap_err().contains("unparsed line"));
    assert!(deck_value(&logs, figure("write_s_rise_1")).is_err());
}

#[test]
fn absent_log_fails() {
    let error = detff::read_log(&cases().join("absent"), "detff_capture", &spice()).unwrap_err();
    assert!(error.contains("detff_capture/typ_1p20V_25C/ngspice.log"), "{error}");
}

fn spice() -> String {
    spice_of_cdl(&std::fs::read_to_string(cases().join("be_detff_1.cdl")).unwrap()).unwrap()
}

#[test]
fn cdl_devices_become_calls() {
    let spice = spice();
    assert!(spice.contains("\nXMNO Q CLK VSS VSS sg13_lv_nmos"), "{spice}");
    assert!(spice.contains("*.PININFO") && spice.contains(".SUBCKT be_detff_1 Q CLK D VDD VSS"));
    assert!(spice_of_cdl(".SUBCKT be_detff_1 Q CLK D VDD VSS\n.ENDS\n").is_err());
}

#[test]
fn circuits_compared_but_for_comments_case_and_spacing() {
    let spice = spice();
    let respaced = spice.replace("XMNO Q CLK", "xmno  q clk").replace("* Stand-in", "* Another comment");
    assert!(detff::same_circuit(&spice, &respaced));
    assert!(!detff::same_circuit(&spice, &spice.replace("w=740.00n", "w=640.00n")));
    assert!(!detff::same_circuit(&spice, &spice.replace("Q CLK VSS VSS", "Q D VSS VSS")));
    assert!(!detff::same_circuit(&spice, &spice.replace(".ENDS\n", "")));
}

// ----------------------------------------------------------------------------
// Tolerance, just past each side
// ----------------------------------------------------------------------------

#[test]
fn floor_of_five_ps() {
    let deck = deck_value(&logs(), figure("write_s_rise_1")).unwrap();
    for (second, passes) in [(deck + 4.99, true), (deck + 5.01, false), (deck - 4.99, true), (deck - 5.01, false)] {
        assert_eq!(compare("write_s_rise_1", Ok(deck), Ok(second), String::new()).passed, passes, "{second}");
    }
}

#[test]
fn share_of_five_percent() {
    let deck = deck_value(&logs(), figure("cq_rise_up_300f")).unwrap();
    let bound = 0.05 * deck;
    for (second, passes) in [(deck + bound - 0.01, true), (deck + bound + 0.01, false), (deck - bound + 0.01, true), (deck - bound - 0.01, false)] {
        assert_eq!(compare("cq_rise_up_300f", Ok(deck), Ok(second), String::new()).passed, passes, "{second}");
    }
    assert!(!compare("cq_rise_up_300f", Ok(deck), Ok(deck / 2.0), String::new()).passed);
    assert!(!compare("cq_rise_up_300f", Ok(deck), Err("no waveform".to_string()), String::new()).passed);
}

// ----------------------------------------------------------------------------
// Swapped edges and directions
// ----------------------------------------------------------------------------

/// The figures of the other CLK edge, of the other Q or D direction, and
/// of both: the first edge word and the last direction word exchanged.
fn partners(name: &str) -> Vec<String> {
    let other = |word: &str| -> Option<&'static str> {
        let pairs = [("rise", "fall"), ("high", "low"), ("up", "down"), ("1", "0"), ("d1", "d0")];
        pairs.iter().find_map(|(a, b)| if word == *a { Some(*b) } else if word == *b { Some(*a) } else { None })
    };
    let words: Vec<&str> = name.split('_').collect();
    let edge = words.iter().position(|w| ["rise", "fall", "high", "low"].contains(w));
    let direction = (0..words.len()).rev().find(|k| Some(*k) != edge && other(words[*k]).is_some());
    let with = |changed: &[usize]| -> String {
        words.iter().enumerate().map(|(k, w)| if changed.contains(&k) { other(w).unwrap() } else { w }).collect::<Vec<_>>().join("_")
    };
    match (edge, direction) {
        (Some(e), Some(d)) => vec![with(&[e]), with(&[d]), with(&[e, d])],
        (Some(e), None) => vec![with(&[e])],
        (None, Some(d)) => vec![with(&[d])],
        (None, None) => Vec::new(),
    }
}

/// The deck's figure under another figure's name.
fn exchanged(name: &str, other: &str) -> Logs {
    logs_of(|_, text| {
        text.lines()
            .map(|line| match line.split_once(" = ") {
                Some((n, value)) if n == name => format!("{other} = {value}"),
                Some((n, value)) if n == other => format!("{name} = {value}"),
                _ => line.to_string(),
            })
            .collect::<Vec<_>>()
            .join("\n")
    })
}

#[test]
fn partners_by_edge_and_direction() {
    assert_eq!(partners("hold_fall_d_rise"), ["hold_rise_d_rise", "hold_fall_d_fall", "hold_rise_d_fall"]);
    assert_eq!(partners("cq_rise_up_300f"), ["cq_fall_up_300f", "cq_rise_down_300f", "cq_fall_down_300f"]);
    assert_eq!(partners("pulse_low_d0"), ["pulse_high_d0", "pulse_low_d1", "pulse_high_d1"]);
    assert_eq!(partners("write_s_rise_1"), ["write_s_fall_1", "write_s_rise_0", "write_s_fall_0"]);
    assert_eq!(partners("window_fall"), ["window_rise"]);
}

#[test]
fn swapped_figure_fails_where_the_two_differ() {
    let logs = logs();
    let mut caught = Vec::new();
    for figure in &FIGURES {
        let own = deck_value(&logs, figure).unwrap();
        for other in partners(figure.name) {
            let swapped = exchanged(figure.name, &other);
            let given = deck_value(&swapped, figure).unwrap();
            assert!(given != own, "{} and {other}", figure.name);
            let row = compare(figure.name, Ok(given), Ok(own), String::new());
            let bound = 5.0_f64.max(0.05 * given.abs());
            assert_eq!(row.passed, (given - own).abs() <= bound, "{} given {other}", figure.name);
            if !row.passed {
                caught.push(format!("{} {other}", figure.name));
            }
        }
    }
    for pair in [
        "cq_rise_up_1f cq_fall_up_1f",
        "cq_rise_up_1f cq_rise_down_1f",
        "cq_fall_down_1f cq_fall_up_1f",
        "cq_rise_up_300f cq_rise_down_300f",
        "cq_fall_down_300f cq_fall_up_300f",
        "write_x_fall_0 write_x_fall_1",
        "write_s_rise_1 write_s_rise_0",
        "hold_rise_d_rise hold_fall_d_rise",
        "hold_fall_d_fall hold_rise_d_fall",
        "pulse_low_d0 pulse_high_d0",
        "pulse_low_d0 pulse_low_d1",
    ] {
        assert!(caught.iter().any(|c| c == pair), "{pair} not caught: {caught:?}");
    }
}

// ----------------------------------------------------------------------------
// Runs that cannot be judged
// ----------------------------------------------------------------------------

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("detff").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    let kit = folder.join("pdk/ihp-sg13g2/libs.tech/ngspice");
    std::fs::create_dir_all(kit.join("models")).unwrap();
    std::fs::write(kit.join("models/cornerMOSlv.lib"), "").unwrap();
    std::fs::write(kit.join(".spiceinit"), "").unwrap();
    folder
}

/// A bench folder of the case logs, one edited, each beside the netlist
/// of the stand-in CDL.
fn bench(folder: &Path, edit: impl Fn(&str, String) -> String) -> PathBuf {
    let bench = folder.join("bench");
    for deck in DECKS {
        let path = detff::log_path(&bench, deck);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path.with_file_name("be_detff_1.spice"), spice()).unwrap();
        std::fs::write(path, edit(deck, log_text(deck))).unwrap();
    }
    bench
}

fn second(folder: &Path, netlist: &Path, bench: &Path, ngspice: &str) -> (Option<i32>, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_second"))
        .arg("detff")
        .arg("--netlist")
        .arg(netlist)
        .arg("--bench")
        .arg(bench)
        .arg("--out")
        .arg(folder.join("out"))
        .arg("--ngspice")
        .arg(cases().join("..").join(ngspice))
        .env("PDK_ROOT", folder.join("pdk"))
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.code(), text)
}

#[test]
fn failing_ngspice_fails() {
    let folder = scratch("fails");
    let bench = bench(&folder, |_, text| text);
    let (code, text) = second(&folder, &cases().join("be_detff_1.cdl"), &bench, "ngspice_fails.sh");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("ngspice ended early") && text.contains("0 passed, 20 failed"), "{text}");
    assert!(text.contains("1138.315"), "{text}");
}

#[test]
fn silent_ngspice_fails() {
    let folder = scratch("silent");
    let bench = bench(&folder, |_, text| text);
    let (code, text) = second(&folder, &cases().join("be_detff_1.cdl"), &bench, "ngspice_silent.sh");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("no waveform") && text.contains("0 passed, 20 failed"), "{text}");
}

#[test]
fn missing_and_garbled_logs_fail_their_rows() {
    let folder = scratch("logs");
    let bench = bench(&folder, |deck, text| match deck {
        "detff_capture" => text.replace("cq_rise_down_1f = 2.822300e-10\n", ""),
        "detff_windows" => text.replace("window_fall = 1.318100e-10", "window_fall = 1.3181OOe-10"),
        _ => text,
    });
    std::fs::remove_file(detff::log_path(&bench, "detff_constraints")).unwrap();
    let (code, text) = second(&folder, &cases().join("be_detff_1.cdl"), &bench, "ngspice_fails.sh");
    assert_eq!(code, Some(1), "{text}");
    let row = |name: &str| text.lines().find(|line| line.starts_with(&format!("{name} "))).unwrap_or_else(|| panic!("{name}: {text}")).to_string();
    assert!(row("cq_rise_down_1f").contains("no figure cq_rise_down_1f"), "{text}");
    assert!(row("window_rise").contains("unparsed line"), "{text}");
    assert!(row("pulse_low_d0").contains("ngspice.log"), "{text}");
}

#[test]
fn log_of_another_netlist_fails() {
    let folder = scratch("another");
    let bench = bench(&folder, |_, text| text);
    let used = detff::log_path(&bench, "detff_windows").with_file_name("be_detff_1.spice");
    std::fs::write(&used, spice().replace("w=740.00n", "w=640.00n")).unwrap();
    let (code, text) = second(&folder, &cases().join("be_detff_1.cdl"), &bench, "ngspice_fails.sh");
    assert_eq!(code, Some(1), "{text}");
    let row = text.lines().find(|line| line.starts_with("window_rise ")).unwrap().to_string();
    assert!(row.contains("another netlist"), "{text}");
    let row = text.lines().find(|line| line.starts_with("cq_rise_up_1f ")).unwrap().to_string();
    assert!(row.contains("310.784") && !row.contains("another netlist"), "{text}");
}

#[test]
fn missing_netlist_fails() {
    let folder = scratch("no_netlist");
    let bench = bench(&folder, |_, text| text);
    let (code, text) = second(&folder, &cases().join("absent.cdl"), &bench, "ngspice_fails.sh");
    assert_eq!(code, Some(2), "{text}");
    assert!(text.contains("not found"), "{text}");
}
