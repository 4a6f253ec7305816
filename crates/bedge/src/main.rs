// ============================================================================
// main.rs : bedge command line
// ============================================================================

use std::process::ExitCode;
use std::time::Instant;

use bedge::options::{self, Options};
use tech::{Kit, Rules};

const USAGE: &str = "usage: bedge COMMAND [OPTION...] (draw, char, bench, liberty, verilog, sheet, merge, kit; bedge --help describes them)";

/// One subcommand, with the options it takes and its help.
struct Command {
    name:    &'static str,
    summary: &'static str,
    usage:   &'static str,
    options: &'static [&'static str],
    run:     fn(&[String]) -> Result<(), String>,
}

const COMMANDS: [Command; 8] = [
    Command {
        name:    "draw",
        summary: "Draws each cell from its source into BUILD/gds, BUILD/cdl and BUILD/lef.",
        usage:   DRAW,
        options: DRAW_OPTIONS,
        run:     draw,
    },
    Command {
        name:    "char",
        summary: "Characterises each cell's extracted netlist with ngspice at a corner into BUILD/char.",
        usage:   CHAR,
        options: CHAR_OPTIONS,
        run:     char,
    },
    Command {
        name:    "bench",
        summary: "Runs a bench deck on a cell netlist at each corner into BUILD/bench and judges its [[spec]] rows.",
        usage:   bedge::bench::USAGE,
        options: bedge::bench::OPTIONS,
        run:     bedge::bench::run,
    },
    Command {
        name:    "liberty",
        summary: "Writes each cell's Liberty at a corner from its measurements into BUILD/lib.",
        usage:   bedge::liberty::USAGE,
        options: bedge::liberty::OPTIONS,
        run:     bedge::liberty::run,
    },
    Command {
        name:    "verilog",
        summary: "Writes each cell's Verilog model, timed at the typical corner, into BUILD/verilog.",
        usage:   bedge::verilog::USAGE,
        options: bedge::verilog::OPTIONS,
        run:     bedge::verilog::run,
    },
    Command {
        name:    "sheet",
        summary: "Writes each cell's datasheet and layout picture into BUILD/doc.",
        usage:   bedge::sheet::USAGE,
        options: bedge::sheet::OPTIONS,
        run:     bedge::sheet::run,
    },
    Command {
        name:    "merge",
        summary: "Merges every cell's LEF, Liberty, Verilog, CDL and GDS into BUILD/views.",
        usage:   bedge::merge::USAGE,
        options: bedge::merge::OPTIONS,
        run:     bedge::merge::run,
    },
    Command {
        name:    "kit",
        summary: "Prints the kit facts and site that bedge reads from PDK_ROOT.",
        usage:   KIT,
        options: KIT_OPTIONS,
        run:     kit,
    },
];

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
    let Some(name) = args.first() else { return Err(USAGE.to_string()) };
    if options::HELP_FLAGS.contains(&name.as_str()) {
        print!("{}", overview());
        return Ok(());
    }
    let command = COMMANDS.iter().find(|c| c.name == name).ok_or(format!("unknown command {name}\n{USAGE}"))?;
    let rest = &args[1..];
    if options::wants_help(rest) {
        print!("{}", options::help(command.usage, command.summary, command.options)?);
        return Ok(());
    }
    (command.run)(rest)
}

fn overview() -> String {
    let width = COMMANDS.iter().map(|c| c.name.len()).max().unwrap_or(0);
    let mut page = String::from("usage: bedge COMMAND [OPTION...]\n\nDraws, characterises and documents the bedge cells for the kit under PDK_ROOT.\n\ncommands:\n");
    for command in &COMMANDS {
        page += &format!("  {:<width$}  {}\n", command.name, command.summary);
    }
    page += "\nbedge COMMAND --help lists the options of a command.\n";
    page
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

const DRAW: &str = "usage: bedge draw (CELL... | --all) [--build DIR] [--rules FILE] [--kit NAME]";
const CHAR: &str = "usage: bedge char (CELL... | --all) --corner NAME [--jobs N] [--build DIR] [--rules FILE] [--kit NAME]";
const KIT: &str = "usage: bedge kit [--rules FILE] [--kit NAME]";

const DRAW_OPTIONS: &[&str] = &["--all", "--build", "--rules", "--kit"];
const CHAR_OPTIONS: &[&str] = &["--all", "--corner", "--jobs", "--build", "--rules", "--kit"];
const KIT_OPTIONS:  &[&str] = &["--rules", "--kit"];

/// Kit facts and the rule table, traced before anything is drawn.
fn setup(options: &Options) -> Result<(Kit, Rules), String> {
    let kit = Kit::from_env(&options.kit).map_err(|e| e.to_string())?;
    let rules = Rules::load(&options.rules).map_err(|e| e.to_string())?;
    rules.trace(&kit).map_err(|e| e.to_string())?;
    Ok((kit, rules))
}

fn kit(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, KIT_OPTIONS, KIT)?;
    let (kit, _) = setup(&options)?;
    print!("{}", bedge::kit::report(&kit));
    Ok(())
}

fn char(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, CHAR_OPTIONS, CHAR)?;
    let sources = options.select(CHAR)?;
    setup(&options)?;
    let corner = options.corner.as_deref().ok_or(format!("char needs --corner NAME\n{CHAR}"))?;
    bedge::char::run(&sources, corner, options.jobs, &options.build)
}

fn draw(args: &[String]) -> Result<(), String> {
    let options = Options::parse(args, DRAW_OPTIONS, DRAW)?;
    let sources = options.select(DRAW)?;
    let (kit, rules) = setup(&options)?;
    let start = Instant::now();
    let mut failed = Vec::new();
    let drafts: Vec<String> = cells::drafts().into_iter().map(|c| c.name).collect();
    for source in &sources {
        if drafts.contains(&source.name) {
            match bedge::draw::schematic(source, &options.build) {
                Ok(path) => println!("{:<16} draft, schematic only: {}", source.name, path.display()),
                Err(message) => {
                    eprintln!("{message}");
                    failed.push(source.name.clone());
                }
            }
            continue;
        }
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
