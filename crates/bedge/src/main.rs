// ============================================================================
// main.rs : bedge command line
// ============================================================================

use std::path::PathBuf;
use std::process::ExitCode;
use std::time::Instant;

use layout::CellSource;
use tech::{Kit, Rules};

const USAGE: &str = "usage: bedge draw (CELL... | --all) [--build DIR] [--rules FILE] [--kit NAME]
       bedge kit [--rules FILE] [--kit NAME]";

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
    let mut cells = Vec::new();
    let mut all = false;
    let mut build = PathBuf::from("build");
    let mut rules_path = PathBuf::from("tech/sg13g2_rules.toml");
    let mut kit_name = tech::KIT_NAME.to_string();
    let mut rest = args[1..].iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--all" => all = true,
            "--build" => build = rest.next().ok_or("--build needs a folder")?.into(),
            "--rules" => rules_path = rest.next().ok_or("--rules needs a file")?.into(),
            "--kit" => kit_name = rest.next().ok_or("--kit needs a name")?.clone(),
            other if other.starts_with('-') => return Err(format!("unknown option {other}\n{USAGE}")),
            other => cells.push(other.to_string()),
        }
    }

    // kit facts and the rule table, traced before anything is drawn
    let kit = Kit::from_env(&kit_name).map_err(|e| e.to_string())?;
    let rules = Rules::load(&rules_path).map_err(|e| e.to_string())?;
    rules.trace(&kit).map_err(|e| e.to_string())?;

    match command.as_str() {
        "kit" => {
            print!("{}", bedge::kit::report(&kit));
            Ok(())
        }
        "draw" => draw(&select(&cells, all)?, &kit, &rules, &build),
        other => Err(format!("unknown command {other}\n{USAGE}")),
    }
}

fn select(names: &[String], all: bool) -> Result<Vec<CellSource>, String> {
    let library = cells::all();
    if all {
        return Ok(library);
    }
    if names.is_empty() {
        return Err(format!("no cell named\n{USAGE}"));
    }
    names
        .iter()
        .map(|name| library.iter().find(|c| &c.name == name).cloned().ok_or(format!("no cell {name} in the library")))
        .collect()
}

fn draw(sources: &[CellSource], kit: &Kit, rules: &Rules, build: &std::path::Path) -> Result<(), String> {
    let start = Instant::now();
    let mut failed = Vec::new();
    for source in sources {
        match bedge::draw::draw(source, kit, rules, build) {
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
