// ============================================================================
// bench.rs : the bench command, a deck judged at named corners
// ============================================================================

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::char::LIMITS;
use crate::options::Options;
use crate::plan;

pub const USAGE: &str =
    "usage: bedge bench DECK NETLIST --corner NAME... [--limits FILE...] [--pending FILE] [--jobs N] [--build DIR]";
pub const OPTIONS: &[&str] = &["--corner", "--limits", "--pending", "--jobs", "--build"];

/// Key of a pending row that holds a bench row open.
pub const LISTED: &str = "bench:";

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

    let mut listed = BTreeMap::new();
    if let Some(file) = &options.pending {
        let text = std::fs::read_to_string(file).map_err(|e| format!("{}: {e}", file.display()))?;
        for row in plan::parse_pending(&text).map_err(|errors| errors.join("\n"))? {
            if let Some(name) = row.key.strip_prefix(LISTED) {
                listed.insert(name.to_string(), row.reason);
            }
        }
    }

    let setup = charz::bench::Setup {
        deck: PathBuf::from(deck),
        netlist: PathBuf::from(netlist),
        limits,
        corners: options.corners.clone(),
        pdk_root: PathBuf::from(pdk_root),
        build: options.build.clone(),
        workers,
        ngspice,
        listed,
    };
    let outcome = charz::bench::run(&setup)?;
    print!("{}\n{}", outcome.figures, outcome.table);
    if outcome.failed > 0 {
        return Err(format!("{} of {} rows failed", outcome.failed, outcome.passed + outcome.open + outcome.failed));
    }
    Ok(())
}
