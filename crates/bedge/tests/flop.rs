// ============================================================================
// flop.rs : the double-edge flop's jobs on its own schematic netlist
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};
use std::process;

use charz::arcs::Edge;
use charz::deck::{self, Models};
use charz::flop::{self, Flop, Probe, Settled, Trial, MARGIN};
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
// Secant search against a plain bisection
// ----------------------------------------------------------------------------

/// One ngspice session on the schematic, judging runs on the push-out criterion.
struct Judge {
    _build: Build,
    session: Session,
    cell: Cell,
    folder: PathBuf,
    vdd: f64,
}

impl Judge {
    fn new(name: &str) -> Judge {
        let build = Build::new(name);
        let cell = Cell::plan(&source(), &place_netlist(&build)).unwrap();
        let kit = kit();
        let context = Context { corner: &kit.corner, models: &kit.models, pdk_root: &kit.pdk_root, ngspice: &kit.ngspice };
        let folder = build.path.join("judge");
        fs::create_dir_all(&folder).unwrap();
        fs::copy(&kit.models.spiceinit, folder.join(deck::SPICEINIT)).unwrap();
        let text = deck::circuit(name, &cell, &kit.corner, &kit.models, true) + ".end\n";
        fs::write(folder.join(deck::DECK), text).unwrap();
        let session = Session::start(&context, &folder).unwrap();
        Judge { _build: build, session, cell, folder, vdd: kit.corner.vdd }
    }

    fn trial(&mut self, run: &flop::Run) -> Trial {
        let flop: &Flop = self.cell.flop.as_ref().unwrap();
        self.session.run(&flop::probe_commands(&self.cell, flop, run, self.vdd)).unwrap();
        let wave = flop::parse_wave(&fs::read_to_string(self.folder.join(flop::WAVE)).unwrap()).unwrap();
        flop::judge(&wave, run.expected, run.centre, run.stop, self.vdd).unwrap()
    }

    fn settled(&mut self, run: &flop::Run) -> Settled {
        let Trial::Captured { delay, settle } = self.trial(run) else { panic!("the settled run misses") };
        Settled { delay, settle }
    }

    /// The secant search and a bisection of 12 steps over the same window
    /// and run timing; gives both boundaries.
    fn both(&mut self, window: (f64, f64), settled: Settled, make: impl Fn(f64) -> flop::Run) -> (f64, f64) {
        let found = flop::secant(window, flop::TOLERANCE, flop::MOST_RUNS, |x| Ok(Probe::of(self.trial(&make(x)), settled.delay))).unwrap();
        let halved = flop::bisect(window, 12, |x| Ok(self.trial(&make(x)).passes(settled.delay))).unwrap();
        (found, halved)
    }
}

/// At the smallest slews, setup and hold of D rising at the rising edge and
/// the high phase's pulse width with D at 1: the secant search's boundary
/// lies within 1 ps of a plain bisection of 12 steps on the same criterion.
#[test]
fn secant_search_agrees_with_a_bisection() {
    let mut judge = Judge::new("agree");
    let slew = CONSTRAINT_SLEWS[0];
    let window = (-flop::FIRST_HALF, flop::FIRST_HALF);

    let settled = judge.settled(&flop::settled_setup_run(Edge::Rise, Edge::Rise, slew));
    let (setup, setup_halved) = judge.both(window, settled, |x| {
        flop::setup_run(Edge::Rise, Edge::Rise, slew, slew, x, window.1, settled.tail())
    });

    let settled = judge.settled(&flop::settled_hold_run(Edge::Rise, Edge::Rise, slew));
    let (hold, hold_halved) = judge.both(window, settled, |x| {
        flop::hold_run(Edge::Rise, Edge::Rise, slew, slew, Some(x), window.0, settled.tail())
    });

    let settled = judge.settled(&flop::pulse_run(true, true, slew, None, flop::SETTLED_TAIL));
    let span = (0.0, charz::grid::ramp(slew) + flop::PULSE_SPAN);
    let (pulse, pulse_halved) = judge.both(span, settled, |x| flop::pulse_run(true, true, slew, Some(x), settled.tail()));

    for (name, found, halved) in [("setup", setup, setup_halved), ("hold", hold, hold_halved), ("pulse", pulse, pulse_halved)] {
        eprintln!("{name}: secant {:.3} ps, bisection {:.3} ps", found * 1e3, halved * 1e3);
        assert!((found - halved).abs() <= 0.001, "{name}: secant {found} ns, bisection {halved} ns");
    }
}

/// The whole setup job at the rising edge: its first point is the secant
/// boundary plus the margin, and the table moves with the slews.
#[test]
fn setup_table_moves_with_the_slews() {
    let Outcome::Constraint(table) = run("setup", Task::Constraint { check: Check::Setup, clock: Edge::Rise, data: Edge::Rise }) else {
        panic!()
    };
    let boundary = table[0][0] - MARGIN;
    assert!(boundary > 0.0 && boundary < 0.25, "{boundary} ns");
    // a data edge that arrives later needs less setup at a slower clock
    assert!(table[0][2] < table[0][0] && table[2][0] > table[0][0], "{table:?}");
}
