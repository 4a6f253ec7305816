// ============================================================================
// flop.rs : double-edge flop runs, searches and capture criterion
// ============================================================================

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use views::measurements::{Check, ConstraintTable, CONSTRAINT_SLEWS};
use views::verilog::DoubleEdge;

use crate::arcs::{all_states, Edge};
use crate::cell::Cell;
use crate::deck::{self, Analysis, Drive, Measure, Step};
use crate::grid::{self, ramp, LOADS, SLEWS};
use crate::jobs::Context;
use crate::session::Session;

/// A double-edge flop's pins, with the clock and data as positions among
/// the cell's inputs.
#[derive(Clone, Debug, PartialEq)]
pub struct Flop {
    pub output: String,
    pub clock: String,
    pub data: String,
    pub clock_pin: usize,
    pub data_pin: usize,
}

impl Flop {
    pub fn plan(flop: DoubleEdge, inputs: &[String]) -> Result<Flop, String> {
        let position = |name: &str| inputs.iter().position(|input| input == name).ok_or(format!("{name} is not an input"));
        Ok(Flop {
            clock_pin: position(&flop.clock)?,
            data_pin: position(&flop.data)?,
            output: flop.output,
            clock: flop.clock,
            data: flop.data,
        })
    }

    /// The leakage states: clock, data and stored output, the clock the
    /// most significant, in truth-table order.
    pub fn states(&self) -> Vec<[bool; 3]> {
        all_states(3).into_iter().map(|levels| [levels[0], levels[1], levels[2]]).collect()
    }

    pub fn state_names(&self) -> [&str; 3] {
        [&self.clock, &self.data, &self.output]
    }
}

// ----------------------------------------------------------------------------
// Timing of the runs (ns)
// ----------------------------------------------------------------------------

/// Start of every run's first clock edge, which sets the stored value.
pub const START: f64 = 0.1;

/// From the end of one change of an input to the start of the next.
pub const GAP: f64 = 0.5;

/// Data slew of the clock-to-output, pulse-width, capacitance, leakage and
/// energy runs: the smallest of the index.
pub const DATA_SLEW: f64 = SLEWS[0];

/// Output load of the searches: 23.4 fF.
pub const SEARCH_LOAD: f64 = LOADS[1];

/// Leakage: the state rests this long after its last change, and the
/// supply current is averaged over the last part of it.
pub const LEAKAGE_REST:   f64 = 3.0;
pub const LEAKAGE_WINDOW: f64 = 1.0;

// ----------------------------------------------------------------------------
// Capture criterion and searches
// ----------------------------------------------------------------------------

/// A run captures when its output lies within this share of VDD of the
/// expected rail from REACH after the end of the deciding clock ramp, and
/// stays there for STAY more.
pub const CAPTURE_SHARE: f64 = 0.1;
pub const REACH:         f64 = 0.8;
pub const STAY:          f64 = 0.5;

/// Bisection steps of every search point.
pub const STEPS: usize = 8;

/// Window of a table's first constraint point: this far either side of 0.
pub const FIRST_HALF: f64 = 0.25;

/// Window of every other point: its neighbour's boundary, plus or minus a
/// base and a share of the change of both ramps between the two points.
pub const NEIGHBOUR_BASE:  f64 = 0.1;
pub const NEIGHBOUR_SHARE: f64 = 0.75;

/// Window of a pulse width: from 0 to the clock ramp and this much more.
pub const PULSE_SPAN: f64 = 1.0;

/// Added to every boundary on its passing side for the Liberty value.
pub const MARGIN: f64 = 0.002;

// ----------------------------------------------------------------------------
// Input waveforms
// ----------------------------------------------------------------------------

/// A piecewise linear input: times (ns) and levels as shares of VDD.
#[derive(Clone, Debug, PartialEq)]
pub struct Signal {
    points: Vec<(f64, f64)>,
}

fn share(high: bool) -> f64 {
    if high {
        1.0
    } else {
        0.0
    }
}

impl Signal {
    pub fn new(high: bool) -> Signal {
        Signal { points: vec![(0.0, share(high))] }
    }

    fn last(&self) -> (f64, f64) {
        *self.points.last().expect("a signal starts with a point")
    }

    /// Holds the last level until a time.
    fn hold(&mut self, time: f64) {
        let (last, level) = self.last();
        assert!(time >= last, "a signal runs forward: {time} ns after {last} ns");
        if time > last {
            self.points.push((time, level));
        }
    }

    /// A straight ramp to a rail over a duration.
    pub fn ramp(&mut self, start: f64, duration: f64, high: bool) -> &mut Signal {
        assert!(duration > 0.0, "a ramp takes time");
        self.hold(start);
        self.points.push((start + duration, share(high)));
        self
    }

    /// A pulse to a rail and back whose 50% points lie a width apart, with
    /// ramps of a duration; narrower than a ramp, it turns back before the rail.
    pub fn pulse(&mut self, start: f64, duration: f64, width: f64, high: bool) -> &mut Signal {
        assert!(duration > 0.0 && width >= 0.0, "a pulse of width {width} ns over ramps of {duration} ns");
        let (from, to) = (share(!high), share(high));
        self.hold(start);
        if width >= duration {
            self.points.push((start + duration, to));
            if width > duration {
                self.points.push((start + width, to));
            }
        } else {
            let peak = from + (to - from) * (duration + width) / (2.0 * duration);
            self.points.push((start + (duration + width) / 2.0, peak));
        }
        self.points.push((start + width + duration, from));
        self
    }

    /// The drive, with a second point where the signal never changes.
    pub fn drive(&self) -> Drive {
        let mut points = self.points.clone();
        if points.len() == 1 {
            points.push((1.0, points[0].1));
        }
        Drive::Wave(points)
    }

    /// Level at a time, as a share of VDD.
    pub fn at(&self, time: f64) -> f64 {
        let points = &self.points;
        match points.iter().position(|&(t, _)| t > time) {
            None => self.last().1,
            Some(0) => points[0].1,
            Some(k) => {
                let ((t0, v0), (t1, v1)) = (points[k - 1], points[k]);
                v0 + (v1 - v0) * (time - t0) / (t1 - t0)
            }
        }
    }

    /// Time of the n-th (from 0) 50% crossing.
    pub fn crossing(&self, n: usize) -> Option<f64> {
        let mut found = 0;
        for pair in self.points.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if (v0 - 0.5) * (v1 - 0.5) < 0.0 || (v1 == 0.5 && v0 != 0.5) {
                if found == n {
                    return Some(t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0));
                }
                found += 1;
            }
        }
        None
    }
}

/// One transient of the flop: its clock and data, the start of the clock
/// ramp that it measures or that decides it, its capture deadline, its end
/// and the output level it should end at.
#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub clock: Signal,
    pub data: Signal,
    pub edge: f64,
    pub deadline: f64,
    pub stop: f64,
    pub expected: bool,
}

/// A clock-to-output point: the first clock edge stores the output's old
/// level, which may take the output from the other rail, so the data
/// moves to the new level only once a measured edge's settling time has
/// passed; the measured clock edge follows a gap after that.
pub fn arc_run(clock: Edge, output: Edge, slew: f64, load: f64) -> Run {
    let rd = ramp(DATA_SLEW);
    let after = clock.levels().1;
    let (old, new) = output.levels();
    let settled = grid::stop_time(slew, load) - grid::RAMP_START;

    let mut clk = Signal::new(after);
    clk.ramp(START, ramp(slew), !after);
    let mut data = Signal::new(old);
    let change = START + settled;
    data.ramp(change, rd, new);
    let edge = change + rd + GAP;
    clk.ramp(edge, ramp(slew), after);

    let stop = edge + settled;
    Run { clock: clk, data, edge, deadline: stop, stop, expected: new }
}

/// A setup point: the data moves from the stored level to the new one an
/// offset before the clock edge's 50% point; the clock edge sits where the
/// window's largest offset still leaves a gap after the storing edge.
pub fn setup_run(clock: Edge, data_edge: Edge, clock_slew: f64, data_slew: f64, offset: f64, largest: f64) -> Run {
    assert!(offset <= largest, "setup offset {offset} ns past the window's {largest} ns");
    let (rc, rd) = (ramp(clock_slew), ramp(data_slew));
    let after = clock.levels().1;
    let (old, new) = data_edge.levels();

    let mut clk = Signal::new(after);
    clk.ramp(START, rc, !after);
    let free = START + rc + GAP;
    let centre = free + (largest + rd / 2.0).max(rc / 2.0);
    clk.ramp(centre - rc / 2.0, rc, after);
    let mut data = Signal::new(old);
    data.ramp(centre - offset - rd / 2.0, rd, new);

    let deadline = centre + rc / 2.0 + REACH;
    Run { clock: clk, data, edge: centre - rc / 2.0, deadline, stop: deadline + STAY, expected: new }
}

/// A hold point: the storing edge keeps the data's new level, the data
/// goes to the old level, which the clock edge must capture, and returns
/// to the new level an offset after the clock edge's 50% point.
pub fn hold_run(clock: Edge, data_edge: Edge, clock_slew: f64, data_slew: f64, offset: f64, smallest: f64) -> Run {
    assert!(offset >= smallest, "hold offset {offset} ns short of the window's {smallest} ns");
    let (rc, rd) = (ramp(clock_slew), ramp(data_slew));
    let after = clock.levels().1;
    let (old, new) = data_edge.levels();

    let mut clk = Signal::new(after);
    clk.ramp(START, rc, !after);
    let mut data = Signal::new(new);
    let back = START + rc + GAP;
    data.ramp(back, rd, old);
    let free = back + rd + GAP;
    let centre = free + (rd / 2.0 - smallest).max(rc / 2.0);
    clk.ramp(centre - rc / 2.0, rc, after);
    data.ramp(centre + offset - rd / 2.0, rd, new);

    let deadline = centre + rc / 2.0 + REACH;
    Run { clock: clk, data, edge: centre - rc / 2.0, deadline, stop: deadline + STAY, expected: old }
}

/// A pulse-width point: the first clock edge stores the other value in the
/// latch of the pulse's phase, the data moves to the value, and a clock
/// pulse of the phase's level follows; its second edge must keep the value.
pub fn pulse_run(high: bool, value: bool, slew: f64, width: f64) -> Run {
    let (rc, rd) = (ramp(slew), ramp(DATA_SLEW));
    let mut clk = Signal::new(high);
    clk.ramp(START, rc, !high);
    let mut data = Signal::new(!value);
    let change = START + rc + GAP;
    data.ramp(change, rd, value);
    let edge = change + rd + GAP;
    clk.pulse(edge, rc, width, high);

    let deadline = edge + rc + width + REACH;
    Run { clock: clk, data, edge, deadline, stop: deadline + STAY, expected: value }
}

/// Which input a toggle run moves.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Toggled {
    Clock,
    Data,
}

/// A clock toggle with the data at the stored level, or a data toggle with
/// the clock low: the output stays at `level` throughout. Gives the run and
/// the starts of the rising and falling ramp; each ramp's window lasts to
/// the next start, or to the stop.
pub fn toggle_run(toggled: Toggled, level: bool, slew: f64) -> (Run, f64, f64) {
    let r0 = ramp(DATA_SLEW);
    let mut clk = Signal::new(true);
    clk.ramp(START, r0, false);
    let mut data = Signal::new(level);
    let rise = START + r0 + GAP;
    let r = ramp(slew);
    let fall = rise + r + GAP;
    let moved = match toggled {
        Toggled::Clock => &mut clk,
        Toggled::Data => &mut data,
    };
    moved.ramp(rise, r, true);
    moved.ramp(fall, r, false);

    let stop = fall + r + GAP;
    (Run { clock: clk, data, edge: rise, deadline: stop, stop, expected: level }, rise, fall)
}

/// A data toggle with the clock held at a level: the clock edge into the
/// level stores `stored`, then the data leaves the stored value and comes
/// back. Gives the run and the starts of the data's first and second ramp;
/// each ramp's window lasts to the next start, or to the stop.
pub fn data_run(clock: bool, stored: bool, slew: f64) -> (Run, f64, f64) {
    let r0 = ramp(DATA_SLEW);
    let mut clk = Signal::new(!clock);
    clk.ramp(START, r0, clock);
    let mut data = Signal::new(stored);
    let first = START + r0 + GAP;
    let r = ramp(slew);
    let second = first + r + GAP;
    data.ramp(first, r, !stored);
    data.ramp(second, r, stored);

    let stop = second + r + GAP;
    (Run { clock: clk, data, edge: first, deadline: stop, stop, expected: stored }, first, second)
}

/// A leakage state: the clock edge into the state stores the output's
/// level, then the data moves to its own level and all rests.
pub fn leakage_run(clock: bool, data_level: bool, stored: bool) -> Run {
    let r = ramp(DATA_SLEW);
    let mut clk = Signal::new(!clock);
    clk.ramp(START, r, clock);
    let mut data = Signal::new(stored);
    let change = START + r + GAP;
    if data_level != stored {
        data.ramp(change, r, data_level);
    }
    let stop = change + r + LEAKAGE_REST;
    Run { clock: clk, data, edge: change, deadline: stop, stop, expected: stored }
}

// ----------------------------------------------------------------------------
// Steps of the batch jobs
// ----------------------------------------------------------------------------

fn drives(cell: &Cell, flop: &Flop, run: &Run) -> Vec<Drive> {
    let mut drives = vec![Drive::Level(false); cell.inputs.len()];
    drives[flop.clock_pin] = run.clock.drive();
    drives[flop.data_pin] = run.data.drive();
    drives
}

fn loads(cell: &Cell, flop: &Flop, load: f64) -> Vec<f64> {
    cell.outputs.iter().map(|output| if *output == flop.output { load } else { LOADS[0] }).collect()
}

/// Every point of one clock edge's table of one output edge, slew-major.
pub fn arc_steps(cell: &Cell, flop: &Flop, clock: Edge, output: Edge) -> Vec<Step> {
    let mut steps = Vec::new();
    for &slew in &SLEWS {
        for &load in &LOADS {
            let run = arc_run(clock, output, slew, load);
            let q = flop.output.clone();
            steps.push(Step {
                drives: drives(cell, flop, &run),
                loads: loads(cell, flop, load),
                analysis: Analysis::Window { from: run.edge, stop: run.stop },
                measures: vec![
                    Measure::Delay { input: flop.clock.clone(), input_edge: clock, output: q.clone(), output_edge: output },
                    Measure::Transition { output: q.clone(), edge: output },
                    Measure::SupplyChargeIn { from: run.edge, to: run.stop },
                    Measure::At { node: q.clone(), time: run.edge },
                    Measure::Last { node: q },
                ],
            });
        }
    }
    steps
}

/// One run of an input toggled up and down, with the charge of each ramp
/// through the input's source, and the output before and after.
pub fn capacitance_steps(cell: &Cell, flop: &Flop, input: usize) -> Vec<Step> {
    let toggled = if input == flop.clock_pin { Toggled::Clock } else { Toggled::Data };
    let (run, rise, fall) = toggle_run(toggled, false, SLEWS[0]);
    let name = cell.inputs[input].clone();
    vec![Step {
        drives: drives(cell, flop, &run),
        loads: loads(cell, flop, LOADS[0]),
        analysis: Analysis::Window { from: rise, stop: run.stop },
        measures: vec![
            Measure::InputChargeIn { input: name.clone(), from: rise, to: fall },
            Measure::InputChargeIn { input: name, from: fall, to: run.stop },
            Measure::At { node: flop.output.clone(), time: rise },
            Measure::Last { node: flop.output.clone() },
        ],
    }]
}

/// State of each capacitance run, as a Liberty when over the other pins.
pub fn capacitance_when(flop: &Flop, input: usize) -> String {
    if input == flop.clock_pin {
        format!("!{}&!{}", flop.data, flop.output)
    } else {
        format!("!{}&!{}", flop.clock, flop.output)
    }
}

/// One run per state of clock, data and stored output, in the order of
/// Flop::states, each giving the mean supply current at rest and the output.
pub fn leakage_steps(cell: &Cell, flop: &Flop) -> Vec<Step> {
    flop.states()
        .into_iter()
        .map(|[clock, data, stored]| {
            let run = leakage_run(clock, data, stored);
            Step {
                drives: drives(cell, flop, &run),
                loads: loads(cell, flop, LOADS[0]),
                analysis: Analysis::Tran(run.stop),
                measures: vec![
                    Measure::SupplyCurrentMean { from: run.stop - LEAKAGE_WINDOW, to: run.stop },
                    Measure::Last { node: flop.output.clone() },
                ],
            }
        })
        .collect()
}

/// The states of the clock energy runs: data and output both low, then
/// both high.
pub const ENERGY_LEVELS: [bool; 2] = [false, true];

/// Clock toggles with the data at the stored level at every slew, each
/// level's runs together: the supply charge and the clock input's charge of
/// each ramp, and the output.
pub fn clock_energy_steps(cell: &Cell, flop: &Flop) -> Vec<Step> {
    let mut steps = Vec::new();
    for level in ENERGY_LEVELS {
        for &slew in &SLEWS {
            let (run, rise, fall) = toggle_run(Toggled::Clock, level, slew);
            steps.push(Step {
                drives: drives(cell, flop, &run),
                loads: loads(cell, flop, LOADS[0]),
                analysis: Analysis::Window { from: rise, stop: run.stop },
                measures: vec![
                    Measure::SupplyChargeIn { from: rise, to: fall },
                    Measure::SupplyChargeIn { from: fall, to: run.stop },
                    Measure::InputChargeIn { input: flop.clock.clone(), from: rise, to: fall },
                    Measure::InputChargeIn { input: flop.clock.clone(), from: fall, to: run.stop },
                    Measure::At { node: flop.output.clone(), time: rise },
                    Measure::Last { node: flop.output.clone() },
                ],
            });
        }
    }
    steps
}

/// The states of the data energy runs, clock and stored output, in
/// truth-table order.
pub const DATA_STATES: [(bool, bool); 4] = [(false, false), (false, true), (true, false), (true, true)];

/// Data toggles with the clock steady in every state of clock and output at
/// every slew, each state's runs together: the supply charge and the data
/// input's charge of the first and second ramp, and the output.
pub fn data_energy_steps(cell: &Cell, flop: &Flop) -> Vec<Step> {
    let mut steps = Vec::new();
    for (clock, stored) in DATA_STATES {
        for &slew in &SLEWS {
            let (run, first, second) = data_run(clock, stored, slew);
            let data = cell.inputs[flop.data_pin].clone();
            steps.push(Step {
                drives: drives(cell, flop, &run),
                loads: loads(cell, flop, LOADS[0]),
                analysis: Analysis::Window { from: first, stop: run.stop },
                measures: vec![
                    Measure::SupplyChargeIn { from: first, to: second },
                    Measure::SupplyChargeIn { from: second, to: run.stop },
                    Measure::InputChargeIn { input: data.clone(), from: first, to: second },
                    Measure::InputChargeIn { input: data, from: second, to: run.stop },
                    Measure::At { node: flop.output.clone(), time: first },
                    Measure::Last { node: flop.output.clone() },
                ],
            });
        }
    }
    steps
}

/// Liberty when of a data energy state over clock and output.
pub fn data_when(flop: &Flop, clock: bool, stored: bool) -> String {
    crate::arcs::when([(flop.clock.as_str(), clock), (flop.output.as_str(), stored)].into_iter())
}

/// Liberty when of a clock energy level: `!D&!Q` or `D&Q`.
pub fn energy_when(flop: &Flop, level: bool) -> String {
    if level {
        format!("{}&{}", flop.data, flop.output)
    } else {
        format!("!{}&!{}", flop.data, flop.output)
    }
}

// ----------------------------------------------------------------------------
// Capture criterion
// ----------------------------------------------------------------------------

/// Whether a waveform of (ns, V) samples lies within CAPTURE_SHARE of VDD
/// of the expected rail at every sample from the deadline to its end,
/// which must reach the stop time. A waveform that is empty, runs
/// backwards, holds a number that is not finite, ends early or has no
/// sample after the deadline fails as an error.
pub fn captures(wave: &[(f64, f64)], expected: bool, deadline: f64, stop: f64, vdd: f64) -> Result<bool, String> {
    let Some(&(end, _)) = wave.last() else { return Err("the waveform is empty".to_string()) };
    if let Some(&(time, value)) = wave.iter().find(|(t, v)| !t.is_finite() || !v.is_finite()) {
        return Err(format!("the waveform holds {value} V at {time} ns"));
    }
    if let Some(pair) = wave.windows(2).find(|pair| pair[1].0 <= pair[0].0) {
        return Err(format!("the waveform runs back from {} ns to {} ns", pair[0].0, pair[1].0));
    }
    if end < stop * (1.0 - 1e-6) {
        return Err(format!("the waveform ends at {end} ns, before the stop at {stop} ns"));
    }
    let after: Vec<f64> = wave.iter().filter(|(t, _)| *t >= deadline).map(|(_, v)| *v).collect();
    if after.is_empty() {
        return Err(format!("the waveform has no sample after the deadline at {deadline} ns"));
    }
    let rail = if expected { vdd } else { 0.0 };
    Ok(after.iter().all(|v| (v - rail).abs() <= CAPTURE_SHARE * vdd))
}

/// The samples of ngspice's wrdata of one vector: time (s) and value (V)
/// a line, given in ns and V.
pub fn parse_wave(text: &str) -> Result<Vec<(f64, f64)>, String> {
    let mut wave = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [time, value] = words[..] else {
            return Err(format!("waveform line {}: expected a time and a value, found '{line}'", number + 1));
        };
        let parse = |word: &str| match word.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(format!("waveform line {}: '{word}' is not a number", number + 1)),
        };
        wave.push((parse(time)? * 1e9, parse(value)?));
    }
    Ok(wave)
}

// ----------------------------------------------------------------------------
// Bisection
// ----------------------------------------------------------------------------

/// The boundary between failing and passing values, by bisection over a
/// window whose low end fails and high end passes: the passing end of the
/// last interval, which lies within the window over 2^steps of the
/// boundary. An end is tried only where every step went the other way, so
/// a boundary outside the window fails at one more run.
pub fn bisect(window: (f64, f64), steps: usize, mut passes: impl FnMut(f64) -> Result<bool, String>) -> Result<f64, String> {
    let (low, high) = window;
    if low.is_nan() || high.is_nan() || low >= high {
        return Err(format!("the window [{low}, {high}] ns is empty"));
    }
    let (mut failing, mut passing) = (low, high);
    let (mut failed, mut passed) = (false, false);
    for _ in 0..steps {
        let middle = 0.5 * (failing + passing);
        if passes(middle)? {
            passing = middle;
            passed = true;
        } else {
            failing = middle;
            failed = true;
        }
    }
    if !passed && !passes(high)? {
        return Err(format!("the boundary lies above the window [{low}, {high}] ns, which fails at both ends"));
    }
    if !failed && passes(low)? {
        return Err(format!("the boundary lies below the window [{low}, {high}] ns, which passes at both ends"));
    }
    Ok(passing)
}

/// The window of a point around its neighbour's boundary.
pub fn around(boundary: f64, half: f64) -> (f64, f64) {
    (boundary - half, boundary + half)
}

/// Half the window of a constraint point around its neighbour, from the
/// change of both ramps between them: (data slew, clock slew) indices.
pub fn neighbour_half(from: (usize, usize), to: (usize, usize)) -> f64 {
    let change = |a: usize, b: usize| (ramp(CONSTRAINT_SLEWS[a]) - ramp(CONSTRAINT_SLEWS[b])).abs();
    NEIGHBOUR_BASE + NEIGHBOUR_SHARE * (change(from.0, to.0) + change(from.1, to.1))
}

/// Every point of a constraint table by bisection, row by row: the first
/// over `first`, every other around its left neighbour's boundary, or the
/// one above at a row's start, by `half(neighbour, point)`. The probe sees
/// the point, the offset and its window.
pub fn search_table(
    first: (f64, f64),
    half: impl Fn((usize, usize), (usize, usize)) -> f64,
    mut passes: impl FnMut((usize, usize), f64, (f64, f64)) -> Result<bool, String>,
) -> Result<ConstraintTable, String> {
    const N: usize = CONSTRAINT_SLEWS.len();
    let mut table = [[0.0; N]; N];
    for i in 0..N {
        for j in 0..N {
            let neighbour = match (i, j) {
                (0, 0) => None,
                (_, 0) => Some((i - 1, 0)),
                _ => Some((i, j - 1)),
            };
            let window = match neighbour {
                None => first,
                Some((a, b)) => around(table[a][b], half((a, b), (i, j))),
            };
            table[i][j] = bisect(window, STEPS, |offset| passes((i, j), offset, window)).map_err(|e| {
                format!("data slew {} ns, clock slew {} ns: {e}", CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j])
            })?;
        }
    }
    Ok(table)
}

/// The larger of two boundaries; the first of equals.
pub fn worst(a: f64, b: f64) -> f64 {
    if b > a {
        b
    } else {
        a
    }
}

// ----------------------------------------------------------------------------
// Searches in one ngspice session
// ----------------------------------------------------------------------------

/// File names inside a search's job folder.
pub const WAVE: &str = "wave.txt";
pub const PROBES: &str = "probes.txt";

/// A search job: one constraint table, or the pulse widths of one phase.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Search {
    Constraint { check: Check, clock: Edge, data: Edge },
    PulseWidth { high: bool },
}

/// The Liberty values of a search: a constraint table, or one phase's pulse widths.
#[derive(Clone, Debug, PartialEq)]
pub enum Found {
    Constraint(ConstraintTable),
    PulseWidth([f64; CONSTRAINT_SLEWS.len()]),
}

/// The commands of one search run: its sources, load and transient, and
/// the output's waveform written to WAVE.
pub fn probe_commands(cell: &Cell, flop: &Flop, run: &Run, vdd: f64) -> Vec<String> {
    let step = Step {
        drives: drives(cell, flop, run),
        loads: loads(cell, flop, SEARCH_LOAD),
        analysis: Analysis::Window { from: run.edge, stop: run.stop },
        measures: Vec::new(),
    };
    let mut commands = deck::setup(&step, cell, vdd, true);
    commands.push(format!("wrdata {WAVE} v({})", flop.output));
    commands.push("destroy all".to_string());
    commands
}

/// Runs one search in the folder, whose deck holds the circuit alone;
/// gives its values with the margin added, and ngspice's CPU time.
pub fn search(search: Search, cell: &Cell, flop: &Flop, folder: &Path, context: &Context) -> Result<(Found, f64), String> {
    let mut session = Session::start(context, folder)?;
    let vdd = context.corner.vdd;
    let mut probes = String::new();
    let mut probe = |run: &Run, label: &str| -> Result<bool, String> {
        session.run(&probe_commands(cell, flop, run, vdd))?;

        let path = folder.join(WAVE);
        let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        let wave = parse_wave(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        let passed = captures(&wave, run.expected, run.deadline, run.stop, vdd).map_err(|e| format!("{label}: {e}"))?;
        writeln!(probes, "{label} {}", if passed { "captures" } else { "misses" }).unwrap();
        Ok(passed)
    };

    let found = match search {
        Search::Constraint { check, clock, data } => {
            let first = (-FIRST_HALF, FIRST_HALF);
            let table = search_table(first, neighbour_half, |(i, j), offset, (low, high)| {
                let (data_slew, clock_slew) = (CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]);
                let run = match check {
                    Check::Setup => setup_run(clock, data, clock_slew, data_slew, offset, high),
                    Check::Hold => hold_run(clock, data, clock_slew, data_slew, offset, low),
                };
                probe(&run, &format!("data slew {data_slew} clock slew {clock_slew} offset {offset:.6}"))
            })?;
            Found::Constraint(table.map(|row| row.map(|boundary| boundary + MARGIN)))
        }
        Search::PulseWidth { high } => {
            let mut widths = [0.0; CONSTRAINT_SLEWS.len()];
            for (k, &slew) in CONSTRAINT_SLEWS.iter().enumerate() {
                let window = (0.0, ramp(slew) + PULSE_SPAN);
                let mut boundaries = [0.0; 2];
                for (b, value) in [false, true].into_iter().enumerate() {
                    boundaries[b] = bisect(window, STEPS, |width| {
                        probe(&pulse_run(high, value, slew, width), &format!("slew {slew} value {} width {width:.6}", u8::from(value)))
                    })
                    .map_err(|e| format!("slew {slew} ns, data {}: {e}", u8::from(value)))?;
                }
                widths[k] = worst(boundaries[0], boundaries[1]) + MARGIN;
            }
            Found::PulseWidth(widths)
        }
    };
    let path = folder.join(PROBES);
    fs::write(&path, probes).map_err(|e| format!("{}: {e}", path.display()))?;
    let cpu_seconds = session.finish()?;
    Ok((found, cpu_seconds))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

/// A double-edge flop cell for the tests of the job and record modules.
#[cfg(test)]
pub(crate) fn test_cell() -> Cell {
    use layout::{CellSource, Direction};
    let mut source = CellSource::new("be_detff_test");
    source
        .port("Q", Direction::Output)
        .port("CLK", Direction::Input)
        .port("D", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground)
        .double_edge("Q", "CLK", "D");
    let inputs = vec!["CLK".to_string(), "D".to_string()];
    let flop = views::verilog::double_edge(&source).unwrap().unwrap();
    Cell {
        name: "be_detff_test".to_string(),
        arcs: Vec::new(),
        flop: Some(Flop::plan(flop, &inputs).unwrap()),
        inputs,
        outputs: vec!["Q".to_string()],
        power: "VDD".to_string(),
        ground: "VSS".to_string(),
        netlist: std::path::PathBuf::from("build/extracted/be_detff_test.spice"),
        include: std::path::PathBuf::from("be_detff_test.spice"),
        ports: ["Q", "CLK", "D", "VDD", "VSS"].map(String::from).to_vec(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.2;

    /// A probe that passes at and above a boundary, counting its calls.
    fn threshold(boundary: f64, calls: &mut usize) -> impl FnMut(f64) -> Result<bool, String> + '_ {
        move |x| {
            *calls += 1;
            Ok(x >= boundary)
        }
    }

    // ---- bisection

    #[test]
    fn boundary_found_within_the_last_step_from_either_side() {
        let window = (-0.4, 0.4);
        let step = 0.8 / 256.0;
        // near the low end most steps go down, near the high end most go up
        for boundary in [-0.39, -0.2501, -0.0123, 0.0, 0.1337, 0.39] {
            let mut calls = 0;
            let found = bisect(window, STEPS, threshold(boundary, &mut calls)).unwrap();
            assert!(found >= boundary && found - boundary <= step, "{boundary}: {found}");
            assert_eq!(calls, STEPS, "{boundary}");
        }
    }

    #[test]
    fn boundary_just_inside_each_end_is_found_and_just_outside_fails() {
        let window = (-0.4, 0.4);
        let step = 0.8 / 256.0;

        // the high end passes: one more run confirms it
        let mut calls = 0;
        let found = bisect(window, STEPS, threshold(0.4 - 1e-9, &mut calls)).unwrap();
        assert!((found - 0.4).abs() < 1e-12 && calls == STEPS + 1, "{found} {calls}");
        let mut calls = 0;
        let error = bisect(window, STEPS, threshold(0.4 + 1e-9, &mut calls)).unwrap_err();
        assert!(error.contains("above the window [-0.4, 0.4] ns"), "{error}");

        // the low end fails: one more run confirms it
        let mut calls = 0;
        let found = bisect(window, STEPS, threshold(-0.4 + 1e-9, &mut calls)).unwrap();
        assert!(found - (-0.4) <= step && calls == STEPS + 1, "{found} {calls}");
        let mut calls = 0;
        let error = bisect(window, STEPS, threshold(-0.4, &mut calls)).unwrap_err();
        assert!(error.contains("below the window [-0.4, 0.4] ns"), "{error}");
    }

    #[test]
    fn empty_window_and_failing_probe_fail() {
        assert!(bisect((0.1, 0.1), STEPS, |_| Ok(true)).unwrap_err().contains("is empty"));
        assert!(bisect((0.2, 0.1), STEPS, |_| Ok(true)).unwrap_err().contains("is empty"));
        let error = bisect((0.0, 1.0), STEPS, |_| Err("ngspice: no convergence".to_string())).unwrap_err();
        assert_eq!(error, "ngspice: no convergence");
    }

    /// A boundary that grows with the data slew index and falls with the clock's.
    fn boundary_at(i: usize, j: usize) -> f64 {
        0.05 + 0.2 * i as f64 - 0.12 * j as f64
    }

    #[test]
    fn each_point_starts_from_its_neighbour() {
        let mut windows = BTreeMapOf::new();
        let table = search_table(
            (-FIRST_HALF, FIRST_HALF),
            |_, _| 0.3,
            |(i, j), offset, window| {
                windows.insert((i, j), window);
                Ok(offset >= boundary_at(i, j))
            },
        )
        .unwrap();

        assert_eq!(windows[&(0, 0)], (-FIRST_HALF, FIRST_HALF));
        for i in 0..3 {
            for j in 0..3 {
                let width = windows[&(i, j)].1 - windows[&(i, j)].0;
                let found = table[i][j];
                assert!(found >= boundary_at(i, j) && found - boundary_at(i, j) <= width / 256.0 + 1e-12, "({i}, {j}): {found}");
                let neighbour = if j > 0 { (i, j - 1) } else if i > 0 { (i - 1, 0) } else { continue };
                let centre = 0.5 * (windows[&(i, j)].0 + windows[&(i, j)].1);
                assert!((centre - table[neighbour.0][neighbour.1]).abs() < 1e-12, "({i}, {j}) centred on {neighbour:?}");
                assert!((width - 0.6).abs() < 1e-12);
            }
        }
    }

    #[test]
    fn a_point_beyond_its_neighbours_reach_fails_naming_it() {
        // the clock slew's second step moves the boundary by 0.5 ns, past a reach of 0.3
        let error = search_table((-FIRST_HALF, FIRST_HALF), |_, _| 0.3, |(i, j), offset, _| {
            let boundary = if j == 2 { 0.6 } else { 0.05 + 0.01 * i as f64 };
            Ok(offset >= boundary)
        })
        .unwrap_err();
        assert!(error.starts_with("data slew 0.0186 ns, clock slew 2.5074 ns: the boundary lies above"), "{error}");
    }

    #[test]
    fn neighbour_reach_grows_with_the_ramps() {
        assert!((neighbour_half((0, 0), (0, 0)) - NEIGHBOUR_BASE).abs() < 1e-12);
        // 0.0186 to 0.51636 ns of slew is 0.8296 ns of ramp
        let expected = NEIGHBOUR_BASE + NEIGHBOUR_SHARE * (0.51636 - 0.0186) / 0.6;
        assert!((neighbour_half((0, 0), (0, 1)) - expected).abs() < 1e-12);
        assert!((neighbour_half((0, 1), (1, 1)) - expected).abs() < 1e-12);
        assert!(neighbour_half((1, 0), (2, 0)) > neighbour_half((0, 0), (1, 0)));
    }

    #[test]
    fn worst_is_the_larger_in_either_order() {
        assert_eq!(worst(0.09, 0.11), 0.11);
        assert_eq!(worst(0.11, 0.09), 0.11);
        assert_eq!(worst(-0.02, -0.03), -0.02);
        assert_eq!(worst(0.1, 0.1), 0.1);
    }

    type BTreeMapOf = std::collections::BTreeMap<(usize, usize), (f64, f64)>;

    // ---- capture criterion

    /// A rise from 0 V at `start` to VDD over 0.1 ns, sampled every 10 ps to 3 ns.
    fn rising(start: f64) -> Vec<(f64, f64)> {
        (0..=300).map(|k| k as f64 * 0.01).map(|t| (t, VDD * ((t - start) / 0.1).clamp(0.0, 1.0))).collect()
    }

    #[test]
    fn a_rise_before_the_deadline_that_stays_captures() {
        assert_eq!(captures(&rising(1.0), true, 2.0, 3.0, VDD), Ok(true));
        assert_eq!(captures(&rising(1.0), false, 2.0, 3.0, VDD), Ok(false));
    }

    #[test]
    fn a_rise_after_the_deadline_misses() {
        assert_eq!(captures(&rising(2.05), true, 2.0, 3.0, VDD), Ok(false));
        // a fall that never comes
        let low: Vec<(f64, f64)> = (0..=300).map(|k| (k as f64 * 0.01, 0.0)).collect();
        assert_eq!(captures(&low, true, 2.0, 3.0, VDD), Ok(false));
    }

    #[test]
    fn a_glitch_after_the_deadline_misses_and_one_before_it_does_not() {
        let mut late = rising(1.0);
        late[250].1 = 0.6;
        assert_eq!(captures(&late, true, 2.0, 3.0, VDD), Ok(false));

        let mut early = rising(1.0);
        early[150].1 = 0.0;
        assert_eq!(captures(&early, true, 2.0, 3.0, VDD), Ok(true));

        // a capture that is lost again before the end
        let mut lost = rising(1.0);
        for sample in &mut lost[280..] {
            sample.1 = 0.0;
        }
        assert_eq!(captures(&lost, true, 2.0, 3.0, VDD), Ok(false));
    }

    #[test]
    fn the_band_is_ten_percent_of_vdd() {
        for (level, inside) in [(VDD * 0.901, true), (VDD * 0.899, false)] {
            let mut wave = rising(1.0);
            wave[260].1 = level;
            assert_eq!(captures(&wave, true, 2.0, 3.0, VDD), Ok(inside), "{level}");
        }
        let mut wave: Vec<(f64, f64)> = (0..=300).map(|k| (k as f64 * 0.01, 0.0)).collect();
        wave[299].1 = VDD * 0.099;
        assert_eq!(captures(&wave, false, 2.0, 3.0, VDD), Ok(true));
        wave[299].1 = VDD * 0.101;
        assert_eq!(captures(&wave, false, 2.0, 3.0, VDD), Ok(false));
    }

    #[test]
    fn a_broken_waveform_fails() {
        assert!(captures(&[], true, 2.0, 3.0, VDD).unwrap_err().contains("empty"));
        let short: Vec<(f64, f64)> = rising(1.0).into_iter().take(250).collect();
        assert!(captures(&short, true, 2.0, 3.0, VDD).unwrap_err().contains("before the stop at 3 ns"));
        let mut backwards = rising(1.0);
        backwards[100].0 = 0.5;
        assert!(captures(&backwards, true, 2.0, 3.0, VDD).unwrap_err().contains("runs back"));
        let mut nan = rising(1.0);
        nan[10].1 = f64::NAN;
        assert!(captures(&nan, true, 2.0, 3.0, VDD).unwrap_err().contains("NaN V"));
        assert!(captures(&rising(1.0), true, 3.5, 3.0, VDD).unwrap_err().contains("no sample after the deadline"));
    }

    #[test]
    fn wrdata_lines_read_strictly() {
        let wave = parse_wave(" 0.00000000e+00  0.00000000e+00 \n 1.5e-09  1.2e+00 \n").unwrap();
        assert_eq!(wave, [(0.0, 0.0), (1.5, 1.2)]);
        assert!(parse_wave("0 0 1\n").unwrap_err().contains("line 1: expected a time and a value"));
        assert!(parse_wave("0 0\n1e-9\n").unwrap_err().contains("line 2"));
        assert!(parse_wave("0 x\n").unwrap_err().contains("'x' is not a number"));
        assert!(parse_wave("0 nan\n").unwrap_err().contains("'nan' is not a number"));
        assert_eq!(parse_wave("").unwrap(), []);
    }

    // ---- waveforms

    #[test]
    fn pulse_width_lies_between_its_fifty_percent_points() {
        for (duration, width) in [(0.031, 0.1), (4.179, 0.67), (1.0, 1.0), (1.0, 0.0), (0.5, 2.0)] {
            let mut signal = Signal::new(false);
            signal.pulse(2.0, duration, width, true);
            let (up, down) = (signal.crossing(0), signal.crossing(1));
            if width == 0.0 {
                // the peak touches 50% and turns back
                assert!((signal.at(2.0 + duration / 2.0) - 0.5).abs() < 1e-12);
                continue;
            }
            let (up, down) = (up.unwrap(), down.unwrap());
            assert!((up - (2.0 + duration / 2.0)).abs() < 1e-12, "{duration} {width}: {up}");
            assert!((down - up - width).abs() < 1e-12, "{duration} {width}: {}", down - up);
            // a pulse narrower than its ramp peaks short of the rail
            let peak = signal.at(2.0 + (duration + width) / 2.0);
            assert!((peak - (0.5 + 0.5 * (width / duration).min(1.0))).abs() < 1e-12, "{peak}");
        }

        let mut low = Signal::new(true);
        low.pulse(1.0, 0.2, 0.3, false);
        assert!((low.crossing(1).unwrap() - low.crossing(0).unwrap() - 0.3).abs() < 1e-12);
        assert_eq!(low.at(5.0), 1.0);
    }

    #[test]
    #[should_panic(expected = "a signal runs forward")]
    fn a_signal_cannot_run_back() {
        let mut signal = Signal::new(false);
        signal.ramp(1.0, 0.1, true);
        signal.ramp(0.5, 0.1, false);
    }

    #[test]
    fn setup_data_arrives_the_offset_before_the_clock() {
        for (clock, data, offset) in [(Edge::Rise, Edge::Rise, 0.05), (Edge::Fall, Edge::Fall, -0.1), (Edge::Rise, Edge::Fall, 0.3)] {
            let run = setup_run(clock, data, 0.51636, 0.0186, offset, 0.3);
            let centre = run.clock.crossing(1).unwrap();
            assert!((centre - (run.edge + ramp(0.51636) / 2.0)).abs() < 1e-12);
            assert!((centre - run.data.crossing(0).unwrap() - offset).abs() < 1e-12, "{offset}");
            // the storing edge keeps the data's old level, and the new one is expected
            assert_eq!(run.data.at(0.0), share(data.levels().0));
            assert_eq!(run.clock.at(0.0), share(clock.levels().1));
            assert_eq!(run.expected, data.levels().1);
            assert!((run.deadline - (centre + ramp(0.51636) / 2.0 + REACH)).abs() < 1e-12);
            assert!((run.stop - run.deadline - STAY).abs() < 1e-12);
        }
        // the window's largest offset still leaves a gap after the storing edge
        let run = setup_run(Edge::Rise, Edge::Rise, 0.0186, 2.5074, 0.3, 0.3);
        let data_start = run.data.crossing(0).unwrap() - ramp(2.5074) / 2.0;
        assert!((data_start - (START + ramp(0.0186) + GAP)).abs() < 1e-12, "{data_start}");
    }

    #[test]
    fn hold_data_leaves_the_offset_after_the_clock() {
        for (clock, data, offset) in [(Edge::Rise, Edge::Rise, -0.04), (Edge::Fall, Edge::Fall, 0.2)] {
            let run = hold_run(clock, data, 0.0186, 0.51636, offset, -0.3);
            let centre = run.clock.crossing(1).unwrap();
            assert!((run.data.crossing(1).unwrap() - centre - offset).abs() < 1e-12, "{offset}");
            // stored: the new level; captured: the old one
            assert_eq!(run.data.at(0.0), share(data.levels().1));
            let back = START + ramp(0.0186) + GAP + ramp(0.51636);
            assert_eq!(run.data.at(back + 0.01), share(data.levels().0));
            assert_eq!(run.expected, data.levels().0);
        }
    }

    #[test]
    #[should_panic(expected = "past the window")]
    fn setup_offset_past_its_window_is_refused() {
        setup_run(Edge::Rise, Edge::Rise, 0.0186, 0.0186, 0.31, 0.3);
    }

    #[test]
    fn arc_data_settles_before_the_measured_edge() {
        let run = arc_run(Edge::Fall, Edge::Rise, 0.0966, 0.3);
        assert_eq!(run.clock.at(0.0), 0.0);
        assert_eq!(run.clock.at(run.edge), 1.0);
        assert_eq!(run.clock.at(run.stop), 0.0);
        assert_eq!(run.data.at(run.edge - GAP), 1.0);
        assert_eq!(run.data.at(START), 0.0);
        // the storing edge has a measured edge's settling time before the data moves
        let settled = grid::stop_time(0.0966, 0.3) - grid::RAMP_START;
        assert!((run.data.crossing(0).unwrap() - (START + settled + ramp(DATA_SLEW) / 2.0)).abs() < 1e-12);
        assert!((run.stop - run.edge - settled).abs() < 1e-12);
    }

    #[test]
    fn pulse_run_keeps_the_value_through_both_edges() {
        let run = pulse_run(true, true, 0.0186, 0.1);
        assert_eq!((run.clock.at(0.0), run.data.at(0.0), run.expected), (1.0, 0.0, true));
        let (up, down) = (run.clock.crossing(1).unwrap(), run.clock.crossing(2).unwrap());
        assert!((down - up - 0.1).abs() < 1e-12);
        assert_eq!(run.data.at(up - GAP + 0.01), 1.0);
        assert!((run.deadline - (run.edge + ramp(0.0186) + 0.1 + REACH)).abs() < 1e-12);
    }

    #[test]
    fn leakage_runs_end_in_their_state() {
        for [clock, data, stored] in all_states(3).into_iter().map(|l| [l[0], l[1], l[2]]) {
            let run = leakage_run(clock, data, stored);
            assert_eq!(run.clock.at(run.stop), share(clock));
            assert_eq!(run.data.at(run.stop), share(data));
            // the last clock edge saw the stored level on the data
            assert_eq!(run.data.at(START + ramp(DATA_SLEW)), share(stored));
            assert_eq!(run.expected, stored);
            assert!(run.stop - LEAKAGE_WINDOW > START + 2.0 * ramp(DATA_SLEW) + GAP);
        }
    }

    #[test]
    fn a_flat_signal_still_gives_two_points() {
        let Drive::Wave(points) = Signal::new(true).drive() else { panic!() };
        assert_eq!(points, [(0.0, 1.0), (1.0, 1.0)]);
    }

    // ---- batch steps

    #[test]
    fn flop_steps_drive_clock_and_data_with_waves() {
        let cell = test_cell();
        let flop = cell.flop.as_ref().unwrap();
        assert_eq!((flop.clock_pin, flop.data_pin), (0, 1));

        let steps = arc_steps(&cell, flop, Edge::Fall, Edge::Rise);
        assert_eq!(steps.len(), SLEWS.len() * LOADS.len());
        let step = &steps[7];
        let run = arc_run(Edge::Fall, Edge::Rise, SLEWS[1], LOADS[2]);
        assert_eq!(step.drives, [run.clock.drive(), run.data.drive()]);
        assert_eq!(step.loads, [LOADS[2]]);
        assert_eq!(step.analysis, Analysis::Window { from: run.edge, stop: run.stop });
        assert_eq!(
            step.measures[0],
            Measure::Delay { input: "CLK".to_string(), input_edge: Edge::Fall, output: "Q".to_string(), output_edge: Edge::Rise }
        );
        assert_eq!(step.measures[2], Measure::SupplyChargeIn { from: run.edge, to: run.stop });

        let steps = leakage_steps(&cell, flop);
        assert_eq!(steps.len(), 8);
        let run = leakage_run(true, false, true);
        assert_eq!(steps[5].drives, [run.clock.drive(), run.data.drive()]);

        let steps = clock_energy_steps(&cell, flop);
        assert_eq!(steps.len(), 2 * SLEWS.len());
        let (run, rise, fall) = toggle_run(Toggled::Clock, true, SLEWS[3]);
        assert_eq!(steps[8].drives, [run.clock.drive(), run.data.drive()]);
        assert_eq!(steps[8].measures[0], Measure::SupplyChargeIn { from: rise, to: fall });

        let steps = capacitance_steps(&cell, flop, 1);
        let (run, rise, fall) = toggle_run(Toggled::Data, false, SLEWS[0]);
        assert_eq!(steps[0].drives, [run.clock.drive(), run.data.drive()]);
        assert_eq!(steps[0].measures[1], Measure::InputChargeIn { input: "D".to_string(), from: fall, to: run.stop });
        assert!(rise < fall);
        assert_eq!(capacitance_when(flop, 0), "!D&!Q");
        assert_eq!(capacitance_when(flop, 1), "!CLK&!Q");
        assert_eq!((energy_when(flop, false), energy_when(flop, true)), ("!D&!Q".to_string(), "D&Q".to_string()));
    }

    #[test]
    fn toggles_leave_the_output_where_it_was() {
        // the clock toggles with the data at the stored level
        let (run, rise, fall) = toggle_run(Toggled::Clock, true, 0.3294);
        assert_eq!(run.data.at(0.0), 1.0);
        assert_eq!(run.data.at(run.stop), 1.0);
        assert_eq!((run.clock.at(rise - 0.01), run.clock.at(fall - 0.01), run.clock.at(run.stop)), (0.0, 1.0, 0.0));
        // the data toggles with the clock low after it stored a low
        let (run, rise, fall) = toggle_run(Toggled::Data, false, 0.0186);
        assert_eq!((run.clock.at(rise), run.clock.at(run.stop)), (0.0, 0.0));
        assert_eq!((run.data.at(fall - 0.01), run.data.at(run.stop)), (1.0, 0.0));
        assert!((fall - rise - ramp(0.0186) - GAP).abs() < 1e-12);
    }
}

