// ============================================================================
// bench.rs : bench decks at named corners, judged by the limits files
// ============================================================================

use std::collections::btree_map::Entry;
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use crate::corner::Corner;
use crate::deck::{Models, DECK, LOG, SPICEINIT};
use crate::jobs::{simulate, Context};
use crate::measure;
use crate::pool;

/// Seed of a run without mismatch; sample k of a row runs with seed k.
pub const NOMINAL_SEED: u32 = 1;

/// Log line that ngspice prints before each analysis.
const ANALYSIS: &str = "Doing analysis at TEMP =";

/// Largest difference between the corner's and the analysis temperature (C).
const TEMPERATURE_TOLERANCE: f64 = 0.001;

// ----------------------------------------------------------------------------
// Limits files
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    /// bench and the figure name that its deck prints
    pub bench: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub cell: Option<String>,
    /// mismatch samples, one run each; 0 for none
    pub samples: u32,
    /// corner or process names that the row is held to
    pub corners: Option<Vec<String>>,
    /// printed, gates nothing
    pub stretch: bool,
    /// how the samples of a corner are judged
    pub statistic: Statistic,
}

/// Judgement of a row's mismatch samples at one corner.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Statistic {
    /// every sample holds
    Worst,
    /// the mean less five standard deviations holds a min, the mean plus
    /// five a max; signoff's statistics stop at three
    FiveSigma,
}

#[derive(Clone, Debug, Default)]
pub struct Limits {
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

/// Row keys that change nothing here.
const WORDS: [&str; 4] = ["unit", "about", "reason", "out_of_reach"];

impl Limits {
    /// Corners and rows of several limits files; a name given twice fails.
    pub fn load(files: &[PathBuf]) -> Result<Limits, String> {
        let mut limits = Limits::default();
        for file in files {
            let text = fs::read_to_string(file).map_err(|e| format!("{}: {e}", file.display()))?;
            let part = Limits::parse(&text).map_err(|e| format!("{}: {e}", file.display()))?;
            for corner in part.corners {
                if limits.corners.iter().any(|c| c.name == corner.name) {
                    return Err(format!("{}: corner {} is already given", file.display(), corner.name));
                }
                limits.corners.push(corner);
            }
            for row in part.rows {
                if limits.rows.iter().any(|r| r.name == row.name) {
                    return Err(format!("{}: row {} is already given", file.display(), row.name));
                }
                limits.rows.push(row);
            }
        }
        Ok(limits)
    }

    /// One file; a file of rows alone may leave its corners to another.
    pub fn parse(text: &str) -> Result<Limits, String> {
        let table: toml::Table = text.parse().map_err(|e: toml::de::Error| e.message().to_string())?;
        let corners = if table.contains_key("corner") { Corner::all(&table)? } else { Vec::new() };
        let rows = match table.get("spec") {
            Some(toml::Value::Array(rows)) => rows.iter().map(row).collect::<Result<Vec<Row>, String>>()?,
            Some(_) => return Err("spec is not a list of [[spec]] tables".to_string()),
            None => Vec::new(),
        };
        Ok(Limits { corners, rows })
    }

    pub fn corner(&self, name: &str) -> Result<&Corner, String> {
        self.corners.iter().find(|c| c.name == name).ok_or_else(|| {
            let names: Vec<&str> = self.corners.iter().map(|c| c.name.as_str()).collect();
            format!("no [[corner]] named {name} (corners: {})", names.join(", "))
        })
    }
}

fn row(value: &toml::Value) -> Result<Row, String> {
    let toml::Value::Table(table) = value else { return Err("a [[spec]] is not a table".to_string()) };
    let name = match table.get("name") {
        Some(toml::Value::String(name)) => name.clone(),
        _ => return Err("a [[spec]] has no name".to_string()),
    };
    let at = |message: &str| format!("[[spec]] {name}: {message}");
    let text = |key: &str| match table.get(key) {
        Some(toml::Value::String(value)) => Ok(Some(value.clone())),
        Some(_) => Err(at(&format!("{key} is not text"))),
        None => Ok(None),
    };
    let number = |key: &str| match table.get(key) {
        Some(toml::Value::Float(value)) if value.is_finite() => Ok(Some(*value)),
        Some(toml::Value::Integer(value)) => Ok(Some(*value as f64)),
        Some(_) => Err(at(&format!("{key} is not a number"))),
        None => Ok(None),
    };

    // keys this runner does not evaluate must not pass as judged
    for key in table.keys() {
        match key.as_str() {
            "name" | "figure" | "min" | "max" | "cell" | "samples" | "corners" | "stretch" | "statistic" => {}
            key if WORDS.contains(&key) => {}
            "at" => return Err(at(&format!("{key} is not run by bedge bench"))),
            other => return Err(at(&format!("unknown key {other}"))),
        }
    }

    let figure = text("figure")?.ok_or_else(|| at("no figure"))?;
    let (bench, figure) = match figure.split_once('.') {
        Some((bench, figure)) if !bench.is_empty() && is_name(figure) => (bench.to_string(), figure.to_string()),
        _ => return Err(at(&format!("figure {figure} is not BENCH.NAME"))),
    };
    let (min, max) = (number("min")?, number("max")?);
    match (min, max) {
        (None, None) => return Err(at("neither min nor max")),
        (Some(min), Some(max)) if min > max => return Err(at(&format!("min {min} is above max {max}"))),
        _ => {}
    }
    let samples = match table.get("samples") {
        Some(toml::Value::Integer(count)) if *count >= 1 && *count <= 10_000 => *count as u32,
        Some(_) => return Err(at("samples is not a count from 1 to 10000")),
        None => 0,
    };
    let corners = match table.get("corners") {
        Some(toml::Value::Array(list)) if !list.is_empty() => Some(
            list.iter()
                .map(|v| v.as_str().map(str::to_string).ok_or_else(|| at("corners holds a name that is not text")))
                .collect::<Result<Vec<String>, String>>()?,
        ),
        Some(_) => return Err(at("corners is not a list of names")),
        None => None,
    };
    let stretch = match table.get("stretch") {
        Some(toml::Value::Boolean(stretch)) => *stretch,
        Some(_) => return Err(at("stretch is not true or false")),
        None => false,
    };
    let statistic = match text("statistic")?.as_deref() {
        None | Some("worst") => Statistic::Worst,
        Some("5sigma") if samples > 1 => Statistic::FiveSigma,
        Some("5sigma") => return Err(at("5sigma needs two samples or more")),
        Some(other) => return Err(at(&format!("statistic {other} is not run by bedge bench (worst, 5sigma)"))),
    };
    let (unit, cell) = (text("unit")?.unwrap_or_default(), text("cell")?);
    Ok(Row { name: name.clone(), bench, figure, min, max, unit, cell, samples, corners, stretch, statistic })
}

fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

// ----------------------------------------------------------------------------
// Cell netlist
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub cell: String,
    pub ports: Vec<String>,
    /// ngspice text of the one subcircuit
    pub text: String,
}

/// Reads a CDL netlist as `bedge draw` writes it, or an extracted one. The
/// kit's sg13_lv devices are subcircuits, so each M line becomes an X
/// instance. B sources are taken for the stand-in cells of the deck tests.
/// A line that is no comment, continuation, .SUBCKT, .ENDS or M, X, R, C
/// or B device is refused.
pub fn convert(text: &str, source: &str) -> Result<Netlist, String> {
    let mut head: Option<(String, Vec<String>)> = None;
    let mut closed = false;
    let mut devices = BTreeSet::new();
    let mut out = String::new();

    for (index, line) in text.lines().enumerate() {
        let at = |message: String| format!("{source}:{}: {message}", index + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(&first) = words.first() else {
            out.push('\n');
            continue;
        };
        let inside = head.is_some() && !closed;
        let upper = first.to_ascii_uppercase();

        if first.starts_with('*') {
            out += line;
        } else if upper == ".SUBCKT" {
            if head.is_some() {
                return Err(at("second .SUBCKT".to_string()));
            }
            let [_, name, ports @ ..] = &words[..] else { return Err(at(".SUBCKT without a name".to_string())) };
            if ports.is_empty() || !ports.iter().all(|p| is_name(p)) || !is_name(name) {
                return Err(at("unparsed .SUBCKT line".to_string()));
            }
            head = Some((name.to_string(), ports.iter().map(|p| p.to_string()).collect()));
            out += line;
        } else if upper == ".ENDS" {
            let Some((name, _)) = &head else { return Err(at(".ENDS without .SUBCKT".to_string())) };
            if closed || words.len() > 2 || words.get(1).is_some_and(|w| w != name) {
                return Err(at("unparsed .ENDS line".to_string()));
            }
            if devices.is_empty() {
                return Err(at(format!("{name} has no devices")));
            }
            closed = true;
            out += line;
        } else if first.starts_with('+') && inside {
            out += line;
        } else if matches!(upper.chars().next(), Some('M' | 'X' | 'R' | 'C' | 'B')) && is_name(first) {
            if !inside {
                return Err(at("device outside .SUBCKT".to_string()));
            }
            if !devices.insert(upper.clone()) {
                return Err(at(format!("second device named {first}")));
            }
            if upper.starts_with('M') {
                if words.len() < 8 {
                    return Err(at("device line needs four nodes, a model, w and l".to_string()));
                }
                if words[5] != "sg13_lv_nmos" && words[5] != "sg13_lv_pmos" {
                    return Err(at(format!("unknown model {}", words[5])));
                }
                let has = |key: &str| words[6..].iter().any(|w| w.starts_with(key));
                if !has("w=") || !has("l=") {
                    return Err(at("device without w or l".to_string()));
                }
                out.push('X');
            }
            out += line;
        } else {
            return Err(at("unparsed line".to_string()));
        }
        out.push('\n');
    }

    match head {
        Some((cell, ports)) if closed => Ok(Netlist { cell, ports, text: out }),
        _ => Err(format!("{source}: no complete .SUBCKT ... .ENDS")),
    }
}

// ----------------------------------------------------------------------------
// Run decks
// ----------------------------------------------------------------------------

/// The deck's title and body, its models, .temp and .end left to the run.
#[derive(Clone, Debug, PartialEq)]
pub struct Deck {
    pub name: String,
    pub title: String,
    pub body: Vec<String>,
}

impl Deck {
    pub fn load(path: &Path) -> Result<Deck, String> {
        let text = fs::read_to_string(path).map_err(|e| format!("deck {}: {e}", path.display()))?;
        let name = path.file_stem().and_then(|s| s.to_str()).unwrap_or_default().to_string();
        Deck::parse(&name, &text).map_err(|e| format!("deck {}: {e}", path.display()))
    }

    pub fn parse(name: &str, text: &str) -> Result<Deck, String> {
        if !is_name(name) {
            return Err(format!("{name} is no bench name"));
        }
        let mut lines = text.lines();
        let title = lines.next().map(str::trim).unwrap_or_default();
        if title.is_empty() || title.starts_with('.') {
            return Err("no title line".to_string());
        }

        let mut body = Vec::new();
        let mut ended = false;
        for (index, line) in lines.enumerate() {
            let first = line.split_whitespace().next().unwrap_or_default().to_ascii_lowercase();
            let at = |message: &str| format!("line {}: {message}", index + 2);
            if ended && !first.is_empty() && !first.starts_with('*') {
                return Err(at("text after .end"));
            }
            match first.as_str() {
                ".end" => ended = true,
                ".lib" => return Err(at(".lib: the run gives the corner's models")),
                ".temp" => return Err(at(".temp: the run gives the corner's temperature")),
                _ => body.push(line.to_string()),
            }
        }
        Ok(Deck { name: name.to_string(), title: title.to_string(), body })
    }

    /// The run's deck at one corner and seed.
    pub fn compose(&self, corner: &Corner, models: &Models, seed: u32, netlist: &str) -> String {
        let mut deck = format!("{}\n", self.title);
        for line in &models.lines {
            deck += &format!("{line}\n");
        }
        deck += &format!(".option seed={seed}\n.temp {}\n.param vdd={}\n.include \"{netlist}\"\n", corner.temp, corner.vdd);
        for line in &self.body {
            deck += &format!("{line}\n");
        }
        // A deck that sets its own vdd for a run outside the bench is given
        // the corner's again, since the last .param of a name holds.
        deck += &format!(".param vdd={}\n.end\n", corner.vdd);
        deck
    }
}

// ----------------------------------------------------------------------------
// Figures from the log
// ----------------------------------------------------------------------------

/// Every value printed under each name as `name = number`, where ngspice's
/// own trailing pairs (targ=, trig=, at=, from=, to=) may follow. A name
/// not printed, or printed with anything else after it, fails.
pub fn figures(log: &str, names: &[&str]) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let mut found: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else { continue };
        let name = left.trim();
        if !names.contains(&name) {
            continue;
        }
        let value = figure_value(right).ok_or_else(|| format!("{name}: unparsed value in '{}'", line.trim()))?;
        found.entry(name.to_string()).or_default().push(value);
    }
    if let Some(missing) = names.iter().find(|name| !found.contains_key(**name)) {
        return Err(format!("no figure {missing} in the log"));
    }
    Ok(found)
}

fn figure_value(text: &str) -> Option<f64> {
    let mut words = text.split_whitespace();
    let value = number(words.next()?)?;
    while let Some(word) = words.next() {
        let (key, rest) = word.split_once('=')?;
        if !["targ", "trig", "at", "from", "to"].contains(&key) {
            return None;
        }
        let rest = if rest.is_empty() { words.next()? } else { rest };
        number(rest)?;
    }
    Some(value)
}

fn number(word: &str) -> Option<f64> {
    word.parse::<f64>().ok().filter(|v| v.is_finite())
}

/// Each analysis ran at the corner's temperature.
pub fn check_temperature(log: &str, temp: f64) -> Result<(), String> {
    let mut seen = false;
    for line in log.lines() {
        let Some(rest) = line.trim().strip_prefix(ANALYSIS) else { continue };
        let word = rest.split_whitespace().next().unwrap_or_default();
        let value = number(word).ok_or_else(|| format!("unparsed analysis temperature in '{}'", line.trim()))?;
        if (value - temp).abs() > TEMPERATURE_TOLERANCE {
            return Err(format!("an analysis ran at {value} C, not at the corner's {temp} C"));
        }
        seen = true;
    }
    if seen {
        Ok(())
    } else {
        Err("no analysis temperature in the log".to_string())
    }
}

// ----------------------------------------------------------------------------
// Judgement
// ----------------------------------------------------------------------------

/// One value of a row: where it was printed, and the value.
#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub corner: String,
    pub sample: Option<u32>,
    pub value: f64,
}

impl Value {
    pub fn place(&self) -> String {
        match self.sample {
            Some(seed) => format!("{} sample {seed}", self.corner),
            None => self.corner.clone(),
        }
    }
}

/// Distance inside the row's limits, negative outside; the least over
/// min and max where the row has both.
pub fn margin(row: &Row, value: f64) -> f64 {
    let below_max = row.max.map_or(f64::INFINITY, |max| max - value);
    let above_min = row.min.map_or(f64::INFINITY, |min| value - min);
    below_max.min(above_min)
}

/// The value nearest to or furthest past a limit; the first of equals.
pub fn worst<'a>(row: &Row, values: &'a [Value]) -> Option<&'a Value> {
    values.iter().fold(None, |worst: Option<&Value>, value| match worst {
        Some(w) if margin(row, w.value) <= margin(row, value.value) => Some(w),
        _ => Some(value),
    })
}

/// Mean and standard deviation (n - 1) of two values or more.
pub fn mean_sigma(values: &[f64]) -> Option<(f64, f64)> {
    if values.len() < 2 {
        return None;
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let sum: f64 = values.iter().map(|v| (v - mean).powi(2)).sum();
    Some((mean, (sum / (count - 1.0)).sqrt()))
}

/// The values a row is judged on: each sample's for Worst, and for
/// FiveSigma one value a corner, the mean five standard deviations toward
/// the nearer limit.
pub fn judged(row: &Row, values: &[Value]) -> Result<Vec<Value>, String> {
    if row.statistic == Statistic::Worst {
        return Ok(values.to_vec());
    }
    let mut corners: Vec<&str> = Vec::new();
    for value in values {
        if !corners.contains(&value.corner.as_str()) {
            corners.push(&value.corner);
        }
    }
    let mut out = Vec::new();
    for corner in corners {
        let here: Vec<f64> = values.iter().filter(|v| v.corner == corner).map(|v| v.value).collect();
        let (mean, sigma) = mean_sigma(&here).ok_or_else(|| format!("row {}: one sample at {corner}", row.name))?;
        let low = mean - 5.0 * sigma;
        let high = mean + 5.0 * sigma;
        let value = if margin(row, low) <= margin(row, high) { low } else { high };
        out.push(Value { corner: corner.to_string(), sample: None, value });
    }
    Ok(out)
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

pub struct Setup {
    pub deck: PathBuf,
    pub netlist: PathBuf,
    pub limits: Vec<PathBuf>,
    pub corners: Vec<String>,
    pub pdk_root: PathBuf,
    /// runs go to BUILD/bench/DECK
    pub build: PathBuf,
    pub workers: usize,
    pub ngspice: PathBuf,
    /// rows listed as not met, by name, with their reasons
    pub listed: BTreeMap<String, String>,
}

/// One ngspice run: a corner, and a sample's seed where it has mismatch.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Run {
    pub corner: usize,
    pub sample: Option<u32>,
}

pub struct Outcome {
    /// every figure printed, at each corner
    pub figures: String,
    pub table: String,
    pub passed: usize,
    /// failed and listed
    pub open: usize,
    pub failed: usize,
}

/// The corners of the given ones at which a row is held: its own list of
/// corner or process names, else every corner, and for mismatch samples
/// the typical ones.
pub fn row_corners(row: &Row, corners: &[Corner]) -> Vec<usize> {
    (0..corners.len())
        .filter(|&k| {
            let corner = &corners[k];
            match &row.corners {
                Some(names) => names.iter().any(|n| *n == corner.name || *n == corner.process),
                None => row.samples == 0 || corner.process == "tt",
            }
        })
        .collect()
}

pub fn run(setup: &Setup) -> Result<Outcome, String> {
    let deck = Deck::load(&setup.deck)?;
    let netlist_text =
        fs::read_to_string(&setup.netlist).map_err(|e| format!("netlist {}: {e}", setup.netlist.display()))?;
    let netlist = convert(&netlist_text, &setup.netlist.display().to_string())?;
    let limits = Limits::load(&setup.limits)?;
    let corners: Vec<Corner> = setup.corners.iter().map(|name| limits.corner(name).cloned()).collect::<Result<_, _>>()?;
    if corners.is_empty() {
        return Err("no corner named".to_string());
    }

    // rows of this bench
    let rows: Vec<&Row> = limits.rows.iter().filter(|r| r.bench == deck.name).collect();
    if rows.is_empty() {
        return Err(format!("no [[spec]] row has a figure of bench {}", deck.name));
    }
    for row in &rows {
        if row.cell.as_ref().is_some_and(|cell| *cell != netlist.cell) {
            return Err(format!("row {} holds cell {}, the netlist's is {}", row.name, row.cell.as_ref().unwrap(), netlist.cell));
        }
        if row_corners(row, &corners).is_empty() {
            return Err(format!("row {} is held at none of the corners {}", row.name, setup.corners.join(", ")));
        }
    }

    // one run per corner, and per sample where a row asks for them
    let mut runs = BTreeSet::new();
    for row in &rows {
        for corner in row_corners(row, &corners) {
            if row.samples == 0 {
                runs.insert(Run { corner, sample: None });
            }
            for seed in 1..=row.samples {
                runs.insert(Run { corner, sample: Some(seed) });
            }
        }
    }
    let mut models = BTreeMap::new();
    for run in &runs {
        let process = &corners[run.corner].process;
        if let Entry::Vacant(slot) = models.entry((process.clone(), run.sample.is_some())) {
            let loaded = if run.sample.is_some() { Models::mismatch(&setup.pdk_root, process) } else { Models::load(&setup.pdk_root, process) };
            slot.insert(loaded?);
        }
    }

    let names: Vec<&str> = rows.iter().map(|r| r.figure.as_str()).collect::<BTreeSet<_>>().into_iter().collect();
    let base = setup.build.join("bench").join(&deck.name);
    let label = |run: &Run| match run.sample {
        Some(seed) => format!("{} sample {seed}", corners[run.corner].name),
        None => corners[run.corner].name.clone(),
    };
    let mut results: BTreeMap<Run, BTreeMap<String, Vec<f64>>> = BTreeMap::new();
    let mut printed: BTreeMap<Run, Vec<(String, f64)>> = BTreeMap::new();
    let outcome = pool::run(
        runs.into_iter().collect(),
        setup.workers,
        |run: &Run| {
            let corner = &corners[run.corner];
            let models = &models[&(corner.process.clone(), run.sample.is_some())];
            let folder = match run.sample {
                Some(seed) => base.join(format!("{}_sample{seed:03}", corner.name)),
                None => base.join(&corner.name),
            };
            let context = Context { corner, models, pdk_root: &setup.pdk_root, ngspice: &setup.ngspice };
            one(&deck, &netlist, &context, run.sample.unwrap_or(NOMINAL_SEED), &folder, &names)
                .map_err(|e| format!("deck {} at {}: {e}", deck.name, label(run)))
        },
        |run, result| {
            let (figures, section) = result?;
            printed.insert(run.clone(), section);
            results.insert(run, figures);
            Ok(Vec::new())
        },
    );
    outcome.map_err(|errors| errors.join("\n"))?;

    let mut outcome = judge(&rows, &corners, &results, &setup.listed)?;
    outcome.figures = figure_table(&corners, &printed);
    Ok(outcome)
}

type Figures = (BTreeMap<String, Vec<f64>>, Vec<(String, f64)>);

/// Writes and runs one deck in a fresh folder and reads its figures.
fn one(deck: &Deck, netlist: &Netlist, context: &Context, seed: u32, folder: &Path, names: &[&str]) -> Result<Figures, String> {
    let io = |path: &Path, e: std::io::Error| format!("{}: {e}", path.display());
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(|e| io(folder, e))?;
    }
    fs::create_dir_all(folder).map_err(|e| io(folder, e))?;
    fs::copy(&context.models.spiceinit, folder.join(SPICEINIT)).map_err(|e| io(&context.models.spiceinit, e))?;
    let include = format!("{}.spice", netlist.cell);
    fs::write(folder.join(&include), &netlist.text).map_err(|e| io(&folder.join(&include), e))?;
    let text = deck.compose(context.corner, context.models, seed, &include);
    fs::write(folder.join(DECK), text).map_err(|e| io(&folder.join(DECK), e))?;

    let (status, _) = simulate(context, folder)?;
    let log_path = folder.join(LOG);
    let log = fs::read_to_string(&log_path).map_err(|e| io(&log_path, e))?;
    let at_log = |message: String| format!("{message} (log {})", log_path.display());
    if let Some(status) = status {
        let reason = measure::check_log(&log).err().map(|e| format!(": {e}")).unwrap_or_default();
        return Err(at_log(format!("ngspice {status}{reason}")));
    }
    measure::check_log(&log).map_err(at_log)?;
    check_temperature(&log, context.corner.temp).map_err(at_log)?;
    let judged = figures(&log, names).map_err(at_log)?;
    let section = figure_section(&log).map_err(at_log)?;
    Ok((judged, section))
}

/// Marker line that the decks echo before their figures.
const SECTION: &str = "figures";

/// The `name = number` lines after the last line that reads "figures";
/// other lines there are ngspice's own and are passed over.
pub fn figure_section(log: &str) -> Result<Vec<(String, f64)>, String> {
    let lines: Vec<&str> = log.lines().collect();
    let Some(start) = lines.iter().rposition(|line| line.trim() == SECTION) else {
        return Err(format!("no line '{SECTION}' in the log"));
    };
    let mut section = Vec::new();
    for line in &lines[start + 1..] {
        let Some((left, right)) = line.split_once('=') else { continue };
        let name = left.trim();
        if !is_name(name) {
            continue;
        }
        let value = figure_value(right).ok_or_else(|| format!("{name}: unparsed value in '{}'", line.trim()))?;
        section.push((name.to_string(), value));
    }
    if section.is_empty() {
        return Err(format!("no figure after the line '{SECTION}'"));
    }
    Ok(section)
}

/// Every printed figure at each corner; samples as mean, standard
/// deviation, least and greatest.
pub fn figure_table(corners: &[Corner], printed: &BTreeMap<Run, Vec<(String, f64)>>) -> String {
    let mut names: Vec<String> = Vec::new();
    for section in printed.values() {
        for (name, _) in section {
            if !names.contains(name) {
                names.push(name.clone());
            }
        }
    }
    let mut header = vec!["figure".to_string()];
    header.extend(corners.iter().map(|c| c.name.clone()));
    let mut lines = vec![header];
    for name in &names {
        let mut line = vec![name.clone()];
        for (k, _) in corners.iter().enumerate() {
            let nominal: Vec<f64> = printed
                .iter()
                .filter(|(run, _)| run.corner == k && run.sample.is_none())
                .flat_map(|(_, section)| section.iter().filter(|(n, _)| n == name).map(|(_, v)| *v))
                .collect();
            let sampled: Vec<f64> = printed
                .iter()
                .filter(|(run, _)| run.corner == k && run.sample.is_some())
                .flat_map(|(_, section)| section.iter().filter(|(n, _)| n == name).map(|(_, v)| *v))
                .collect();
            let mut cell: Vec<String> = nominal.iter().map(|v| value_text(*v)).collect();
            if let Some((mean, sigma)) = mean_sigma(&sampled) {
                let least = sampled.iter().cloned().fold(f64::INFINITY, f64::min);
                let greatest = sampled.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
                cell.push(format!(
                    "{} samples: mean {} sigma {} from {} to {}",
                    sampled.len(),
                    value_text(mean),
                    value_text(sigma),
                    value_text(least),
                    value_text(greatest)
                ));
            } else if let [value] = sampled[..] {
                cell.push(format!("1 sample: {}", value_text(value)));
            }
            line.push(if cell.is_empty() { "-".to_string() } else { cell.join(", ") });
        }
        lines.push(line);
    }
    columns(&lines)
}

fn columns(lines: &[Vec<String>]) -> String {
    let widths: Vec<usize> = (0..lines[0].len()).map(|k| lines.iter().map(|l| l[k].len()).max().unwrap_or(0)).collect();
    let mut table = String::new();
    for line in lines {
        let cells: Vec<String> = line.iter().zip(&widths).map(|(cell, &width)| format!("{cell:<width$}")).collect();
        table += cells.join("  ").trim_end();
        table.push('\n');
    }
    table
}

/// The table of every row at every corner, its worst value and verdict.
/// A failing row that is listed is open; a listed row that passes fails,
/// since its row must go.
pub fn judge(
    rows: &[&Row],
    corners: &[Corner],
    results: &BTreeMap<Run, BTreeMap<String, Vec<f64>>>,
    listed: &BTreeMap<String, String>,
) -> Result<Outcome, String> {
    let mut header = vec!["row".to_string(), "limit".to_string()];
    header.extend(corners.iter().map(|c| c.name.clone()));
    header.extend(["worst".to_string(), "at".to_string(), "verdict".to_string()]);
    let mut lines = vec![header];
    let (mut passed, mut open, mut failed) = (0, 0, 0);

    for row in rows {
        let held = row_corners(row, corners);
        let mut values = Vec::new();
        for (run, figures) in results {
            if !held.contains(&run.corner) || run.sample.is_some() != (row.samples > 0) {
                continue;
            }
            if run.sample.is_some_and(|seed| seed > row.samples) {
                continue;
            }
            let printed = figures.get(&row.figure).ok_or_else(|| format!("row {}: no figure {} at {}", row.name, row.figure, corners[run.corner].name))?;
            for &value in printed {
                values.push(Value { corner: corners[run.corner].name.clone(), sample: run.sample, value });
            }
        }
        let values = judged(row, &values)?;

        let limit = match (row.min, row.max) {
            (Some(min), Some(max)) => format!("{} to {}", limit_text(min), limit_text(max)),
            (Some(min), None) => format!("min {}", limit_text(min)),
            (None, Some(max)) => format!("max {}", limit_text(max)),
            (None, None) => unreachable!("a row has a limit"),
        };
        let statistic = match row.statistic {
            Statistic::Worst => String::new(),
            Statistic::FiveSigma => " (5 sigma)".to_string(),
        };
        let mut line = vec![row.name.clone(), format!("{limit} {}{statistic}", row.unit).trim_end().to_string()];
        for (k, corner) in corners.iter().enumerate() {
            let here: Vec<Value> = values.iter().filter(|v| v.corner == corner.name).cloned().collect();
            line.push(match worst(row, &here) {
                Some(value) if held.contains(&k) => value_text(value.value),
                _ => "-".to_string(),
            });
        }
        let worst = worst(row, &values).ok_or_else(|| format!("row {}: no value", row.name))?;
        let pass = margin(row, worst.value) >= 0.0;
        let is_listed = listed.contains_key(&row.name);
        let verdict = match (pass, row.stretch, is_listed) {
            (true, false, false) => "pass",
            (false, false, false) => "FAIL",
            (false, false, true) => "open (listed)",
            (true, false, true) => "FAIL (met, but listed as not met)",
            (true, true, _) => "met (stretch)",
            (false, true, _) => "missed (stretch)",
        };
        match (pass, row.stretch, is_listed) {
            (true, false, false) => passed += 1,
            (false, false, true) => open += 1,
            (_, false, _) => failed += 1,
            _ => {}
        }
        line.extend([value_text(worst.value), worst.place(), verdict.to_string()]);
        lines.push(line);
    }

    let mut table = columns(&lines);
    table += &format!("{passed} passed, {open} open, {failed} failed\n");
    Ok(Outcome { figures: String::new(), table, passed, open, failed })
}

/// Values of a deck that prints seconds or farads show their exponent.
fn plain(value: f64) -> bool {
    value == 0.0 || (1e-3..1e6).contains(&value.abs())
}

fn value_text(value: f64) -> String {
    if plain(value) { format!("{value:.4}") } else { format!("{value:.4e}") }
}

fn limit_text(value: f64) -> String {
    if plain(value) { format!("{value}") } else { format!("{value:e}") }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "cells"
[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
[[corner]]
name    = "slow_1p08V_125C"
process = "ss"
vdd     = 1.08
temp    = 125
[[spec]]
name   = "detff_hold"
figure = "detff_constraints.hold"
max    = 200
unit   = "ps"
cell   = "be_detff_1"
about  = "hold time after either CLK edge"
"#;

    fn limit_row(min: Option<f64>, max: Option<f64>) -> Row {
        Row {
            name: "r".to_string(),
            bench: "b".to_string(),
            figure: "f".to_string(),
            min,
            max,
            unit: String::new(),
            cell: None,
            samples: 0,
            corners: None,
            stretch: false,
            statistic: Statistic::Worst,
        }
    }

    fn values(list: &[(&str, f64)]) -> Vec<Value> {
        list.iter().map(|&(corner, value)| Value { corner: corner.to_string(), sample: None, value }).collect()
    }

    #[test]
    fn reads_corners_and_rows() {
        let limits = Limits::parse(LIMITS).unwrap();
        assert_eq!(limits.corners.len(), 2);
        assert_eq!(limits.corner("slow_1p08V_125C").unwrap().temp, 125.0);
        let row = &limits.rows[0];
        assert_eq!((row.bench.as_str(), row.figure.as_str()), ("detff_constraints", "hold"));
        assert_eq!((row.min, row.max, row.samples), (None, Some(200.0), 0));
        assert!(limits.corner("fast_1p32V_m40C").unwrap_err().contains("corners: typ_1p20V_25C, slow_1p08V_125C"));
    }

    #[test]
    fn garbled_rows_fail() {
        let with = |old: &str, new: &str| Limits::parse(&LIMITS.replace(old, new)).unwrap_err();
        assert!(with("max    = 200", "").contains("neither min nor max"));
        assert!(with("max    = 200", "max = \"200\"").contains("max is not a number"));
        assert!(with("max    = 200", "max = 200\nmin = 300").contains("min 300 is above max 200"));
        assert!(with("detff_constraints.hold", "hold").contains("is not BENCH.NAME"));
        assert!(with("detff_constraints.hold", "detff_constraints.").contains("is not BENCH.NAME"));
        assert!(with("unit   = \"ps\"", "samples = 0").contains("samples is not a count"));
        assert!(with("unit   = \"ps\"", "statistic = \"mean\"").contains("statistic mean is not run by bedge bench"));
        assert!(with("unit   = \"ps\"", "statistic = \"5sigma\"").contains("5sigma needs two samples or more"));
        assert!(with("unit   = \"ps\"", "samples = 1\nstatistic = \"5sigma\"").contains("5sigma needs two samples or more"));
        assert!(with("unit   = \"ps\"", "at = {temp = [125]}").contains("at is not run by bedge bench"));
        assert_eq!(Limits::parse(&LIMITS.replace("unit   = \"ps\"", "samples = 2\nstatistic = \"5sigma\"")).unwrap().rows[0].statistic, Statistic::FiveSigma);
        assert!(with("unit   = \"ps\"", "units = \"ps\"").contains("unknown key units"));
        assert!(with("unit   = \"ps\"", "corners = []").contains("corners is not a list of names"));
        assert!(Limits::parse("[[spec]]\nfigure = \"a.b\"\nmax = 1\n").unwrap_err().contains("has no name"));
        assert!(Limits::parse("spec = 3\n").unwrap_err().contains("not a list of [[spec]]"));
    }

    #[test]
    fn a_corner_or_row_given_twice_fails() {
        let folder = std::env::temp_dir().join(format!("bedge-bench-limits-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let first = folder.join("first.limits.toml");
        fs::write(&first, LIMITS).unwrap();
        let rows = folder.join("rows.limits.toml");
        fs::write(&rows, "[[spec]]\nname = \"detff_pulse\"\nfigure = \"detff_constraints.pulse\"\nmax = 400\n").unwrap();
        let limits = Limits::load(&[first.clone(), rows.clone()]).unwrap();
        assert_eq!((limits.corners.len(), limits.rows.len()), (2, 2));

        let error = Limits::load(&[first.clone(), first.clone()]).unwrap_err();
        assert!(error.contains("corner typ_1p20V_25C is already given"), "{error}");
        let error = Limits::load(&[rows.clone(), rows.clone()]).unwrap_err();
        assert!(error.contains("row detff_pulse is already given"), "{error}");
        let error = Limits::load(&[folder.join("absent.toml")]).unwrap_err();
        assert!(error.contains("absent.toml"), "{error}");
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_figure_section_starts_at_the_last_figures_line() {
        let log = "figures\nold = 1\nNote: text\nfigures\nhold = 1.5e-10\n\nNote: Simulation executed\nwidth = 2\n";
        assert_eq!(figure_section(log).unwrap(), [("hold".to_string(), 1.5e-10), ("width".to_string(), 2.0)]);
        assert_eq!(figure_section("hold = 1\n").unwrap_err(), "no line 'figures' in the log");
        assert_eq!(figure_section("figures\nNote: none\n").unwrap_err(), "no figure after the line 'figures'");
        assert!(figure_section("figures\nhold = x\n").unwrap_err().starts_with("hold: unparsed value"));
    }

    #[test]
    fn mean_and_sigma_of_samples() {
        assert_eq!(mean_sigma(&[10.0, 12.0, 14.0]), Some((12.0, 2.0)));
        assert_eq!(mean_sigma(&[3.0]), None);
    }

    #[test]
    fn figures_take_ngspice_pairs_and_refuse_anything_else() {
        let log = "tdel                =  6.931510e-10 targ=  1.698151e-09 trig=  1.005000e-09\n\
                   vmax                =  7.615448e-01 at=  2.013500e-09\n\
                   hold = 150\nhold = 151.5\nTotal analysis time (seconds) = 0.017\n";
        let found = figures(log, &["tdel", "vmax", "hold"]).unwrap();
        assert_eq!(found["tdel"], [6.931510e-10]);
        assert_eq!(found["vmax"], [7.615448e-01]);
        assert_eq!(found["hold"], [150.0, 151.5]);

        assert_eq!(figures(log, &["pulse"]).unwrap_err(), "no figure pulse in the log");
        for garbled in ["hold = 1.2x", "hold =", "hold = inf", "hold = NaN", "hold = 150 ps", "hold = 1 width= 2", "hold = 1 targ="] {
            let error = figures(garbled, &["hold"]).unwrap_err();
            assert!(error.starts_with("hold: unparsed value"), "{garbled}: {error}");
        }
    }

    #[test]
    fn analysis_temperature_must_be_the_corners() {
        assert!(check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", 125.0).is_ok());
        let error = check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 125.0).unwrap_err();
        assert_eq!(error, "an analysis ran at 27 C, not at the corner's 125 C");
        assert_eq!(check_temperature("hold = 1\n", 25.0).unwrap_err(), "no analysis temperature in the log");
        assert!(check_temperature("Doing analysis at TEMP = hot\n", 25.0).unwrap_err().starts_with("unparsed analysis temperature"));
    }

    #[test]
    fn the_worst_is_nearest_or_furthest_past_a_limit_in_either_order() {
        let max = limit_row(None, Some(100.0));
        assert_eq!(worst(&max, &values(&[("a", 90.0), ("b", 110.0)])).unwrap().corner, "b");
        assert_eq!(worst(&max, &values(&[("a", 110.0), ("b", 90.0)])).unwrap().corner, "a");
        let min = limit_row(Some(50.0), None);
        assert_eq!(worst(&min, &values(&[("a", 49.0), ("b", 60.0)])).unwrap().corner, "a");
        assert_eq!(worst(&min, &values(&[("a", 60.0), ("b", 49.0)])).unwrap().corner, "b");
        let both = limit_row(Some(40.0), Some(70.0));
        assert_eq!(worst(&both, &values(&[("a", 45.0), ("b", 69.0)])).unwrap().corner, "b");
        assert_eq!(worst(&both, &values(&[("a", 69.0), ("b", 45.0)])).unwrap().corner, "a");
        assert!(worst(&max, &[]).is_none());

        assert!(margin(&max, 100.0) == 0.0 && margin(&max, 100.001) < 0.0 && margin(&max, 99.999) > 0.0);
        assert!(margin(&min, 50.0) == 0.0 && margin(&min, 49.999) < 0.0 && margin(&min, 50.001) > 0.0);
    }

    #[test]
    fn sample_rows_run_at_the_typical_corner_or_their_own() {
        let corners = Limits::parse(LIMITS).unwrap().corners;
        let mut row = limit_row(Some(1.0), None);
        assert_eq!(row_corners(&row, &corners), [0, 1]);
        row.samples = 30;
        assert_eq!(row_corners(&row, &corners), [0]);
        row.corners = Some(vec!["ss".to_string()]);
        assert_eq!(row_corners(&row, &corners), [1]);
        row.corners = Some(vec!["typ_1p20V_25C".to_string(), "ff".to_string()]);
        assert_eq!(row_corners(&row, &corners), [0]);
    }

    #[test]
    fn netlist_devices_become_kit_subcircuits() {
        let cdl = "* Generated by bedge draw; do not edit.\n\n.SUBCKT inv Y A VDD VSS\n*.PININFO A:I Y:O\n\
                   MP Y A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1\n\
                   MN Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1\n.ENDS inv\n";
        let netlist = convert(cdl, "inv.cdl").unwrap();
        assert_eq!((netlist.cell.as_str(), netlist.ports.join(" ")), ("inv", "Y A VDD VSS".to_string()));
        assert!(netlist.text.contains("\nXMP Y A VDD VDD sg13_lv_pmos") && netlist.text.contains("\nXMN Y"), "{}", netlist.text);

        let extracted = ".subckt inv Y A VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u\nC0 Y VSS 0.2f\n.ends\n";
        let netlist = convert(extracted, "inv.spice").unwrap();
        assert!(netlist.text.starts_with(".subckt inv Y A VDD VSS\nX0 Y A"), "{}", netlist.text);
    }

    #[test]
    fn garbled_netlists_fail_naming_the_line() {
        let good = ".SUBCKT inv Y A VDD VSS\nMN Y A VSS VSS sg13_lv_nmos w=420n l=130n\n.ENDS inv\n";
        let with = |old: &str, new: &str| convert(&good.replace(old, new), "inv.cdl").unwrap_err();
        assert_eq!(with("sg13_lv_nmos", "nokit_nmos"), "inv.cdl:2: unknown model nokit_nmos");
        assert_eq!(with(" l=130n", " ng=1"), "inv.cdl:2: device without w or l");
        assert_eq!(with(".ENDS inv", ".ENDS other"), "inv.cdl:3: unparsed .ENDS line");
        assert_eq!(with(".ENDS inv\n", ""), "inv.cdl: no complete .SUBCKT ... .ENDS");
        assert_eq!(with(".ENDS inv\n", ".ENDS inv\n.SUBCKT two A\n"), "inv.cdl:4: second .SUBCKT");
        assert_eq!(with("MN Y", ".GLOBAL VDD\nMN Y"), "inv.cdl:2: unparsed line");
        assert_eq!(with("MN Y A VSS VSS sg13_lv_nmos w=420n l=130n\n", ""), "inv.cdl:2: inv has no devices");
        assert_eq!(with("MN Y", "MN Y A VSS VSS sg13_lv_nmos w=1u l=1u\nmn Y"), "inv.cdl:3: second device named mn");
        assert_eq!(convert("", "empty.cdl").unwrap_err(), "empty.cdl: no complete .SUBCKT ... .ENDS");
    }

    #[test]
    fn behavioural_sources_pass_and_other_letters_fail() {
        let good = ".SUBCKT cell Q A VDD VSS\nBQ VSS Q I=1e-3*(V(A,VSS)-V(Q,VSS))\n+ +1e-6\nCQ Q VSS 1f\n.ENDS cell\n";
        let netlist = convert(good, "cell.cdl").unwrap();
        assert!(netlist.text.contains("\nBQ VSS Q I=1e-3*(V(A,VSS)-V(Q,VSS))\n+ +1e-6\n"), "{}", netlist.text);

        let with = |old: &str, new: &str| convert(&good.replace(old, new), "cell.cdl").unwrap_err();
        assert_eq!(with("BQ VSS Q", "VQ VSS Q"), "cell.cdl:2: unparsed line");
        assert_eq!(with("BQ VSS Q", "EQ VSS Q"), "cell.cdl:2: unparsed line");
        assert_eq!(with("BQ VSS Q", "SQ VSS Q"), "cell.cdl:2: unparsed line");
        assert_eq!(with("CQ Q VSS 1f", "bq Q VSS 1f"), "cell.cdl:4: second device named bq");
        assert_eq!(convert(&format!("BQ Q 0 V=1\n{good}"), "cell.cdl").unwrap_err(), "cell.cdl:1: device outside .SUBCKT");
    }

    #[test]
    fn a_deck_leaves_models_and_temperature_to_the_run() {
        let deck = Deck::parse("probe", "probe deck\n.param vdd=1.2\nvin a 0 {vdd}\n.end\n").unwrap();
        assert_eq!(deck.body, [".param vdd=1.2", "vin a 0 {vdd}"]);
        assert_eq!(Deck::parse("probe", "").unwrap_err(), "no title line");
        assert_eq!(Deck::parse("probe", ".param a=1\n").unwrap_err(), "no title line");
        assert_eq!(Deck::parse("probe", "t\n.LIB models.lib mos_tt\n").unwrap_err(), "line 2: .lib: the run gives the corner's models");
        assert_eq!(Deck::parse("probe", "t\n.temp 27\n").unwrap_err(), "line 2: .temp: the run gives the corner's temperature");
        assert_eq!(Deck::parse("probe", "t\n.end\nr1 a b 1\n").unwrap_err(), "line 3: text after .end");
        assert!(Deck::parse("probe-2", "t\n").unwrap_err().contains("no bench name"));
    }

    #[test]
    fn a_skewed_process_and_mismatch_have_their_model_sections() {
        let Some(root) = std::env::var_os("PDK_ROOT") else { panic!("PDK_ROOT names the folder that holds the kit") };
        let root = PathBuf::from(root);
        let skewed = Models::load(&root, "sf").unwrap();
        assert!(skewed.lines[0].ends_with("cornerMOSlv.lib mos_sf"), "{:?}", skewed.lines);
        assert!(skewed.lines[5].ends_with("cornerDIO.lib dio_tt"), "{:?}", skewed.lines);
        let mismatch = Models::mismatch(&root, "fs").unwrap();
        assert!(mismatch.lines[0].ends_with("cornerMOSlv.lib mos_fs_mismatch"), "{:?}", mismatch.lines);
        assert!(Models::mismatch(&root, "xx").unwrap_err().contains("process xx"));
    }
}
