// ============================================================================
// constraints.rs : be_detff_tg_1 setup, hold and pulse width searches
// ============================================================================

use std::fs::OpenOptions;
use std::io::Write;
use std::path::Path;

use crate::bisect::{self, Search};
use crate::circuit::{self, source};
use crate::liberty::Library;
use crate::report::{self, Row};
use crate::session::{self, Session, Setup, VDD};
use crate::wave::Wave;

pub const CELL: &str = "be_detff_tg_1";

// ----------------------------------------------------------------------------
// Table point and criterion
// ----------------------------------------------------------------------------

/// D and CLK slew, 20% to 80% (ps), and the Q load (fF).
pub const SLEW: f64 = 18.6;
pub const LOAD: f64 = 23.4;

/// CLK to Q may be this much of the settled delay, and Q must then stay
/// within this share of VDD of the captured rail.
pub const PUSH_OUT: f64 = 1.10;
pub const BAND: f64 = 0.10;

/// The Liberty holds its search's boundary plus this margin (ps).
pub const MARGIN: f64 = 2.0;

/// Each bisection ends under this width (ps).
pub const RESOLUTION: f64 = 0.5;

/// Hold and pulse width scan down from the passing end in steps of at
/// most this (ps), because their push-out is not monotone in the offset.
pub const SCAN: f64 = 15.0;

/// A Liberty value passes within the larger of these of it.
pub const FLOOR: f64 = 5.0;
pub const SHARE: f64 = 0.05;

// times (ps)
const RAMP: f64 = SLEW / 0.6;
const PRESET: f64 = 100.0;
const EDGE: f64 = 900.0;
const SETTLED: f64 = 400.0;
const AFTER: f64 = 600.0;
const MOST_STEP: f64 = 5.0;

// brackets (ps)
const OFFSETS: (f64, f64) = (-200.0, 300.0);
const WIDTHS: (f64, f64) = (0.0, 500.0);

// ----------------------------------------------------------------------------
// Quantities
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Kind {
    Setup,
    Hold,
    Pulse,
}

/// A Liberty table at the point: for setup and hold, the deciding CLK edge
/// and the D edge; for a pulse, the first edge of the pulse.
#[derive(Debug, Clone, Copy)]
pub struct Quantity {
    pub timing_type: &'static str,
    pub table: &'static str,
    pub kind: Kind,
    pub clock_rising: bool,
    pub data_rising: bool,
}

impl Quantity {
    pub fn name(&self) -> String {
        match self.kind {
            Kind::Pulse => format!("min_pulse_width {}", if self.clock_rising { "high" } else { "low" }),
            _ => format!("{} D {}", self.timing_type, if self.data_rising { "rise" } else { "fall" }),
        }
    }

    pub fn pin(&self) -> &'static str {
        if self.kind == Kind::Pulse { "CLK" } else { "D" }
    }

    /// Levels Q is searched to: a setup captures D's new level, a hold the
    /// level D leaves, a pulse both.
    pub fn captured(&self) -> Vec<bool> {
        match self.kind {
            Kind::Setup => vec![self.data_rising],
            Kind::Hold => vec![!self.data_rising],
            Kind::Pulse => vec![true, false],
        }
    }
}

const fn quantity(timing_type: &'static str, table: &'static str, kind: Kind, clock_rising: bool, data_rising: bool) -> Quantity {
    Quantity { timing_type, table, kind, clock_rising, data_rising }
}

pub const QUANTITIES: [Quantity; 10] = [
    quantity("setup_rising", "rise_constraint", Kind::Setup, true, true),
    quantity("setup_rising", "fall_constraint", Kind::Setup, true, false),
    quantity("setup_falling", "rise_constraint", Kind::Setup, false, true),
    quantity("setup_falling", "fall_constraint", Kind::Setup, false, false),
    quantity("hold_rising", "rise_constraint", Kind::Hold, true, true),
    quantity("hold_rising", "fall_constraint", Kind::Hold, true, false),
    quantity("hold_falling", "rise_constraint", Kind::Hold, false, true),
    quantity("hold_falling", "fall_constraint", Kind::Hold, false, false),
    quantity("min_pulse_width", "rise_constraint", Kind::Pulse, true, false),
    quantity("min_pulse_width", "fall_constraint", Kind::Pulse, false, false),
];

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------

/// One trial's sources (ps, V), the deciding edge's 50% time and the stop.
#[derive(Debug, Clone)]
pub struct Stimulus {
    pub clock: Vec<(f64, f64)>,
    pub data: Vec<(f64, f64)>,
    pub edge: f64,
    pub stop: f64,
    pub captured: bool,
}

fn level(high: bool) -> f64 {
    if high { VDD } else { 0.0 }
}

/// A ramp whose 50% point is at the centre.
fn ramp(centre: f64, from: bool, to: bool) -> [(f64, f64); 2] {
    [(centre - RAMP / 2.0, level(from)), (centre + RAMP / 2.0, level(to))]
}

/// CLK starts at the deciding edge's final level, so that the preset edge
/// before it captures D's first level into Q.
fn preset_clock(rising: bool) -> Vec<(f64, f64)> {
    vec![(0.0, level(rising)), (PRESET, level(rising)), (PRESET + RAMP, level(!rising))]
}

/// Setup trial: D moves to the captured level `offset` ps before the edge.
pub fn setup_trial(quantity: &Quantity, captured: bool, offset: f64) -> Stimulus {
    let mut clock = preset_clock(quantity.clock_rising);
    clock.extend(ramp(EDGE, !quantity.clock_rising, quantity.clock_rising));
    let mut data = vec![(0.0, level(!captured))];
    data.extend(ramp(EDGE - offset, !captured, captured));
    Stimulus { clock, data, edge: EDGE, stop: EDGE + AFTER, captured }
}

/// Hold trial: D moves to the captured level long before the edge and
/// leaves it `offset` ps after the edge, or never.
pub fn hold_trial(quantity: &Quantity, captured: bool, offset: Option<f64>) -> Stimulus {
    let mut clock = preset_clock(quantity.clock_rising);
    clock.extend(ramp(EDGE, !quantity.clock_rising, quantity.clock_rising));
    let mut data = vec![(0.0, level(!captured))];
    data.extend(ramp(EDGE - SETTLED, !captured, captured));
    if let Some(offset) = offset {
        data.extend(ramp(EDGE + offset, captured, !captured));
    }
    Stimulus { clock, data, edge: EDGE, stop: EDGE + AFTER, captured }
}

/// Pulse trial: one CLK phase of `width` ps (50% to 50%) with D settled;
/// a phase shorter than the ramp turns back short of the rail.
pub fn pulse_trial(quantity: &Quantity, captured: bool, width: f64) -> Stimulus {
    let first = quantity.clock_rising;
    let mut clock = preset_clock(first);
    let (before, after) = (level(!first), level(first));
    if width > RAMP {
        clock.extend(ramp(EDGE, !first, first));
        clock.extend(ramp(EDGE + width, first, !first));
    } else {
        let peak = before + (after - before) * (RAMP + width) / (2.0 * RAMP);
        clock.extend([(EDGE - RAMP / 2.0, before), (EDGE + width / 2.0, peak), (EDGE + width + RAMP / 2.0, before)]);
    }
    let mut data = vec![(0.0, level(!captured))];
    data.extend(ramp(EDGE - SETTLED, !captured, captured));
    Stimulus { clock, data, edge: EDGE, stop: EDGE + width + AFTER, captured }
}

// ----------------------------------------------------------------------------
// Criterion
// ----------------------------------------------------------------------------

/// A trial's outcome: CLK to Q (ps) where Q crossed once.
#[derive(Debug, Clone, PartialEq)]
pub struct Judgement {
    pub passed: bool,
    pub delay: Option<f64>,
    pub reason: String,
}

fn fail(delay: Option<f64>, reason: String) -> Judgement {
    Judgement { passed: false, delay, reason }
}

/// Judges a trial by the push-out criterion against the settled delay
/// (ps), or only by capture where none is given. Q must hold the other
/// level at the deciding edge, or the trial is no trial.
pub fn judge(wave: &Wave, stimulus: &Stimulus, settled: Option<f64>) -> Result<Judgement, String> {
    let edge = stimulus.edge * 1e-12;
    let rail = level(stimulus.captured);
    let band = BAND * VDD;
    let before = wave.at("v(q)", edge);
    if (before - level(!stimulus.captured)).abs() > band {
        return Err(format!("Q is at {before:.3} V at the deciding edge, not at {} V", level(!stimulus.captured)));
    }

    let crossings = wave.crossings("v(q)", 0.5 * VDD, edge);
    if crossings.is_empty() {
        return Ok(fail(None, "Q does not cross half supply".to_string()));
    }
    if crossings.len() > 1 {
        return Ok(fail(None, format!("Q crosses half supply {} times", crossings.len())));
    }
    let (crossed, rising) = crossings[0];
    let delay = (crossed - edge) * 1e12;
    if rising != stimulus.captured {
        return Ok(fail(Some(delay), "Q crosses away from the captured level".to_string()));
    }

    let time = wave.time();
    let q = wave.column("v(q)");
    let first = time.iter().zip(q).position(|(t, v)| *t > crossed && (v - rail).abs() <= band);
    let Some(first) = first else {
        return Ok(fail(Some(delay), "Q never reaches the captured rail".to_string()));
    };
    if let Some(leaves) = (first..time.len()).find(|k| (q[*k] - rail).abs() > band) {
        return Ok(fail(Some(delay), format!("Q leaves the captured rail at {:.1} ps", time[leaves] * 1e12)));
    }
    if let Some(settled) = settled {
        if delay > PUSH_OUT * settled {
            return Ok(fail(Some(delay), format!("CLK to Q {delay:.1} ps over {PUSH_OUT} x {settled:.1} ps")));
        }
    }
    Ok(Judgement { passed: true, delay: Some(delay), reason: String::new() })
}

// ----------------------------------------------------------------------------
// Searches
// ----------------------------------------------------------------------------

/// One bisection's result (ps).
#[derive(Debug, Clone)]
pub struct Found {
    pub boundary: f64,
    pub settled: f64,
    pub trials: usize,
}

fn simulate(session: &mut Session, name: &str, stimulus: &Stimulus) -> Result<Wave, String> {
    let seconds = |points: &[(f64, f64)]| points.iter().map(|(t, v)| (t * 1e-12, *v)).collect::<Vec<_>>();
    let sources = [
        session::alter_pwl(&source("CLK"), &seconds(&stimulus.clock)),
        session::alter_pwl(&source("D"), &seconds(&stimulus.data)),
    ];
    session.transient(name, &sources, 1e-13, stimulus.stop * 1e-12, MOST_STEP * 1e-12, &["v(q)", "v(clk)", "v(d)"])
}

fn trial_of(quantity: &Quantity, captured: bool, value: Option<f64>) -> Stimulus {
    match quantity.kind {
        Kind::Setup => setup_trial(quantity, captured, value.unwrap_or(SETTLED)),
        Kind::Hold => hold_trial(quantity, captured, value),
        Kind::Pulse => pulse_trial(quantity, captured, value.unwrap_or(WIDTHS.1)),
    }
}

/// Setup by bisection, hold and pulse width by the downward scan, each on
/// its bracket (ps) for a settled delay.
pub fn boundary(kind: Kind, settled: f64, trial: impl FnMut(f64) -> Result<bool, String>) -> Result<Search, String> {
    // A D change or second edge later than the push-out limit cannot move
    // Q's crossing, so the limit is the passing end of a hold or pulse scan.
    match kind {
        Kind::Setup => bisect::least_passing(OFFSETS.0, OFFSETS.1, RESOLUTION, trial),
        Kind::Hold => bisect::outermost_passing(OFFSETS.0, PUSH_OUT * settled, SCAN, RESOLUTION, trial),
        Kind::Pulse => bisect::outermost_passing(WIDTHS.0, PUSH_OUT * settled, SCAN, RESOLUTION, trial),
    }
}

/// Settled delay, then the search, in one ngspice process. Every trial
/// is listed in the folder's trials.txt.
pub fn search(setup: &Setup, folder: &Path, netlist: &Path, quantity: &Quantity, captured: bool) -> Result<Found, String> {
    let title = format!("* second: {CELL} {} to Q {}", quantity.name(), u8::from(captured));
    let deck = circuit::deck(setup, &title, netlist, CELL, &["CLK", "D"], &[("Q", LOAD)])?;
    let mut session = Session::start(setup, folder, netlist, &deck)?;
    let list = folder.join("trials.txt");
    let note = |line: String| -> Result<(), String> {
        let mut file = OpenOptions::new().create(true).append(true).open(&list).map_err(|e| format!("{}: {e}", list.display()))?;
        writeln!(file, "{line}").map_err(|e| format!("{}: {e}", list.display()))
    };

    let stimulus = trial_of(quantity, captured, None);
    let wave = simulate(&mut session, "settled", &stimulus)?;
    let settled = judge(&wave, &stimulus, None)?;
    note(format!("settled pass {} delay {:?} {}", settled.passed, settled.delay, settled.reason))?;
    let settled = match (settled.passed, settled.delay) {
        (true, Some(delay)) => delay,
        _ => return Err(format!("{}: the settled trial does not capture: {}", folder.display(), settled.reason)),
    };

    let mut count = 0;
    let found = boundary(quantity.kind, settled, |value| {
        count += 1;
        let stimulus = trial_of(quantity, captured, Some(value));
        let wave = simulate(&mut session, &format!("trial{count}"), &stimulus)?;
        let outcome = judge(&wave, &stimulus, Some(settled))?;
        note(format!("{value:.4} pass {} delay {:?} {}", outcome.passed, outcome.delay, outcome.reason))?;
        Ok(outcome.passed)
    })
    .map_err(|e| format!("{}: {e}", folder.display()))?;
    session.finish()?;
    Ok(Found { boundary: found.value, settled, trials: found.trials + 1 })
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// Passes where the search plus the margin lies within the larger of
/// FLOOR and SHARE of the Liberty value (ps).
pub fn compare(name: &str, liberty: f64, found: f64, detail: String) -> Row {
    let second = found + MARGIN;
    let bound = FLOOR.max(SHARE * liberty.abs());
    Row {
        name: name.to_string(),
        unit: "ps",
        second: Some(second),
        liberty: Some(liberty),
        bound: format!("+-{bound:.2} ps"),
        passed: (second - liberty).abs() <= bound,
        note: detail,
    }
}

/// Every quantity at the point, two searches at a time.
pub fn run(setup: &Setup, library: &Library, netlist: &Path, out: &Path) -> Vec<Row> {
    let liberty: Vec<Result<f64, String>> = QUANTITIES
        .iter()
        .map(|q| library.constraint(CELL, q.pin(), q.timing_type, q.table, SLEW * 1e-3).map(|ns| ns * 1e3))
        .collect();

    let mut jobs: Vec<Box<dyn FnOnce() -> Result<Found, String> + Send + '_>> = Vec::new();
    let mut owners = Vec::new();
    for (index, quantity) in QUANTITIES.iter().enumerate() {
        if liberty[index].is_err() {
            continue;
        }
        for captured in quantity.captured() {
            let folder = out.join(format!("{}_{}_q{}", quantity.timing_type, quantity.table, u8::from(captured)));
            owners.push((index, captured));
            jobs.push(Box::new(move || search(setup, &folder, netlist, quantity, captured)));
        }
    }
    let results = session::pool(jobs);

    let mut rows = Vec::new();
    for (index, quantity) in QUANTITIES.iter().enumerate() {
        let name = quantity.name();
        let value = match &liberty[index] {
            Ok(value) => *value,
            Err(e) => {
                rows.push(Row::failed(&name, "ps", e.clone()));
                continue;
            }
        };
        let mine: Vec<(bool, &Result<Found, String>)> =
            owners.iter().zip(&results).filter(|((i, _), _)| *i == index).map(|((_, c), r)| (*c, r)).collect();
        if let Some((_, Err(e))) = mine.iter().find(|(_, r)| r.is_err()) {
            rows.push(Row::failed(&name, "ps", e.clone()));
            continue;
        }
        let labels: Vec<(String, f64, f64)> = mine
            .iter()
            .map(|(c, r)| {
                let found = r.as_ref().expect("errors are taken above");
                (format!("Q to {}", u8::from(*c)), found.boundary, found.settled)
            })
            .collect();
        let values: Vec<(&str, f64)> = labels.iter().map(|(l, b, _)| (l.as_str(), *b)).collect();
        let (label, worst) = report::greatest(&values).expect("every quantity has a search");
        let detail: Vec<String> = labels.iter().map(|(l, b, s)| format!("{l}: {b:.2} (d0 {s:.1})")).collect();
        let detail = if labels.len() > 1 { format!("worst {label}; {}", detail.join(", ")) } else { detail.join(", ") };
        rows.push(compare(&name, value, worst, detail));
    }
    rows
}

#[cfg(test)]
mod tests {
    use super::*;

    // Q from 0 V, crossing half supply at each (time in ps, rising) given
    fn wave(stop: f64, crossings: &[(f64, bool)]) -> Wave {
        let mut text = String::from("time v(q) v(clk) v(d)\n");
        let mut level = 0.0;
        let mut t = 0.0;
        while t <= stop + 1e-9 {
            for (at, rising) in crossings {
                if (t - at).abs() < 1e-9 {
                    level = if *rising { VDD } else { 0.0 };
                }
            }
            let shown = if crossings.iter().any(|(at, _)| (t - at).abs() < 1e-9) { 0.5 * VDD + if level > 0.0 { 1e-3 } else { -1e-3 } } else { level };
            text += &format!("{:e} {shown} 0 0\n", t * 1e-12);
            t += 1.0;
        }
        Wave::parse(&text, &["v(q)", "v(clk)", "v(d)"], stop * 1e-12).unwrap()
    }

    fn stimulus() -> Stimulus {
        setup_trial(&QUANTITIES[0], true, 100.0)
    }

    #[test]
    fn push_out_just_past_its_limit() {
        let settled = 200.0;
        let passing = judge(&wave(EDGE + AFTER, &[(EDGE + 219.0, true)]), &stimulus(), Some(settled)).unwrap();
        assert!(passing.passed, "{passing:?}");
        let failing = judge(&wave(EDGE + AFTER, &[(EDGE + 221.0, true)]), &stimulus(), Some(settled)).unwrap();
        assert!(!failing.passed && failing.reason.contains("over 1.1"), "{failing:?}");
    }

    #[test]
    fn crossing_back_or_twice_fails() {
        let back = judge(&wave(EDGE + AFTER, &[(EDGE + 150.0, true), (EDGE + 300.0, false)]), &stimulus(), None).unwrap();
        assert!(!back.passed && back.reason.contains("2 times"), "{back:?}");
        let none = judge(&wave(EDGE + AFTER, &[]), &stimulus(), None).unwrap();
        assert!(!none.passed && none.reason.contains("does not cross"), "{none:?}");
        let wrong = judge(&wave(EDGE + AFTER, &[(EDGE + 150.0, true)]), &setup_trial(&QUANTITIES[1], false, 100.0), None);
        assert!(wrong.is_err(), "{wrong:?}");
    }

    // passes from 12 ps on, but for a late bump at 125 to 150 ps
    fn bumped(x: f64) -> Result<bool, String> {
        Ok(x >= 12.0 && !(125.0..=150.0).contains(&x))
    }

    #[test]
    fn hold_and_pulse_give_the_bump_setup_the_bisection() {
        for kind in [Kind::Hold, Kind::Pulse] {
            let found = boundary(kind, 277.3, bumped).unwrap();
            assert!(found.value > 150.0 && found.value - 150.0 < RESOLUTION, "{kind:?}: {found:?}");
        }
        let setup = boundary(Kind::Setup, 277.3, bumped).unwrap();
        assert!(setup.value >= 12.0 && setup.value - 12.0 < RESOLUTION, "{setup:?}");
    }

    #[test]
    fn scan_starts_at_the_push_out_limit() {
        let mut tried = Vec::new();
        boundary(Kind::Hold, 277.3, |x| {
            tried.push(x);
            bumped(x)
        })
        .unwrap();
        assert!((tried[0] - 305.03).abs() < 1e-9 && tried[1] < tried[0] && tried[0] - tried[1] <= SCAN, "{tried:?}");
        let late = boundary(Kind::Pulse, 277.3, |x| Ok(x >= 12.0 && x < 305.0)).unwrap_err();
        assert!(late.contains("305.03") && late.contains("fails"), "{late}");
    }

    #[test]
    fn pulse_shorter_than_its_ramp_turns_back() {
        let short = pulse_trial(&QUANTITIES[8], true, 10.0);
        let peak = short.clock.iter().map(|(_, v)| *v).skip(3).fold(0.0, f64::max);
        assert!((peak - VDD * (RAMP + 10.0) / (2.0 * RAMP)).abs() < 1e-12);
        let long = pulse_trial(&QUANTITIES[8], true, 100.0);
        assert_eq!(long.clock.len(), 7);
        assert!(long.clock.windows(2).all(|p| p[1].0 > p[0].0));
        assert!(short.clock.windows(2).all(|p| p[1].0 > p[0].0));
    }
}
