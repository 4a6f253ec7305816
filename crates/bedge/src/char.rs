// ============================================================================
// char.rs : the char command, raw measurements of cells at a corner
// ============================================================================

use std::path::{Path, PathBuf};
use std::time::Instant;

use charz::{Corner, Setup};
use layout::CellSource;

/// Limits file whose [[corner]] tables name the corners.
pub const LIMITS: &str = "signoff/central.limits.toml";

pub fn run(sources: &[CellSource], corner: &str, jobs: Option<usize>, build: &Path) -> Result<(), String> {
    // a Liberty from older measurements must not outlive a failed run, where merge would take it
    for source in sources {
        crate::liberty::remove(build, corner, &source.name)?;
    }

    let corner = Corner::load(Path::new(LIMITS), corner)?;
    let pdk_root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set; it names the folder that holds the kit")?;
    let workers = match jobs {
        Some(count) => count,
        None => std::thread::available_parallelism().map_err(|e| format!("counting cores: {e}"))?.get(),
    };
    let setup = Setup {
        corner,
        pdk_root: PathBuf::from(pdk_root),
        build: build.to_path_buf(),
        workers,
        ngspice: PathBuf::from("ngspice"),
    };

    let start = Instant::now();
    let summaries = charz::characterise(sources, &setup)?;
    let wall = start.elapsed().as_secs_f64();

    for summary in &summaries {
        println!(
            "{:<16} {:<16} {:>4} jobs  {:>8.1} s CPU  {}",
            summary.cell,
            setup.corner.name,
            summary.jobs,
            summary.cpu_seconds,
            summary.csv.display()
        );
    }
    let jobs: usize = summaries.iter().map(|s| s.jobs).sum();
    let cpu = summaries.iter().fold(0.0, |sum, s| sum + s.cpu_seconds);
    let cells = match summaries.len() {
        1 => "1 cell".to_string(),
        count => format!("{count} cells"),
    };
    println!(
        "characterised {cells} at {} on {workers} workers: {jobs} jobs, {cpu:.1} s CPU, {wall:.1} s wall",
        setup.corner.name
    );
    Ok(())
}
