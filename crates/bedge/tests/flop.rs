// ============================================================================
// flop.rs : the double-edge flop's jobs on its own schematic netlist
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};
use std::process;

use charz::arcs::Edge;
use charz::deck::{self, Models};
use charz::flop::{self, Flop, MARGIN, STEPS};
use charz::jobs::{self, Context, Outcome, Task};
use charz::session::Session;
use charz::{Cell, Corner};
use layout::CellSource;
use views::measurements::{Check, CONSTRAINT_SLEWS, LOADS, SLEWS};

const CELL: &str = "be_detff_tg_1";
const CORNER: &str = "typ_1p20V_25C";

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A build folder of its own under build/, removed on drop.
struct Build {
    path: PathBuf,
}

impl Build {
    fn new(name: &str) -> Build {
        let path = repository().join("build/test-flop").join(format!("{name}-{}", process::id()));
        let _ = fs::remove_dir_all(&path);
        fs::create_dir_all(path.join("extracted")).unwrap();
        Build { path }
    }
}

impl Drop for Build {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.path);
    }
}

fn source() -> CellSource {
    cells::all().into_iter().find(|c| c.name == CELL).expect("the library holds be_detff_tg_1")
}

/// The cell's schematic as ngspice reads the kit's devices: the CDL's
/// transistors as subcircuit calls, without parasitics.
fn place_netlist(build: &Build) -> PathBuf {
    let cdl = views::cdl::write(&source());
    let lines: Vec<String> = cdl
        .lines()
        .filter(|line| !line.starts_with('*') && !line.trim().is_empty())
        .map(|line| if line.starts_with('M') { format!("X{line}") } else { line.to_string() })
        .collect();
    let path = build.path.join("extracted").join(format!("{CELL}.spice"));
    fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

struct Kit {
    corner: Corner,
    models: Models,
    pdk_root: PathBuf,
    ngspice: PathBuf,
}

fn kit() -> Kit {
    let corner = Corner::load(&repository().join("signoff/central.limits.toml"), CORNER).unwrap();
    let pdk_root = fs::canonicalize(std::env::var_os("PDK_ROOT").expect("PDK_ROOT names the folder that holds the kit")).unwrap();
    let models = Models::load(&pdk_root, &corner.process).unwrap();
    Kit { corner, models, pdk_root, ngspice: PathBuf::from("ngspice") }
}

/// Runs one job of the flop on its schematic and gives its outcome.
fn run(name: &str, task: Task) -> Outcome {
    let build = Build::new(name);
    let cell = Cell::plan(&source(), &place_netlist(&build)).unwrap();
    let kit = kit();
    let context = Context { corner: &kit.corner, models: &kit.models, pdk_root: &kit.pdk_root, ngspice: &kit.ngspice };
    let folder = jobs::folder(&build.path, CORNER, CELL, &task.name(&cell));
    let finished = jobs::execute(task, &cell, &folder, &context).unwrap_or_else(|e| panic!("{}: {e}", task.name(&cell)));
    assert!(finished.cpu_seconds > 0.0);
    finished.outcome
}

// ----------------------------------------------------------------------------
// Jobs that finish
// ----------------------------------------------------------------------------

#[test]
fn clock_to_output_table_grows_with_load_and_slew() {
    let Outcome::Table(points) = run("arc", Task::ClockToQ { clock: Edge::Fall, output: Edge::Rise }) else { panic!() };
    assert_eq!(points.len(), SLEWS.len() * LOADS.len());
    for slew in 0..SLEWS.len() {
        let row = &points[slew * LOADS.len()..(slew + 1) * LOADS.len()];
        assert!(row.windows(2).all(|pair| pair[1].delay > pair[0].delay), "slew {slew}: {row:?}");
        assert!(row.iter().all(|p| p.delay > 0.05 && p.delay < 5.0 && p.transition > 0.0), "{row:?}");
    }
    // the largest load's rise lasts longer than the smallest's
    assert!(points[4].transition > 5.0 * points[0].transition);
}

#[test]
fn leakage_capacitance_and_clock_energy_finish() {
    let Outcome::Leakage(watts) = run("leakage", Task::FlopLeakage) else { panic!() };
    assert_eq!(watts.len(), 8);
    assert!(watts.iter().all(|w| *w > 1e-12 && *w < 1e-7), "{watts:?}");

    // the clock sees one inverter of two fingers, the data two inverters of one: equal gate width
    let Outcome::Capacitance { rise: clock, .. } = run("clock", Task::FlopCapacitance { input: 0 }) else { panic!() };
    let Outcome::Capacitance { rise: data, .. } = run("data", Task::FlopCapacitance { input: 1 }) else { panic!() };
    assert!(clock > 0.0005 && clock < 0.01, "{clock} pF");
    assert!(data > 0.8 * clock && data < 1.25 * clock, "{data} pF against {clock} pF");

    // supplies deliver on both edges; an input's source delivers on its rise and takes back on its fall
    let Outcome::ClockCharges(charges) = run("energy", Task::ClockEnergy) else { panic!() };
    assert_eq!(charges.len(), 10);
    assert!(charges.iter().all(|[rise, fall, input_rise, input_fall]| *rise < 0.0 && *fall < 0.0 && *input_rise < 0.0 && *input_fall > 0.0), "{charges:?}");

    // the first ramp of D leaves the stored value: a rise where Q is low
    let Outcome::DataCharges(charges) = run("data_energy", Task::DataEnergy) else { panic!() };
    assert_eq!(charges.len(), 20);
    for (run, [first, second, input_first, input_second]) in charges.iter().enumerate() {
        let rises_first = run / SLEWS.len() % 2 == 0;
        assert!(*first < 0.0 && *second < 0.0, "run {run}: {charges:?}");
        let (input_rise, input_fall) = if rises_first { (input_first, input_second) } else { (input_second, input_first) };
        assert!(*input_rise < 0.0 && *input_fall > 0.0, "run {run}: {charges:?}");
    }
}

#[test]
fn pulse_widths_finish_and_grow_with_slew() {
    let Outcome::PulseWidth(widths) = run("pulse", Task::PulseWidth { high: true }) else { panic!() };
    assert!(widths[0] > 0.02 && widths[0] < 0.5, "{widths:?}");
    assert!(widths.windows(2).all(|pair| pair[1] > pair[0]), "{widths:?}");
}

// ----------------------------------------------------------------------------
// Setup against a second method
// ----------------------------------------------------------------------------

/// The setup of D rising at the rising clock edge, smallest slews, found by
/// bisection, against a sweep of 0.5 ps steps on the same criterion and
/// clock timing: the sweep's first capture lies between the bisection's
/// last step below its boundary and a sweep step above it.
#[test]
fn setup_by_bisection_agrees_with_a_sweep() {
    let Outcome::Constraint(table) = run("setup", Task::Constraint { check: Check::Setup, clock: Edge::Rise, data: Edge::Rise }) else {
        panic!()
    };
    let boundary = table[0][0] - MARGIN;
    let step = 2.0 * flop::FIRST_HALF / (1 << STEPS) as f64;
    assert!(boundary > 0.0 && boundary < 0.2, "{boundary} ns");
    // a data edge that arrives later needs less setup at a slower clock
    assert!(table[0][2] < table[0][0] && table[2][0] > table[0][0], "{table:?}");

    let build = Build::new("sweep");
    let cell = Cell::plan(&source(), &place_netlist(&build)).unwrap();
    let flop: &Flop = cell.flop.as_ref().unwrap();
    let kit = kit();
    let context = Context { corner: &kit.corner, models: &kit.models, pdk_root: &kit.pdk_root, ngspice: &kit.ngspice };
    let folder = build.path.join("sweep");
    fs::create_dir_all(&folder).unwrap();
    fs::copy(&kit.models.spiceinit, folder.join(deck::SPICEINIT)).unwrap();
    let text = deck::circuit("sweep", &cell, &kit.corner, &kit.models, true) + ".end\n";
    fs::write(folder.join(deck::DECK), text).unwrap();

    let mut session = Session::start(&context, &folder).unwrap();
    let slew = CONSTRAINT_SLEWS[0];
    let offsets: Vec<f64> = (0..=12).map(|k| boundary - step - 0.0015 + 0.0005 * k as f64).collect();
    let mut first = None;
    for &offset in &offsets {
        // the clock edge where the bisection's window put it
        let run = flop::setup_run(Edge::Rise, Edge::Rise, slew, slew, offset, flop::FIRST_HALF);
        session.run(&flop::probe_commands(&cell, flop, &run, kit.corner.vdd)).unwrap();
        let wave = flop::parse_wave(&fs::read_to_string(folder.join(flop::WAVE)).unwrap()).unwrap();
        let captured = flop::captures(&wave, run.expected, run.deadline, run.stop, kit.corner.vdd).unwrap();
        if captured && first.is_none() {
            first = Some(offset);
        }
        // the criterion is monotonic over the sweep
        assert!(captured || first.is_none(), "captured at {first:?} ns, missed again at {offset} ns");
    }
    session.finish().unwrap();

    // the boundary lies in the bisection's last step, the sweep's first capture less than a sweep step above it
    let first = first.expect("the sweep reaches the bisection's boundary");
    assert!(first > boundary - step && first < boundary + 0.0005, "sweep {first} ns, bisection {boundary} ns");
}
