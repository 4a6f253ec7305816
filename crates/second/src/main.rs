// ============================================================================
// main.rs : second command line
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use second::liberty::Library;
use second::report::{self, Row};
use second::session::{Corner, Setup, TYPICAL};
use second::{constraints, detff, figures};

const USAGE: &str = "usage: second constraints [--liberty FILE] [--netlists DIR] [--out DIR] [--ngspice COMMAND]\n       second figures [--corner NAME] [--liberty FILE] [--netlists DIR] [--out DIR] [--ngspice COMMAND]\n       second detff [--netlist FILE] [--bench DIR] [--out DIR] [--ngspice COMMAND]";

struct Options {
    command: String,
    corner: Corner,
    liberty: PathBuf,
    netlists: PathBuf,
    netlist: PathBuf,
    bench: PathBuf,
    out: PathBuf,
    ngspice: PathBuf,
}

fn options() -> Result<Options, String> {
    let mut words = std::env::args().skip(1);
    let command = words.next().ok_or(USAGE)?;
    if !["constraints", "figures", "detff"].contains(&command.as_str()) {
        return Err(USAGE.to_string());
    }
    let mut options = Options {
        out: PathBuf::new(),
        command,
        corner: TYPICAL,
        liberty: PathBuf::new(),
        netlists: PathBuf::from("build/extracted"),
        netlist: PathBuf::from("build/cdl/be_detff_1.cdl"),
        bench: PathBuf::from("build/bench"),
        ngspice: PathBuf::from("ngspice"),
    };
    let (mut liberty, mut out) = (None, None);
    while let Some(word) = words.next() {
        let value = words.next().ok_or_else(|| format!("{word} needs a value\n{USAGE}"))?;
        match word.as_str() {
            "--corner" if options.command == "figures" => options.corner = Corner::named(&value)?,
            "--liberty" => liberty = Some(PathBuf::from(value)),
            "--netlists" => options.netlists = PathBuf::from(value),
            "--netlist" => options.netlist = PathBuf::from(value),
            "--bench" => options.bench = PathBuf::from(value),
            "--out" => out = Some(PathBuf::from(value)),
            "--ngspice" => options.ngspice = PathBuf::from(value),
            _ => return Err(format!("unknown option {word}\n{USAGE}")),
        }
    }
    let corner = options.corner.name;
    options.liberty = liberty.unwrap_or_else(|| PathBuf::from(format!("build/views/bedge_{corner}.lib")));
    options.out = out.unwrap_or_else(|| PathBuf::from("build/second").join(&options.command).join(corner));
    Ok(options)
}

fn netlist(options: &Options, cell: &str) -> Result<PathBuf, String> {
    let path = options.netlists.join(format!("{cell}.spice"));
    if path.is_file() { Ok(path) } else { Err(format!("netlist {} not found", path.display())) }
}

fn library(path: &Path, corner: &Corner) -> Result<Library, String> {
    let library = Library::read(path)?;
    let (voltage, temperature) = library.nominal()?;
    if (voltage - corner.vdd).abs() > 1e-6 || (temperature - corner.temperature).abs() > 1e-6 {
        return Err(format!("{}: nominal {voltage} V {temperature} C, not the corner {}", path.display(), corner.name));
    }
    Ok(library)
}

fn rows(options: &Options) -> Result<Vec<Row>, String> {
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let setup = Setup::new(&options.ngspice, pdk_root.as_deref(), options.corner)?;
    if options.command == "detff" {
        if !options.netlist.is_file() {
            return Err(format!("netlist {} not found", options.netlist.display()));
        }
        std::fs::create_dir_all(&options.out).map_err(|e| format!("{}: {e}", options.out.display()))?;
        return Ok(detff::run(&setup, &options.netlist, &options.bench, &options.out));
    }
    let library = library(&options.liberty, &options.corner)?;
    std::fs::create_dir_all(&options.out).map_err(|e| format!("{}: {e}", options.out.display()))?;
    if options.command == "constraints" {
        let netlist = netlist(options, constraints::CELL)?;
        Ok(constraints::run(&setup, &library, &netlist, &options.out))
    } else {
        let adder = netlist(options, figures::ADDER)?;
        let flop = netlist(options, figures::FLOP)?;
        Ok(figures::run(&setup, &library, &adder, &flop, &options.out))
    }
}

fn main() -> ExitCode {
    let options = match options() {
        Ok(options) => options,
        Err(e) => {
            eprintln!("second: {e}");
            return ExitCode::from(2);
        }
    };
    let rows = match rows(&options) {
        Ok(rows) => rows,
        Err(e) => {
            eprintln!("second: {e}");
            return ExitCode::from(2);
        }
    };
    let (_, failed) = if options.command == "detff" {
        let title = format!("second detff: {} against the decks of {} at {}", options.netlist.display(), options.bench.display(), detff::CORNER);
        report::print_against(&title, "deck", &rows)
    } else {
        let title = format!("second {}: {} at {}", options.command, options.liberty.display(), options.corner.name);
        report::print(&title, &rows)
    };
    if failed == 0 && !rows.is_empty() { ExitCode::SUCCESS } else { ExitCode::FAILURE }
}
