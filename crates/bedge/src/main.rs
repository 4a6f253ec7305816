// ============================================================================
// main.rs : bedge command line
// ============================================================================

use std::process::ExitCode;
use std::time::Instant;

use bedge::options::Options;
use tech::{Kit, Rules};

const USAGE: &str = "usage: bedge COMMAND ... (draw, char, liberty, verilog, sheet, merge, kit)";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("bedge: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let Some(command) = args.first() else { return Err(USAGE.to_string()) };
    let rest = &args[1..];
    match command.as_str() {
        "draw" => draw(rest),
        "char" => char(rest),
        "kit" => kit(rest),
        "liberty" => bedge::liberty::run(rest),
        "verilog" => bedge::verilog::run(rest),
        "sheet" => bedge::sheet::run(rest),
        "merge" => bedge::merge::run(rest),
        other => Err(format!("unknown command {other}\n{USAGE}")),
    }
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

const DRAW: &str = "usage: bedge draw (CELL... | --all) [--build DIR] [--rules FILE] [--kit NAME]";
const CHAR: &str = "usage: bedge char (CELL... | --all) --corner NAME [--jobs N] [--build DIR] [--rules FILE] [--kit NAME]";
const KIT: &str = "usage: bedge kit [--rules FILE] [--kit NAME]";

/// Kit facts and the rule table, traced before anything is drawn.
fn setup(options: &Options) -> Result<(Kit, Rules), String> {
    let kit = Kit::from_env(&options.kit).map_err(|e| e.to_string())?;
    let rules = Rules::load(&options.rules).map_err(|e| e.to_string())?;
    rules.trace(&kit).map_err(|e| e.to_string())?;
    Ok((kit, rules))
}

fn kit(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, &["--rules", "--kit"], KIT)?;
    let (kit, _) = setup(&options)?;
    print!("{}", bedge::kit::report(&kit));
    Ok(())
}

fn char(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, &["--all", "--corner", "--jobs", "--build", "--rules", "--kit"], CHAR)?;
    let sources = options.select(CHAR)?;
    setup(&options)?;
    let corner = options.corner.as_deref().ok_or(format!("char needs --corner NAME\n{CHAR}"))?;
    bedge::char::run(&sources, corner, options.jobs, &options.build)
}

fn draw(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, &["--all", "--build", "--rules", "--kit"], DRAW)?;
    let sources = options.select(DRAW)?;
    let (kit, rules) = setup(&options)?;
    let start = Instant::now();
    let mut failed = Vec::new();
    for source in &sources {
        match bedge::draw::draw(source, &kit, &rules, &options.build) {
            Ok(layout) => println!(
                "{:<16} {:>3} sites  {:>6.2} x {:.2} um",
                source.name,
                layout.sites(kit.site.width),
                layout.width as f64 / 1000.0,
                layout.height as f64 / 1000.0
            ),
            Err(message) => {
                eprintln!("{message}");
                failed.push(source.name.clone());
            }
        }
    }
    println!("drew {} of {} cells in {:.2} s", sources.len() - failed.len(), sources.len(), start.elapsed().as_secs_f64());
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("failed: {}", failed.join(" ")))
    }
}
