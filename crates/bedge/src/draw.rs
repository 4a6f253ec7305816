// ============================================================================
// draw.rs : cell sources to GDS, CDL and LEF
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};

use layout::{CellLayout, CellSource};
use tech::{Kit, Rules};

/// Views of one cell, made in memory before anything is written.
pub struct Drawn {
    pub layout: CellLayout,
    pub gds: Vec<u8>,
    pub cdl: String,
    pub lef: String,
}

pub fn make(source: &CellSource, kit: &Kit, rules: &Rules) -> Result<Drawn, String> {
    let name = &source.name;
    let layout = layout::generate(source, kit, rules).map_err(|e| e.to_string())?;
    let gds = views::gds::write(&layout, kit).map_err(|e| format!("{name}: gds: {e}"))?;
    let cdl = views::cdl::write(source);
    let lef = views::lef::write(&layout, source, kit).map_err(|e| format!("{name}: lef: {e}"))?;
    views::verilog::write(source).map_err(|e| format!("{name}: verilog: {e}"))?;
    Ok(Drawn { layout, gds, cdl, lef })
}

/// Paths of a cell's views under the build folder.
pub fn paths(build: &Path, cell: &str) -> [PathBuf; 3] {
    [
        build.join("gds").join(format!("{cell}.gds")),
        build.join("cdl").join(format!("{cell}.cdl")),
        build.join("lef").join(format!("{cell}.lef")),
    ]
}

/// Draws a cell and writes its three drawn views; a cell that fails writes
/// nothing. The Verilog model waits for the typical Liberty (bedge verilog),
/// but its function is checked here.
pub fn draw(source: &CellSource, kit: &Kit, rules: &Rules, build: &Path) -> Result<CellLayout, String> {
    let drawn = make(source, kit, rules)?;
    let paths = paths(build, &source.name);
    let contents: [&[u8]; 3] = [&drawn.gds, drawn.cdl.as_bytes(), drawn.lef.as_bytes()];
    for (path, bytes) in paths.iter().zip(contents) {
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        }
        views::write_atomic(path, bytes).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    Ok(drawn.layout)
}

/// Writes the CDL of a draft, whose layout is not placed yet; its function
/// is checked as for a drawn cell.
pub fn schematic(source: &CellSource, build: &Path) -> Result<PathBuf, String> {
    let name = &source.name;
    if !source.columns.is_empty() || !source.wires.is_empty() {
        return Err(format!("{name}: a draft has no placement or wires, which only a drawn cell checks"));
    }
    views::verilog::write(source).map_err(|e| format!("{name}: verilog: {e}"))?;
    let [_, path, _] = paths(build, name);
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    views::write_atomic(&path, views::cdl::write(source).as_bytes()).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(path)
}
