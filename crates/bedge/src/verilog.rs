// ============================================================================
// verilog.rs : the verilog command, models with path delays
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};

use layout::CellSource;
use views::measurements;

use crate::liberty::measurements_path;
use crate::options::Options;

pub const USAGE: &str = "usage: bedge verilog (CELL... | --all) [--build DIR]";
pub const OPTIONS: &[&str] = &["--all", "--build"];

/// The corner whose tables give the path delays.
pub const TYPICAL: &str = "typ_1p20V_25C";

pub fn path(build: &Path, cell: &str) -> PathBuf {
    build.join("verilog").join(format!("{cell}.v"))
}

pub fn run(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, OPTIONS, USAGE)?;
    let sources = options.select(USAGE)?;

    let mut failed = Vec::new();
    for source in &sources {
        match save(source, &options.build) {
            Ok(path) => println!("{:<16} {}", source.name, path.display()),
            Err(message) => {
                eprintln!("{message}");
                failed.push(source.name.clone());
            }
        }
    }
    println!("wrote the Verilog of {} of {} cells", sources.len() - failed.len(), sources.len());
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("failed: {}", failed.join(" ")))
    }
}

/// The delays come from the typical measurements, which the typical Liberty
/// carries unchanged, so each is the number of that Liberty's table.
pub fn save(source: &CellSource, build: &Path) -> Result<PathBuf, String> {
    let measured = measurements::read(&measurements_path(build, TYPICAL, &source.name))?;
    if measured.meta.corner != TYPICAL {
        return Err(format!("{}: measurements of corner {}, not {TYPICAL}", measured.origin, measured.meta.corner));
    }
    let text = views::verilog::write_timed(source, &measured)?;

    let path = path(build, &source.name);
    let folder = path.parent().expect("a file in the verilog folder");
    fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    views::write_atomic(&path, text.as_bytes()).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(path)
}
