// ============================================================================
// library.rs : the liberty, verilog and merge commands on a build folder
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};
use std::process;
use std::sync::atomic::{AtomicUsize, Ordering};

use gds21::GdsLibrary;
use layout::expr;
use layout::{CellSource, Direction, Function};
use tech::{Kit, Rules};
use views::measurements::{Quantity, CONSTRAINT_SLEWS, FIRST_LINE, HEADER, LOADS, SLEWS};

const TYPICAL: &str = "typ_1p20V_25C";
const SLOW: &str = "slow_1p08V_125C";

fn rules_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2_rules.toml")
}

/// A build folder under the temporary folder, removed on drop.
struct Build {
    path: PathBuf,
}

impl Build {
    fn new(name: &str) -> Build {
        static COUNT: AtomicUsize = AtomicUsize::new(0);
        let number = COUNT.fetch_add(1, Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("bedge-views-{}-{number}-{name}", process::id()));
        let _ = fs::remove_dir_all(&path);
        fs::create_dir_all(&path).unwrap();
        Build { path }
    }

    fn arg(&self) -> String {
        self.path.display().to_string()
    }

    fn read(&self, relative: &str) -> String {
        let path = self.path.join(relative);
        fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    fn draw(&self) {
        let kit = Kit::from_env(tech::KIT_NAME).unwrap_or_else(|e| panic!("{e}"));
        let rules = Rules::load(&rules_path()).unwrap_or_else(|e| panic!("{e}"));
        for source in cells::all() {
            bedge::draw::draw(&source, &kit, &rules, &self.path).unwrap();
        }
    }

    /// Synthetic measurements of every cell at a corner.
    fn measure(&self, corner: &str, vdd: f64, temp: f64) {
        for source in cells::all() {
            let path = bedge::liberty::measurements_path(&self.path, corner, &source.name);
            fs::create_dir_all(path.parent().unwrap()).unwrap();
            fs::write(&path, measurements(&source, corner, vdd, temp)).unwrap();
        }
    }
}

impl Drop for Build {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.path);
    }
}

fn strings(args: &[&str]) -> Vec<String> {
    args.iter().map(|a| a.to_string()).collect()
}

// ----------------------------------------------------------------------------
// Synthetic measurements
// ----------------------------------------------------------------------------

/// Every value differs by quantity, arc and point; arc k has
/// cell_rise = 0.0312 (1 + k/8) + 0.41 slew + 2.3 load and
/// cell_fall = 0.0268 (1 + k/8) + 0.37 slew + 1.9 load.
fn value(quantity: Quantity, arc: usize, slew: f64, load: f64) -> f64 {
    let (base, per_slew, per_load) = match quantity {
        Quantity::CellRise       => (0.0312, 0.41, 2.3),
        Quantity::RiseTransition => (0.0173, 0.83, 3.7),
        Quantity::CellFall       => (0.0268, 0.37, 1.9),
        Quantity::FallTransition => (0.0141, 0.79, 2.9),
        Quantity::RiseEnergy     => (0.00431, 0.0011, 0.0023),
        Quantity::FallEnergy     => (0.00397, 0.0013, 0.0019),
    };
    base * (1.0 + 0.125 * arc as f64) + per_slew * slew + per_load * load
}

fn measurements(source: &CellSource, corner: &str, vdd: f64, temp: f64) -> String {
    let cell = &source.name;
    let inputs: Vec<&str> = source.ports.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.as_str()).collect();
    let mut lines = vec![FIRST_LINE.to_string(), HEADER.to_string()];
    for (key, value) in [
        ("cell", cell.clone()),
        ("corner", corner.to_string()),
        ("process", "tt".to_string()),
        ("vdd", vdd.to_string()),
        ("temp", temp.to_string()),
        ("netlist", format!("build/extracted/{cell}.spice")),
        ("jobs", "1".to_string()),
        ("cpu_seconds", "1.5".to_string()),
    ] {
        lines.push(format!("meta,{key},,,,,,{value}"));
    }

    let mut arc = 0;
    let mut states = inputs.clone();
    for function in &source.functions {
        match function {
            Function::Comb { output, expr } => {
                let function = expr::parse(expr).unwrap();
                for input in &inputs {
                    let Some(sense) = views::liberty::function_sense(&function, input, &inputs) else { continue };
                    for quantity in Quantity::ALL {
                        for slew in SLEWS {
                            for load in LOADS {
                                let value = value(quantity, arc, slew, load);
                                lines.push(format!("{},{output},{input},,{},{slew},{load},{value}", quantity.name(), sense.name()));
                            }
                        }
                    }
                    arc += 1;
                }
            }
            Function::DoubleEdge { output, clock, data } => {
                flop_rows(&mut lines, output, clock, data);
                states.push(output);
            }
        }
    }
    for input in &inputs {
        lines.push(format!("capacitance_rise,{input},,,,,,0.0021"));
        lines.push(format!("capacitance_fall,{input},,,,,,0.0023"));
    }
    for state in 0..1u32 << states.len() {
        let when: Vec<String> =
            states.iter().enumerate().map(|(k, name)| if state >> k & 1 == 1 { name.to_string() } else { format!("!{name}") }).collect();
        lines.push(format!("leakage,,,{},,,,{}", when.join("&"), 100 + state));
    }
    lines.join("\n") + "\n"
}

/// A double-edge flop's rows: both clock edges' tables, setup and hold of
/// both data edges at both clock edges, pulse widths, clock energies and
/// data energies.
fn flop_rows(lines: &mut Vec<String>, output: &str, clock: &str, data: &str) {
    for (k, sense) in ["rising_edge", "falling_edge"].into_iter().enumerate() {
        for quantity in Quantity::ALL {
            for slew in SLEWS {
                for load in LOADS {
                    let value = value(quantity, k, slew, load);
                    lines.push(format!("{},{output},{clock},,{sense},{slew},{load},{value}", quantity.name()));
                }
            }
        }
        for (check, base) in [("setup", 0.047), ("hold", -0.038)] {
            for edge in ["rise", "fall"] {
                for data_slew in CONSTRAINT_SLEWS {
                    for clock_slew in CONSTRAINT_SLEWS {
                        let value = base + 0.1 * data_slew - 0.05 * clock_slew + 0.003 * k as f64;
                        lines.push(format!("{check}_{edge},{data},{clock},,{sense},{data_slew},{clock_slew},{value}"));
                    }
                }
            }
        }
    }
    for phase in ["high", "low"] {
        for slew in CONSTRAINT_SLEWS {
            lines.push(format!("min_pulse_width_{phase},{clock},,,,{slew},,{}", 0.09 + slew));
        }
    }
    for when in [format!("!{data}&!{output}"), format!("{data}&{output}")] {
        for edge in ["rise", "fall"] {
            for slew in SLEWS {
                lines.push(format!("input_energy_{edge},{clock},,{when},,{slew},,{}", 0.008 + 0.001 * slew));
            }
        }
    }
    for when in [format!("!{clock}&!{output}"), format!("!{clock}&{output}"), format!("{clock}&!{output}"), format!("{clock}&{output}")] {
        for edge in ["rise", "fall"] {
            for slew in SLEWS {
                lines.push(format!("input_energy_{edge},{data},,{when},,{slew},,{}", 0.012 + 0.001 * slew));
            }
        }
    }
}

fn liberty(build: &Build, corner: &str) -> Result<(), String> {
    let rules = rules_path().display().to_string();
    bedge::liberty::run(&strings(&["--all", "--corner", corner, "--build", &build.arg(), "--rules", &rules]))
}

// ----------------------------------------------------------------------------
// Runs that succeed
// ----------------------------------------------------------------------------

#[test]
fn every_view_from_drawn_cells_and_measurements() {
    let build = complete("all");
    bedge::merge::run(&strings(&["--build", &build.arg()])).unwrap();

    for (file, first_line) in [
        ("views/bedge.lef", "# Generated by bedge merge; do not edit."),
        ("views/bedge_typ_1p20V_25C.lib", "/* Generated by bedge merge; do not edit. */"),
        ("views/bedge_slow_1p08V_125C.lib", "/* Generated by bedge merge; do not edit. */"),
        ("views/bedge.v", "// Generated by bedge merge; do not edit."),
        ("views/bedge.cdl", "* Generated by bedge merge; do not edit."),
    ] {
        let text = build.read(file);
        assert_eq!(text.lines().next(), Some(first_line), "{file}");
        for source in cells::all() {
            assert!(text.contains(&source.name), "{file} lacks {}", source.name);
        }
    }
    assert!(build.path.join("views/bedge.gds").is_file());
    assert_eq!(fs::read_dir(build.path.join("views")).unwrap().count(), 6);
}

#[test]
fn merged_gds_holds_each_drawn_cell_once_with_its_shapes() {
    let build = Build::new("gds");
    build.draw();
    let names: Vec<String> = cells::all().into_iter().map(|c| c.name).collect();
    let merged = GdsLibrary::from_bytes(&bedge::merge::gds(&build.path, &names).unwrap()).unwrap();
    assert_eq!(merged.name, "bedge");

    let merged_names: Vec<&str> = merged.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(merged_names, names);
    for (structure, cell) in merged.structs.iter().zip(&names) {
        let own = GdsLibrary::open(build.path.join(format!("gds/{cell}.gds"))).unwrap();
        assert_eq!(own.structs.len(), 1);
        assert!(!structure.elems.is_empty(), "{cell} has no shapes");
        assert_eq!(structure.elems.len(), own.structs[0].elems.len(), "{cell}");
        assert_eq!(structure.elems, own.structs[0].elems, "{cell}");
    }
}

#[test]
fn area_is_the_lef_size() {
    let build = Build::new("area");
    build.draw();
    build.measure(TYPICAL, 1.2, 25.0);
    liberty(&build, TYPICAL).unwrap();

    for source in cells::all() {
        let cell = &source.name;
        let lef = build.read(&format!("lef/{cell}.lef"));
        let size: Vec<f64> = lef
            .lines()
            .find_map(|line| line.trim().strip_prefix("SIZE "))
            .unwrap()
            .split_whitespace()
            .filter_map(|word| word.parse().ok())
            .collect();
        let lib = build.read(&format!("lib/{TYPICAL}/{cell}.lib"));
        let area: f64 = lib.lines().find_map(|line| line.trim().strip_prefix("area : ")).unwrap().trim_end_matches(';').parse().unwrap();
        assert!((area - size[0] * size[1]).abs() < 1e-6, "{cell}: area {area}, LEF {size:?}");
    }
}

#[test]
fn path_delay_of_be_xor3_1_is_its_typical_table_point() {
    let build = Build::new("specify");
    build.measure(TYPICAL, 1.2, 25.0);
    bedge::verilog::run(&strings(&["be_xor3_1", "--build", &build.arg()])).unwrap();

    // first arc, A to X: 0.0312 + 0.41 x 0.0966 + 2.3 x 0.0234 and 0.0268 + 0.37 x 0.0966 + 1.9 x 0.0234
    let text = build.read("verilog/be_xor3_1.v");
    assert!(text.starts_with("// Generated by bedge verilog; do not edit.\n"), "{text}");
    assert!(text.contains("        (A => X) = (0.124626, 0.107002);\n"), "{text}");
}

// ----------------------------------------------------------------------------
// Refused runs, which write nothing
// ----------------------------------------------------------------------------

#[test]
fn liberty_without_measurements_fails_naming_the_file() {
    let build = Build::new("missing");
    let error = liberty(&build, TYPICAL).unwrap_err();
    assert!(error.starts_with("failed: ") && error.contains("be_xor3_1"), "{error}");
    assert!(!build.path.join("lib").join(TYPICAL).join("be_xor3_1.lib").exists());

    let xor3 = cells::all().into_iter().find(|c| c.name == "be_xor3_1").unwrap();
    let error = bedge::liberty::save(
        &xor3,
        TYPICAL,
        &Kit::from_env(tech::KIT_NAME).unwrap(),
        &Rules::load(&rules_path()).unwrap(),
        &build.path,
    )
    .unwrap_err();
    assert!(error.contains("char/typ_1p20V_25C/be_xor3_1.csv"), "{error}");
}

#[test]
fn liberty_of_garbled_or_foreign_measurements_writes_nothing() {
    let kit = Kit::from_env(tech::KIT_NAME).unwrap();
    let rules = Rules::load(&rules_path()).unwrap();
    let source = cells::all().into_iter().find(|c| c.name == "be_xor3_1").unwrap();

    let build = Build::new("garbled");
    let path = bedge::liberty::measurements_path(&build.path, TYPICAL, "be_xor3_1");
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    let good = measurements(&source, TYPICAL, 1.2, 25.0);

    let mut lines: Vec<&str> = good.lines().collect();
    lines.remove(20);
    fs::write(&path, lines.join("\n")).unwrap();
    let error = bedge::liberty::save(&source, TYPICAL, &kit, &rules, &build.path).unwrap_err();
    assert!(error.contains("be_xor3_1.csv:"), "{error}");
    assert!(error.contains("has no value at slew"), "{error}");

    fs::write(&path, good.replace("meta,corner,,,,,,typ_1p20V_25C", "meta,corner,,,,,,slow_1p08V_125C")).unwrap();
    let error = bedge::liberty::save(&source, TYPICAL, &kit, &rules, &build.path).unwrap_err();
    assert!(error.ends_with("measurements of corner slow_1p08V_125C, not typ_1p20V_25C"), "{error}");

    fs::write(&path, good.replace("meta,vdd,,,,,,1.2", "meta,vdd,,,,,,1.08")).unwrap();
    let error = bedge::liberty::save(&source, TYPICAL, &kit, &rules, &build.path).unwrap_err();
    assert!(error.contains("are not those of corner typ_1p20V_25C"), "{error}");

    assert!(!build.path.join("lib").exists());
}

#[test]
fn failed_liberty_or_char_leaves_no_earlier_liberty() {
    let kit = Kit::from_env(tech::KIT_NAME).unwrap();
    let rules = Rules::load(&rules_path()).unwrap();
    let source = cells::all().into_iter().find(|c| c.name == "be_xor3_1").unwrap();
    let build = Build::new("stale");
    build.measure(TYPICAL, 1.2, 25.0);
    let lib = bedge::liberty::path(&build.path, TYPICAL, "be_xor3_1");

    // liberty on garbled measurements
    bedge::liberty::save(&source, TYPICAL, &kit, &rules, &build.path).unwrap();
    assert!(lib.exists());
    let csv = bedge::liberty::measurements_path(&build.path, TYPICAL, "be_xor3_1");
    fs::write(&csv, "garbled\n").unwrap();
    assert!(bedge::liberty::save(&source, TYPICAL, &kit, &rules, &build.path).is_err());
    assert!(!lib.exists(), "{} outlived a failed liberty run", lib.display());

    // char without extracted netlists, which fails before any job
    fs::write(&lib, "library (stale) { }\n").unwrap();
    let other = bedge::liberty::path(&build.path, SLOW, "be_xor3_1");
    fs::create_dir_all(other.parent().unwrap()).unwrap();
    fs::write(&other, "library (other corner) { }\n").unwrap();
    assert!(bedge::char::run(&[source], TYPICAL, Some(1), &build.path).is_err());
    assert!(!lib.exists(), "{} outlived a failed char run", lib.display());
    assert!(other.exists(), "char at one corner removed the other corner's Liberty");
}

#[test]
fn verilog_without_typical_measurements_writes_nothing() {
    let build = Build::new("untimed");
    build.measure(SLOW, 1.08, 125.0);
    let error = bedge::verilog::run(&strings(&["--all", "--build", &build.arg()])).unwrap_err();
    assert!(error.starts_with("failed: "), "{error}");
    assert!(!build.path.join("verilog").exists());
}

#[test]
fn merge_with_a_view_missing_writes_nothing() {
    let build = Build::new("merge");
    build.draw();
    build.measure(TYPICAL, 1.2, 25.0);
    liberty(&build, TYPICAL).unwrap();
    bedge::verilog::run(&strings(&["--all", "--build", &build.arg()])).unwrap();

    let error = bedge::merge::run(&strings(&["--build", &build.arg()])).unwrap_err();
    assert!(error.contains("lib/slow_1p08V_125C/"), "{error}");
    assert!(!build.path.join("views").exists());

    let error = bedge::merge::run(&strings(&["be_xor3_1", "--build", &build.arg()])).unwrap_err();
    assert!(error.starts_with("merge takes every cell"), "{error}");
}

/// A build with every view that the merge reads.
fn complete(name: &str) -> Build {
    let build = Build::new(name);
    build.draw();
    build.measure(TYPICAL, 1.2, 25.0);
    build.measure(SLOW, 1.08, 125.0);
    liberty(&build, TYPICAL).unwrap();
    liberty(&build, SLOW).unwrap();
    bedge::verilog::run(&strings(&["--all", "--build", &build.arg()])).unwrap();
    build
}

#[test]
fn merge_without_a_cell_gds_fails_naming_it_and_writes_nothing() {
    let build = complete("no_gds");
    let last = cells::all().last().unwrap().name.clone();
    fs::remove_file(build.path.join(format!("gds/{last}.gds"))).unwrap();

    let error = bedge::merge::run(&strings(&["--build", &build.arg()])).unwrap_err();
    assert!(error.contains(&format!("gds/{last}.gds")), "{error}");
    assert!(!build.path.join("views").exists());
}

#[test]
fn merge_of_a_garbled_or_foreign_cell_gds_fails_naming_it() {
    let build = complete("bad_gds");
    let cells = cells::all();
    let first = &cells[0].name;
    let path = build.path.join(format!("gds/{first}.gds"));
    let bytes = fs::read(&path).unwrap();

    fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    let error = bedge::merge::run(&strings(&["--build", &build.arg()])).unwrap_err();
    assert!(error.contains(&format!("gds/{first}.gds: not a readable GDS")), "{error}");
    assert!(!build.path.join("views").exists());

    let other = &cells[1].name;
    fs::copy(build.path.join(format!("gds/{other}.gds")), &path).unwrap();
    let error = bedge::merge::run(&strings(&["--build", &build.arg()])).unwrap_err();
    assert!(error.ends_with(&format!("gds/{first}.gds: holds cell {other}, not {first}")), "{error}");
    assert!(!build.path.join("views").exists());
}

#[test]
fn merge_without_the_timed_model_writes_nothing() {
    let build = Build::new("untimed_merge");
    build.draw();
    build.measure(TYPICAL, 1.2, 25.0);
    build.measure(SLOW, 1.08, 125.0);
    liberty(&build, TYPICAL).unwrap();
    liberty(&build, SLOW).unwrap();

    let error = bedge::merge::run(&strings(&["--build", &build.arg()])).unwrap_err();
    let first = &cells::all()[0].name;
    assert!(error.contains(&format!("verilog/{first}.v")), "{error}");
    assert!(!build.path.join("views").exists());

    // a functional model without timing is refused as well
    std::fs::create_dir_all(build.path.join("verilog")).unwrap();
    for source in cells::all() {
        let untimed = views::verilog::write(&source).unwrap();
        std::fs::write(build.path.join(format!("verilog/{}.v", source.name)), untimed).unwrap();
    }
    let error = bedge::merge::run(&strings(&["--build", &build.arg()])).unwrap_err();
    assert!(error.contains("the first line is not '// Generated by bedge verilog"), "{error}");
    assert!(!build.path.join("views").exists());
}
