// ============================================================================
// sheet.rs : the sheet command, datasheet and layout picture
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};

use layout::CellSource;
use tech::{Kit, Rules};
use views::measurements::{self, Measurements};

use crate::liberty::measurements_path;
use crate::options::Options;

pub const USAGE: &str = "usage: bedge sheet (CELL... | --all) [--build DIR]";
pub const OPTIONS: &[&str] = &["--all", "--build"];

/// The two corners of every datasheet.
pub const TYPICAL: &str = "typ_1p20V_25C";
pub const SLOW:    &str = "slow_1p08V_125C";

/// The datasheet and its picture, in that order.
pub fn paths(build: &Path, cell: &str) -> [PathBuf; 2] {
    let folder = build.join("doc");
    [folder.join(format!("{cell}.md")), folder.join(format!("{cell}.svg"))]
}

pub fn run(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, OPTIONS, USAGE)?;
    let sources = options.select(USAGE)?;

    // the real kit and rule table, as bedge draw uses them
    let kit = Kit::from_env(&options.kit).map_err(|e| e.to_string())?;
    let rules = Rules::load(&options.rules).map_err(|e| e.to_string())?;
    rules.trace(&kit).map_err(|e| e.to_string())?;

    let mut failed = Vec::new();
    for source in &sources {
        match save(source, &kit, &rules, &options.build) {
            Ok(path) => println!("{:<16} {}", source.name, path.display()),
            Err(message) => {
                eprintln!("{message}");
                failed.push(source.name.clone());
            }
        }
    }
    println!("wrote the datasheets of {} of {} cells", sources.len() - failed.len(), sources.len());
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("failed: {}", failed.join(" ")))
    }
}

/// The datasheet's Markdown and SVG, made in memory.
pub fn make(source: &CellSource, kit: &Kit, rules: &Rules, build: &Path) -> Result<(String, String), String> {
    let layout = layout::generate(source, kit, rules).map_err(|e| e.to_string())?;
    let typical = read(build, TYPICAL, &source.name)?;
    let slow = read(build, SLOW, &source.name)?;
    let text = views::sheet::write(source, &layout, kit.site.width, &typical, &slow)?;
    Ok((text, views::svg::write(&layout)))
}

/// Writes one cell's datasheet and picture; a cell that fails writes nothing.
pub fn save(source: &CellSource, kit: &Kit, rules: &Rules, build: &Path) -> Result<PathBuf, String> {
    let (text, picture) = make(source, kit, rules, build)?;

    let [sheet, svg] = paths(build, &source.name);
    let folder = sheet.parent().expect("a file in the doc folder");
    fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    views::write_atomic(&svg, picture.as_bytes()).map_err(|e| format!("{}: {e}", svg.display()))?;
    if let Err(error) = views::write_atomic(&sheet, text.as_bytes()) {
        let _ = fs::remove_file(&svg);
        return Err(format!("{}: {error}", sheet.display()));
    }
    Ok(sheet)
}

fn read(build: &Path, corner: &str, cell: &str) -> Result<Measurements, String> {
    let measured = measurements::read(&measurements_path(build, corner, cell))?;
    if measured.meta.corner != corner {
        return Err(format!("{}: measurements of corner {}, not {corner}", measured.origin, measured.meta.corner));
    }
    Ok(measured)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::process;
    use std::sync::atomic::{AtomicUsize, Ordering};

    use views::measurements::{FIRST_LINE, HEADER, LOADS, SLEWS};

    const INPUTS: [&str; 3] = ["A", "B", "C"];

    /// A build folder under the temporary folder, removed on drop.
    struct Build {
        path: PathBuf,
    }

    impl Build {
        fn new(name: &str) -> Build {
            static COUNT: AtomicUsize = AtomicUsize::new(0);
            let number = COUNT.fetch_add(1, Ordering::Relaxed);
            let path = std::env::temp_dir().join(format!("bedge-sheet-{}-{number}-{name}", process::id()));
            let _ = fs::remove_dir_all(&path);
            Build { path }
        }

        fn put(&self, corner: &str, text: &str) -> PathBuf {
            let path = measurements_path(&self.path, corner, "be_xor3_1");
            fs::create_dir_all(path.parent().unwrap()).unwrap();
            fs::write(&path, text).unwrap();
            path
        }

        fn doc_files(&self) -> Vec<String> {
            let Ok(entries) = fs::read_dir(self.path.join("doc")) else { return Vec::new() };
            entries.map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect()
        }
    }

    impl Drop for Build {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.path);
        }
    }

    fn kit_and_rules() -> (Kit, Rules) {
        let kit = Kit::from_env(tech::KIT_NAME).unwrap();
        let rules = Rules::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2_rules.toml")).unwrap();
        (kit, rules)
    }

    fn xor3() -> CellSource {
        cells::all().into_iter().find(|c| c.name == "be_xor3_1").unwrap()
    }

    /// A complete measurement file of be_xor3_1 with made-up values.
    fn measurement_file(corner: &str, process: &str, vdd: f64, temp: f64) -> String {
        let mut lines = vec![FIRST_LINE.to_string(), HEADER.to_string()];
        for (key, value) in [
            ("cell", "be_xor3_1".to_string()),
            ("corner", corner.to_string()),
            ("process", process.to_string()),
            ("vdd", vdd.to_string()),
            ("temp", temp.to_string()),
            ("netlist", "build/extracted/be_xor3_1.spice".to_string()),
            ("jobs", "3".to_string()),
            ("cpu_seconds", "40.00".to_string()),
        ] {
            lines.push(format!("meta,{key},,,,,,{value}"));
        }
        for (input, when) in [("A", "!B&!C"), ("B", "!A&!C"), ("C", "!A&!B")] {
            for quantity in ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy"] {
                for slew in SLEWS {
                    for load in LOADS {
                        let value = 0.02 + 0.3 * slew + 2.0 * load;
                        lines.push(format!("{quantity},X,{input},{when},non_unate,{slew},{load},{value}"));
                    }
                }
            }
        }
        for input in INPUTS {
            lines.push(format!("capacitance_rise,{input},,,,,,0.0021"));
            lines.push(format!("capacitance_fall,{input},,,,,,0.0023"));
        }
        for state in 0..8 {
            let levels: Vec<String> =
                INPUTS.iter().enumerate().map(|(k, input)| if state >> (2 - k) & 1 == 1 { input.to_string() } else { format!("!{input}") }).collect();
            lines.push(format!("leakage,,,{},,,,{}", levels.join("&"), 150 + 10 * state));
        }
        lines.join("\n") + "\n"
    }

    fn typical() -> String {
        measurement_file(TYPICAL, "tt", 1.2, 25.0)
    }

    fn slow() -> String {
        measurement_file(SLOW, "ss", 1.08, 125.0)
    }

    #[test]
    fn writes_the_sheet_and_its_picture() {
        let (kit, rules) = kit_and_rules();
        let build = Build::new("both");
        build.put(TYPICAL, &typical());
        build.put(SLOW, &slow());

        let path = save(&xor3(), &kit, &rules, &build.path).unwrap();
        let [sheet, svg] = paths(&build.path, "be_xor3_1");
        assert_eq!(path, sheet);
        let text = fs::read_to_string(&sheet).unwrap();
        assert_eq!(text.lines().next(), Some(views::sheet::GENERATED));
        assert!(text.contains("\n![layout](be_xor3_1.svg)\n"), "{text}");
        // 0.02 + 0.3 x 0.0966 + 2 x 0.0234 = 0.09578 ns
        assert!(text.contains("\n| A to X | slow | rise | `!B&!C` | 95.8 |"), "{text}");
        // leakage 150 to 220 pW by tens: mean 185, largest 220 in A&B&C
        assert!(text.contains("\n| typical | 185.0 | 220.0 | `A&B&C` |\n"), "{text}");
        let picture = fs::read_to_string(&svg).unwrap();
        assert_eq!(picture.lines().next(), Some(views::svg::GENERATED));
    }

    #[test]
    fn missing_corner_fails_naming_the_file_and_writes_nothing() {
        let (kit, rules) = kit_and_rules();
        let build = Build::new("missing");
        build.put(TYPICAL, &typical());
        let absent = measurements_path(&build.path, SLOW, "be_xor3_1");

        let error = save(&xor3(), &kit, &rules, &build.path).unwrap_err();
        assert!(error.starts_with(&absent.display().to_string()), "{error}");
        assert!(build.doc_files().is_empty());
    }

    #[test]
    fn file_without_the_quoted_point_fails_and_writes_nothing() {
        let (kit, rules) = kit_and_rules();
        let build = Build::new("point");
        let full = typical();
        let kept: Vec<&str> = full.lines().filter(|l| !l.starts_with("cell_fall,X,B,!A&!C,non_unate,0.0966,0.3,")).collect();
        assert_eq!(kept.len(), full.lines().count() - 1);
        let path = build.put(TYPICAL, &(kept.join("\n") + "\n"));
        build.put(SLOW, &slow());

        let error = save(&xor3(), &kit, &rules, &build.path).unwrap_err();
        assert!(error.starts_with(&path.display().to_string()), "{error}");
        assert!(error.contains("cell_fall has no value at slew 0.0966 ns, load 0.3 pF"), "{error}");
        assert!(build.doc_files().is_empty());
    }

    #[test]
    fn file_of_the_other_corner_fails() {
        let (kit, rules) = kit_and_rules();
        let build = Build::new("swapped");
        build.put(TYPICAL, &typical());
        let path = build.put(SLOW, &typical());

        let error = save(&xor3(), &kit, &rules, &build.path).unwrap_err();
        assert_eq!(error, format!("{}: measurements of corner {TYPICAL}, not {SLOW}", path.display()));
        assert!(build.doc_files().is_empty());
    }

    #[test]
    fn options_other_than_all_and_build_are_refused() {
        let args = |list: &[&str]| list.iter().map(|a| a.to_string()).collect::<Vec<_>>();
        assert!(run(&args(&["be_xor3_1", "--corner", "typ_1p20V_25C"])).unwrap_err().starts_with("unknown option --corner"));
        assert!(run(&args(&[])).unwrap_err().starts_with("no cell named"));
    }
}
