// ============================================================================
// figures.rs : energy, leakage and capacitance against a second simulation
// ============================================================================

use std::path::Path;

use crate::circuit::{self, source};
use crate::liberty::Library;
use crate::report::{self, Row};
use crate::session::{self, Session, Setup};
use crate::wave::Wave;
use crate::when::{state, State};

pub const ADDER: &str = "be_fa_1";
pub const FLOP: &str = "be_detff_tg_1";

// ----------------------------------------------------------------------------
// Points and tolerances
// ----------------------------------------------------------------------------

/// be_fa_1's input slew, 20% to 80% (ps), and the load on every output (fF).
pub const SLEW: f64 = 18.6;
pub const LOAD: f64 = 1.0;

/// be_detff_tg_1's CLK and D slew (ps), and Q's load (fF) in the CLK runs;
/// Q carries LOAD in the D runs.
pub const FLOP_SLEW: f64 = 96.6;
pub const FLOP_LOAD: f64 = 23.4;

/// Energy of an input event and of a D edge must lie within 10% of the
/// simulation, leakage within 5%, and pin capacitance within 5% of the
/// characterised value, or within a range widened by 5% at each end. A
/// factor of 2, or a table of the other edge or output, falls outside.
pub const ENERGY_SHARE: f64 = 0.10;
pub const LEAKAGE_SHARE: f64 = 0.05;
pub const CAPACITANCE_SHARE: f64 = 0.05;

/// Q's table holds the mean of both CLK edges, which halves an error of
/// one edge, so its bound is half that of an event.
pub const CLOCK_EDGES_SHARE: f64 = 0.05;

// be_fa_1 and D runs (ps): edges at FIRST and SECOND, the flop's preset
// clock edge centred at PRESET
const FIRST: f64 = 1000.0;
const SECOND: f64 = 3000.0;
const STOP: f64 = 5000.0;
const PRESET: f64 = 200.0;

// CLK runs (ps): D moves well ahead of each measured CLK edge
const D_FIRST: f64 = 700.0;
const CLOCK_FIRST: f64 = 1500.0;
const D_SECOND: f64 = 3600.0;
const CLOCK_SECOND: f64 = 4500.0;
const CLOCK_STOP: f64 = 6500.0;

// event window and the quiet stretch after it (ps)
const BEFORE: f64 = 100.0;
const EVENT: f64 = 1500.0;
const QUIET: f64 = 400.0;
const MOST_STEP: f64 = 2.0;

const BAND: f64 = 0.1;

// ----------------------------------------------------------------------------
// Measurement
// ----------------------------------------------------------------------------

/// One input edge measured: energy (fJ), charge over swing at the input
/// (fF) and the leakage of the state it ends in (pW).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub energy: f64,
    pub capacitance: f64,
    pub leakage: f64,
}

/// An output at an event: its pin, its level before and after, its load (fF).
pub type Output<'a> = (&'a str, bool, bool, f64);

/// Internal energy of the edge at `at` (ps) from the supply current: the
/// supply energy over the window, less the end state's leakage (W) over
/// the same time and the C VDD swing of every output that rises.
pub fn edge(wave: &Wave, vdd: f64, input: &str, at: f64, rising: bool, outputs: &[Output], leakage: f64) -> Result<Edge, String> {
    let (from, to) = ((at - BEFORE) * 1e-12, (at + EVENT) * 1e-12);
    let supply = -vdd * wave.integral("i(vvdd)", from, to);
    let mut loads = 0.0;
    for (pin, was, will, load) in outputs {
        let vector = format!("v({})", pin.to_lowercase());
        let (start, end) = (wave.at(&vector, from), wave.at(&vector, to));
        let expected = |high: bool| level(high, vdd);
        if (start - expected(*was)).abs() > BAND * vdd || (end - expected(*will)).abs() > BAND * vdd {
            return Err(format!("{pin} goes from {start:.3} V to {end:.3} V, not {} to {} V", expected(*was), expected(*will)));
        }
        let swings = wave.crossings(&vector, 0.5 * vdd, from).into_iter().filter(|(t, _)| *t < to).count();
        if swings != usize::from(was != will) {
            return Err(format!("{pin} crosses half supply {swings} times at the {input} edge"));
        }
        if !was && *will {
            loads += load * 1e-15 * vdd * vdd;
        }
    }
    let energy = supply - leakage * (to - from) - loads;
    let current = format!("i({})", source(input));
    let charge = wave.integral(&current, from, to);
    let charge = if rising { -charge } else { charge };
    if !(charge > 0.0) {
        return Err(format!("{input} draws no charge at its edge"));
    }
    Ok(Edge { energy: energy * 1e15, capacitance: charge / vdd * 1e15, leakage: leakage * 1e12 })
}

/// Mean supply power (W) over a quiet stretch after the edge at `at` (ps).
/// Nodes that settle through a device below threshold keep a tail current
/// for nanoseconds, so this serves only where the state is held by driven
/// nodes; a combinational state is taken from its operating point.
pub fn quiet_leakage(wave: &Wave, vdd: f64, at: f64) -> f64 {
    let from = (at + EVENT) * 1e-12;
    -vdd * wave.mean("i(vvdd)", from, from + QUIET * 1e-12)
}

fn level(high: bool, vdd: f64) -> f64 {
    if high { vdd } else { 0.0 }
}

/// A piecewise linear input (s, V) that starts at a level and changes at
/// each centre (ps) by a ramp of the slew.
pub fn edges(start: bool, centres: &[f64], slew: f64, vdd: f64) -> Vec<(f64, f64)> {
    let ramp = slew / 0.6;
    let mut high = start;
    let mut points = vec![(0.0, level(high, vdd))];
    for centre in centres {
        points.push(((centre - ramp / 2.0) * 1e-12, level(high, vdd)));
        high = !high;
        points.push(((centre + ramp / 2.0) * 1e-12, level(high, vdd)));
    }
    points
}

/// A level held over a be_fa_1 run.
fn held(high: bool, vdd: f64) -> Vec<(f64, f64)> {
    vec![(0.0, level(high, vdd)), (STOP * 1e-12, level(high, vdd))]
}

// ----------------------------------------------------------------------------
// be_fa_1
// ----------------------------------------------------------------------------

fn sum(a: bool, b: bool, ci: bool) -> bool {
    a ^ b ^ ci
}

fn carry(a: bool, b: bool, ci: bool) -> bool {
    (a & b) | (ci & (a | b))
}

/// A rising then falling in one side state of B and CI.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct AdderRun {
    pub b: bool,
    pub ci: bool,
    pub rise: Edge,
    pub fall: Edge,
}

fn adder_run(setup: &Setup, folder: &Path, netlist: &Path, b: bool, ci: bool) -> Result<AdderRun, String> {
    let vdd = setup.corner.vdd;
    let title = format!("* second: {ADDER} A edges with B {} CI {}", u8::from(b), u8::from(ci));
    let deck = circuit::deck(setup, &title, netlist, ADDER, &["A", "B", "CI"], &[("S", LOAD), ("CO", LOAD)])?;
    let mut session = Session::start(setup, folder, netlist, &deck)?;
    let mut leakage = [0.0; 2];
    for (a, power) in leakage.iter_mut().enumerate() {
        let levels = [
            session::alter_pwl(&source("A"), &held(a == 1, vdd)),
            session::alter_pwl(&source("B"), &held(b, vdd)),
            session::alter_pwl(&source("CI"), &held(ci, vdd)),
        ];
        *power = -vdd * session.supply_current(&levels)?;
    }
    let sources = [
        session::alter_pwl(&source("A"), &edges(false, &[FIRST, SECOND], SLEW, vdd)),
        session::alter_pwl(&source("B"), &held(b, vdd)),
        session::alter_pwl(&source("CI"), &held(ci, vdd)),
    ];
    let vectors = ["v(a)", "v(s)", "v(co)", "i(vvdd)", "i(va)"];
    let wave = session.transient("edges", &sources, 1e-13, STOP * 1e-12, MOST_STEP * 1e-12, &vectors)?;
    session.finish()?;

    let outputs = |from: bool| [("S", sum(from, b, ci), sum(!from, b, ci), LOAD), ("CO", carry(from, b, ci), carry(!from, b, ci), LOAD)];
    let at = |e: String| format!("{}: {e}", folder.display());
    let rise = edge(&wave, vdd, "A", FIRST, true, &outputs(false), leakage[1]).map_err(at)?;
    let fall = edge(&wave, vdd, "A", SECOND, false, &outputs(true), leakage[0]).map_err(at)?;
    Ok(AdderRun { b, ci, rise, fall })
}

/// The Liberty's energy (fJ) of an A edge in a side state: the sum over
/// the outputs that switch of their rise_power or fall_power entry.
pub fn adder_event(library: &Library, b: bool, ci: bool, a_rising: bool) -> Result<(f64, String), String> {
    let side = state(&[("B", b), ("CI", ci)]);
    let mut total = 0.0;
    let mut parts = Vec::new();
    let from = !a_rising;
    for (pin, was, will) in [("S", sum(from, b, ci), sum(!from, b, ci)), ("CO", carry(from, b, ci), carry(!from, b, ci))] {
        if was == will {
            continue;
        }
        let table = if will { "rise_power" } else { "fall_power" };
        let value = library.internal_energy(ADDER, pin, Some("A"), table, &side, SLEW * 1e-3, Some(LOAD * 1e-3))? * 1e3;
        parts.push(format!("{pin} {table} {value:.2}"));
        total += value;
    }
    Ok((total, parts.join(" + ")))
}

// ----------------------------------------------------------------------------
// be_detff_tg_1
// ----------------------------------------------------------------------------

/// The states of CLK and Q in which D moves.
pub const FLOP_STATES: [(bool, bool); 4] = [(false, false), (false, true), (true, false), (true, true)];

/// D leaving the stored level and returning to it, with CLK steady.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DataRun {
    pub clock: bool,
    pub stored: bool,
    pub leave: Edge,
    pub back: Edge,
}

impl DataRun {
    /// The D edge of a direction: D rises when it leaves a stored 0.
    pub fn edge(&self, rising: bool) -> Edge {
        if rising != self.stored { self.leave } else { self.back }
    }
}

/// CLK takes its level at PRESET with D at the stored level, then D moves.
fn data_run(setup: &Setup, folder: &Path, netlist: &Path, clock: bool, stored: bool) -> Result<DataRun, String> {
    let vdd = setup.corner.vdd;
    let title = format!("* second: {FLOP} D edges with CLK {} and Q {}", u8::from(clock), u8::from(stored));
    let deck = circuit::deck(setup, &title, netlist, FLOP, &["CLK", "D"], &[("Q", LOAD)])?;
    let mut session = Session::start(setup, folder, netlist, &deck)?;
    let sources = [
        session::alter_pwl(&source("CLK"), &edges(!clock, &[PRESET], FLOP_SLEW, vdd)),
        session::alter_pwl(&source("D"), &edges(stored, &[FIRST, SECOND], FLOP_SLEW, vdd)),
    ];
    let vectors = ["v(clk)", "v(d)", "v(q)", "i(vvdd)", "i(vd)"];
    let wave = session.transient("edges", &sources, 1e-13, STOP * 1e-12, MOST_STEP * 1e-12, &vectors)?;
    session.finish()?;

    let outputs = [("Q", stored, stored, LOAD)];
    let at = |e: String| format!("{}: {e}", folder.display());
    let leave = edge(&wave, vdd, "D", FIRST, !stored, &outputs, quiet_leakage(&wave, vdd, FIRST)).map_err(at)?;
    let back = edge(&wave, vdd, "D", SECOND, stored, &outputs, quiet_leakage(&wave, vdd, SECOND)).map_err(at)?;
    Ok(DataRun { clock, stored, leave, back })
}

/// Q rising at one CLK edge and falling at the next.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ClockRun {
    /// the edge that makes Q rise is CLK's rising one
    pub rising_first: bool,
    pub q_rise: Edge,
    pub q_fall: Edge,
}

/// A preset CLK edge stores 0; D rises, a CLK edge takes Q up, D falls and
/// the next CLK edge takes Q down.
fn clock_run(setup: &Setup, folder: &Path, netlist: &Path, rising_first: bool) -> Result<ClockRun, String> {
    let vdd = setup.corner.vdd;
    let first = if rising_first { "rising" } else { "falling" };
    let title = format!("* second: {FLOP} Q up at a {first} CLK edge and down at the next");
    let deck = circuit::deck(setup, &title, netlist, FLOP, &["CLK", "D"], &[("Q", FLOP_LOAD)])?;
    let mut session = Session::start(setup, folder, netlist, &deck)?;
    let sources = [
        session::alter_pwl(&source("CLK"), &edges(rising_first, &[PRESET, CLOCK_FIRST, CLOCK_SECOND], FLOP_SLEW, vdd)),
        session::alter_pwl(&source("D"), &edges(false, &[D_FIRST, D_SECOND], FLOP_SLEW, vdd)),
    ];
    let vectors = ["v(clk)", "v(d)", "v(q)", "i(vvdd)", "i(vclk)"];
    let wave = session.transient("edges", &sources, 1e-13, CLOCK_STOP * 1e-12, MOST_STEP * 1e-12, &vectors)?;
    session.finish()?;

    let at = |e: String| format!("{}: {e}", folder.display());
    let up = [("Q", false, true, FLOP_LOAD)];
    let down = [("Q", true, false, FLOP_LOAD)];
    let q_rise = edge(&wave, vdd, "CLK", CLOCK_FIRST, rising_first, &up, quiet_leakage(&wave, vdd, CLOCK_FIRST)).map_err(at)?;
    let q_fall = edge(&wave, vdd, "CLK", CLOCK_SECOND, !rising_first, &down, quiet_leakage(&wave, vdd, CLOCK_SECOND)).map_err(at)?;
    Ok(ClockRun { rising_first, q_rise, q_fall })
}

/// The Liberty's D energy (fJ) of an edge in a state of CLK and Q.
pub fn data_event(library: &Library, clock: bool, stored: bool, rising: bool) -> Result<(f64, String), String> {
    let table = if rising { "rise_power" } else { "fall_power" };
    let levels: State = state(&[("CLK", clock), ("Q", stored)]);
    let value = library.internal_energy(FLOP, "D", None, table, &levels, FLOP_SLEW * 1e-3, None)? * 1e3;
    Ok((value, format!("D {table}")))
}

/// The Liberty's Q energy (fJ) of a Q edge at a CLK edge, whose table is
/// the mean of both CLK edges.
pub fn clock_event(library: &Library, q_rising: bool) -> Result<(f64, String), String> {
    let table = if q_rising { "rise_power" } else { "fall_power" };
    let value = library.internal_energy(FLOP, "Q", Some("CLK"), table, &state(&[]), FLOP_SLEW * 1e-3, Some(FLOP_LOAD * 1e-3))? * 1e3;
    Ok((value, format!("Q {table}")))
}

/// Q's energy of one direction at both CLK edges against the Liberty's
/// table, which holds their mean.
pub fn compare_clock_edges(name: &str, rising_edge: f64, falling_edge: f64, liberty: Result<(f64, String), String>) -> Row {
    let note = |parts: &str| format!("{parts}; rising edge {rising_edge:.2}, falling edge {falling_edge:.2}");
    let second = 0.5 * (rising_edge + falling_edge);
    match liberty {
        Ok((value, parts)) => row(name, "fJ", second, value, CLOCK_EDGES_SHARE, note(&parts)),
        Err(e) => Row { second: Some(second), ..Row::failed(name, "fJ", e) },
    }
}

// ----------------------------------------------------------------------------
// Comparisons
// ----------------------------------------------------------------------------

fn row(name: &str, unit: &'static str, second: f64, liberty: f64, share: f64, note: String) -> Row {
    Row {
        name: name.to_string(),
        unit,
        second: Some(second),
        liberty: Some(liberty),
        bound: format!("+-{:.0}%", share * 100.0),
        passed: report::within_share(second, liberty, share),
        note,
    }
}

/// Energy of an event against the Liberty's sum.
pub fn compare_energy(name: &str, second: f64, liberty: Result<(f64, String), String>) -> Row {
    match liberty {
        Ok((value, parts)) => row(name, "fJ", second, value, ENERGY_SHARE, parts),
        Err(e) => Row { second: Some(second), ..Row::failed(name, "fJ", e) },
    }
}

/// Leakage of a state against the group whose when holds.
pub fn compare_leakage(name: &str, second: f64, liberty: Result<f64, String>) -> Row {
    match liberty {
        Ok(value) => row(name, "pW", second, value, LEAKAGE_SHARE, String::new()),
        Err(e) => Row { second: Some(second), ..Row::failed(name, "pW", e) },
    }
}

/// Charge over swing (fF) against the pin's range for that edge, widened
/// by the share at each end, or against its capacitance where it has no
/// range.
pub fn compare_capacitance(name: &str, second: f64, rising: bool, liberty: &Result<crate::liberty::Capacitance, String>) -> Row {
    let capacitance = match liberty {
        Ok(c) => c,
        Err(e) => return Row { second: Some(second), ..Row::failed(name, "fF", e.clone()) },
    };
    let (value, range) =
        if rising { (capacitance.rise, capacitance.rise_range) } else { (capacitance.fall, capacitance.fall_range) };
    match range {
        Some((least, greatest)) => Row {
            name: name.to_string(),
            unit: "fF",
            second: Some(second),
            liberty: Some(value * 1e3),
            bound: format!("{:.3} to {:.3}", least * 1e3, greatest * 1e3),
            passed: report::within_range(second, least * 1e3, greatest * 1e3, CAPACITANCE_SHARE),
            note: format!("range +-{:.0}%", CAPACITANCE_SHARE * 100.0),
        },
        None => row(name, "fF", second, value * 1e3, CAPACITANCE_SHARE, "no range".to_string()),
    }
}

fn bit(high: bool) -> u8 {
    u8::from(high)
}

/// Every figure at the setup's corner: four runs of be_fa_1, and four D
/// runs and two CLK runs of be_detff_tg_1, two at a time.
pub fn run(setup: &Setup, library: &Library, adder: &Path, flop: &Path, out: &Path) -> Vec<Row> {
    let sides = [(false, false), (false, true), (true, false), (true, true)];
    type Job<'a> = Box<dyn FnOnce() -> Result<Measured, String> + Send + 'a>;
    let mut jobs: Vec<Job> = Vec::new();
    for (b, ci) in sides {
        let folder = out.join(format!("{ADDER}_b{}_ci{}", bit(b), bit(ci)));
        jobs.push(Box::new(move || adder_run(setup, &folder, adder, b, ci).map(Measured::Adder)));
    }
    for (clock, stored) in FLOP_STATES {
        let folder = out.join(format!("{FLOP}_d_clk{}_q{}", bit(clock), bit(stored)));
        jobs.push(Box::new(move || data_run(setup, &folder, flop, clock, stored).map(Measured::Data)));
    }
    for rising_first in [true, false] {
        let folder = out.join(format!("{FLOP}_clk_{}", if rising_first { "rising_first" } else { "falling_first" }));
        jobs.push(Box::new(move || clock_run(setup, &folder, flop, rising_first).map(Measured::Clock)));
    }
    let results = session::pool(jobs);

    // each run's result, or its error for every row that needs it
    let mut adders: Vec<Result<AdderRun, String>> = Vec::new();
    let mut datas: Vec<Result<DataRun, String>> = Vec::new();
    let mut clocks: Vec<Result<ClockRun, String>> = Vec::new();
    for (index, result) in results.into_iter().enumerate() {
        match (index, result) {
            (_, Ok(Measured::Adder(run))) => adders.push(Ok(run)),
            (_, Ok(Measured::Data(run))) => datas.push(Ok(run)),
            (_, Ok(Measured::Clock(run))) => clocks.push(Ok(run)),
            (0..=3, Err(e)) => adders.push(Err(e)),
            (4..=7, Err(e)) => datas.push(Err(e)),
            (_, Err(e)) => clocks.push(Err(e)),
        }
    }
    let adder_side = |b: bool, ci: bool| -> Result<AdderRun, String> {
        let at = sides.iter().position(|side| *side == (b, ci)).expect("a side state");
        adders[at].clone()
    };
    let data_state = |clock: bool, stored: bool| -> Result<DataRun, String> {
        let at = FLOP_STATES.iter().position(|s| *s == (clock, stored)).expect("a flop state");
        datas[at].clone()
    };

    let mut rows = Vec::new();

    // events of be_fa_1
    let events = [("be_fa_1 A fall, B=0 CI=1", false, true, false), ("be_fa_1 A rise, B=0 CI=0", false, false, true)];
    for (name, b, ci, rising) in events {
        match adder_side(b, ci) {
            Ok(run) => {
                let second = if rising { run.rise.energy } else { run.fall.energy };
                rows.push(compare_energy(name, second, adder_event(library, b, ci, rising)));
            }
            Err(e) => rows.push(Row::failed(name, "fJ", e)),
        }
    }

    // leakage
    let name = "be_fa_1 leakage !A&!B&CI";
    match adder_side(false, true) {
        Ok(run) => rows.push(compare_leakage(
            name,
            run.fall.leakage,
            library.leakage(ADDER, &state(&[("A", false), ("B", false), ("CI", true)])),
        )),
        Err(e) => rows.push(Row::failed(name, "pW", e)),
    }
    let name = "be_detff_tg_1 leakage !CLK&!D&!Q";
    match data_state(false, false) {
        Ok(run) => rows.push(compare_leakage(
            name,
            run.edge(false).leakage,
            library.leakage(FLOP, &state(&[("CLK", false), ("D", false), ("Q", false)])),
        )),
        Err(e) => rows.push(Row::failed(name, "pW", e)),
    }

    // capacitance of be_fa_1 A
    let capacitance = library.capacitance(ADDER, "A");
    for (b, ci) in sides {
        for rising in [true, false] {
            let name = format!("be_fa_1 A {} cap, B={} CI={}", if rising { "rise" } else { "fall" }, bit(b), bit(ci));
            match adder_side(b, ci) {
                Ok(run) => {
                    let second = if rising { run.rise.capacitance } else { run.fall.capacitance };
                    rows.push(compare_capacitance(&name, second, rising, &capacitance));
                }
                Err(e) => rows.push(Row::failed(&name, "fF", e)),
            }
        }
    }

    // D-pin energy in every state of CLK and Q
    for (clock, stored) in FLOP_STATES {
        for rising in [true, false] {
            let name = format!("be_detff_tg_1 D {}, CLK={} Q={}", if rising { "rise" } else { "fall" }, bit(clock), bit(stored));
            match data_state(clock, stored) {
                Ok(run) => rows.push(compare_energy(&name, run.edge(rising).energy, data_event(library, clock, stored, rising))),
                Err(e) => rows.push(Row::failed(&name, "fJ", e)),
            }
        }
    }

    // Q energy at both CLK edges
    for q_rising in [true, false] {
        let name = format!("be_detff_tg_1 Q {} at CLK edges", if q_rising { "rise" } else { "fall" });
        // Q rises at the first measured edge of each run and falls at the second
        let at_edge = |rising_edge: bool| -> Result<f64, String> {
            let rising_first = rising_edge == q_rising;
            let run = clocks[if rising_first { 0 } else { 1 }].clone()?;
            Ok(if q_rising { run.q_rise.energy } else { run.q_fall.energy })
        };
        match (at_edge(true), at_edge(false)) {
            (Ok(rising_edge), Ok(falling_edge)) => {
                rows.push(compare_clock_edges(&name, rising_edge, falling_edge, clock_event(library, q_rising)))
            }
            (Err(e), _) | (_, Err(e)) => rows.push(Row::failed(&name, "fJ", e)),
        }
    }
    rows
}

enum Measured {
    Adder(AdderRun),
    Data(DataRun),
    Clock(ClockRun),
}
