// ============================================================================
// merge.rs : the merge command, library views of every cell
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};

use views::gds::CellGds;
use views::{generated, GENERATED};

use crate::options::Options;

pub const USAGE: &str = "usage: bedge merge [--build DIR]";
pub const OPTIONS: &[&str] = &["--build"];

/// The merged GDS, under BUILD/views.
pub const GDS: &str = "bedge.gds";

/// The corners that every build makes.
pub const CORNERS: [&str; 2] = ["typ_1p20V_25C", "slow_1p08V_125C"];

/// One cell's view: the cell, the file it came from and its text.
pub struct Part {
    pub cell: String,
    pub origin: String,
    pub text: String,
}

pub fn run(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, OPTIONS, USAGE)?;
    if !options.cells.is_empty() {
        return Err(format!("merge takes every cell of the library and no names\n{USAGE}"));
    }
    let build = &options.build;
    let names: Vec<String> = cells::all().into_iter().map(|c| c.name).collect();

    // every view in memory before anything is written
    let mut outputs: Vec<(PathBuf, Vec<u8>)> = Vec::new();
    let folder = build.join("views");
    outputs.push((folder.join("bedge.lef"), lef(&parts(&names, |cell| build.join("lef").join(format!("{cell}.lef")))?)?.into()));
    for corner in CORNERS {
        let files: Vec<(String, String)> = parts(&names, |cell| crate::liberty::path(build, corner, cell))?
            .into_iter()
            .map(|part| (part.origin, part.text))
            .collect();
        outputs.push((folder.join(format!("bedge_{corner}.lib")), views::liberty::merge(corner, &files)?.into()));
    }
    outputs.push((folder.join("bedge.v"), verilog(&parts(&names, |cell| crate::verilog::path(build, cell))?)?.into()));
    outputs.push((folder.join("bedge.cdl"), cdl(&parts(&names, |cell| build.join("cdl").join(format!("{cell}.cdl")))?)?.into()));
    outputs.push((folder.join(GDS), gds(build, &names)?));

    fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    for (path, bytes) in &outputs {
        views::write_atomic(path, bytes).map_err(|e| format!("{}: {e}", path.display()))?;
        println!("{}", path.display());
    }
    println!("merged {} cells", names.len());
    Ok(())
}

/// Every cell's structure as bedge draw wrote it, in one library.
pub fn gds(build: &Path, cells: &[String]) -> Result<Vec<u8>, String> {
    let mut files = Vec::new();
    for cell in cells {
        let [path, _, _] = crate::draw::paths(build, cell);
        let bytes = fs::read(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        files.push((cell.as_str(), path.display().to_string(), bytes));
    }
    let parts: Vec<CellGds> = files.iter().map(|(cell, origin, bytes)| CellGds { cell, origin, bytes }).collect();
    views::gds::merge(&parts)
}

fn parts(cells: &[String], path: impl Fn(&str) -> PathBuf) -> Result<Vec<Part>, String> {
    cells
        .iter()
        .map(|cell| {
            let path = path(cell);
            let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            Ok(Part { cell: cell.clone(), origin: path.display().to_string(), text })
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Views
// ----------------------------------------------------------------------------

/// One LEF of every cell's macro, under the header that every file shares.
pub fn lef(parts: &[Part]) -> Result<String, String> {
    let mut header: Option<(&str, &str)> = None;
    let mut macros = String::new();
    for part in parts {
        let (cell, origin) = (&part.cell, &part.origin);
        let body = body(part, &format!("# {GENERATED}"))?;
        let start = body.find("\nMACRO ").ok_or(format!("{origin}: no MACRO"))? + 1;
        let macro_text = body[start..].trim_end().strip_suffix("END LIBRARY").ok_or(format!("{origin}: does not end with END LIBRARY"))?;
        if !macro_text.starts_with(&format!("MACRO {cell}\n")) || !macro_text.ends_with(&format!("\nEND {cell}\n")) {
            return Err(format!("{origin}: expected the one macro {cell}"));
        }
        if macro_text.matches("\nMACRO ").count() > 0 {
            return Err(format!("{origin}: more than one macro"));
        }
        agree(&mut header, origin, &body[..start])?;
        macros += macro_text;
    }
    let (_, header) = header.ok_or("no cell to merge")?;
    Ok(format!("# {}\n{header}{macros}END LIBRARY\n", generated("merge")))
}

/// Every cell's subcircuit.
pub fn cdl(parts: &[Part]) -> Result<String, String> {
    let mut text = format!("* {}\n", generated("merge"));
    for part in parts {
        let (cell, origin) = (&part.cell, &part.origin);
        let body = body(part, &format!("* {GENERATED}"))?;
        let subcircuit = body.strip_prefix('\n').unwrap_or(body);
        if !subcircuit.starts_with(&format!(".SUBCKT {cell} ")) || !subcircuit.ends_with("\n.ENDS\n") {
            return Err(format!("{origin}: expected the one subcircuit {cell}"));
        }
        if subcircuit.matches(".SUBCKT ").count() != 1 {
            return Err(format!("{origin}: more than one subcircuit"));
        }
        text += &format!("\n{subcircuit}");
    }
    if parts.is_empty() {
        return Err("no cell to merge".to_string());
    }
    Ok(text)
}

/// Every cell's timed model under one timescale.
pub fn verilog(parts: &[Part]) -> Result<String, String> {
    let mut timescale: Option<(&str, &str)> = None;
    let mut modules = String::new();
    for part in parts {
        let (cell, origin) = (&part.cell, &part.origin);
        let body = body(part, &format!("// {}", generated("verilog")))?;
        let (first, model) = body.split_once('\n').ok_or(format!("{origin}: no model"))?;
        if !first.starts_with("`timescale ") {
            return Err(format!("{origin}: the second line is not a timescale"));
        }
        if !model.starts_with("`celldefine\n") || !model.ends_with("`endcelldefine\n") || !model.contains(&format!("\nmodule {cell} (")) {
            return Err(format!("{origin}: expected the one module {cell}"));
        }
        if model.matches("\nmodule ").count() != 1 || !model.contains("\n    specify\n") {
            return Err(format!("{origin}: expected one module with a specify block"));
        }
        agree(&mut timescale, origin, first)?;
        modules += &format!("\n{model}");
    }
    let (_, timescale) = timescale.ok_or("no cell to merge")?;
    Ok(format!("// {}\n{timescale}\n{modules}", generated("merge")))
}

/// The text after the generated first line.
fn body<'a>(part: &'a Part, first_line: &str) -> Result<&'a str, String> {
    part.text
        .strip_prefix(first_line)
        .and_then(|rest| rest.strip_prefix('\n'))
        .ok_or(format!("{}: the first line is not '{first_line}'", part.origin))
}

/// Keeps the first file's text of a shared part and refuses one that differs.
fn agree<'a>(first: &mut Option<(&'a str, &'a str)>, origin: &'a str, text: &'a str) -> Result<(), String> {
    match first {
        None => *first = Some((origin, text)),
        Some((_, expected)) if *expected == text => {}
        Some((other, _)) => return Err(format!("{origin}: the header differs from that of {other}")),
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn part(cell: &str, text: String) -> Part {
        Part { cell: cell.to_string(), origin: format!("{cell}.view"), text }
    }

    fn lef_of(cell: &str) -> Part {
        let text = format!(
            "# {GENERATED}\nVERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nMACRO {cell}\n    SIZE 1.92 BY 3.78 ;\n    PIN A\n    END A\nEND {cell}\nEND LIBRARY\n"
        );
        part(cell, text)
    }

    fn cdl_of(cell: &str) -> Part {
        part(cell, format!("* {GENERATED}\n\n.SUBCKT {cell} X A VDD VSS\n*.PININFO A:I X:O VDD:B VSS:B\nMN0 X A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n.ENDS\n"))
    }

    fn verilog_of(cell: &str) -> Part {
        let text = format!(
            "// {}\n`timescale 1ns/1ps\n`celldefine\n\nmodule {cell} (X, A);\n\n    output X;\n    input A;\n\n    assign X = ~A;\n\n    specify\n        (A => X) = (0.1, 0.2);\n    endspecify\n\nendmodule\n`endcelldefine\n",
            generated("verilog")
        );
        part(cell, text)
    }

    #[test]
    fn lef_has_one_header_and_every_macro() {
        let mut second = lef_of("be_b_1");
        second.text += "\n";
        let merged = lef(&[lef_of("be_a_1"), second]).unwrap();
        let expected = "# Generated by bedge merge; do not edit.\nVERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\n\
            MACRO be_a_1\n    SIZE 1.92 BY 3.78 ;\n    PIN A\n    END A\nEND be_a_1\n\
            MACRO be_b_1\n    SIZE 1.92 BY 3.78 ;\n    PIN A\n    END A\nEND be_b_1\nEND LIBRARY\n";
        assert_eq!(merged, expected);
    }

    #[test]
    fn lef_refuses_other_headers_cells_and_first_lines() {
        let mut other = lef_of("be_b_1");
        other.text = other.text.replace("VERSION 5.7", "VERSION 5.8");
        assert_eq!(lef(&[lef_of("be_a_1"), other]).unwrap_err(), "be_b_1.view: the header differs from that of be_a_1.view");

        let mut stale = lef_of("be_b_1");
        stale.cell = "be_c_1".to_string();
        assert!(lef(&[stale]).unwrap_err().contains("expected the one macro be_c_1"));

        let mut foreign = lef_of("be_a_1");
        foreign.text = foreign.text.replacen("# Generated by bedge draw", "# Generated elsewhere", 1);
        assert!(lef(&[foreign]).unwrap_err().contains("the first line is not"));

        let mut cut = lef_of("be_a_1");
        cut.text = cut.text.replace("END LIBRARY\n", "");
        assert!(lef(&[cut]).unwrap_err().contains("END LIBRARY"));

        assert_eq!(lef(&[]).unwrap_err(), "no cell to merge");
    }

    #[test]
    fn cdl_holds_every_subcircuit() {
        let merged = cdl(&[cdl_of("be_a_1"), cdl_of("be_b_1")]).unwrap();
        assert!(merged.starts_with("* Generated by bedge merge; do not edit.\n\n.SUBCKT be_a_1 X A VDD VSS\n"), "{merged}");
        assert_eq!(merged.matches(".SUBCKT ").count(), 2);
        assert_eq!(merged.matches(".ENDS\n").count(), 2);
        assert!(merged.ends_with(".ENDS\n\n.SUBCKT be_b_1 X A VDD VSS\n*.PININFO A:I X:O VDD:B VSS:B\nMN0 X A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n.ENDS\n"));
    }

    #[test]
    fn cdl_refuses_a_stale_or_cut_file() {
        let mut stale = cdl_of("be_b_1");
        stale.cell = "be_c_1".to_string();
        assert!(cdl(&[stale]).unwrap_err().contains("expected the one subcircuit be_c_1"));

        let mut cut = cdl_of("be_a_1");
        cut.text = cut.text.replace(".ENDS\n", "");
        assert!(cdl(&[cut]).is_err());
        assert_eq!(cdl(&[]).unwrap_err(), "no cell to merge");
    }

    #[test]
    fn verilog_holds_every_timed_module_under_one_timescale() {
        let merged = verilog(&[verilog_of("be_a_1"), verilog_of("be_b_1")]).unwrap();
        assert!(merged.starts_with("// Generated by bedge merge; do not edit.\n`timescale 1ns/1ps\n\n`celldefine\n\nmodule be_a_1 (X, A);\n"), "{merged}");
        assert_eq!(merged.matches("`timescale").count(), 1);
        assert_eq!(merged.matches("endspecify").count(), 2);
        assert!(merged.contains("`endcelldefine\n\n`celldefine\n\nmodule be_b_1 (X, A);\n"), "{merged}");
    }

    #[test]
    fn verilog_refuses_the_untimed_model() {
        let mut untimed = verilog_of("be_a_1");
        untimed.text = untimed.text.replacen("bedge verilog", "bedge draw", 1);
        assert!(verilog(&[untimed]).unwrap_err().contains("the first line is not '// Generated by bedge verilog; do not edit.'"));

        let mut plain = verilog_of("be_a_1");
        plain.text = plain.text.replace("    specify\n        (A => X) = (0.1, 0.2);\n    endspecify\n", "");
        assert!(verilog(&[plain]).unwrap_err().contains("specify block"));

        let mut other = verilog_of("be_b_1");
        other.text = other.text.replace("1ns/1ps", "1ps/1ps");
        assert!(verilog(&[verilog_of("be_a_1"), other]).unwrap_err().contains("the header differs"));
    }
}
