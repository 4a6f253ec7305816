// ============================================================================
// figures.rs : energy, leakage and capacitance against a second simulation
// ============================================================================

use std::path::Path;

use crate::circuit::{self, source};
use crate::liberty::Library;
use crate::report::{self, Row};
use crate::session::{self, Session, Setup, VDD};
use crate::wave::Wave;
use crate::when::{state, State};

pub const ADDER: &str = "be_fa_1";
pub const FLOP: &str = "be_detff_tg_1";

// ----------------------------------------------------------------------------
// Point and tolerances
// ----------------------------------------------------------------------------

/// Input slew, 20% to 80% (ps), and the load on every output (fF).
pub const SLEW: f64 = 18.6;
pub const LOAD: f64 = 1.0;

/// Energy of an input event and of a D edge must lie within 10% of the
/// simulation, leakage within 5%, and pin capacitance within 5% of the
/// characterised value, or within a range widened by 5% at each end. A
/// factor of 2, or a table of the other edge or output, falls outside.
pub const ENERGY_SHARE: f64 = 0.10;
pub const LEAKAGE_SHARE: f64 = 0.05;
pub const CAPACITANCE_SHARE: f64 = 0.05;

// times (ps)
const RAMP: f64 = SLEW / 0.6;
const FIRST: f64 = 1000.0;
const SECOND: f64 = 3000.0;
const BEFORE: f64 = 100.0;
const EVENT: f64 = 1500.0;
const QUIET: f64 = 400.0;
const STOP: f64 = 5000.0;
const PRESET: f64 = 100.0;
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

/// Internal energy of the edge at `at` (ps) from the supply current: the
/// supply energy over the window, less the end state's leakage (W) over
/// the same time and the C VDD swing of every output that rises.
pub fn edge(wave: &Wave, input: &str, at: f64, rising: bool, outputs: &[(&str, bool, bool)], leakage: f64) -> Result<Edge, String> {
    let (from, to) = ((at - BEFORE) * 1e-12, (at + EVENT) * 1e-12);
    let supply = -VDD * wave.integral("i(vvdd)", from, to);
    let mut loads = 0.0;
    for (pin, was, will) in outputs {
        let vector = format!("v({})", pin.to_lowercase());
        let (start, end) = (wave.at(&vector, from), wave.at(&vector, to));
        let expected = |high: bool| if high { VDD } else { 0.0 };
        if (start - expected(*was)).abs() > BAND * VDD || (end - expected(*will)).abs() > BAND * VDD {
            return Err(format!("{pin} goes from {start:.3} V to {end:.3} V, not {} to {} V", expected(*was), expected(*will)));
        }
        let swings = wave.crossings(&vector, 0.5 * VDD, from).into_iter().filter(|(t, _)| *t < to).count();
        if swings != usize::from(was != will) {
            return Err(format!("{pin} crosses half supply {swings} times at the {input} edge"));
        }
        if !was && *will {
            loads += LOAD * 1e-15 * VDD * VDD;
        }
    }
    let energy = supply - leakage * (to - from) - loads;
    let current = format!("i({})", source(input));
    let charge = wave.integral(&current, from, to);
    let charge = if rising { -charge } else { charge };
    if !(charge > 0.0) {
        return Err(format!("{input} draws no charge at its edge"));
    }
    Ok(Edge { energy: energy * 1e15, capacitance: charge / VDD * 1e15, leakage: leakage * 1e12 })
}

/// Mean supply power (W) over a quiet stretch after the edge at `at` (ps).
/// Nodes that settle through a device below threshold keep a tail current
/// for nanoseconds, so this serves only where the state is held by driven
/// nodes; a combinational state is taken from its operating point.
pub fn quiet_leakage(wave: &Wave, at: f64) -> f64 {
    let from = (at + EVENT) * 1e-12;
    -VDD * wave.mean("i(vvdd)", from, from + QUIET * 1e-12)
}

fn level(high: bool) -> f64 {
    if high { VDD } else { 0.0 }
}

fn seconds(points: &[(f64, f64)]) -> Vec<(f64, f64)> {
    points.iter().map(|(t, v)| (t * 1e-12, *v)).collect()
}

/// An input that rises at FIRST and falls at SECOND, or the reverse.
fn toggled(start: bool) -> Vec<(f64, f64)> {
    let (a, b) = (level(start), level(!start));
    vec![
        (0.0, a),
        (FIRST - RAMP / 2.0, a),
        (FIRST + RAMP / 2.0, b),
        (SECOND - RAMP / 2.0, b),
        (SECOND + RAMP / 2.0, a),
    ]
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
    let title = format!("* second: {ADDER} A edges with B {} CI {}", u8::from(b), u8::from(ci));
    let deck = circuit::deck(setup, &title, netlist, ADDER, &["A", "B", "CI"], &[("S", LOAD), ("CO", LOAD)])?;
    let mut session = Session::start(setup, folder, netlist, &deck)?;
    let mut leakage = [0.0; 2];
    for (a, power) in leakage.iter_mut().enumerate() {
        let held = [
            session::alter_pwl(&source("A"), &[(0.0, level(a == 1)), (STOP * 1e-12, level(a == 1))]),
            session::alter_pwl(&source("B"), &[(0.0, level(b)), (STOP * 1e-12, level(b))]),
            session::alter_pwl(&source("CI"), &[(0.0, level(ci)), (STOP * 1e-12, level(ci))]),
        ];
        *power = -VDD * session.supply_current(&held)?;
    }
    let sources = [
        session::alter_pwl(&source("A"), &seconds(&toggled(false))),
        session::alter_pwl(&source("B"), &[(0.0, level(b)), (STOP * 1e-12, level(b))]),
        session::alter_pwl(&source("CI"), &[(0.0, level(ci)), (STOP * 1e-12, level(ci))]),
    ];
    let vectors = ["v(a)", "v(s)", "v(co)", "i(vvdd)", "i(va)"];
    let wave = session.transient("edges", &sources, 1e-13, STOP * 1e-12, MOST_STEP * 1e-12, &vectors)?;
    session.finish()?;

    let outputs = |from: bool| [("S", sum(from, b, ci), sum(!from, b, ci)), ("CO", carry(from, b, ci), carry(!from, b, ci))];
    let rise = edge(&wave, "A", FIRST, true, &outputs(false), leakage[1]).map_err(|e| format!("{}: {e}", folder.display()))?;
    let fall = edge(&wave, "A", SECOND, false, &outputs(true), leakage[0]).map_err(|e| format!("{}: {e}", folder.display()))?;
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

/// D rising then falling with CLK low and Q low.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FlopRun {
    pub rise: Edge,
    pub fall: Edge,
}

fn flop_run(setup: &Setup, folder: &Path, netlist: &Path) -> Result<FlopRun, String> {
    let title = format!("* second: {FLOP} D edges with CLK low and Q low");
    let deck = circuit::deck(setup, &title, netlist, FLOP, &["CLK", "D"], &[("Q", LOAD)])?;
    let mut session = Session::start(setup, folder, netlist, &deck)?;
    let clock = [(0.0, VDD), (PRESET, VDD), (PRESET + RAMP, 0.0), (STOP, 0.0)];
    let sources =
        [session::alter_pwl(&source("CLK"), &seconds(&clock)), session::alter_pwl(&source("D"), &seconds(&toggled(false)))];
    let vectors = ["v(clk)", "v(d)", "v(q)", "i(vvdd)", "i(vd)"];
    let wave = session.transient("edges", &sources, 1e-13, STOP * 1e-12, MOST_STEP * 1e-12, &vectors)?;
    session.finish()?;

    let outputs = [("Q", false, false)];
    let rise = edge(&wave, "D", FIRST, true, &outputs, quiet_leakage(&wave, FIRST)).map_err(|e| format!("{}: {e}", folder.display()))?;
    let fall = edge(&wave, "D", SECOND, false, &outputs, quiet_leakage(&wave, SECOND)).map_err(|e| format!("{}: {e}", folder.display()))?;
    Ok(FlopRun { rise, fall })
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

/// Every figure at the point: four runs of be_fa_1 and one of
/// be_detff_tg_1, two at a time.
pub fn run(setup: &Setup, library: &Library, adder: &Path, flop: &Path, out: &Path) -> Vec<Row> {
    let sides = [(false, false), (false, true), (true, false), (true, true)];
    type Job<'a> = Box<dyn FnOnce() -> Result<Measured, String> + Send + 'a>;
    let mut jobs: Vec<Job> = Vec::new();
    for (b, ci) in sides {
        let folder = out.join(format!("{ADDER}_b{}_ci{}", u8::from(b), u8::from(ci)));
        jobs.push(Box::new(move || adder_run(setup, &folder, adder, b, ci).map(Measured::Adder)));
    }
    let folder = out.join(format!("{FLOP}_d"));
    jobs.push(Box::new(move || flop_run(setup, &folder, flop).map(Measured::Flop)));
    let results = session::pool(jobs);

    let mut runs = Vec::new();
    let mut flop_result = Err("no run".to_string());
    for result in results {
        match result {
            Ok(Measured::Adder(run)) => runs.push(Ok(run)),
            Ok(Measured::Flop(run)) => flop_result = Ok(run),
            Err(e) if e.contains(FLOP) => flop_result = Err(e),
            Err(e) => runs.push(Err(e)),
        }
    }
    let adder_side = |b: bool, ci: bool| -> Result<AdderRun, String> {
        runs.iter()
            .find_map(|r| match r {
                Ok(run) if run.b == b && run.ci == ci => Some(Ok(*run)),
                _ => None,
            })
            .unwrap_or_else(|| {
                let errors: Vec<&String> = runs.iter().filter_map(|r| r.as_ref().err()).collect();
                Err(errors.iter().map(|e| e.as_str()).collect::<Vec<_>>().join("; "))
            })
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
    match &flop_result {
        Ok(run) => rows.push(compare_leakage(
            name,
            run.fall.leakage,
            library.leakage(FLOP, &state(&[("CLK", false), ("D", false), ("Q", false)])),
        )),
        Err(e) => rows.push(Row::failed(name, "pW", e.clone())),
    }

    // capacitance of be_fa_1 A
    let capacitance = library.capacitance(ADDER, "A");
    for (b, ci) in sides {
        for rising in [true, false] {
            let name = format!("be_fa_1 A {} cap, B={} CI={}", if rising { "rise" } else { "fall" }, u8::from(b), u8::from(ci));
            match adder_side(b, ci) {
                Ok(run) => {
                    let second = if rising { run.rise.capacitance } else { run.fall.capacitance };
                    rows.push(compare_capacitance(&name, second, rising, &capacitance));
                }
                Err(e) => rows.push(Row::failed(&name, "fF", e)),
            }
        }
    }

    // D-pin energy
    let levels: State = state(&[("CLK", false), ("Q", false)]);
    for rising in [true, false] {
        let name = format!("be_detff_tg_1 D {}, CLK=0 Q=0", if rising { "rise" } else { "fall" });
        let table = if rising { "rise_power" } else { "fall_power" };
        let liberty = library
            .internal_energy(FLOP, "D", None, table, &levels, SLEW * 1e-3, None)
            .map(|pj| (pj * 1e3, format!("D {table}")));
        match &flop_result {
            Ok(run) => rows.push(compare_energy(&name, if rising { run.rise.energy } else { run.fall.energy }, liberty)),
            Err(e) => rows.push(Row::failed(&name, "fJ", e.clone())),
        }
    }
    rows
}

enum Measured {
    Adder(AdderRun),
    Flop(FlopRun),
}
