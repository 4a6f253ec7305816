// ============================================================================
// jobs.rs : characterisation jobs, their steps and one ngspice run each
// ============================================================================

use std::fs::{self, File};
use std::io;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use views::measurements::{Check, ConstraintTable, CONSTRAINT_SLEWS};

use crate::arcs::{all_states, moves, Edge};
use crate::cell::Cell;
use crate::corner::Corner;
use crate::deck::{self, Analysis, Drive, Measure, Models, Step, DECK, LOG, MEASURED, SPICEINIT};
use crate::flop::{self, Flop, Found, Search};
use crate::grid::{self, LOADS, SCREEN, SLEWS};
use crate::measure;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Task {
    /// Every sensitising state of an arc at the screening points, for one output edge.
    Screen { arc: usize, edge: Edge },
    /// The full table of an arc's output edge in one candidate state.
    Table { arc: usize, edge: Edge, state: usize },
    /// one input's charge
    Capacitance { input: usize },
    /// every full input state
    Leakage,

    /// A flop's full table of one clock edge and output edge.
    ClockToQ { clock: Edge, output: Edge },
    /// A flop's setup or hold table of one clock edge and data edge, by bisection.
    Constraint { check: Check, clock: Edge, data: Edge },
    /// The shortest clock phase at each constraint slew, by bisection.
    PulseWidth { high: bool },
    /// one input's charge with the flop's output still
    FlopCapacitance { input: usize },
    /// every state of clock, data and stored output
    FlopLeakage,
    /// clock edges that leave the flop's output as it is
    ClockEnergy,
    /// data edges with the clock steady
    DataEnergy,
}

impl Task {
    /// Name of the job and its folder, such as table_A_X_rise_B0C1.
    pub fn name(&self, cell: &Cell) -> String {
        let flop = || cell.flop.as_ref().expect("flop tasks are of flops");
        match *self {
            Task::ClockToQ { clock, output } => {
                let flop = flop();
                format!("table_{}_{}_{}_{}", flop.clock, edge_word(clock), flop.output, output.name())
            }
            Task::Constraint { check, clock, data } => {
                format!("{}_{}_{}_{}", check.name(), edge_word(clock), flop().data, data.name())
            }
            Task::PulseWidth { high } => format!("pulse_{}_{}", flop().clock, if high { "high" } else { "low" }),
            Task::FlopCapacitance { input } => format!("capacitance_{}", cell.inputs[input]),
            Task::FlopLeakage => "leakage".to_string(),
            Task::ClockEnergy => format!("energy_{}", flop().clock),
            Task::DataEnergy => format!("energy_{}", flop().data),
            Task::Screen { arc, edge } => {
                let arc = &cell.arcs[arc];
                format!("screen_{}_{}_{}", arc.input, arc.output, edge.name())
            }
            Task::Table { arc, edge, state } => {
                let arc = &cell.arcs[arc];
                let name = format!("table_{}_{}_{}", arc.input, arc.output, edge.name());
                match arc.tag(state, &cell.inputs) {
                    tag if tag.is_empty() => name,
                    tag => format!("{name}_{tag}"),
                }
            }
            Task::Capacitance { input } => format!("capacitance_{}", cell.inputs[input]),
            Task::Leakage => "leakage".to_string(),
        }
    }
}

/// rising or falling, as Liberty's constraint types name a clock edge
pub fn edge_word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rising",
        Edge::Fall => "falling",
    }
}

/// Measurements of one table point or screening point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    /// ns
    pub delay: f64,
    /// ns
    pub transition: f64,
    /// into the power source (C)
    pub supply_charge: f64,
    /// output at start and stop (V)
    pub first: f64,
    pub last: f64,
    /// energy into the loads of the other outputs that rose (J)
    pub side_load: f64,
    /// outputs that switched, this one included
    pub switched: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    /// five points per state
    Screen(Vec<Vec<Point>>),
    /// every table point, slew-major
    Table(Vec<Point>),
    /// pF, input rising and falling, in the characterised state and in
    /// every side state (full levels)
    Capacitance { rise: f64, fall: f64, states: Vec<(Vec<bool>, f64, f64)> },
    /// W per full input state
    Leakage(Vec<f64>),
    /// Liberty values of a flop's setup or hold table (ns)
    Constraint(ConstraintTable),
    /// Liberty values of a clock phase at each constraint slew (ns)
    PulseWidth([f64; CONSTRAINT_SLEWS.len()]),
    /// Supply charge of the rising and falling clock ramp and the clock's
    /// own charge of each (C), per run of flop::clock_energy_steps
    ClockCharges(Vec<[f64; 4]>),
    /// Supply charge of the data's first and second ramp and the data's own
    /// charge of each (C), per run of flop::data_energy_steps
    DataCharges(Vec<[f64; 4]>),
}

// ----------------------------------------------------------------------------
// Steps of a task
// ----------------------------------------------------------------------------

pub fn steps(task: Task, cell: &Cell) -> Vec<Step> {
    let flop = || cell.flop.as_ref().expect("flop tasks are of flops");
    match task {
        Task::ClockToQ { clock, output } => flop::arc_steps(cell, flop(), clock, output),
        Task::FlopCapacitance { input } => flop::capacitance_steps(cell, flop(), input),
        Task::FlopLeakage => flop::leakage_steps(cell, flop()),
        Task::ClockEnergy => flop::clock_energy_steps(cell, flop()),
        Task::DataEnergy => flop::data_energy_steps(cell, flop()),
        // a search chooses its runs as it goes
        Task::Constraint { .. } | Task::PulseWidth { .. } => Vec::new(),
        Task::Screen { arc, edge } => (0..cell.arcs[arc].states.len())
            .flat_map(|state| SCREEN.iter().map(move |&(slew, load)| point_step(cell, arc, state, edge, slew, load)))
            .collect(),
        Task::Table { arc, edge, state } => (0..SLEWS.len())
            .flat_map(|slew| (0..LOADS.len()).map(move |load| point_step(cell, arc, state, edge, slew, load)))
            .collect(),
        Task::Capacitance { input } => side_states(cell, input)
            .into_iter()
            .flat_map(|levels| {
                [Edge::Rise, Edge::Fall].map(|edge| {
                    let mut drives: Vec<Drive> = levels.iter().copied().map(Drive::Level).collect();
                    drives[input] = Drive::Ramp(edge, SLEWS[0]);
                    let mut measures = vec![Measure::InputCharge { input: cell.inputs[input].clone() }];
                    for output in &cell.outputs {
                        measures.extend([Measure::First { node: output.clone() }, Measure::Last { node: output.clone() }]);
                    }
                    Step {
                        drives,
                        loads: vec![LOADS[0]; cell.outputs.len()],
                        analysis: Analysis::Tran(grid::stop_time(SLEWS[0], LOADS[0])),
                        measures,
                    }
                })
            })
            .collect(),
        Task::Leakage => all_states(cell.inputs.len())
            .into_iter()
            .map(|levels| Step {
                drives: levels.into_iter().map(Drive::Level).collect(),
                loads: vec![LOADS[0]; cell.outputs.len()],
                analysis: Analysis::Op,
                measures: vec![Measure::SupplyCurrent],
            })
            .collect(),
    }
}

/// Every state of the other inputs, in truth-table order, as full levels
/// with the input low.
pub fn side_states(cell: &Cell, input: usize) -> Vec<Vec<bool>> {
    all_states(cell.inputs.len() - 1)
        .into_iter()
        .map(|mut levels| {
            levels.insert(input, false);
            levels
        })
        .collect()
}

/// Liberty when of full levels over every input but one.
pub fn side_when(cell: &Cell, input: usize, levels: &[bool]) -> String {
    crate::arcs::when(
        cell.inputs.iter().zip(levels).enumerate().filter(|(i, _)| *i != input).map(|(_, (name, &level))| (name.as_str(), level)),
    )
}

/// The first arc that an input drives, and that arc's first sensitising state.
pub fn capacitance_state(cell: &Cell, input: usize) -> (usize, usize) {
    let arc = cell.arcs.iter().position(|a| a.pin == input).expect("every input drives an arc");
    (arc, 0)
}

fn point_step(cell: &Cell, arc: usize, state: usize, edge: Edge, slew: usize, load: usize) -> Step {
    let arc = &cell.arcs[arc];
    let input_edge = arc.input_edge(state, edge);
    let mut drives: Vec<Drive> = arc.levels(state, false).into_iter().map(Drive::Level).collect();
    drives[arc.pin] = Drive::Ramp(input_edge, SLEWS[slew]);
    let mut loads = vec![LOADS[0]; cell.outputs.len()];
    let output = cell.outputs.iter().position(|o| *o == arc.output).expect("arcs end at outputs");
    loads[output] = LOADS[load];

    Step {
        drives,
        loads,
        analysis: Analysis::Tran(grid::stop_time(SLEWS[slew], LOADS[load])),
        measures: vec![
            Measure::Delay {
                input: arc.input.clone(),
                input_edge,
                output: arc.output.clone(),
                output_edge: edge,
            },
            Measure::Transition { output: arc.output.clone(), edge },
            Measure::SupplyCharge,
            Measure::First { node: arc.output.clone() },
            Measure::Last { node: arc.output.clone() },
        ]
        .into_iter()
        .chain(other_outputs(cell, &arc.output).flat_map(|o| [Measure::First { node: o.clone() }, Measure::Last { node: o.clone() }]))
        .collect(),
    }
}

fn other_outputs<'a>(cell: &'a Cell, output: &'a str) -> impl Iterator<Item = &'a String> + 'a {
    cell.outputs.iter().filter(move |o| *o != output)
}

// ----------------------------------------------------------------------------
// Measured values to outcomes
// ----------------------------------------------------------------------------

pub fn interpret(task: Task, cell: &Cell, vdd: f64, values: &[Vec<f64>]) -> Result<Outcome, String> {
    match task {
        Task::ClockToQ { output, .. } => {
            let grid: Vec<(usize, usize)> =
                (0..SLEWS.len()).flat_map(|s| (0..LOADS.len()).map(move |l| (s, l))).collect();
            Ok(Outcome::Table(points(output, vdd, values, &grid)?))
        }
        Task::FlopCapacitance { .. } => {
            let [rise, fall, before, after] = values[0][..] else { unreachable!("parse counts the values") };
            still(before, after, false, vdd)?;
            // the source delivers charge on the input's rise and takes it back on its fall
            let (rise, fall) = (-rise, fall);
            if rise <= 0.0 || fall <= 0.0 {
                return Err(format!("the input drew no charge ({rise:e} C rising, {fall:e} C falling)"));
            }
            Ok(Outcome::Capacitance { rise: rise / vdd * 1e12, fall: fall / vdd * 1e12, states: Vec::new() })
        }
        Task::FlopLeakage => {
            let flop = cell.flop.as_ref().expect("flop tasks are of flops");
            let mut watts = Vec::new();
            for (step, ([_, _, stored], v)) in flop.states().into_iter().zip(values).enumerate() {
                let [current, output] = v[..] else { unreachable!("parse counts the values") };
                if !grid::settled(output, if stored { vdd } else { 0.0 }, vdd) {
                    return Err(format!("step {step}: the output rests at {output:.4} V, not at the stored level"));
                }
                watts.push(-current * vdd);
            }
            Ok(Outcome::Leakage(watts))
        }
        Task::ClockEnergy => {
            let mut charges = Vec::new();
            for (step, v) in values.iter().enumerate() {
                let [rise, fall, input_rise, input_fall, before, after] = v[..] else { unreachable!("parse counts the values") };
                let level = flop::ENERGY_LEVELS[step / SLEWS.len()];
                still(before, after, level, vdd).map_err(|e| format!("step {step}: {e}"))?;
                charges.push([rise, fall, input_rise, input_fall]);
            }
            Ok(Outcome::ClockCharges(charges))
        }
        Task::DataEnergy => {
            let mut charges = Vec::new();
            for (step, v) in values.iter().enumerate() {
                let [first, second, input_first, input_second, before, after] = v[..] else { unreachable!("parse counts the values") };
                let (_, stored) = flop::DATA_STATES[step / SLEWS.len()];
                still(before, after, stored, vdd).map_err(|e| format!("step {step}: {e}"))?;
                charges.push([first, second, input_first, input_second]);
            }
            Ok(Outcome::DataCharges(charges))
        }
        Task::Constraint { .. } | Task::PulseWidth { .. } => unreachable!("a search has no measured file"),
        Task::Screen { edge, .. } => {
            let points = points(edge, vdd, values, &SCREEN)?;
            Ok(Outcome::Screen(points.chunks(SCREEN.len()).map(<[Point]>::to_vec).collect()))
        }
        Task::Table { arc, edge, state } => {
            let grid: Vec<(usize, usize)> =
                (0..SLEWS.len()).flat_map(|s| (0..LOADS.len()).map(move |l| (s, l))).collect();
            let mut table = points(edge, vdd, values, &grid)?;

            // the other outputs, each as the state's class moves it
            let arc = &cell.arcs[arc];
            let input_edge = arc.input_edge(state, edge);
            let levels = arc.levels(state, input_edge.levels().0);
            for (step, (point, v)) in table.iter_mut().zip(values).enumerate() {
                for (k, output) in other_outputs(cell, &arc.output).enumerate() {
                    let (first, last) = (v[5 + 2 * k], v[6 + 2 * k]);
                    match moves(&cell.arcs, arc.pin, output, &levels, input_edge) {
                        Some(moved) => {
                            settle(step, moved, first, last, vdd, grid[step % grid.len()]).map_err(|e| format!("{output}: {e}"))?;
                            point.switched += 1;
                            if moved == Edge::Rise {
                                point.side_load += LOADS[0] * 1e-12 * vdd * (last - first);
                            }
                        }
                        None => {
                            let rail = if first > vdd / 2.0 { vdd } else { 0.0 };
                            if !grid::settled(first, rail, vdd) || !grid::settled(last, rail, vdd) {
                                return Err(format!("step {step}: {output} should stay but goes from {first:.4} V to {last:.4} V"));
                            }
                        }
                    }
                }
            }
            Ok(Outcome::Table(table))
        }
        Task::Capacitance { input } => {
            let mut states = Vec::new();
            for (k, levels) in side_states(cell, input).into_iter().enumerate() {
                let mut farads = [0.0; 2];
                for (side, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
                    let step = 2 * k + side;
                    let v = &values[step];
                    // each output moves as the function says, or stays at its rail
                    for (o, output) in cell.outputs.iter().enumerate() {
                        let (first, last) = (v[1 + 2 * o], v[2 + 2 * o]);
                        match moves(&cell.arcs, input, output, &levels, edge) {
                            Some(moved) => settle(step, moved, first, last, vdd, (0, 0)).map_err(|e| format!("{output}: {e}"))?,
                            None => {
                                let rail = if first > vdd / 2.0 { vdd } else { 0.0 };
                                if !grid::settled(first, rail, vdd) || !grid::settled(last, rail, vdd) {
                                    return Err(format!("step {step}: {output} should stay but goes from {first:.4} V to {last:.4} V"));
                                }
                            }
                        }
                    }
                    // the source delivers charge on the input's rise and takes it back on its fall
                    let drawn = if edge == Edge::Rise { -v[0] } else { v[0] };
                    if drawn <= 0.0 {
                        return Err(format!("step {step}: the input drew no charge ({drawn:e} C)"));
                    }
                    farads[side] = drawn / vdd * 1e12;
                }
                states.push((levels, farads[0], farads[1]));
            }
            let (arc, state) = capacitance_state(cell, input);
            let nominal = cell.arcs[arc].levels(state, false);
            let &(_, rise, fall) = states.iter().find(|(levels, _, _)| *levels == nominal).expect("the side states hold every state");
            Ok(Outcome::Capacitance { rise, fall, states })
        }
        Task::Leakage => Ok(Outcome::Leakage(values.iter().map(|v| -v[0] * vdd).collect())),
    }
}

fn points(edge: Edge, vdd: f64, values: &[Vec<f64>], grid: &[(usize, usize)]) -> Result<Vec<Point>, String> {
    values
        .iter()
        .enumerate()
        .map(|(step, v)| {
            let [delay, transition, supply_charge, first, last] = v[..5] else {
                unreachable!("parse counts the values")
            };
            settle(step, edge, first, last, vdd, grid[step % grid.len()])?;
            Ok(Point { delay: delay * 1e9, transition: transition * 1e9, supply_charge, first, last, side_load: 0.0, switched: 1 })
        })
        .collect()
}

/// The output starts at one rail and ends at the other, each within the
/// settled share of VDD; an output short of its rail at the stop time means
/// the transient needed more steps than its stop time allows.
fn settle(step: usize, edge: Edge, first: f64, last: f64, vdd: f64, (slew, load): (usize, usize)) -> Result<(), String> {
    let rail = |high: bool| if high { vdd } else { 0.0 };
    let (from, to) = edge.levels();
    let at = format!("step {step} (slew {} ns, load {} pF)", SLEWS[slew], LOADS[load]);
    if !grid::settled(first, rail(from), vdd) {
        return Err(format!("{at}: the output starts at {first:.4} V, not at its {} rail", if from { "upper" } else { "lower" }));
    }
    if !grid::settled(last, rail(to), vdd) {
        return Err(format!(
            "{at}: the transient exceeded its step count: the output ends at {last:.4} V, not within {}% of {} V",
            grid::SETTLED_SHARE * 100.0,
            rail(to)
        ));
    }
    Ok(())
}

/// A flop's output at one level before and after toggling an input.
fn still(before: f64, after: f64, level: bool, vdd: f64) -> Result<(), String> {
    let rail = if level { vdd } else { 0.0 };
    for (when, value) in [("before", before), ("after", after)] {
        if !grid::settled(value, rail, vdd) {
            return Err(format!("the output is {value:.4} V {when} the toggles, not at its {rail} V rail"));
        }
    }
    Ok(())
}

fn counts(steps: &[Step]) -> Vec<usize> {
    steps.iter().map(|s| s.measures.len()).collect()
}

// ----------------------------------------------------------------------------
// One job: its folder, its deck and one ngspice process
// ----------------------------------------------------------------------------

/// What a job needs besides its cell and task.
pub struct Context<'a> {
    pub corner: &'a Corner,
    pub models: &'a Models,
    pub pdk_root: &'a Path,
    pub ngspice: &'a Path,
}

pub struct Finished {
    pub outcome: Outcome,
    pub cpu_seconds: f64,
}

/// Runs a task in a fresh folder; errors name no cell or job, the caller does.
pub fn execute(task: Task, cell: &Cell, folder: &Path, context: &Context) -> Result<Finished, String> {
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    fs::copy(&context.models.spiceinit, folder.join(SPICEINIT))
        .map_err(|e| format!("{}: {e}", context.models.spiceinit.display()))?;
    let title = format!("bedge char: {} {} {}", cell.name, context.corner.name, task.name(cell));

    // a search feeds one ngspice its runs one by one
    let search = match task {
        Task::Constraint { check, clock, data } => Some(Search::Constraint { check, clock, data }),
        Task::PulseWidth { high } => Some(Search::PulseWidth { high }),
        _ => None,
    };
    if let Some(search) = search {
        let flop: &Flop = cell.flop.as_ref().expect("searches are of flops");
        let text = deck::circuit(&title, cell, context.corner, context.models, true) + ".end\n";
        fs::write(folder.join(DECK), text).map_err(|e| format!("{}: {e}", folder.join(DECK).display()))?;
        let (found, cpu_seconds) = flop::search(search, cell, flop, folder, context)?;
        let outcome = match found {
            Found::Constraint(table) => Outcome::Constraint(table),
            Found::PulseWidth(widths) => Outcome::PulseWidth(widths),
        };
        return Ok(Finished { outcome, cpu_seconds });
    }

    let steps = steps(task, cell);
    let text = deck::write(&title, cell, context.corner, context.models, &steps);
    fs::write(folder.join(DECK), text).map_err(|e| format!("{}: {e}", folder.join(DECK).display()))?;

    let (status, cpu_seconds) = simulate(context, folder)?;
    let log_path = folder.join(LOG);
    let log = fs::read_to_string(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
    let log_error = measure::check_log(&log);
    if let Some(status) = status {
        let reason = log_error.err().map(|e| format!(": {e}")).unwrap_or_default();
        return Err(format!("ngspice {status}{reason} (log {})", log_path.display()));
    }
    log_error.map_err(|e| format!("{e} (log {})", log_path.display()))?;

    let measured_path = folder.join(MEASURED);
    let measured = fs::read_to_string(&measured_path).map_err(|e| format!("{}: {e}", measured_path.display()))?;
    let values = measure::parse(&measured, &counts(&steps)).map_err(|e| format!("{}: {e}", measured_path.display()))?;
    let outcome = interpret(task, cell, context.corner.vdd, &values)?;
    Ok(Finished { outcome, cpu_seconds })
}

/// Runs ngspice in the folder; gives a failed exit as text, and the child's CPU time.
pub(crate) fn simulate(context: &Context, folder: &Path) -> Result<(Option<String>, f64), String> {
    let log_path = folder.join(LOG);
    let log = File::create(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
    let errors = log.try_clone().map_err(|e| format!("{}: {e}", log_path.display()))?;
    let child = Command::new(context.ngspice)
        .arg("-b")
        .arg(DECK)
        .current_dir(folder)
        .env("PDK_ROOT", context.pdk_root)
        .env("PDK", tech::KIT_NAME)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(errors)
        .spawn()
        .map_err(|e| format!("cannot start {}: {e}", context.ngspice.display()))?;
    wait(child.id()).map_err(|e| format!("waiting for {}: {e}", context.ngspice.display()))
}

/// Waits for a child with wait4, which also gives its user and system time.
pub(crate) fn wait(pid: u32) -> io::Result<(Option<String>, f64)> {
    let pid = pid as libc::pid_t;
    let mut status: libc::c_int = 0;
    // SAFETY: rusage is plain data, and wait4 writes only to the two locals.
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        let waited = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
        if waited == pid {
            break;
        }
        let error = io::Error::last_os_error();
        if error.kind() != io::ErrorKind::Interrupted {
            return Err(error);
        }
    }

    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    let cpu = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    let failure = if libc::WIFEXITED(status) {
        match libc::WEXITSTATUS(status) {
            0 => None,
            code => Some(format!("exited with status {code}")),
        }
    } else if libc::WIFSIGNALED(status) {
        Some(format!("was ended by signal {}", libc::WTERMSIG(status)))
    } else {
        Some(format!("stopped with wait status {status}"))
    };
    Ok((failure, cpu))
}

/// build/char/CORNER/CELL/JOB
pub fn folder(build: &Path, corner: &str, cell: &str, job: &str) -> PathBuf {
    build.join("char").join(corner).join(cell).join(job)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use layout::{CellSource, Direction};

    fn xor2() -> Cell {
        let mut source = CellSource::new("be_x_1");
        source
            .port("X", Direction::Output)
            .port("A", Direction::Input)
            .port("B", Direction::Input)
            .port("VDD", Direction::Power)
            .port("VSS", Direction::Ground)
            .function("X", "A ^ B");
        let inputs = vec!["A".to_string(), "B".to_string()];
        let outputs = vec!["X".to_string()];
        Cell {
            name: "be_x_1".to_string(),
            arcs: crate::arcs::arcs(&source, &inputs, &outputs).unwrap(),
            flop: None,
            inputs,
            outputs,
            power: "VDD".to_string(),
            ground: "VSS".to_string(),
            netlist: PathBuf::from("n.spice"),
            include: PathBuf::from("n.spice"),
            ports: ["X", "A", "B", "VDD", "VSS"].map(String::from).to_vec(),
        }
    }

    fn point(delay: f64, first: f64, last: f64) -> Vec<f64> {
        vec![delay, 1e-10, -1e-14, first, last]
    }

    #[test]
    fn job_names() {
        let cell = xor2();
        assert_eq!(Task::Screen { arc: 1, edge: Edge::Fall }.name(&cell), "screen_B_X_fall");
        assert_eq!(Task::Table { arc: 0, edge: Edge::Rise, state: 1 }.name(&cell), "table_A_X_rise_B1");
        assert_eq!(Task::Table { arc: 1, edge: Edge::Fall, state: 0 }.name(&cell), "table_B_X_fall_A0");
        assert_eq!(Task::Capacitance { input: 1 }.name(&cell), "capacitance_B");
        assert_eq!(Task::Leakage.name(&cell), "leakage");
    }

    #[test]
    fn screen_drives_each_state_with_the_edge_that_gives_the_output_edge() {
        let cell = xor2();
        let steps = steps(Task::Screen { arc: 0, edge: Edge::Rise }, &cell);
        assert_eq!(steps.len(), 2 * SCREEN.len());
        assert_eq!(steps[0].drives, [Drive::Ramp(Edge::Rise, SLEWS[0]), Drive::Level(false)]);
        assert_eq!(steps[5].drives, [Drive::Ramp(Edge::Fall, SLEWS[0]), Drive::Level(true)]);
        assert_eq!(steps[4].drives[0], Drive::Ramp(Edge::Rise, SLEWS[2]));
        assert_eq!(steps[4].loads, [LOADS[2]]);
    }

    #[test]
    fn table_has_every_point_slew_major() {
        let steps = steps(Task::Table { arc: 1, edge: Edge::Fall, state: 1 }, &xor2());
        assert_eq!(steps.len(), 25);
        assert_eq!(steps[6].drives, [Drive::Level(true), Drive::Ramp(Edge::Rise, SLEWS[1])]);
        assert_eq!(steps[6].loads, [LOADS[1]]);
        assert_eq!(steps[24].drives[1], Drive::Ramp(Edge::Rise, SLEWS[4]));
        assert_eq!(steps[24].loads, [LOADS[4]]);
    }

    #[test]
    fn leakage_covers_every_full_state() {
        let steps = steps(Task::Leakage, &xor2());
        assert_eq!(steps.len(), 4);
        assert_eq!(steps[2].drives, [Drive::Level(true), Drive::Level(false)]);
        let outcome = interpret(Task::Leakage, &xor2(), 1.2, &[vec![-1e-10], vec![-2e-10], vec![0.0], vec![-1e-10]]);
        let Outcome::Leakage(watts) = outcome.unwrap() else { panic!() };
        assert!((watts[1] - 2.4e-10).abs() < 1e-22);
    }

    #[test]
    fn settled_output_passes_and_one_short_of_its_rail_fails() {
        let cell = xor2();
        let task = Task::Screen { arc: 0, edge: Edge::Rise };
        let good: Vec<Vec<f64>> = (0..10).map(|_| point(2e-10, 0.01, 1.19)).collect();
        let Outcome::Screen(states) = interpret(task, &cell, 1.2, &good).unwrap() else { panic!() };
        assert_eq!(states.len(), 2);
        assert!((states[1][4].delay - 0.2).abs() < 1e-12);

        let mut short = good.clone();
        short[7] = point(2e-10, 0.0, 1.2 * 0.979);
        let error = interpret(task, &cell, 1.2, &short).unwrap_err();
        assert!(error.contains("step 7 (slew 2.5074 ns, load 0.001 pF)"), "{error}");
        assert!(error.contains("exceeded its step count"), "{error}");

        let mut wrong_start = good;
        wrong_start[0] = point(2e-10, 0.03, 1.2);
        assert!(interpret(task, &cell, 1.2, &wrong_start).unwrap_err().contains("starts at 0.0300 V"));
    }

    #[test]
    fn capacitance_is_charge_over_swing_for_both_edges_in_every_side_state() {
        let cell = xor2();
        let steps = steps(Task::Capacitance { input: 0 }, &cell);
        assert_eq!(steps.len(), 4);
        assert_eq!(steps[3].drives, [Drive::Ramp(Edge::Fall, SLEWS[0]), Drive::Level(true)]);

        // B low, then B high with 20% more charge
        let values = [vec![-1.2e-15, 0.0, 1.2], vec![1.08e-15, 1.2, 0.0], vec![-1.44e-15, 1.2, 0.0], vec![1.2e-15, 0.0, 1.2]];
        let outcome = interpret(Task::Capacitance { input: 0 }, &cell, 1.2, &values).unwrap();
        let Outcome::Capacitance { rise, fall, states } = outcome else { panic!() };
        assert!((rise - 0.001).abs() < 1e-12 && (fall - 0.0009).abs() < 1e-12);
        assert_eq!(states.len(), 2);
        assert_eq!(states[1].0, [false, true]);
        assert!((states[1].1 - 0.0012).abs() < 1e-12 && (states[1].2 - 0.001).abs() < 1e-12, "{states:?}");
        assert_eq!(side_when(&cell, 0, &states[1].0), "B");

        let mut backwards = values.clone();
        backwards[2][0] = 1.44e-15;
        let error = interpret(Task::Capacitance { input: 0 }, &cell, 1.2, &backwards).unwrap_err();
        assert!(error.contains("step 2: the input drew no charge"), "{error}");

        // an output left between the rails
        let mut stuck = values.clone();
        stuck[1][2] = 0.6;
        let error = interpret(Task::Capacitance { input: 0 }, &cell, 1.2, &stuck).unwrap_err();
        assert!(error.starts_with("X: step 1"), "{error}");

        // an output that stays at a rail where the function moves it
        let mut still = values;
        still[2][1..3].copy_from_slice(&[1.2, 1.2]);
        let error = interpret(Task::Capacitance { input: 0 }, &cell, 1.2, &still).unwrap_err();
        assert!(error.starts_with("X: step 2") && error.contains("exceeded its step count"), "{error}");
    }

    #[test]
    fn a_table_measures_the_other_outputs_and_their_rising_loads() {
        let cell = crate::cell::test_cell("be_ha_1", &[("X", "A ^ B"), ("Y", "A & B")], &["A", "B"]);
        // X rising from A falling with B high: Y falls with it
        let task = Task::Table { arc: 0, edge: Edge::Rise, state: 1 };
        let steps = steps(task, &cell);
        assert_eq!(steps[0].measures.len(), 7);
        assert_eq!(steps[0].loads, [LOADS[0], LOADS[0]]);
        let values: Vec<Vec<f64>> = (0..25).map(|_| vec![2e-10, 1e-10, -1e-14, 0.0, 1.2, 1.2, 0.0]).collect();
        let Outcome::Table(points) = interpret(task, &cell, 1.2, &values).unwrap() else { panic!() };
        assert_eq!((points[7].switched, points[7].side_load), (2, 0.0));

        // X rising from A rising with B low: Y stays low
        let values: Vec<Vec<f64>> = (0..25).map(|_| vec![2e-10, 1e-10, -1e-14, 0.0, 1.2, 0.0, 0.0]).collect();
        let Outcome::Table(points) = interpret(Task::Table { arc: 0, edge: Edge::Rise, state: 0 }, &cell, 1.2, &values).unwrap() else { panic!() };
        assert_eq!((points[24].switched, points[24].side_load), (1, 0.0));

        // Y stays where its class moves it, and moves where its class keeps it
        let still: Vec<Vec<f64>> = (0..25).map(|_| vec![2e-10, 1e-10, -1e-14, 0.0, 1.2, 1.2, 1.2]).collect();
        let error = interpret(Task::Table { arc: 0, edge: Edge::Rise, state: 1 }, &cell, 1.2, &still).unwrap_err();
        assert!(error.starts_with("Y: step 0"), "{error}");
        let moved: Vec<Vec<f64>> = (0..25).map(|_| vec![2e-10, 1e-10, -1e-14, 0.0, 1.2, 0.0, 1.2]).collect();
        let error = interpret(Task::Table { arc: 0, edge: Edge::Rise, state: 0 }, &cell, 1.2, &moved).unwrap_err();
        assert!(error.contains("Y should stay but goes from 0.0000 V to 1.2000 V"), "{error}");
    }

    #[test]
    fn a_rising_other_output_books_its_load() {
        let cell = crate::cell::test_cell("be_ha_1", &[("X", "A ^ B"), ("Y", "A & B")], &["A", "B"]);
        let y = cell.arcs.iter().position(|a| a.input == "B" && a.output == "Y").unwrap();
        let task = Task::Table { arc: y, edge: Edge::Fall, state: 0 };
        // Y falling from B falling with A high: X rises to 1.19 V from 0.01 V
        let values: Vec<Vec<f64>> = (0..25).map(|_| vec![2e-10, 1e-10, -1e-14, 1.2, 0.0, 0.01, 1.19]).collect();
        let Outcome::Table(points) = interpret(task, &cell, 1.2, &values).unwrap() else { panic!() };
        assert_eq!(points[3].switched, 2);
        assert!((points[3].side_load - LOADS[0] * 1e-12 * 1.2 * 1.18).abs() < 1e-24, "{}", points[3].side_load);
    }

    // ---- double-edge flop

    #[test]
    fn flop_job_names() {
        let cell = crate::flop::test_cell();
        assert_eq!(Task::ClockToQ { clock: Edge::Fall, output: Edge::Rise }.name(&cell), "table_CLK_falling_Q_rise");
        assert_eq!(Task::Constraint { check: Check::Hold, clock: Edge::Rise, data: Edge::Fall }.name(&cell), "hold_rising_D_fall");
        assert_eq!(Task::PulseWidth { high: false }.name(&cell), "pulse_CLK_low");
        assert_eq!(Task::FlopCapacitance { input: 1 }.name(&cell), "capacitance_D");
        assert_eq!(Task::ClockEnergy.name(&cell), "energy_CLK");
        assert!(steps(Task::Constraint { check: Check::Setup, clock: Edge::Rise, data: Edge::Rise }, &cell).is_empty());
    }

    #[test]
    fn flop_capacitance_is_charge_over_swing_with_the_output_still() {
        let cell = crate::flop::test_cell();
        let task = Task::FlopCapacitance { input: 0 };
        let outcome = interpret(task, &cell, 1.2, &[vec![-2.4e-15, 2.52e-15, 0.001, 0.002]]).unwrap();
        let Outcome::Capacitance { rise, fall, .. } = outcome else { panic!() };
        assert!((rise - 0.002).abs() < 1e-12 && (fall - 0.0021).abs() < 1e-12, "{rise} {fall}");

        let error = interpret(task, &cell, 1.2, &[vec![2.4e-15, 2.52e-15, 0.0, 0.0]]).unwrap_err();
        assert!(error.contains("drew no charge"), "{error}");
        // the output moved: 3% of VDD is off its rail
        let error = interpret(task, &cell, 1.2, &[vec![-2.4e-15, 2.52e-15, 0.0, 0.036]]).unwrap_err();
        assert!(error.contains("0.0360 V after the toggles"), "{error}");
    }

    #[test]
    fn data_energy_runs_keep_the_stored_level_in_every_state() {
        let cell = crate::flop::test_cell();
        assert_eq!(Task::DataEnergy.name(&cell), "energy_D");
        let steps = steps(Task::DataEnergy, &cell);
        assert_eq!(steps.len(), 4 * SLEWS.len());
        // CLK high and Q high from the tenth run on
        let stored = |k: usize| if k / SLEWS.len() % 2 == 1 { 1.2 } else { 0.0 };
        let mut values: Vec<Vec<f64>> = (0..20).map(|k| vec![-1e-14, -1.2e-14, -2e-15, 2e-15, stored(k), stored(k)]).collect();
        let Outcome::DataCharges(charges) = interpret(Task::DataEnergy, &cell, 1.2, &values).unwrap() else { panic!() };
        assert_eq!(charges.len(), 20);

        values[12][5] = 1.2;
        let error = interpret(Task::DataEnergy, &cell, 1.2, &values).unwrap_err();
        assert!(error.starts_with("step 12: the output is 1.2000 V after"), "{error}");
    }

    #[test]
    fn flop_leakage_needs_the_stored_level_in_each_state() {
        let cell = crate::flop::test_cell();
        // states in the order of Flop::states: Q low in even ones
        let mut values: Vec<Vec<f64>> = (0..8).map(|k| vec![-3e-10 - 1e-11 * k as f64, if k % 2 == 1 { 1.19 } else { 0.01 }]).collect();
        let Outcome::Leakage(watts) = interpret(Task::FlopLeakage, &cell, 1.2, &values).unwrap() else { panic!() };
        assert!((watts[3] - 3.3e-10 * 1.2).abs() < 1e-22, "{watts:?}");

        values[6][1] = 1.2;
        let error = interpret(Task::FlopLeakage, &cell, 1.2, &values).unwrap_err();
        assert!(error.starts_with("step 6: the output rests at 1.2000 V"), "{error}");
    }

    #[test]
    fn clock_energy_runs_keep_their_level() {
        let cell = crate::flop::test_cell();
        let level = |k: usize| if k < 5 { 0.0 } else { 1.2 };
        let mut values: Vec<Vec<f64>> = (0..10).map(|k| vec![-1e-14, -1.2e-14, -2e-15, 2e-15, level(k), level(k)]).collect();
        let Outcome::ClockCharges(charges) = interpret(Task::ClockEnergy, &cell, 1.2, &values).unwrap() else { panic!() };
        assert_eq!(charges.len(), 10);
        assert_eq!(charges[9], [-1e-14, -1.2e-14, -2e-15, 2e-15]);

        values[7][5] = 0.5;
        let error = interpret(Task::ClockEnergy, &cell, 1.2, &values).unwrap_err();
        assert!(error.starts_with("step 7: the output is 0.5000 V after"), "{error}");
    }
}

