// ============================================================================
// bench.rs : the bench command, a deck judged at named corners
// ============================================================================

use std::path::PathBuf;

use crate::char::LIMITS;
use crate::options::Options;

pub const USAGE: &str = "usage: bedge bench DECK NETLIST --corner NAME... [--limits FILE...] [--jobs N] [--build DIR]";
pub const OPTIONS: &[&str] = &["--corner", "--limits", "--jobs", "--build"];

pub fn run(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, OPTIONS, USAGE)?;
    let [deck, netlist] = &options.cells[..] else {
        return Err(format!("bench needs a deck and a netlist\n{USAGE}"));
    };
    if options.corners.is_empty() {
        return Err(format!("bench needs --corner NAME\n{USAGE}"));
    }
    let limits = if options.limits.is_empty() { vec![PathBuf::from(LIMITS)] } else { options.limits.clone() };
    let pdk_root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set; it names the folder that holds the kit")?;
    let workers = match options.jobs {
        Some(count) => count,
        None => std::thread::available_parallelism().map_err(|e| format!("counting cores: {e}"))?.get(),
    };
    // NGSPICE names a stand-in for the tests
    let ngspice = std::env::var_os("NGSPICE").map_or(PathBuf::from("ngspice"), PathBuf::from);

    let setup = charz::bench::Setup {
        deck: PathBuf::from(deck),
        netlist: PathBuf::from(netlist),
        limits,
        corners: options.corners.clone(),
        pdk_root: PathBuf::from(pdk_root),
        build: options.build.clone(),
        workers,
        ngspice,
    };
    let outcome = charz::bench::run(&setup)?;
    print!("{}", outcome.table);
    if outcome.failed > 0 {
        return Err(format!("{} of {} rows failed", outcome.failed, outcome.passed + outcome.failed));
    }
    Ok(())
}
