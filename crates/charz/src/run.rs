// ============================================================================
// run.rs : characterising cells at a corner through the worker pool
// ============================================================================

use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};

use layout::CellSource;
use views::measurements::Check;

use crate::arcs::{candidates, class_state, classes, Edge};
use crate::cell::Cell;
use crate::corner::Corner;
use crate::deck::Models;
use crate::jobs::{self, Context, Finished, Outcome, Task};
use crate::pool;
use crate::record::{self, Measured, Meta, Screen};

pub struct Setup {
    pub corner: Corner,
    /// folder holding the kit
    pub pdk_root: PathBuf,
    /// reads extracted/, writes char/
    pub build: PathBuf,
    pub workers: usize,
    /// ngspice, or a program that stands in for it: a name on PATH or an absolute path.
    pub ngspice: PathBuf,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub cell: String,
    pub jobs: usize,
    pub cpu_seconds: f64,
    pub csv: PathBuf,
}

pub fn csv_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("char").join(corner).join(format!("{cell}.csv"))
}

pub fn netlist_path(build: &Path, cell: &str) -> PathBuf {
    build.join("extracted").join(format!("{cell}.spice"))
}

/// Jobs of a cell foreseen at the start: two per arc and output edge (a
/// screen, then a table), one per input and one for leakage. A screen with
/// more than one candidate state adds a table for each further one. A flop
/// has all its jobs from the start.
fn job_count(cell: &Cell) -> usize {
    match cell.flop {
        Some(_) => flop_jobs(cell).len(),
        None => 4 * cell.arcs.len() + cell.inputs.len() + 1,
    }
}

/// A flop's jobs, the long searches first: setup and hold of each clock
/// edge and data edge, the pulse widths, each clock edge's tables, then
/// capacitance, leakage and clock energy.
fn flop_jobs(cell: &Cell) -> Vec<Task> {
    let edges = [Edge::Rise, Edge::Fall];
    let mut tasks = Vec::new();
    for check in Check::ALL {
        for clock in edges {
            tasks.extend(edges.map(|data| Task::Constraint { check, clock, data }));
        }
    }
    tasks.extend([true, false].map(|high| Task::PulseWidth { high }));
    for clock in edges {
        tasks.extend(edges.map(|output| Task::ClockToQ { clock, output }));
    }
    tasks.extend((0..cell.inputs.len()).map(|input| Task::FlopCapacitance { input }));
    tasks.extend([Task::FlopLeakage, Task::ClockEnergy, Task::DataEnergy]);
    tasks
}

struct Progress {
    remaining: usize,
    jobs: usize,
    cpu_seconds: f64,
    measured: Measured,
}

/// Characterises every cell at the setup's corner and writes each one's raw
/// measurements once all its jobs have succeeded. The first failure ends the
/// run; a failed cell has no file, and an older one of it is removed.
pub fn characterise(sources: &[CellSource], setup: &Setup) -> Result<Vec<Summary>, String> {
    let corner = &setup.corner;
    let setup_error = |cells: &[&str], message: String| {
        for cell in cells {
            remove_csv(setup, cell);
        }
        format!("{} {} setup: {message}", cells.join(" "), corner.name)
    };
    let names: Vec<&str> = sources.iter().map(|s| s.name.as_str()).collect();
    let pdk_root = fs::canonicalize(&setup.pdk_root)
        .map_err(|e| setup_error(&names, format!("PDK_ROOT {}: {e}", setup.pdk_root.display())))?;
    let models = Models::load(&pdk_root, &corner.process).map_err(|e| setup_error(&names, e))?;
    let cells = sources
        .iter()
        .map(|source| {
            Cell::plan(source, &netlist_path(&setup.build, &source.name)).map_err(|e| setup_error(&[&source.name], e))
        })
        .collect::<Result<Vec<Cell>, String>>()?;
    let context = Context { corner, models: &models, pdk_root: &pdk_root, ngspice: &setup.ngspice };

    let mut jobs = Vec::new();
    let mut progress = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        if cell.flop.is_some() {
            jobs.extend(flop_jobs(cell).into_iter().map(|task| (index, task)));
            progress.push(Progress { remaining: job_count(cell), jobs: 0, cpu_seconds: 0.0, measured: Measured::default() });
            continue;
        }
        for arc in 0..cell.arcs.len() {
            for edge in [Edge::Rise, Edge::Fall] {
                jobs.push((index, Task::Screen { arc, edge }));
            }
        }
        jobs.extend((0..cell.inputs.len()).map(|input| (index, Task::Capacitance { input })));
        jobs.push((index, Task::Leakage));
        progress.push(Progress { remaining: job_count(cell), jobs: 0, cpu_seconds: 0.0, measured: Measured::default() });
    }
    let mut total: usize = cells.iter().map(job_count).sum();
    let mut finished = 0;
    let mut summaries = Vec::new();
    bar(0, total);

    // a failed job's cell loses its older file at once, also when the failure
    // comes from a job that was still running after the first one
    let job_error = |cell: &Cell, task: Task, message: String| {
        remove_csv(setup, &cell.name);
        format!("{} {} {}: {message}", cell.name, corner.name, task.name(cell))
    };
    let result = pool::run(
        jobs,
        setup.workers,
        |&(index, task)| {
            let cell = &cells[index];
            let folder = jobs::folder(&setup.build, &corner.name, &cell.name, &task.name(cell));
            jobs::execute(task, cell, &folder, &context).map_err(|e| job_error(cell, task, e))
        },
        |(index, task), result| {
            let cell = &cells[index];
            let Finished { outcome, cpu_seconds } = result?;
            finished += 1;

            let state = &mut progress[index];
            state.jobs += 1;
            state.cpu_seconds += cpu_seconds;
            let follow = collect(cell, task, outcome, &mut state.measured).map_err(|e| job_error(cell, task, e))?;
            // one table of each screen is foreseen
            let added = match task {
                Task::Screen { .. } => follow.len() - 1,
                _ => 0,
            };
            total += added;
            state.remaining = state.remaining + added - 1;
            if state.remaining == 0 {
                summaries.push(save(cell, setup, state).map_err(|e| job_error(cell, task, e))?);
            }
            bar(finished, total);
            Ok(follow.into_iter().map(|task| (index, task)).collect())
        },
    );
    eprintln!();

    result.map_err(|errors| errors.join("\n"))?;
    summaries.sort_by_key(|s| names.iter().position(|n| *n == s.cell));
    Ok(summaries)
}

/// Files a job's outcome; a screen names the table jobs that follow it, one
/// per state that is the slowest at one screening point or more, and one
/// for each class of side states that holds none of those.
fn collect(cell: &Cell, task: Task, outcome: Outcome, measured: &mut Measured) -> Result<Vec<Task>, String> {
    match (task, outcome) {
        (Task::Screen { arc, edge }, Outcome::Screen(points)) => {
            let delays: Vec<Vec<f64>> = points.iter().map(|state| state.iter().map(|p| p.delay).collect()).collect();
            let states = candidates(&delays).map_err(|e| format!("screen: {e}"))?;
            let mut tables: Vec<Task> = states.iter().map(|&state| Task::Table { arc, edge, state }).collect();
            let timed: Vec<(usize, &[f64])> = states.iter().map(|&s| (s, delays[s].as_slice())).collect();
            for class in classes(&cell.arcs, arc, edge, &cell.outputs, &cell.inputs).map_err(|e| format!("screen: {e}"))? {
                if let (state, false) = class_state(&class, &timed) {
                    tables.push(Task::Table { arc, edge, state });
                }
            }
            measured.screens.insert((arc, edge), Screen { points, candidates: states });
            Ok(tables)
        }
        (Task::Table { arc, edge, state }, Outcome::Table(points)) => {
            measured.tables.insert((arc, edge, state), points);
            Ok(vec![])
        }
        (Task::Capacitance { input }, Outcome::Capacitance { rise, fall, states }) => {
            measured.capacitances.insert(input, (rise, fall));
            let sides = states.into_iter().map(|(levels, rise, fall)| (jobs::side_when(cell, input, &levels), rise, fall)).collect();
            measured.side_capacitances.insert(input, sides);
            Ok(vec![])
        }
        (Task::Leakage | Task::FlopLeakage, Outcome::Leakage(watts)) => {
            measured.leakage = watts;
            Ok(vec![])
        }
        (Task::ClockToQ { clock, output }, Outcome::Table(points)) => {
            measured.edge_tables.insert((clock, output), points);
            Ok(vec![])
        }
        (Task::Constraint { check, clock, data }, Outcome::Constraint(table)) => {
            measured.constraints.insert((check, clock, data), table);
            Ok(vec![])
        }
        (Task::PulseWidth { high }, Outcome::PulseWidth(widths)) => {
            measured.pulse_widths.insert(high, widths);
            Ok(vec![])
        }
        (Task::FlopCapacitance { input }, Outcome::Capacitance { rise, fall, .. }) => {
            measured.capacitances.insert(input, (rise, fall));
            Ok(vec![])
        }
        (Task::ClockEnergy, Outcome::ClockCharges(charges)) => {
            measured.clock_charges = charges;
            Ok(vec![])
        }
        (Task::DataEnergy, Outcome::DataCharges(charges)) => {
            measured.data_charges = charges;
            Ok(vec![])
        }
        (task, _) => Err(format!("job {task:?} gave an outcome of another kind")),
    }
}

fn save(cell: &Cell, setup: &Setup, progress: &Progress) -> Result<Summary, String> {
    let meta = Meta { corner: &setup.corner, jobs: progress.jobs, cpu_seconds: progress.cpu_seconds };
    let text = record::write(cell, &meta, &progress.measured)?;
    let path = csv_path(&setup.build, &setup.corner.name, &cell.name);
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    views::write_atomic(&path, text.as_bytes()).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(Summary { cell: cell.name.clone(), jobs: progress.jobs, cpu_seconds: progress.cpu_seconds, csv: path })
}

fn remove_csv(setup: &Setup, cell: &str) {
    let _ = fs::remove_file(csv_path(&setup.build, &setup.corner.name, cell));
}

/// `[########..........] 12/40 jobs` on stderr, redrawn in place.
fn bar(done: usize, total: usize) {
    const WIDTH: usize = 30;
    let filled = (WIDTH * done).checked_div(total).unwrap_or(WIDTH);
    let mut stderr = std::io::stderr();
    let _ = write!(stderr, "\r[{}{}] {done}/{total} jobs", "#".repeat(filled), ".".repeat(WIDTH - filled));
    let _ = stderr.flush();
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::jobs::Point;

    fn screened(delays: &[[f64; 5]]) -> Outcome {
        let point = |delay| Point { delay, transition: 0.05, supply_charge: -1e-15, first: 0.0, last: 1.2, side_load: 0.0, switched: 1 };
        Outcome::Screen(delays.iter().map(|state| state.iter().copied().map(point).collect()).collect())
    }

    fn xor3() -> Cell {
        crate::cell::test_cell("be_x3_1", &[("X", "A ^ B ^ C")], &["A", "B", "C"])
    }

    /// B to X rising: B rises with !A&!C or A&C (states 0 and 3) and falls
    /// with !A&C or A&!C (states 1 and 2), two classes.
    #[test]
    fn a_screen_names_a_table_for_each_candidate_and_each_class_without_one() {
        let cell = xor3();
        let mut measured = Measured::default();
        let screen = Task::Screen { arc: 1, edge: Edge::Rise };
        let table = |state| Task::Table { arc: 1, edge: Edge::Rise, state };
        let states = [[0.20, 0.85, 0.5, 1.3, 0.50], [0.24, 0.9, 0.4, 1.2, 0.52], [0.18, 0.8, 0.6, 1.4, 0.47], [0.1; 5]];
        let follow = collect(&cell, screen, screened(&states), &mut measured).unwrap();
        assert_eq!(follow, [table(1), table(2), table(0)]);
        assert_eq!(measured.screens[&(1, Edge::Rise)].candidates, [1, 2]);

        // the slowest state in the other class, in either order
        let follow = collect(&cell, screen, screened(&[[0.3; 5], [0.2; 5], [0.1; 5], [0.1; 5]]), &mut measured).unwrap();
        assert_eq!(follow, [table(0), table(1)]);
        let follow = collect(&cell, screen, screened(&[[0.1; 5], [0.2; 5], [0.1; 5], [0.3; 5]]), &mut measured).unwrap();
        assert_eq!(follow, [table(3), table(1)]);

        // a candidate in each class needs no more
        let follow = collect(&cell, screen, screened(&[[0.3, 0.1, 0.1, 0.1, 0.1], [0.1, 0.3, 0.1, 0.1, 0.1], [0.1; 5], [0.1; 5]]), &mut measured).unwrap();
        assert_eq!(follow, [table(0), table(1)]);

        let error = collect(&cell, screen, Outcome::Screen(vec![]), &mut measured).unwrap_err();
        assert_eq!(error, "screen: no state to choose from");
    }

    #[test]
    fn a_table_is_filed_under_its_state() {
        let cell = xor3();
        let mut measured = Measured::default();
        let table = Task::Table { arc: 0, edge: Edge::Fall, state: 3 };
        assert!(collect(&cell, table, Outcome::Table(vec![]), &mut measured).unwrap().is_empty());
        assert!(measured.tables.contains_key(&(0, Edge::Fall, 3)));
        assert!(collect(&cell, table, Outcome::Leakage(vec![]), &mut measured).unwrap_err().contains("another kind"));
    }
}
