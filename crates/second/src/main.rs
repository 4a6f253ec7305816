// ============================================================================
// main.rs : second command line
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use second::liberty::Library;
use second::report::{self, Row};
use second::session::{Setup, TEMPERATURE, VDD};
use second::{constraints, detff, figures};

const USAGE: &str = "usage: second constraints|figures [--liberty FILE] [--netlists DIR] [--out DIR] [--ngspice COMMAND]\n       second detff [--netlist FILE] [--bench DIR] [--out DIR] [--ngspice COMMAND]";

struct Options {
    command: String,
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
        out: PathBuf::from("build/second").join(&command),
        command,
        liberty: PathBuf::from("build/views/bedge_typ_1p20V_25C.lib"),
        netlists: PathBuf::from("build/extracted"),
        netlist: PathBuf::from("build/cdl/be_detff_1.cdl"),
        bench: PathBuf::from("build/bench"),
        ngspice: PathBuf::from("ngspice"),
    };
    while let Some(word) = words.next() {
        let value = words.next().ok_or_else(|| format!("{word} needs a value\n{USAGE}"))?;
        match word.as_str() {
            "--liberty" => options.liberty = PathBuf::from(value),
            "--netlists" => options.netlists = PathBuf::from(value),
            "--netlist" => options.netlist = PathBuf::from(value),
            "--bench" => options.bench = PathBuf::from(value),
            "--out" => options.out = PathBuf::from(value),
            "--ngspice" => options.ngspice = PathBuf::from(value),
            _ => return Err(format!("unknown option {word}\n{USAGE}")),
        }
    }
    Ok(options)
}

fn netlist(options: &Options, cell: &str) -> Result<PathBuf, String> {
    let path = options.netlists.join(format!("{cell}.spice"));
    if path.is_file() { Ok(path) } else { Err(format!("netlist {} not found", path.display())) }
}

fn library(path: &Path) -> Result<Library, String> {
    let library = Library::read(path)?;
    let (voltage, temperature) = library.nominal()?;
    if (voltage - VDD).abs() > 1e-6 || (temperature - TEMPERATURE).abs() > 1e-6 {
        return Err(format!("{}: nominal {voltage} V {temperature} C, not the typical corner", path.display()));
    }
    Ok(library)
}

fn rows(options: &Options) -> Result<Vec<Row>, String> {
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let setup = Setup::new(&options.ngspice, pdk_root.as_deref())?;
    if options.command == "detff" {
        if !options.netlist.is_file() {
            return Err(format!("netlist {} not found", options.netlist.display()));
        }
        std::fs::create_dir_all(&options.out).map_err(|e| format!("{}: {e}", options.out.display()))?;
        return Ok(detff::run(&setup, &options.netlist, &options.bench, &options.out));
    }
    let library = library(&options.liberty)?;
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
        let title = format!("second {}: {} at the typical corner, 18.6 ps slews", options.command, options.liberty.display());
        report::print(&title, &rows)
    };
    if failed == 0 && !rows.is_empty() { ExitCode::SUCCESS } else { ExitCode::FAILURE }
}
