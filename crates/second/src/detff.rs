// ============================================================================
// detff.rs : be_detff_1 schematic figures against the bench decks
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use crate::circuit::{self, source};
use crate::constraints::{self, Kind, Stimulus, FLOOR, SHARE};
use crate::report::Row;
use crate::session::{self, Session, Setup, VDD};
use crate::wave::Wave;

pub const CELL: &str = "be_detff_1";
pub const CORNER: &str = "typ_1p20V_25C";

// ----------------------------------------------------------------------------
// Point
// ----------------------------------------------------------------------------

/// CLK and D slew, 20% to 80% (ps).
pub const SLEW: f64 = 18.6;

/// Q loads (fF): CLK to Q at two, windows and constraints at the
/// Liberty's constraint load.
pub const LIGHT: f64 = 1.0;
pub const HEAVY: f64 = 300.0;
pub const LOAD: f64 = 23.4;

const RAMP: f64 = SLEW / 0.6;
const BAND: f64 = 0.10;

/// Source points (ps, V).
type Points = Vec<(f64, f64)>;

/// Measured figures (ps), each or its error.
type Measures<K> = Vec<(K, Result<f64, String>)>;

// ----------------------------------------------------------------------------
// Figures of the decks
// ----------------------------------------------------------------------------

/// A deck figure, the deck that prints it and its scale to ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figure {
    pub name: &'static str,
    pub deck: &'static str,
    pub scale: f64,
}

const CAPTURE: &str = "detff_capture";
const WINDOWS: &str = "detff_windows";
const CONSTRAINTS: &str = "detff_constraints";

const fn figure(name: &'static str, deck: &'static str, scale: f64) -> Figure {
    Figure { name, deck, scale }
}

/// Every figure compared, in the order of the table.
pub const FIGURES: [Figure; 20] = [
    figure("cq_rise_up_1f", CAPTURE, 1e12),
    figure("cq_rise_down_1f", CAPTURE, 1e12),
    figure("cq_fall_up_1f", CAPTURE, 1e12),
    figure("cq_fall_down_1f", CAPTURE, 1e12),
    figure("cq_rise_up_300f", CAPTURE, 1e12),
    figure("cq_rise_down_300f", CAPTURE, 1e12),
    figure("cq_fall_up_300f", CAPTURE, 1e12),
    figure("cq_fall_down_300f", CAPTURE, 1e12),
    figure("window_rise", WINDOWS, 1e12),
    figure("window_fall", WINDOWS, 1e12),
    figure("write_x_fall_0", WINDOWS, 1e12),
    figure("write_s_rise_1", WINDOWS, 1e12),
    figure("hold_rise_d_rise", CONSTRAINTS, 1.0),
    figure("hold_rise_d_fall", CONSTRAINTS, 1.0),
    figure("hold_fall_d_rise", CONSTRAINTS, 1.0),
    figure("hold_fall_d_fall", CONSTRAINTS, 1.0),
    figure("pulse_high_d1", CONSTRAINTS, 1.0),
    figure("pulse_high_d0", CONSTRAINTS, 1.0),
    figure("pulse_low_d1", CONSTRAINTS, 1.0),
    figure("pulse_low_d0", CONSTRAINTS, 1.0),
];

/// Log of a deck at the typical corner under the bench folder.
pub fn log_path(bench: &Path, deck: &str) -> std::path::PathBuf {
    bench.join(deck).join(CORNER).join("ngspice.log")
}

/// Figures printed after the last line "figures", as `name = value`.
/// The log must tell of no failure, every analysis must have run at the
/// corner's temperature, and every line after "figures" must be a figure
/// or an ngspice note.
pub fn parse_log(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let lines: Vec<&str> = text.lines().collect();

    // failures
    if let Some(line) = lines.iter().find(|line| {
        let lower = line.to_lowercase();
        session::FAILURES.iter().any(|word| lower.contains(word))
    }) {
        return Err(format!("ngspice: {}", line.trim()));
    }

    // temperature
    let temperatures: Vec<&str> =
        lines.iter().filter_map(|line| line.trim().strip_prefix("Doing analysis at TEMP = ")).collect();
    if temperatures.is_empty() {
        return Err("no analysis in the log".to_string());
    }
    for rest in temperatures {
        let value = rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok());
        match value {
            Some(t) if (t - session::TEMPERATURE).abs() < 1e-3 => {}
            _ => return Err(format!("analysis at TEMP = {rest}, not {}", session::TEMPERATURE)),
        }
    }

    // figures
    let start = lines.iter().rposition(|line| line.trim() == "figures").ok_or("no line \"figures\"")?;
    let mut figures = BTreeMap::new();
    for line in &lines[start + 1..] {
        let line = line.trim();
        if line.is_empty() || line.starts_with("Note:") {
            continue;
        }
        let (name, value) = line.split_once('=').ok_or_else(|| format!("unparsed line \"{line}\" after \"figures\""))?;
        let name = name.trim();
        let words: Vec<&str> = value.split_whitespace().collect();
        let number = match words.as_slice() {
            [word] => word.parse::<f64>().ok().filter(|x| x.is_finite()),
            _ => None,
        };
        let valid_name = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        let Some(number) = number.filter(|_| valid_name) else {
            return Err(format!("unparsed line \"{line}\" after \"figures\""));
        };
        if figures.insert(name.to_string(), number).is_some() {
            return Err(format!("{name} printed twice after \"figures\""));
        }
    }
    Ok(figures)
}

/// The figures of one deck's log, whose run folder must hold the same
/// circuit as the netlist given, so that a log of an older CDL fails.
pub fn read_log(bench: &Path, deck: &str, netlist: &str) -> Result<BTreeMap<String, f64>, String> {
    let path = log_path(bench, deck);
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let figures = parse_log(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    let used = path.with_file_name(format!("{CELL}.spice"));
    let used = std::fs::read_to_string(&used).map_err(|e| format!("{}: {e}", used.display()))?;
    if !same_circuit(&used, netlist) {
        return Err(format!("{}: the run was of another netlist than the CDL", path.display()));
    }
    Ok(figures)
}

/// A figure of the deck's log in ps.
pub fn deck_value(logs: &BTreeMap<&str, Result<BTreeMap<String, f64>, String>>, figure: &Figure) -> Result<f64, String> {
    let log = logs.get(figure.deck).ok_or_else(|| format!("{}: not read", figure.deck))?;
    let figures = log.as_ref().map_err(Clone::clone)?;
    let value = figures.get(figure.name).ok_or_else(|| format!("{} {CORNER}: no figure {}", figure.deck, figure.name))?;
    Ok(value * figure.scale)
}

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

/// The CDL as an ngspice netlist. The kit's MOS models are subcircuits,
/// so each M device becomes an X call of the same name.
pub fn spice_of_cdl(text: &str) -> Result<String, String> {
    let mut devices = 0;
    let mut lines = Vec::new();
    for line in text.lines() {
        if line.starts_with('M') || line.starts_with('m') {
            devices += 1;
            lines.push(format!("X{line}"));
        } else {
            lines.push(line.to_string());
        }
    }
    if devices == 0 {
        return Err("no MOS device in the CDL".to_string());
    }
    Ok(lines.join("\n") + "\n")
}

/// Equal circuits: the same lines but for comments, case and spacing.
pub fn same_circuit(one: &str, other: &str) -> bool {
    let lines = |text: &str| -> Vec<String> {
        text.lines()
            .filter(|line| !line.trim().is_empty() && !line.trim_start().starts_with('*'))
            .map(|line| line.split_whitespace().collect::<Vec<_>>().join(" ").to_lowercase())
            .collect()
    };
    lines(one) == lines(other)
}

/// Writes the CDL's ngspice netlist into the run folder.
pub fn netlist(cdl: &Path, out: &Path) -> Result<(std::path::PathBuf, String), String> {
    let text = std::fs::read_to_string(cdl).map_err(|e| format!("netlist {}: {e}", cdl.display()))?;
    let spice = spice_of_cdl(&text).map_err(|e| format!("netlist {}: {e}", cdl.display()))?;
    let path = out.join(format!("{CELL}.spice"));
    std::fs::write(&path, &spice).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok((path, spice))
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// Passes where this module's value lies within the larger of FLOOR and
/// SHARE of the deck's (ps).
pub fn compare(name: &str, deck: Result<f64, String>, second: Result<f64, String>, note: String) -> Row {
    match (deck, second) {
        (Ok(deck), Ok(second)) => {
            let bound = FLOOR.max(SHARE * deck.abs());
            Row {
                name: name.to_string(),
                unit: "ps",
                second: Some(second),
                liberty: Some(deck),
                bound: format!("+-{bound:.2} ps"),
                passed: (second - deck).abs() <= bound,
                note,
            }
        }
        (deck, second) => {
            let errors: Vec<String> = [deck.as_ref().err(), second.as_ref().err()].into_iter().flatten().cloned().collect();
            Row { second: second.ok(), liberty: deck.ok(), ..Row::failed(name, "ps", errors.join("; ")) }
        }
    }
}

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------

fn level(high: bool) -> f64 {
    if high { VDD } else { 0.0 }
}

/// A ramp whose 50% point is at the centre (ps, V).
fn ramp(centre: f64, from: bool, to: bool) -> [(f64, f64); 2] {
    [(centre - RAMP / 2.0, level(from)), (centre + RAMP / 2.0, level(to))]
}

fn seconds(points: &[(f64, f64)]) -> Vec<(f64, f64)> {
    points.iter().map(|(t, v)| (t * 1e-12, *v)).collect()
}

fn simulate(session: &mut Session, name: &str, clock: &[(f64, f64)], data: &[(f64, f64)], stop: f64, most: f64, vectors: &[&str]) -> Result<Wave, String> {
    let sources = [session::alter_pwl(&source("CLK"), &seconds(clock)), session::alter_pwl(&source("D"), &seconds(data))];
    session.transient(name, &sources, 1e-13, stop * 1e-12, most * 1e-12, vectors)
}

// ----------------------------------------------------------------------------
// CLK to Q
// ----------------------------------------------------------------------------

/// One CLK edge writing one Q direction into a load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Arc {
    pub clock_rising: bool,
    pub q_rising: bool,
    pub load: f64,
}

impl Arc {
    pub fn name(&self) -> String {
        format!("cq_{}_{}_{}f", if self.clock_rising { "rise" } else { "fall" }, if self.q_rising { "up" } else { "down" }, self.load)
    }
}

pub const ARCS: [Arc; 8] = [
    Arc { clock_rising: true, q_rising: true, load: LIGHT },
    Arc { clock_rising: true, q_rising: false, load: LIGHT },
    Arc { clock_rising: false, q_rising: true, load: LIGHT },
    Arc { clock_rising: false, q_rising: false, load: LIGHT },
    Arc { clock_rising: true, q_rising: true, load: HEAVY },
    Arc { clock_rising: true, q_rising: false, load: HEAVY },
    Arc { clock_rising: false, q_rising: true, load: HEAVY },
    Arc { clock_rising: false, q_rising: false, load: HEAVY },
];

// times (ps)
const ARC_PRESET: f64 = 200.0;
const ARC_DATA: f64 = 600.0;
const ARC_STEP: f64 = 5.0;

/// Test edge and stop (ps), both later for a heavier load, which Q takes
/// longer to swing.
fn arc_times(load: f64) -> (f64, f64) {
    let edge = 1500.0 + 12.0 * load;
    (edge, edge + 1500.0 + 10.0 * load)
}

/// CLK starts at the test edge's final level, so that its other edge at
/// the preset writes the old Q. D takes the new value well before the
/// test edge.
pub fn arc_stimulus(arc: &Arc) -> (Points, Points, f64, f64) {
    let (edge, stop) = arc_times(arc.load);
    let mut clock = vec![(0.0, level(arc.clock_rising))];
    clock.extend(ramp(ARC_PRESET, arc.clock_rising, !arc.clock_rising));
    clock.extend(ramp(edge, !arc.clock_rising, arc.clock_rising));
    let mut data = vec![(0.0, level(!arc.q_rising))];
    data.extend(ramp(edge - ARC_DATA, !arc.q_rising, arc.q_rising));
    (clock, data, edge, stop)
}

/// CLK to Q (ps), 50% to 50%. CLK must cross once near the test edge in
/// its direction, Q must start at the old rail, cross once in its
/// direction after CLK and end at the new rail.
pub fn clock_to_q(wave: &Wave, arc: &Arc, edge: f64) -> Result<f64, String> {
    let half = 0.5 * VDD;
    let around = (edge - 4.0 * RAMP) * 1e-12;
    let clock = wave.crossings("v(clk)", half, around);
    let clocked = match clock.as_slice() {
        [(t, rising)] if *rising == arc.clock_rising => *t,
        _ => return Err(format!("CLK crosses half supply {} times after {:.1} ps, not once {}", clock.len(), around * 1e12, if arc.clock_rising { "rising" } else { "falling" })),
    };

    let start = wave.at("v(q)", clocked);
    if (start - level(!arc.q_rising)).abs() > BAND * VDD {
        return Err(format!("Q is at {start:.3} V at the CLK edge, not at {} V", level(!arc.q_rising)));
    }
    let crossings = wave.crossings("v(q)", half, clocked);
    let crossed = match crossings.as_slice() {
        [(t, rising)] if *rising == arc.q_rising => *t,
        [(_, _)] => return Err("Q crosses half supply the wrong way".to_string()),
        _ => return Err(format!("Q crosses half supply {} times after the CLK edge", crossings.len())),
    };
    let time = wave.time();
    let end = wave.at("v(q)", time[time.len() - 1]);
    if (end - level(arc.q_rising)).abs() > BAND * VDD {
        return Err(format!("Q ends at {end:.3} V, not at {} V", level(arc.q_rising)));
    }
    Ok((crossed - clocked) * 1e12)
}

/// The four arcs at one load, one transient each, in one ngspice process.
fn arc_run(setup: &Setup, folder: &Path, netlist: &Path, load: f64) -> Result<Measures<Arc>, String> {
    let title = format!("* second: {CELL} CLK to Q into {load} fF");
    let deck = circuit::deck(setup, &title, netlist, CELL, &["CLK", "D"], &[("Q", load)])?;
    let mut session = Session::start(setup, folder, netlist, &deck)?;
    let mut results = Vec::new();
    for arc in ARCS.iter().filter(|arc| arc.load == load) {
        let (clock, data, edge, stop) = arc_stimulus(arc);
        let wave = simulate(&mut session, &arc.name(), &clock, &data, stop, ARC_STEP, &["v(clk)", "v(d)", "v(q)"])?;
        let delay = clock_to_q(&wave, arc, edge).map_err(|e| format!("{}: {}: {e}", folder.display(), arc.name()));
        results.push((*arc, delay));
    }
    session.finish()?;
    Ok(results)
}

// ----------------------------------------------------------------------------
// Windows and writes
// ----------------------------------------------------------------------------

// times (ps): preset edges write 0, D rises, a rising edge writes 1, D
// falls, a falling edge writes 0
const WINDOW_PRESETS: [f64; 2] = [300.0, 1300.0];
const WINDOW_D_UP: f64 = 1800.0;
const WINDOW_RISE: f64 = 2500.0;
const WINDOW_D_DOWN: f64 = 3100.0;
const WINDOW_FALL: f64 = 3700.0;
const WINDOW_STOP: f64 = 4700.0;
const WINDOW_STEP: f64 = 1.0;

pub const WINDOW_VECTORS: [&str; 7] = ["v(clk)", "v(d)", "v(q)", "v(xdut.c1)", "v(xdut.c2)", "v(xdut.x)", "v(xdut.s)"];

pub fn window_stimulus() -> (Points, Points) {
    let mut clock = vec![(0.0, 0.0)];
    clock.extend(ramp(WINDOW_PRESETS[0], false, true));
    clock.extend(ramp(WINDOW_PRESETS[1], true, false));
    clock.extend(ramp(WINDOW_RISE, false, true));
    clock.extend(ramp(WINDOW_FALL, true, false));
    let mut data = vec![(0.0, 0.0)];
    data.extend(ramp(WINDOW_D_UP, false, true));
    data.extend(ramp(WINDOW_D_DOWN, true, false));
    (clock, data)
}

/// Opening and closing 50% crossings (s) of a window node between two
/// times (ps): exactly one rise and then one fall.
pub fn window(wave: &Wave, node: &str, from: f64, to: f64) -> Result<(f64, f64), String> {
    let crossings: Vec<(f64, bool)> = wave.crossings(node, 0.5 * VDD, from * 1e-12).into_iter().filter(|(t, _)| *t < to * 1e-12).collect();
    match crossings.as_slice() {
        [(open, true), (close, false)] => Ok((*open, *close)),
        _ => Err(format!("{node} crosses half supply {} times from {from} ps to {to} ps, not a rise and a fall", crossings.len())),
    }
}

/// The one 50% crossing (s) of a node between two times (ps), in the
/// direction given.
pub fn written(wave: &Wave, node: &str, rising: bool, from: f64, to: f64) -> Result<f64, String> {
    let crossings: Vec<(f64, bool)> = wave.crossings(node, 0.5 * VDD, from * 1e-12).into_iter().filter(|(t, _)| *t < to * 1e-12).collect();
    match crossings.as_slice() {
        [(t, r)] if *r == rising => Ok(*t),
        _ => Err(format!("{node} crosses half supply {} times from {from} ps to {to} ps, not once {}", crossings.len(), if rising { "rising" } else { "falling" })),
    }
}

/// Window widths and write margins (ps) by figure name.
pub fn window_figures(wave: &Wave) -> Measures<&'static str> {
    let rise = (WINDOW_RISE - 100.0, WINDOW_D_DOWN);
    let fall = (WINDOW_FALL - 100.0, WINDOW_STOP);
    let c1 = window(wave, "v(xdut.c1)", rise.0, rise.1);
    let c2 = window(wave, "v(xdut.c2)", fall.0, fall.1);
    let width = |w: &Result<(f64, f64), String>| w.as_ref().map(|(open, close)| (close - open) * 1e12).map_err(Clone::clone);
    let margin = |w: &Result<(f64, f64), String>, node: Result<f64, String>| -> Result<f64, String> {
        let (_, close) = w.as_ref().map_err(Clone::clone)?;
        Ok((close - node?) * 1e12)
    };
    vec![
        ("window_rise", width(&c1)),
        ("window_fall", width(&c2)),
        ("write_x_fall_0", margin(&c2, written(wave, "v(xdut.x)", true, fall.0, fall.1))),
        ("write_s_rise_1", margin(&c1, written(wave, "v(xdut.s)", true, rise.0, rise.1))),
    ]
}

fn window_run(setup: &Setup, folder: &Path, netlist: &Path) -> Result<Measures<&'static str>, String> {
    let title = format!("* second: {CELL} windows and writes into {LOAD} fF");
    let deck = circuit::deck(setup, &title, netlist, CELL, &["CLK", "D"], &[("Q", LOAD)])?;
    let mut session = Session::start(setup, folder, netlist, &deck)?;
    let (clock, data) = window_stimulus();
    let wave = simulate(&mut session, "windows", &clock, &data, WINDOW_STOP, WINDOW_STEP, &WINDOW_VECTORS)?;
    session.finish()?;
    Ok(window_figures(&wave).into_iter().map(|(name, value)| (name, value.map_err(|e| format!("{}: {e}", folder.display())))).collect())
}

// ----------------------------------------------------------------------------
// Hold and shortest phase
// ----------------------------------------------------------------------------

/// A hold case by CLK edge and the direction of D leaving the captured
/// value, or a pulse case by its first edge and the captured value.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Case {
    pub kind: Kind,
    pub clock_rising: bool,
    pub captured: bool,
}

impl Case {
    pub fn name(&self) -> String {
        match self.kind {
            Kind::Pulse => format!("pulse_{}_d{}", if self.clock_rising { "high" } else { "low" }, u8::from(self.captured)),
            _ => format!("hold_{}_d_{}", if self.clock_rising { "rise" } else { "fall" }, if self.captured { "fall" } else { "rise" }),
        }
    }
}

pub const CASES: [Case; 8] = [
    Case { kind: Kind::Hold, clock_rising: true, captured: false },
    Case { kind: Kind::Hold, clock_rising: true, captured: true },
    Case { kind: Kind::Hold, clock_rising: false, captured: false },
    Case { kind: Kind::Hold, clock_rising: false, captured: true },
    Case { kind: Kind::Pulse, clock_rising: true, captured: true },
    Case { kind: Kind::Pulse, clock_rising: true, captured: false },
    Case { kind: Kind::Pulse, clock_rising: false, captured: true },
    Case { kind: Kind::Pulse, clock_rising: false, captured: false },
];

// times (ps)
const CASE_PRESET: f64 = 100.0;
const CASE_DATA: f64 = 400.0;
const CASE_EDGE: f64 = 1000.0;
const CASE_AFTER: f64 = 600.0;
const CASE_STEP: f64 = 5.0;

/// A settled pulse case has this phase (ps).
pub const LONG_PHASE: f64 = 1500.0;

/// One trial: CLK starts at the test edge's final level, so that its
/// other edge at the preset writes the old value, D takes the captured
/// value CASE_DATA before the test edge, and either leaves it `value` ps
/// after the edge (hold) or CLK returns `value` ps after it (pulse). None
/// gives the settled case. A phase shorter than the ramp turns back short
/// of the rail.
pub fn case_stimulus(case: &Case, value: Option<f64>) -> Stimulus {
    let first = case.clock_rising;
    let mut clock = vec![(0.0, level(first))];
    clock.extend(ramp(CASE_PRESET, first, !first));
    let mut data = vec![(0.0, level(!case.captured))];
    data.extend(ramp(CASE_EDGE - CASE_DATA, !case.captured, case.captured));

    let last = match case.kind {
        Kind::Pulse => {
            let width = value.unwrap_or(LONG_PHASE);
            if width > RAMP {
                clock.extend(ramp(CASE_EDGE, !first, first));
                clock.extend(ramp(CASE_EDGE + width, first, !first));
            } else {
                let (before, after) = (level(!first), level(first));
                let peak = before + (after - before) * (RAMP + width) / (2.0 * RAMP);
                clock.extend([(CASE_EDGE - RAMP / 2.0, before), (CASE_EDGE + width / 2.0, peak), (CASE_EDGE + width + RAMP / 2.0, before)]);
            }
            width
        }
        _ => {
            clock.extend(ramp(CASE_EDGE, !first, first));
            if let Some(offset) = value {
                data.extend(ramp(CASE_EDGE + offset, case.captured, !case.captured));
            }
            value.unwrap_or(0.0)
        }
    };
    Stimulus { clock, data, edge: CASE_EDGE, stop: CASE_EDGE + last.max(0.0) + CASE_AFTER, captured: case.captured }
}

/// One search's outcome (ps).
#[derive(Debug, Clone)]
pub struct Bound {
    pub value: f64,
    pub settled: f64,
    pub trials: usize,
}

/// Settled delay, then the outermost boundary by the scan of second
/// constraints, in one ngspice process.
pub fn case_search(setup: &Setup, folder: &Path, netlist: &Path, case: &Case) -> Result<Bound, String> {
    let title = format!("* second: {CELL} {}", case.name());
    let deck = circuit::deck(setup, &title, netlist, CELL, &["CLK", "D"], &[("Q", LOAD)])?;
    let mut session = Session::start(setup, folder, netlist, &deck)?;
    let vectors = ["v(q)", "v(clk)", "v(d)"];
    let mut notes = Vec::new();

    let stimulus = case_stimulus(case, None);
    let wave = simulate(&mut session, "settled", &stimulus.clock, &stimulus.data, stimulus.stop, CASE_STEP, &vectors)?;
    let judged = constraints::judge(&wave, &stimulus, None).map_err(|e| format!("{}: settled: {e}", folder.display()))?;
    notes.push(format!("settled pass {} delay {:?} {}", judged.passed, judged.delay, judged.reason));
    let settled = match (judged.passed, judged.delay) {
        (true, Some(delay)) => delay,
        _ => return Err(format!("{}: the settled case does not capture: {}", folder.display(), judged.reason)),
    };

    let mut count = 0;
    let found = constraints::boundary(case.kind, settled, |value| {
        count += 1;
        let stimulus = case_stimulus(case, Some(value));
        let wave = simulate(&mut session, &format!("trial{count}"), &stimulus.clock, &stimulus.data, stimulus.stop, CASE_STEP, &vectors)?;
        let judged = constraints::judge(&wave, &stimulus, Some(settled))?;
        notes.push(format!("{value:.4} pass {} delay {:?} {}", judged.passed, judged.delay, judged.reason));
        Ok(judged.passed)
    });
    let list = folder.join("trials.txt");
    std::fs::write(&list, notes.join("\n") + "\n").map_err(|e| format!("{}: {e}", list.display()))?;
    let found = found.map_err(|e| format!("{}: {e}", folder.display()))?;
    session.finish()?;
    Ok(Bound { value: found.value, settled, trials: found.trials + 1 })
}

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

/// A job's figures (ps) by name, or the error that ended it.
type Measured = (Vec<String>, Result<Vec<(String, Result<f64, String>, String)>, String>);

/// Every figure, two ngspice runs at a time, against the decks' logs
/// under the bench folder.
pub fn run(setup: &Setup, cdl: &Path, bench: &Path, out: &Path) -> Vec<Row> {
    let (netlist, spice) = match netlist(cdl, out) {
        Ok(written) => written,
        Err(e) => return FIGURES.iter().map(|f| compare(f.name, Err(e.clone()), Err(e.clone()), String::new())).collect(),
    };
    let netlist = netlist.as_path();
    let mut logs = BTreeMap::new();
    for deck in [CAPTURE, WINDOWS, CONSTRAINTS] {
        logs.insert(deck, read_log(bench, deck, &spice));
    }

    // the constraint searches are longest, so they go first
    type Job<'a> = Box<dyn FnOnce() -> Measured + Send + 'a>;
    let mut jobs: Vec<Job> = Vec::new();
    for case in CASES {
        let folder = out.join(case.name());
        jobs.push(Box::new(move || {
            let found = case_search(setup, &folder, netlist, &case)
                .map(|b| vec![(case.name(), Ok(b.value), format!("d0 {:.1} ps, {} trials", b.settled, b.trials))]);
            (vec![case.name()], found)
        }));
    }
    for load in [LIGHT, HEAVY] {
        let folder = out.join(format!("clock_to_q_{load}f"));
        let names = ARCS.iter().filter(|arc| arc.load == load).map(Arc::name).collect();
        jobs.push(Box::new(move || {
            let found = arc_run(setup, &folder, netlist, load).map(|arcs| arcs.into_iter().map(|(arc, delay)| (arc.name(), delay, String::new())).collect());
            (names, found)
        }));
    }
    let folder = out.join("windows");
    let names = ["window_rise", "window_fall", "write_x_fall_0", "write_s_rise_1"].map(String::from).to_vec();
    jobs.push(Box::new(move || {
        let found = window_run(setup, &folder, netlist).map(|figures| figures.into_iter().map(|(name, value)| (name.to_string(), value, String::new())).collect());
        (names, found)
    }));

    // second values by figure name
    let mut second: BTreeMap<String, (Result<f64, String>, String)> = BTreeMap::new();
    for (names, found) in session::pool(jobs) {
        match found {
            Ok(figures) => {
                for (name, value, note) in figures {
                    second.insert(name, (value, note));
                }
            }
            Err(e) => {
                for name in names {
                    second.insert(name, (Err(e.clone()), String::new()));
                }
            }
        }
    }

    FIGURES
        .iter()
        .map(|figure| {
            let (value, note) = second.get(figure.name).cloned().unwrap_or_else(|| (Err("not measured".to_string()), String::new()));
            compare(figure.name, deck_value(&logs, figure), value, note)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    // a node at 0 V crossing half supply at each (time in ps, rising) given
    fn wave(stop: f64, vectors: &[&str], crossings: &[(&str, f64, bool)], start: &[(&str, bool)]) -> Wave {
        let mut text = format!("time {}\n", vectors.join(" "));
        let mut levels: Vec<f64> = vectors.iter().map(|v| if start.iter().any(|(n, high)| n == v && *high) { VDD } else { 0.0 }).collect();
        let mut t = 0.0;
        while t <= stop + 1e-9 {
            let mut row = format!("{:e}", t * 1e-12);
            for (k, vector) in vectors.iter().enumerate() {
                let mut shown = levels[k];
                for (name, at, rising) in crossings {
                    if name == vector && (t - at).abs() < 1e-9 {
                        levels[k] = level(*rising);
                        shown = 0.5 * VDD + if *rising { 1e-3 } else { -1e-3 };
                    }
                }
                row += &format!(" {shown}");
            }
            text += &row;
            text += "\n";
            t += 1.0;
        }
        Wave::parse(&text, vectors, stop * 1e-12).unwrap()
    }

    #[test]
    fn clock_to_q_of_each_direction() {
        let arc = ARCS[0];
        let (_, _, edge, stop) = arc_stimulus(&arc);
        let vectors = ["v(clk)", "v(d)", "v(q)"];
        let good = wave(stop, &vectors, &[("v(clk)", edge, true), ("v(q)", edge + 311.0, true)], &[]);
        assert!((clock_to_q(&good, &arc, edge).unwrap() - 311.0).abs() < 1e-6);

        // Q falling where it should rise, CLK falling where it should rise
        let wrong_q = wave(stop, &vectors, &[("v(clk)", edge, true), ("v(q)", edge + 311.0, false)], &[("v(q)", true)]);
        assert!(clock_to_q(&wrong_q, &arc, edge).unwrap_err().contains("Q is at"));
        let wrong_clock = wave(stop, &vectors, &[("v(clk)", edge, false), ("v(q)", edge + 311.0, true)], &[("v(clk)", true)]);
        assert!(clock_to_q(&wrong_clock, &arc, edge).unwrap_err().contains("not once rising"));

        // Q crossing twice or never
        let twice = wave(stop, &vectors, &[("v(clk)", edge, true), ("v(q)", edge + 311.0, true), ("v(q)", edge + 600.0, false)], &[]);
        assert!(clock_to_q(&twice, &arc, edge).unwrap_err().contains("2 times"));
        let never = wave(stop, &vectors, &[("v(clk)", edge, true)], &[]);
        assert!(clock_to_q(&never, &arc, edge).unwrap_err().contains("0 times"));
    }

    #[test]
    fn windows_and_writes() {
        let vectors = WINDOW_VECTORS;
        let crossings = [
            ("v(xdut.c1)", WINDOW_RISE + 40.0, true),
            ("v(xdut.c1)", WINDOW_RISE + 171.0, false),
            ("v(xdut.x)", WINDOW_RISE + 78.0, false),
            ("v(xdut.s)", WINDOW_RISE + 128.0, true),
            ("v(xdut.c2)", WINDOW_FALL + 41.0, true),
            ("v(xdut.c2)", WINDOW_FALL + 172.0, false),
            ("v(xdut.x)", WINDOW_FALL + 118.0, true),
            ("v(xdut.s)", WINDOW_FALL + 99.0, false),
        ];
        let figures = window_figures(&wave(WINDOW_STOP, &vectors, &crossings, &[("v(xdut.x)", true)]));
        let value = |name: &str| figures.iter().find(|(n, _)| *n == name).unwrap().1.clone();
        assert!((value("window_rise").unwrap() - 131.0).abs() < 1e-6);
        assert!((value("window_fall").unwrap() - 131.0).abs() < 1e-6);
        assert!((value("write_s_rise_1").unwrap() - 43.0).abs() < 1e-6);
        assert!((value("write_x_fall_0").unwrap() - 54.0).abs() < 1e-6);

        // a window that never closes, a write in the wrong sense
        let open = wave(WINDOW_STOP, &vectors, &crossings[..1], &[]);
        assert!(window_figures(&open).iter().all(|(_, v)| v.is_err()));
        let mut sense = crossings;
        sense[3].2 = false;
        sense[6].2 = true;
        let figures = window_figures(&wave(WINDOW_STOP, &vectors, &sense, &[("v(xdut.s)", true), ("v(xdut.x)", true)]));
        assert!(figures.iter().find(|(n, _)| *n == "write_s_rise_1").unwrap().1.as_ref().unwrap_err().contains("not once rising"));
    }

    #[test]
    fn names_follow_the_decks() {
        let names: Vec<String> = ARCS.iter().map(Arc::name).chain(CASES.iter().map(Case::name)).collect();
        for name in &names {
            assert!(FIGURES.iter().any(|f| f.name == name), "{name}");
        }
        assert_eq!(CASES[0].name(), "hold_rise_d_rise");
        assert_eq!(CASES[3].name(), "hold_fall_d_fall");
        assert_eq!(CASES[7].name(), "pulse_low_d0");
    }

    #[test]
    fn case_stimulus_in_order() {
        for case in CASES {
            let least = if case.kind == Kind::Pulse { 0.0 } else { -200.0 };
            for value in [None, Some(least), Some(10.0), Some(400.0)] {
                let stimulus = case_stimulus(&case, value);
                assert!(stimulus.clock.windows(2).all(|p| p[1].0 > p[0].0), "{case:?} {value:?}");
                assert!(stimulus.data.windows(2).all(|p| p[1].0 > p[0].0), "{case:?} {value:?}");
                assert!(stimulus.stop >= stimulus.clock.last().unwrap().0 + CASE_AFTER - RAMP);
            }
        }
        // the hold's D edge leaves the captured value
        let hold = case_stimulus(&CASES[0], Some(200.0));
        assert_eq!(hold.data.last().unwrap(), &(CASE_EDGE + 200.0 + RAMP / 2.0, VDD));
        let short = case_stimulus(&CASES[4], Some(10.0));
        let peak = short.clock.iter().skip(3).map(|(_, v)| *v).fold(0.0, f64::max);
        assert!(peak < VDD && peak > 0.5 * VDD);
    }
}
