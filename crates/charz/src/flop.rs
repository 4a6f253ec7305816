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
// Push-out criterion and searches
// ----------------------------------------------------------------------------

/// A trial passes when CLK to Q is at most this share over the settled
/// delay, and Q then stays within BAND_SHARE of VDD of the captured rail.
pub const PUSH_OUT:   f64 = 0.10;
pub const BAND_SHARE: f64 = 0.1;

/// Storing edge of every search run: the smallest slew, because the state
/// it sets does not depend on its slew.
pub const STORE_SLEW: f64 = SLEWS[0];

/// Settled runs: the data moves this long before the clock ramp starts,
/// and the run lasts this long after the clock's 50% point.
pub const SETTLED_LEAD: f64 = 1.0;
pub const SETTLED_TAIL: f64 = 1.5;

/// A trial stops this long after its latest passing crossing: twice the
/// settled run's time from 50% into the band, and a base.
pub const TAIL_BASE: f64 = 0.1;

/// Least maximum time step of a search run; a longer run steps by a
/// hundredth of its part from the deciding clock ramp on, as other runs do.
pub const SEARCH_STEP: f64 = 0.02;

/// A point's search ends when its bracket is this narrow; it fails when
/// that takes more runs than MOST_RUNS, its two end trials included.
pub const TOLERANCE: f64 = 0.0005;
pub const MOST_RUNS: usize = 32;

/// Secant steps in a row that may leave more than half the bracket.
pub const SLOW_STEPS: usize = 3;

/// Scan step above a hold or pulse-width boundary. A hold trial's push-out
/// is not monotone: a D change that reaches the newly transparent latch
/// while Q is still moving slows Q, so failing offsets can lie above a
/// passing one. The scan runs to PUSH_OUT over the settled delay, past
/// which no D change or second clock edge can move Q's crossing.
pub const SCAN_STEP: f64 = 0.02;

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
/// ramp that it measures or that decides it, that ramp's 50% point, its
/// end and the output level it should end at.
#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub clock: Signal,
    pub data: Signal,
    pub edge: f64,
    pub centre: f64,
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
    Run { clock: clk, data, edge, centre: edge + ramp(slew) / 2.0, stop, expected: new }
}

/// A setup point: a fast storing edge keeps the data's old level, the data
/// moves to the new one an offset before the deciding clock edge's 50%
/// point, and the run stops a tail after that point. The clock edge sits
/// where the window's largest offset still leaves a gap after the storing
/// edge, so every trial of a point shares its timing.
pub fn setup_run(clock: Edge, data_edge: Edge, clock_slew: f64, data_slew: f64, offset: f64, largest: f64, tail: f64) -> Run {
    assert!(offset <= largest, "setup offset {offset} ns past the window's {largest} ns");
    let (rc, rd, rs) = (ramp(clock_slew), ramp(data_slew), ramp(STORE_SLEW));
    let after = clock.levels().1;
    let (old, new) = data_edge.levels();

    let mut clk = Signal::new(after);
    clk.ramp(START, rs, !after);
    let free = START + rs + GAP;
    let centre = free + (largest + rd / 2.0).max(rc / 2.0);
    clk.ramp(centre - rc / 2.0, rc, after);
    let mut data = Signal::new(old);
    data.ramp(centre - offset - rd / 2.0, rd, new);

    Run { clock: clk, data, edge: centre - rc / 2.0, centre, stop: centre + tail, expected: new }
}

/// The setup run of the settled delay: the data, at the smallest slew,
/// ends its ramp SETTLED_LEAD before the clock ramp starts.
pub fn settled_setup_run(clock: Edge, data_edge: Edge, clock_slew: f64) -> Run {
    let lead = ramp(CONSTRAINT_SLEWS[0]) / 2.0 + ramp(clock_slew) / 2.0 + SETTLED_LEAD;
    setup_run(clock, data_edge, clock_slew, CONSTRAINT_SLEWS[0], lead, lead, SETTLED_TAIL)
}

/// A hold point: the storing edge keeps the data's new level, the data
/// goes to the old level, which the clock edge must capture, and returns
/// to the new level an offset after the clock edge's 50% point (never,
/// for the settled delay).
pub fn hold_run(clock: Edge, data_edge: Edge, clock_slew: f64, data_slew: f64, offset: Option<f64>, smallest: f64, tail: f64) -> Run {
    let (rc, rd, rs) = (ramp(clock_slew), ramp(data_slew), ramp(STORE_SLEW));
    let after = clock.levels().1;
    let (old, new) = data_edge.levels();

    let mut clk = Signal::new(after);
    clk.ramp(START, rs, !after);
    let mut data = Signal::new(new);
    let back = START + rs + GAP;
    data.ramp(back, rd, old);
    let free = back + rd + GAP;
    let centre = free + (rd / 2.0 - smallest).max(rc / 2.0);
    clk.ramp(centre - rc / 2.0, rc, after);
    if let Some(offset) = offset {
        assert!(offset >= smallest, "hold offset {offset} ns short of the window's {smallest} ns");
        data.ramp(centre + offset - rd / 2.0, rd, new);
    }

    Run { clock: clk, data, edge: centre - rc / 2.0, centre, stop: centre + tail, expected: old }
}

/// The hold run of the settled delay: the data never returns.
pub fn settled_hold_run(clock: Edge, data_edge: Edge, clock_slew: f64) -> Run {
    hold_run(clock, data_edge, clock_slew, CONSTRAINT_SLEWS[0], None, 0.0, SETTLED_TAIL)
}

/// A pulse-width point: the fast storing edge keeps the other value in the
/// latch of the pulse's phase, the data moves to the value, and a clock
/// pulse of the phase's level follows; its second edge must keep the
/// value. The run stops a tail after the second edge's 50% point, or
/// after the first's where the phase never ends (the settled delay).
pub fn pulse_run(high: bool, value: bool, slew: f64, width: Option<f64>, tail: f64) -> Run {
    let (rc, rd, rs) = (ramp(slew), ramp(DATA_SLEW), ramp(STORE_SLEW));
    let mut clk = Signal::new(high);
    clk.ramp(START, rs, !high);
    let mut data = Signal::new(!value);
    let change = START + rs + GAP;
    data.ramp(change, rd, value);
    let edge = change + rd + GAP;
    let centre = edge + rc / 2.0;
    let last = match width {
        Some(width) => {
            clk.pulse(edge, rc, width, high);
            centre + width
        }
        None => {
            clk.ramp(edge, rc, high);
            centre
        }
    };

    Run { clock: clk, data, edge, centre, stop: last + tail, expected: value }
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
    (Run { clock: clk, data, edge: rise, centre: rise + r / 2.0, stop, expected: level }, rise, fall)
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
    (Run { clock: clk, data, edge: first, centre: first + r / 2.0, stop, expected: stored }, first, second)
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
    Run { clock: clk, data, edge: change, centre: change, stop, expected: stored }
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
            steps.push(toggle_step(cell, flop, &run, rise, fall, &flop.clock));
        }
    }
    steps
}

/// One run of an input moved twice: the supply charge and the input's
/// charge of its first and second ramp, and the output at its start and end.
fn toggle_step(cell: &Cell, flop: &Flop, run: &Run, first: f64, second: f64, input: &str) -> Step {
    Step {
        drives: drives(cell, flop, run),
        loads: loads(cell, flop, LOADS[0]),
        analysis: Analysis::Window { from: first, stop: run.stop },
        measures: vec![
            Measure::SupplyChargeIn { from: first, to: second },
            Measure::SupplyChargeIn { from: second, to: run.stop },
            Measure::InputChargeIn { input: input.to_string(), from: first, to: second },
            Measure::InputChargeIn { input: input.to_string(), from: second, to: run.stop },
            Measure::At { node: flop.output.clone(), time: first },
            Measure::Last { node: flop.output.clone() },
        ],
    }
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
            steps.push(toggle_step(cell, flop, &run, first, second, &flop.data));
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
// Push-out criterion
// ----------------------------------------------------------------------------

/// How Q answered a deciding clock edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Trial {
    /// One crossing of VDD/2 to the captured value, `delay` after the clock's
    /// 50% point, then into the band `settle` later and there to the end (ns).
    Captured { delay: f64, settle: f64 },
    /// No crossing, a crossing the wrong way, a second crossing, or a Q that
    /// never reaches the band or leaves it again.
    Missed,
}

impl Trial {
    /// Passes when captured with CLK to Q at most PUSH_OUT over the settled delay.
    pub fn passes(&self, settled: f64) -> bool {
        matches!(*self, Trial::Captured { delay, .. } if delay <= (1.0 + PUSH_OUT) * settled)
    }

    /// The push-out on which the searches step: the log of the excess delay
    /// over the allowed excess, 0 at the criterion; none where Q missed.
    /// An excess below a thousandth of the settled delay counts as that.
    pub fn excess(&self, settled: f64) -> Option<f64> {
        match *self {
            Trial::Captured { delay, .. } => Some(((delay - settled).max(1e-3 * settled) / (PUSH_OUT * settled)).ln()),
            Trial::Missed => None,
        }
    }
}

/// Judges a waveform of (ns, V) samples against a clock 50% point. A
/// waveform that is empty, runs backwards, holds a number that is not
/// finite, ends before the stop or has fewer than two samples after the
/// clock's 50% point fails as an error.
pub fn judge(wave: &[(f64, f64)], expected: bool, centre: f64, stop: f64, vdd: f64) -> Result<Trial, String> {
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
    let first = wave.iter().position(|(t, _)| *t >= centre).unwrap_or(wave.len());
    if wave.len() - first < 2 {
        return Err(format!("the waveform has fewer than two samples after the clock edge at {centre} ns"));
    }

    // crossings from the clock's 50% point on, the sample before it included
    let half = 0.5 * vdd;
    let watched = &wave[first.saturating_sub(1)..];
    let mut crossings = Vec::new();
    for pair in watched.windows(2) {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        if (v0 > half) != (v1 > half) {
            let time = t0 + (half - v0) * (t1 - t0) / (v1 - v0);
            crossings.push((time.max(centre), v1 > half));
        }
    }
    let [(crossed, rising)] = crossings[..] else { return Ok(Trial::Missed) };
    if rising != expected {
        return Ok(Trial::Missed);
    }

    // into the band and there to the end
    let rail = if expected { vdd } else { 0.0 };
    let inside = |v: f64| (v - rail).abs() <= BAND_SHARE * vdd;
    let Some(entry) = wave.iter().position(|&(t, v)| t > crossed && inside(v)) else { return Ok(Trial::Missed) };
    if !wave[entry..].iter().all(|&(_, v)| inside(v)) {
        return Ok(Trial::Missed);
    }
    Ok(Trial::Captured { delay: crossed - centre, settle: wave[entry].0 - crossed })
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
// Secant search
// ----------------------------------------------------------------------------

/// What a search learns from one trial: whether it passed, and its
/// push-out where Q captured.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Probe {
    pub passed: bool,
    pub excess: Option<f64>,
}

impl Probe {
    pub fn of(trial: Trial, settled: f64) -> Probe {
        Probe { passed: trial.passes(settled), excess: trial.excess(settled) }
    }
}

/// The boundary between failing and passing values over a window whose
/// low end must fail and high end pass: the passing end of a bracket no
/// wider than the tolerance. Each step is a regula falsi on the push-out
/// of the bracket's ends (Illinois: the end kept twice has its value
/// halved), kept half a tolerance inside the bracket. It is a bisection
/// while an end has no push-out (untried, or a trial that missed), and
/// after SLOW_STEPS steps in a row that did not halve the bracket. An end
/// of the window is tried only where every trial went the other way, so a
/// boundary outside the window fails at one more trial; so does a search
/// of more than `most` trials.
pub fn secant(window: (f64, f64), tolerance: f64, most: usize, mut trial: impl FnMut(f64) -> Result<Probe, String>) -> Result<f64, String> {
    let (low, high) = window;
    if low.is_nan() || high.is_nan() || low >= high {
        return Err(format!("the window [{low}, {high}] ns is empty"));
    }
    let (mut failing, mut failing_excess, mut failed): (f64, Option<f64>, bool) = (low, None, false);
    let (mut passing, mut passing_excess, mut passed): (f64, Option<f64>, bool) = (high, None, false);
    let mut trials = 0;
    let mut last_passed = None;
    let mut slow_steps = 0;
    let count = |trials: &mut usize, failing: f64, passing: f64| {
        *trials += 1;
        if *trials > most {
            Err(format!("the bracket [{failing}, {passing}] ns is still wider than {tolerance} ns after {most} trials"))
        } else {
            Ok(())
        }
    };

    // steps
    while passing - failing > tolerance {
        count(&mut trials, failing, passing)?;
        let width = passing - failing;
        let interpolated = match (failing_excess, passing_excess) {
            (Some(above), Some(below)) if slow_steps < SLOW_STEPS && above > below => {
                let estimate = passing - below * (passing - failing) / (below - above);
                Some(estimate.clamp(failing + 0.5 * tolerance, passing - 0.5 * tolerance))
            }
            _ => None,
        };
        let offset = interpolated.unwrap_or(0.5 * (failing + passing));

        let probe = trial(offset)?;
        if probe.passed {
            (passing, passing_excess, passed) = (offset, probe.excess, true);
            if last_passed == Some(true) {
                failing_excess = failing_excess.map(|value| 0.5 * value);
            }
        } else {
            (failing, failing_excess, failed) = (offset, probe.excess, true);
            if last_passed == Some(false) {
                passing_excess = passing_excess.map(|value| 0.5 * value);
            }
        }
        last_passed = Some(probe.passed);
        slow_steps = if interpolated.is_some() && passing - failing > 0.5 * width { slow_steps + 1 } else { 0 };
    }

    // ends that every trial avoided
    if !passed {
        count(&mut trials, failing, passing)?;
        if !trial(high)?.passed {
            return Err(format!("the boundary lies above the window [{low}, {high}] ns, whose high end fails"));
        }
    }
    if !failed {
        count(&mut trials, failing, passing)?;
        if trial(low)?.passed {
            return Err(format!("the boundary lies below the window [{low}, {high}] ns, whose low end passes"));
        }
    }
    Ok(passing)
}

/// The outermost boundary above a boundary that a search found: offsets
/// every `step` from it to `reach` or just past it are tried, and where
/// any fails, the boundary is searched again between the highest failing
/// offset and the next one, which must pass. A failure at the last point
/// takes one more step, and fails the search if that fails too.
pub fn outermost(
    boundary: f64,
    reach: f64,
    step: f64,
    mut trial: impl FnMut(f64) -> Result<Probe, String>,
) -> Result<f64, String> {
    if !(step > 0.0) || boundary.is_nan() || reach.is_nan() {
        return Err(format!("no scan from {boundary} ns to {reach} ns by {step} ns"));
    }
    let count = ((reach - boundary) / step).ceil().max(0.0) as usize;
    let points: Vec<f64> = (1..=count).map(|k| boundary + k as f64 * step).collect();
    let mut highest = None;
    for (k, &offset) in points.iter().enumerate() {
        if !trial(offset)?.passed {
            highest = Some(k);
        }
    }
    let Some(k) = highest else { return Ok(boundary) };

    let failing = points[k];
    let passing = match points.get(k + 1) {
        Some(&next) => next,
        None => {
            let next = failing + step;
            if !trial(next)?.passed {
                return Err(format!("offsets {failing} ns and {next} ns fail, past the reach of {reach} ns"));
            }
            next
        }
    };
    secant((failing, passing), TOLERANCE, MOST_RUNS, trial)
}

/// The boundary by plain bisection of a number of steps over a window whose
/// ends are not tried: the passing end of the last interval.
pub fn bisect(window: (f64, f64), steps: usize, mut passes: impl FnMut(f64) -> Result<bool, String>) -> Result<f64, String> {
    let (mut failing, mut passing) = window;
    if failing.is_nan() || passing.is_nan() || failing >= passing {
        return Err(format!("the window [{failing}, {passing}] ns is empty"));
    }
    for _ in 0..steps {
        let middle = 0.5 * (failing + passing);
        if passes(middle)? {
            passing = middle;
        } else {
            failing = middle;
        }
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

/// Every point of a constraint table by the secant search, row by row:
/// the first over `first`, every other around its left neighbour's
/// boundary, or the one above at a row's start, by `half(neighbour,
/// point)`. The trial sees the point, the offset and its window.
pub fn search_table(
    first: (f64, f64),
    half: impl Fn((usize, usize), (usize, usize)) -> f64,
    reach: impl Fn((usize, usize)) -> Option<f64>,
    mut trial: impl FnMut((usize, usize), f64, (f64, f64)) -> Result<Probe, String>,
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
            let at = |e: String| format!("data slew {} ns, clock slew {} ns: {e}", CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]);
            let mut boundary = secant(window, TOLERANCE, MOST_RUNS, |offset| trial((i, j), offset, window)).map_err(at)?;
            if let Some(reach) = reach((i, j)) {
                boundary = outermost(boundary, reach, SCAN_STEP, |offset| trial((i, j), offset, window)).map_err(at)?;
            }
            table[i][j] = boundary;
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
        analysis: Analysis::Stepped { stop: run.stop, most: SEARCH_STEP.max((run.stop - run.edge) * grid::STEP_SHARE) },
        measures: Vec::new(),
    };
    let mut commands = deck::setup(&step, cell, vdd, true);
    commands.push(format!("wrdata {WAVE} v({})", flop.output));
    commands.push("destroy all".to_string());
    commands
}

/// The settled delay and settling time of a run that must capture.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Settled {
    pub delay: f64,
    pub settle: f64,
}

impl Settled {
    /// Time from the deciding clock's 50% point to the stop of a trial.
    pub fn tail(&self) -> f64 {
        (1.0 + PUSH_OUT) * self.delay + 2.0 * self.settle + TAIL_BASE
    }
}

/// One ngspice session's trials, with a line of probes.txt each.
struct Trials<'a> {
    session: Session,
    cell: &'a Cell,
    flop: &'a Flop,
    folder: &'a Path,
    vdd: f64,
    lines: String,
    count: usize,
}

impl Trials<'_> {
    fn run(&mut self, run: &Run, label: &str) -> Result<Trial, String> {
        self.session.run(&probe_commands(self.cell, self.flop, run, self.vdd))?;
        self.count += 1;
        let path = self.folder.join(WAVE);
        let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        let wave = parse_wave(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        judge(&wave, run.expected, run.centre, run.stop, self.vdd).map_err(|e| format!("{label}: {e}"))
    }

    /// The settled delay from a run that must capture.
    fn settled(&mut self, run: &Run, label: &str) -> Result<Settled, String> {
        match self.run(run, label)? {
            Trial::Captured { delay, settle } => {
                writeln!(self.lines, "{label} settled {delay:.6} settle {settle:.6}").unwrap();
                Ok(Settled { delay, settle })
            }
            Trial::Missed => Err(format!("{label}: the settled run misses")),
        }
    }

    fn probe(&mut self, run: &Run, settled: &Settled, label: &str) -> Result<Probe, String> {
        let trial = self.run(run, label)?;
        let probe = Probe::of(trial, settled.delay);
        let verdict = match trial {
            Trial::Captured { delay, .. } => format!("delay {delay:.6} {}", if probe.passed { "passes" } else { "late" }),
            Trial::Missed => "misses".to_string(),
        };
        writeln!(self.lines, "{label} {verdict}").unwrap();
        Ok(probe)
    }
}

/// Runs one search in the folder, whose deck holds the circuit alone;
/// gives its values with the margin added, and ngspice's CPU time.
/// probes.txt lists every run, then their count and that CPU time.
pub fn search(search: Search, cell: &Cell, flop: &Flop, folder: &Path, context: &Context) -> Result<(Found, f64), String> {
    let session = Session::start(context, folder)?;
    let mut trials = Trials { session, cell, flop, folder, vdd: context.corner.vdd, lines: String::new(), count: 0 };

    let found = match search {
        Search::Constraint { check, clock, data } => {
            // settled delay per clock slew
            let mut settled = Vec::new();
            for &clock_slew in &CONSTRAINT_SLEWS {
                let run = match check {
                    Check::Setup => settled_setup_run(clock, data, clock_slew),
                    Check::Hold => settled_hold_run(clock, data, clock_slew),
                };
                settled.push(trials.settled(&run, &format!("clock slew {clock_slew}"))?);
            }

            let first = (-FIRST_HALF, FIRST_HALF);
            // hold only: failing offsets can lie above a passing one
            let reach = |(_, j): (usize, usize)| match check {
                Check::Setup => None,
                Check::Hold => Some((1.0 + PUSH_OUT) * settled[j].delay),
            };
            let table = search_table(first, neighbour_half, reach, |(i, j), offset, (low, high)| {
                let (data_slew, clock_slew) = (CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]);
                let tail = settled[j].tail();
                let run = match check {
                    Check::Setup => setup_run(clock, data, clock_slew, data_slew, offset, high, tail),
                    Check::Hold => hold_run(clock, data, clock_slew, data_slew, Some(offset), low, tail),
                };
                trials.probe(&run, &settled[j], &format!("data slew {data_slew} clock slew {clock_slew} offset {offset:.6}"))
            })?;
            Found::Constraint(table.map(|row| row.map(|boundary| boundary + MARGIN)))
        }
        Search::PulseWidth { high } => {
            let mut widths = [0.0; CONSTRAINT_SLEWS.len()];
            for (k, &slew) in CONSTRAINT_SLEWS.iter().enumerate() {
                let window = (0.0, ramp(slew) + PULSE_SPAN);
                let mut boundaries = [0.0; 2];
                for (b, value) in [false, true].into_iter().enumerate() {
                    let label = format!("slew {slew} value {}", u8::from(value));
                    let reference = trials.settled(&pulse_run(high, value, slew, None, SETTLED_TAIL), &label)?;
                    let mut trial = |width: f64| {
                        let run = pulse_run(high, value, slew, Some(width), reference.tail());
                        trials.probe(&run, &reference, &format!("{label} width {width:.6}"))
                    };
                    let at = |e: String| format!("slew {slew} ns, data {}: {e}", u8::from(value));
                    let boundary = secant(window, TOLERANCE, MOST_RUNS, &mut trial).map_err(at)?;
                    boundaries[b] = outermost(boundary, (1.0 + PUSH_OUT) * reference.delay, SCAN_STEP, &mut trial).map_err(at)?;
                }
                widths[k] = worst(boundaries[0], boundaries[1]) + MARGIN;
            }
            Found::PulseWidth(widths)
        }
    };

    let Trials { session, mut lines, count, .. } = trials;
    let cpu_seconds = session.finish()?;
    writeln!(lines, "runs {count} cpu {cpu_seconds:.2} s").unwrap();
    let path = folder.join(PROBES);
    fs::write(&path, lines).map_err(|e| format!("{}: {e}", path.display()))?;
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

    /// A trial with the push-out of a metastable latch: CLK to Q grows from
    /// `settled` as the offset nears `edge`, is 10% over it at `boundary`,
    /// and Q misses below `edge`. Counts its calls and keeps their offsets.
    fn latch(boundary: f64, edge: f64, settled: f64, offsets: &mut Vec<f64>) -> impl FnMut(f64) -> Result<Probe, String> + '_ {
        let scale = (boundary - edge) / 2.0;
        move |x| {
            offsets.push(x);
            if x < edge {
                return Ok(Probe::of(Trial::Missed, settled));
            }
            let delay = settled * (1.0 + PUSH_OUT * (-(x - boundary) / scale).exp());
            Ok(Probe::of(Trial::Captured { delay, settle: 0.05 }, settled))
        }
    }

    // ---- secant search

    #[test]
    fn secant_finds_the_boundary_within_the_tolerance() {
        for (boundary, edge) in [(0.0947, 0.05), (-0.0123, -0.04), (0.2, 0.199), (-0.2, -0.245)] {
            let mut offsets = Vec::new();
            let found = secant((-0.25, 0.25), TOLERANCE, MOST_RUNS, latch(boundary, edge, 0.22, &mut offsets)).unwrap();
            assert!(found >= boundary - 1e-12 && found - boundary <= TOLERANCE, "{boundary}: {found}");
            // fewer trials than a bisection to the same width
            assert!(offsets.len() <= 10, "{boundary}: {} trials", offsets.len());
        }
    }

    #[test]
    fn a_trial_that_misses_makes_the_next_step_a_bisection() {
        let mut offsets = Vec::new();
        secant((-0.25, 0.25), TOLERANCE, MOST_RUNS, latch(0.0947, 0.05, 0.22, &mut offsets)).unwrap();
        // 0 misses, so the next step halves; 0.125 passes and 0.0625 is late
        assert_eq!(offsets[..3], [0.0, 0.125, 0.0625]);
        // with push-out at both ends the step interpolates, here onto the
        // boundary itself rather than the midpoint 0.09375
        assert!((offsets[3] - 0.0947).abs() < 1e-4, "{offsets:?}");
        assert!(offsets.len() <= 6, "{offsets:?}");
    }

    #[test]
    fn the_passing_end_of_a_narrow_bracket_is_the_boundary() {
        // every trial from 0.1 on passes, every one below is late
        let mut calls = 0;
        let found = secant((-0.25, 0.25), TOLERANCE, MOST_RUNS, |x| {
            calls += 1;
            let delay = if x >= 0.1 { 0.2 } else { 0.25 };
            Ok(Probe::of(Trial::Captured { delay, settle: 0.05 }, 0.2))
        })
        .unwrap();
        assert!(found >= 0.1 && found - 0.1 <= TOLERANCE, "{found}");
        assert!(calls <= MOST_RUNS, "{calls}");
    }

    #[test]
    fn bounds_that_do_not_bracket_fail() {
        let mut offsets = Vec::new();
        let error = secant((-0.25, 0.25), TOLERANCE, MOST_RUNS, latch(0.26, 0.2, 0.22, &mut offsets)).unwrap_err();
        assert!(error.contains("above the window [-0.25, 0.25] ns, whose high end fails"), "{error}");
        assert_eq!(offsets.last(), Some(&0.25));
        let mut offsets = Vec::new();
        let error = secant((-0.25, 0.25), TOLERANCE, MOST_RUNS, latch(-0.25, -0.3, 0.22, &mut offsets)).unwrap_err();
        assert!(error.contains("below the window [-0.25, 0.25] ns, whose low end passes"), "{error}");
        assert_eq!(offsets.last(), Some(&-0.25));
        // just inside the low end is found
        let mut offsets = Vec::new();
        let found = secant((-0.25, 0.25), TOLERANCE, MOST_RUNS, latch(-0.2499, -0.26, 0.22, &mut offsets)).unwrap();
        assert!(found - (-0.2499) <= TOLERANCE && found >= -0.2499, "{found}");
    }

    #[test]
    fn a_search_past_its_count_fails() {
        let mut offsets = Vec::new();
        let error = secant((-0.25, 0.25), TOLERANCE, 3, latch(0.0947, 0.05, 0.22, &mut offsets)).unwrap_err();
        assert!(error.contains("still wider than 0.0005 ns after 3 trials"), "{error}");
        assert_eq!(offsets.len(), 3);
    }

    #[test]
    fn empty_window_and_failing_trial_fail() {
        let pass = |_| Ok(Probe { passed: true, excess: None });
        assert!(secant((0.1, 0.1), TOLERANCE, MOST_RUNS, pass).unwrap_err().contains("is empty"));
        assert!(secant((0.2, 0.1), TOLERANCE, MOST_RUNS, pass).unwrap_err().contains("is empty"));
        let error = secant((0.0, 1.0), TOLERANCE, MOST_RUNS, |_| Err("ngspice: no convergence".to_string())).unwrap_err();
        assert_eq!(error, "ngspice: no convergence");
        assert!(bisect((0.1, 0.1), 12, |_| Ok(true)).unwrap_err().contains("is empty"));
    }

    #[test]
    fn plain_bisection_halves_a_fixed_number_of_times() {
        let mut calls = 0;
        let found = bisect((-0.25, 0.25), 12, |x| {
            calls += 1;
            Ok(x >= 0.0947)
        })
        .unwrap();
        assert_eq!(calls, 12);
        assert!(found >= 0.0947 && found - 0.0947 <= 0.5 / 4096.0, "{found}");
    }

    /// A boundary that grows with the data slew index and falls with the clock's.
    fn boundary_at(i: usize, j: usize) -> f64 {
        0.05 + 0.2 * i as f64 - 0.12 * j as f64
    }

    fn step_at(offset: f64, boundary: f64) -> Result<Probe, String> {
        let delay = if offset >= boundary { 0.2 } else { 0.3 };
        Ok(Probe::of(Trial::Captured { delay, settle: 0.05 }, 0.2))
    }

    #[test]
    fn each_point_starts_from_its_neighbour() {
        let mut windows = BTreeMapOf::new();
        let table = search_table(
            (-FIRST_HALF, FIRST_HALF),
            |_, _| 0.3,
            |_| None,
            |(i, j), offset, window| {
                windows.insert((i, j), window);
                step_at(offset, boundary_at(i, j))
            },
        )
        .unwrap();

        assert_eq!(windows[&(0, 0)], (-FIRST_HALF, FIRST_HALF));
        for i in 0..3 {
            for j in 0..3 {
                let width = windows[&(i, j)].1 - windows[&(i, j)].0;
                let found = table[i][j];
                assert!(found >= boundary_at(i, j) && found - boundary_at(i, j) <= TOLERANCE, "({i}, {j}): {found}");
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
        let error = search_table((-FIRST_HALF, FIRST_HALF), |_, _| 0.3, |_| None, |(i, j), offset, _| {
            let boundary = if j == 2 { 0.6 } else { 0.05 + 0.01 * i as f64 };
            step_at(offset, boundary)
        })
        .unwrap_err();
        assert!(error.starts_with("data slew 0.0186 ns, clock slew 2.5074 ns: the boundary lies above"), "{error}");
    }

    /// Passes from `inner` on, except inside `bump`; counts its trials.
    fn bumped(inner: f64, bump: (f64, f64), trials: &mut usize) -> impl FnMut(f64) -> Result<Probe, String> + '_ {
        move |x| {
            *trials += 1;
            let passed = x >= inner && !(x >= bump.0 && x < bump.1);
            let delay = if passed { 0.2 } else { 0.3 };
            Ok(Probe::of(Trial::Captured { delay, settle: 0.05 }, 0.2))
        }
    }

    #[test]
    fn outermost_takes_the_upper_edge_of_a_bump() {
        let mut trials = 0;
        let found = outermost(0.0, 0.3, SCAN_STEP, bumped(0.0, (0.125, 0.151), &mut trials)).unwrap();
        assert!(found >= 0.151 && found - 0.151 <= TOLERANCE, "{found}");

        // a bump as wide as one step still holds a scan point
        let mut trials = 0;
        let found = outermost(0.0, 0.3, SCAN_STEP, bumped(0.0, (0.1, 0.1 + SCAN_STEP), &mut trials)).unwrap();
        assert!(found >= 0.12 && found - 0.12 <= TOLERANCE, "{found}");
    }

    #[test]
    fn outermost_keeps_a_boundary_with_nothing_failing_above() {
        let mut trials = 0;
        assert_eq!(outermost(0.05, 0.3, SCAN_STEP, bumped(0.05, (1.0, 1.0), &mut trials)).unwrap(), 0.05);
        // 0.07 to 0.31, one trial a step
        assert_eq!(trials, 13);

        let mut trials = 0;
        assert_eq!(outermost(0.4, 0.3, SCAN_STEP, bumped(0.0, (0.0, 0.0), &mut trials)).unwrap(), 0.4);
        assert_eq!(trials, 0);
    }

    #[test]
    fn outermost_fails_where_the_reach_fails_too() {
        let mut trials = 0;
        let error = outermost(0.0, 0.1, SCAN_STEP, bumped(0.0, (0.05, 1.0), &mut trials)).unwrap_err();
        assert!(error.contains("past the reach of 0.1 ns"), "{error}");

        // failing at the last point, passing one step on
        let mut trials = 0;
        let found = outermost(0.0, 0.1, SCAN_STEP, bumped(0.0, (0.05, 0.11), &mut trials)).unwrap();
        assert!(found >= 0.11 && found - 0.11 <= TOLERANCE, "{found}");

        for step in [0.0, -0.02, f64::NAN] {
            assert!(outermost(0.0, 0.1, step, bumped(0.0, (1.0, 1.0), &mut trials)).is_err(), "{step}");
        }
    }

    #[test]
    fn a_table_with_reach_takes_each_outermost_boundary() {
        let table = search_table((-FIRST_HALF, FIRST_HALF), |_, _| 0.3, |_| Some(0.3), |(i, j), offset, _| {
            // a bump above the first point's inner boundary only
            let passed = offset >= 0.0 && !((i, j) == (0, 0) && (0.125..0.151).contains(&offset));
            Ok(Probe::of(Trial::Captured { delay: if passed { 0.2 } else { 0.3 }, settle: 0.05 }, 0.2))
        })
        .unwrap();
        assert!(table[0][0] >= 0.151 && table[0][0] - 0.151 <= TOLERANCE, "{table:?}");
        assert!(table[0][1] >= 0.0 && table[0][1] <= TOLERANCE, "{table:?}");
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

    // ---- push-out criterion

    /// Q from 0 V to VDD over 0.1 ns with its 50% point at `half_time`,
    /// sampled every 10 ps from 0 to 3 ns.
    fn rising(half_time: f64) -> Vec<(f64, f64)> {
        (0..=300).map(|k| k as f64 * 0.01).map(|t| (t, VDD * ((t - half_time) / 0.1 + 0.5).clamp(0.0, 1.0))).collect()
    }

    fn delay_of(trial: Trial) -> f64 {
        match trial {
            Trial::Captured { delay, .. } => delay,
            Trial::Missed => panic!("missed"),
        }
    }

    #[test]
    fn ten_percent_over_the_settled_delay_passes_and_past_it_fails() {
        // clock at 1 ns, settled delay 0.2 ns: the limit is 1.22 ns
        let settled = 0.2;
        let inside = judge(&rising(1.2195), true, 1.0, 3.0, VDD).unwrap();
        let past = judge(&rising(1.2205), true, 1.0, 3.0, VDD).unwrap();
        assert!((delay_of(inside) - 0.2195).abs() < 1e-9, "{inside:?}");
        assert!(inside.passes(settled) && !past.passes(settled));
        assert!(inside.excess(settled).unwrap() < 0.0 && past.excess(settled).unwrap() > 0.0);
        // Q enters the band 40 ps after its 50% point
        let Trial::Captured { settle, .. } = inside else { panic!() };
        assert!(settle > 0.035 && settle <= 0.045, "{settle}");
        // a falling Q, and the settled delay itself
        let falling: Vec<(f64, f64)> = rising(1.2).into_iter().map(|(t, v)| (t, VDD - v)).collect();
        assert!(judge(&falling, false, 1.0, 3.0, VDD).unwrap().passes(settled));
        assert!((Trial::Captured { delay: 0.2, settle: 0.04 }).excess(settled).unwrap() < -4.0);
    }

    #[test]
    fn a_second_crossing_misses() {
        // back across VDD/2 and up again
        let mut wave = rising(1.2);
        for sample in &mut wave[180..190] {
            sample.1 = 0.3 * VDD;
        }
        assert_eq!(judge(&wave, true, 1.0, 3.0, VDD), Ok(Trial::Missed));
        // a dip out of the band that stays above VDD/2
        let mut wave = rising(1.2);
        wave[250].1 = 0.85 * VDD;
        assert_eq!(judge(&wave, true, 1.0, 3.0, VDD), Ok(Trial::Missed));
        // the same dip at 0.91 VDD is inside the band
        wave[250].1 = 0.91 * VDD;
        assert!(judge(&wave, true, 1.0, 3.0, VDD).unwrap().passes(0.2));
        // a glitch before the clock's 50% point does not count
        let mut wave = rising(1.2);
        wave[50].1 = 0.7 * VDD;
        assert!(judge(&wave, true, 1.0, 3.0, VDD).unwrap().passes(0.2));
    }

    #[test]
    fn a_run_that_misses() {
        let low: Vec<(f64, f64)> = (0..=300).map(|k| (k as f64 * 0.01, 0.0)).collect();
        assert_eq!(judge(&low, true, 1.0, 3.0, VDD), Ok(Trial::Missed));
        // the wrong way
        assert_eq!(judge(&rising(1.2), false, 1.0, 3.0, VDD), Ok(Trial::Missed));
        // across VDD/2 but short of the band at the end
        let slow: Vec<(f64, f64)> = (0..=300).map(|k| k as f64 * 0.01).map(|t| (t, if t < 1.2 { 0.0 } else { 0.8 * VDD })).collect();
        assert_eq!(judge(&slow, true, 1.0, 3.0, VDD), Ok(Trial::Missed));
        // already captured before the clock: no crossing after it
        assert_eq!(judge(&rising(0.5), true, 1.0, 3.0, VDD), Ok(Trial::Missed));
        assert!(!Trial::Missed.passes(0.2) && Trial::Missed.excess(0.2).is_none());
    }

    #[test]
    fn a_broken_waveform_fails() {
        assert!(judge(&[], true, 1.0, 3.0, VDD).unwrap_err().contains("empty"));
        let short: Vec<(f64, f64)> = rising(1.2).into_iter().take(250).collect();
        assert!(judge(&short, true, 1.0, 3.0, VDD).unwrap_err().contains("before the stop at 3 ns"));
        let mut backwards = rising(1.2);
        backwards[100].0 = 0.5;
        assert!(judge(&backwards, true, 1.0, 3.0, VDD).unwrap_err().contains("runs back"));
        let mut nan = rising(1.2);
        nan[10].1 = f64::NAN;
        assert!(judge(&nan, true, 1.0, 3.0, VDD).unwrap_err().contains("NaN V"));
        assert!(judge(&rising(1.2), true, 2.995, 3.0, VDD).unwrap_err().contains("fewer than two samples"));
        // garbled wrdata text
        assert!(parse_wave("0 0\n1e-9 1.2.3\n").unwrap_err().contains("line 2"));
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
            let run = setup_run(clock, data, 0.51636, 0.0186, offset, 0.3, 0.4);
            let centre = run.clock.crossing(1).unwrap();
            assert!((centre - (run.edge + ramp(0.51636) / 2.0)).abs() < 1e-12);
            assert!((centre - run.centre).abs() < 1e-12);
            assert!((centre - run.data.crossing(0).unwrap() - offset).abs() < 1e-12, "{offset}");
            // the storing edge keeps the data's old level, and the new one is expected
            assert_eq!(run.data.at(0.0), share(data.levels().0));
            assert_eq!(run.clock.at(0.0), share(clock.levels().1));
            assert_eq!(run.expected, data.levels().1);
            assert!((run.stop - centre - 0.4).abs() < 1e-12);
            // the storing edge is fast whatever the clock slew
            assert_eq!(run.clock.at(START + ramp(STORE_SLEW)), share(!clock.levels().1));
        }
        // the window's largest offset still leaves a gap after the storing edge
        let run = setup_run(Edge::Rise, Edge::Rise, 0.0186, 2.5074, 0.3, 0.3, 0.4);
        let data_start = run.data.crossing(0).unwrap() - ramp(2.5074) / 2.0;
        assert!((data_start - (START + ramp(STORE_SLEW) + GAP)).abs() < 1e-12, "{data_start}");
    }

    #[test]
    fn settled_runs_move_the_data_long_before_the_clock() {
        let run = settled_setup_run(Edge::Fall, Edge::Rise, 2.5074);
        let data_end = run.data.crossing(0).unwrap() + ramp(CONSTRAINT_SLEWS[0]) / 2.0;
        assert!((run.edge - data_end - SETTLED_LEAD).abs() < 1e-12, "{data_end}");
        assert!((run.stop - run.centre - SETTLED_TAIL).abs() < 1e-12);
        assert_eq!(run.expected, true);

        // the data never returns
        let run = settled_hold_run(Edge::Rise, Edge::Fall, 0.0186);
        assert_eq!(run.data.crossing(1), None);
        assert_eq!((run.data.at(run.stop), run.expected), (1.0, true));

        let run = pulse_run(false, true, 0.51636, None, SETTLED_TAIL);
        assert_eq!(run.clock.crossing(2), None);
        assert_eq!(run.clock.at(run.stop), 0.0);

        // a trial's tail: 10% over the settled delay, twice its settling, and the base
        let tail = Settled { delay: 0.2, settle: 0.05 }.tail();
        assert!((tail - (0.22 + 0.1 + TAIL_BASE)).abs() < 1e-12, "{tail}");
    }

    #[test]
    fn hold_data_leaves_the_offset_after_the_clock() {
        for (clock, data, offset) in [(Edge::Rise, Edge::Rise, -0.04), (Edge::Fall, Edge::Fall, 0.2)] {
            let run = hold_run(clock, data, 0.0186, 0.51636, Some(offset), -0.3, 0.4);
            let centre = run.clock.crossing(1).unwrap();
            assert!((run.data.crossing(1).unwrap() - centre - offset).abs() < 1e-12, "{offset}");
            // stored: the new level; captured: the old one
            assert_eq!(run.data.at(0.0), share(data.levels().1));
            let back = START + ramp(STORE_SLEW) + GAP + ramp(0.51636);
            assert_eq!(run.data.at(back + 0.01), share(data.levels().0));
            assert_eq!(run.expected, data.levels().0);
        }
    }

    #[test]
    #[should_panic(expected = "past the window")]
    fn setup_offset_past_its_window_is_refused() {
        setup_run(Edge::Rise, Edge::Rise, 0.0186, 0.0186, 0.31, 0.3, 0.4);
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
        let run = pulse_run(true, true, 0.0186, Some(0.1), 0.4);
        assert_eq!((run.clock.at(0.0), run.data.at(0.0), run.expected), (1.0, 0.0, true));
        let (up, down) = (run.clock.crossing(1).unwrap(), run.clock.crossing(2).unwrap());
        assert!((down - up - 0.1).abs() < 1e-12);
        assert_eq!(run.data.at(up - GAP + 0.01), 1.0);
        assert!((run.stop - (run.centre + 0.1 + 0.4)).abs() < 1e-12);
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

