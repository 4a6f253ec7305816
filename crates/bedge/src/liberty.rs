// ============================================================================
// liberty.rs : the liberty command, Liberty from raw measurements
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};

use layout::CellSource;
use tech::{Kit, Rules};
use views::measurements;

use crate::options::Options;

pub const USAGE: &str = "usage: bedge liberty (CELL... | --all) --corner NAME [--build DIR] [--rules FILE] [--kit NAME]";
pub const OPTIONS: &[&str] = &["--all", "--corner", "--build", "--rules", "--kit"];

/// Where the characteriser leaves a cell's measurements at a corner.
pub fn measurements_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("char").join(corner).join(format!("{cell}.csv"))
}

pub fn path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("lib").join(corner).join(format!("{cell}.lib"))
}

/// Removes a cell's Liberty at a corner; one that is not there is no error.
pub fn remove(build: &Path, corner: &str, cell: &str) -> Result<(), String> {
    let path = path(build, corner, cell);
    match fs::remove_file(&path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => Err(format!("{}: {error}", path.display())),
        _ => Ok(()),
    }
}

pub fn run(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, OPTIONS, USAGE)?;
    let corner = options.corner.clone().ok_or(format!("liberty needs --corner NAME\n{USAGE}"))?;
    let sources = options.select(USAGE)?;

    // kit facts and the rule table, for the drawn area
    let kit = Kit::from_env(&options.kit).map_err(|e| e.to_string())?;
    let rules = Rules::load(&options.rules).map_err(|e| e.to_string())?;
    rules.trace(&kit).map_err(|e| e.to_string())?;

    let mut failed = Vec::new();
    for source in &sources {
        match save(source, &corner, &kit, &rules, &options.build) {
            Ok(path) => println!("{:<16} {}", source.name, path.display()),
            Err(message) => {
                eprintln!("{message}");
                failed.push(source.name.clone());
            }
        }
    }
    println!("wrote the Liberty of {} of {} cells at {corner}", sources.len() - failed.len(), sources.len());
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("failed: {}", failed.join(" ")))
    }
}

/// Writes one cell's Liberty at the corner; a cell that fails writes
/// nothing and loses the file of an earlier run.
pub fn save(source: &CellSource, corner: &str, kit: &Kit, rules: &Rules, build: &Path) -> Result<PathBuf, String> {
    let cell = &source.name;
    remove(build, corner, cell)?;
    let measured = measurements::read(&measurements_path(build, corner, cell))?;
    if measured.meta.corner != corner {
        return Err(format!("{}: measurements of corner {}, not {corner}", measured.origin, measured.meta.corner));
    }

    let drawn = layout::generate(source, kit, rules).map_err(|e| e.to_string())?;
    let area_um2 = drawn.width as f64 * drawn.height as f64 / 1e6;
    let text = views::liberty::write(source, area_um2, &measured)?;

    let path = path(build, corner, cell);
    let folder = path.parent().expect("a file in the lib folder");
    fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    views::write_atomic(&path, text.as_bytes()).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(path)
}
