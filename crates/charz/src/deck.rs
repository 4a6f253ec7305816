// ============================================================================
// deck.rs : ngspice decks of a job's steps
// ============================================================================

use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

use crate::arcs::Edge;
use crate::cell::Cell;
use crate::corner::Corner;
use crate::grid::{self, DELAY_SHARE, SLEW_HIGH, SLEW_LOW, STEP_SHARE};

/// File names inside a job folder.
pub const DECK: &str = "deck.sp";
pub const MEASURED: &str = "measured.txt";
pub const LOG: &str = "ngspice.log";
pub const SPICEINIT: &str = ".spiceinit";

/// Supply charge meter: a capacitor fed with the supply's current, beside
/// an inductor that carries the operating point's current, so the node
/// starts at 0 V. The charge is the capacitor's gain plus what the
/// inductor carried, its mean current over the time.
pub const CHARGE_FARADS:  f64 = 1e-12;
pub const CHARGE_HENRIES: f64 = 1.0;

// ----------------------------------------------------------------------------
// Model setup
// ----------------------------------------------------------------------------

/// The kit's model setup for a process, as signoff's own decks write it.
#[derive(Clone, Debug)]
pub struct Models {
    pub lines: Vec<String>,
    pub spiceinit: PathBuf,
}

impl Models {
    pub fn load(pdk_root: &Path, process: &str) -> Result<Models, String> {
        Models::sections(pdk_root, process, "")
    }

    /// The MOS sections with the kit's per-device mismatch, drawn anew from
    /// the deck's seed.
    pub fn mismatch(pdk_root: &Path, process: &str) -> Result<Models, String> {
        Models::sections(pdk_root, process, "_mismatch")
    }

    fn sections(pdk_root: &Path, process: &str, mos_suffix: &str) -> Result<Models, String> {
        let kit = pdk_root.join(tech::KIT_NAME).join("libs.tech/ngspice");
        let models = kit.join("models");
        // The diode library has no skewed sections; the cells hold no diodes.
        let (mos, dio) = match process {
            "tt" | "ss" | "ff" => (format!("mos_{process}{mos_suffix}"), format!("dio_{process}")),
            "sf" | "fs" => (format!("mos_{process}{mos_suffix}"), "dio_tt".to_string()),
            other => return Err(format!("process {other} has no model sections (tt, ss, ff, sf or fs)")),
        };
        let libraries = [
            ("cornerMOSlv.lib", mos.as_str()),
            ("cornerMOShv.lib", mos.as_str()),
            ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"),
            ("cornerHBT.lib", "hbt_typ"),
            ("cornerDIO.lib", dio.as_str()),
        ];

        let mut lines = Vec::new();
        for (file, section) in libraries {
            let path = models.join(file);
            let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            let has_section = text.lines().any(|line| {
                let mut words = line.split_whitespace();
                words.next().is_some_and(|w| w.eq_ignore_ascii_case(".lib"))
                    && words.next().is_some_and(|w| w.eq_ignore_ascii_case(section))
            });
            if !has_section {
                return Err(format!("{}: no section {section}", path.display()));
            }
            lines.push(format!(".lib {} {section}", path.display()));
        }
        let bondpad = models.join("sg13g2_bondpad.lib");
        exists(&bondpad)?;
        lines.push(format!(".include {}", bondpad.display()));

        let spiceinit = kit.join(SPICEINIT);
        exists(&spiceinit)?;
        Ok(Models { lines, spiceinit })
    }
}

fn exists(path: &Path) -> Result<(), String> {
    if path.is_file() {
        Ok(())
    } else {
        Err(format!("{}: no such model file", path.display()))
    }
}

// ----------------------------------------------------------------------------
// Steps
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub enum Drive {
    Level(bool),
    /// A straight ramp of the given 20% to 80% slew (ns), from RAMP_START.
    Ramp(Edge, f64),
    /// Piecewise linear: times (ns), rising, and levels as shares of VDD.
    Wave(Vec<(f64, f64)>),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Analysis {
    /// transient to a stop time (ns)
    Tran(f64),
    /// Transient to a stop time whose maximum step is a share of the
    /// measured part alone, from a start to the stop (ns).
    Window { from: f64, stop: f64 },
    /// Transient to a stop time with a given maximum step (ns).
    Stepped { stop: f64, most: f64 },
    Op,
}

/// Each measure gives one number in the step's line of the measured file.
#[derive(Clone, Debug, PartialEq)]
pub enum Measure {
    /// 50% of the input to the last 50% crossing of the output (s).
    Delay { input: String, input_edge: Edge, output: String, output_edge: Edge },
    /// 20% to 80% of the output's last edge (s).
    Transition { output: String, edge: Edge },
    /// Charge through the power source over the transient (C, positive into the source).
    SupplyCharge,
    /// Charge through an input's source over the transient (C, positive into the source).
    InputCharge { input: String },
    /// node voltage at the ends (V)
    First { node: String },
    Last { node: String },
    /// operating point supply current (A)
    SupplyCurrent,
    /// Charge through the power source between two times (ns), positive into the source.
    SupplyChargeIn { from: f64, to: f64 },
    /// Charge through an input's source between two times (ns), positive into the source.
    InputChargeIn { input: String, from: f64, to: f64 },
    /// Mean current through the power source between two times (ns) of a transient (A).
    SupplyCurrentMean { from: f64, to: f64 },
    /// Node voltage at a time (ns) of a transient (V).
    At { node: String, time: f64 },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    /// one per input
    pub drives: Vec<Drive>,
    /// one per output (pF)
    pub loads: Vec<f64>,
    pub analysis: Analysis,
    pub measures: Vec<Measure>,
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

/// A whole deck: model setup, the cell and its sources, and a control block
/// that runs the steps in order and appends one line per step to the
/// measured file.
pub fn write(title: &str, cell: &Cell, corner: &Corner, models: &Models, steps: &[Step]) -> String {
    let piecewise = steps.iter().any(|step| step.drives.iter().any(|drive| matches!(drive, Drive::Wave(_))));
    let mut deck = circuit(title, cell, corner, models, piecewise);
    let mut line = |text: String| {
        deck.push_str(&text);
        deck.push('\n');
    };

    line(".control".to_string());
    line("set num_threads=1".to_string());
    for (index, step) in steps.iter().enumerate() {
        for command in control(index, step, cell, corner.vdd, piecewise) {
            line(command);
        }
    }
    line("quit".to_string());
    line(".endc".to_string());
    line(".end".to_string());
    deck
}

/// The deck's circuit without its control block: model setup, the cell,
/// its supplies, input sources (piecewise linear or pulses) and loads.
pub fn circuit(title: &str, cell: &Cell, corner: &Corner, models: &Models, piecewise: bool) -> String {
    let vdd = corner.vdd;
    let mut deck = String::new();
    let mut line = |text: String| {
        deck.push_str(&text);
        deck.push('\n');
    };

    line(format!("* {title}"));
    for model in &models.lines {
        line(model.clone());
    }
    line(".option seed=1".to_string());
    line(format!(".temp {}", corner.temp));
    line(format!(".param vdd={vdd}"));
    line(format!(".include \"{}\"", cell.include.display()));
    line(format!("xdut {} {}", cell.ports.join(" "), cell.name));
    line(format!("vvdd {} 0 {vdd}", cell.power));
    // The supply's charge is integrated by a capacitor, so by the simulator's
    // own Gear steps: meas integ sums the current by trapezoids, which missed
    // 0.37 fJ of the 94 fJ that be_fa_1 draws on a 64.8 fF load at a step of
    // 51 ps, nearly half of that event's internal energy.
    // The operating point's current flows in the inductor, so the node
    // starts at 0 V whatever that current is. meas find keeps 7 digits, and
    // a node far from 0 V reads in coarse steps (a latch left at its
    // metastable point draws 12 uA at the slow corner).
    line("fq_vdd 0 qvdd vvdd 1".to_string());
    line(format!("cq_vdd qvdd 0 {}", number(CHARGE_FARADS)));
    line(format!("lq_vdd qvdd 0 {}", number(CHARGE_HENRIES)));
    line(format!("vvss {} 0 0", cell.ground));
    for input in &cell.inputs {
        if piecewise {
            line(format!("vin_{input} {input} 0 pwl({})", pwl(&Drive::Level(false), vdd).join(" ")));
        } else {
            line(format!("vin_{input} {input} 0 pulse({})", pulse(&Drive::Level(false), vdd).join(" ")));
        }
    }
    for output in &cell.outputs {
        line(format!("cload_{output} {output} 0 {}", number(grid::LOADS[0] * 1e-12)));
    }
    // abstol follows the supply as in signoff's decks: 4e-10 at 1.2 V, 3.6e-10 at 1.08 V
    line(format!(
        ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol={}",
        significant(vdd / 3e9, 3)
    ));
    deck
}

fn control(index: usize, step: &Step, cell: &Cell, vdd: f64, piecewise: bool) -> Vec<String> {
    let mut commands = setup(step, cell, vdd, piecewise);
    let mut echo = format!("echo \"{index}");
    for (number, measure) in step.measures.iter().enumerate() {
        commands.push(measure_command(&format!("m{number}"), measure, vdd));
        write!(echo, " $&m{number}").unwrap();
    }
    commands.push(format!("{echo}\" >> {MEASURED}"));
    commands.push("destroy all".to_string());
    commands
}

/// The commands that set a step's sources and loads and run its analysis.
pub fn setup(step: &Step, cell: &Cell, vdd: f64, piecewise: bool) -> Vec<String> {
    let mut commands = Vec::new();
    for (input, drive) in cell.inputs.iter().zip(&step.drives) {
        if piecewise {
            commands.push(format!("alter @vin_{input}[pwl] = [ {} ]", pwl(drive, vdd).join(" ")));
        } else {
            commands.push(format!("alter @vin_{input}[pulse] = [ {} ]", pulse(drive, vdd).join(" ")));
        }
    }
    for (output, load) in cell.outputs.iter().zip(&step.loads) {
        commands.push(format!("alter cload_{output} c={}", number(load * 1e-12)));
    }

    let transient = |stop: f64, most: f64| format!("tran {} {} 0 {}", number(most / 10.0), number(stop), number(most));
    match step.analysis {
        Analysis::Tran(stop) => commands.push(transient(stop * 1e-9, stop * 1e-9 * STEP_SHARE)),
        Analysis::Window { from, stop } => commands.push(transient(stop * 1e-9, (stop - from) * 1e-9 * STEP_SHARE)),
        Analysis::Stepped { stop, most } => commands.push(transient(stop * 1e-9, most * 1e-9)),
        Analysis::Op => commands.push("op".to_string()),
    }
    commands
}

fn measure_command(name: &str, measure: &Measure, vdd: f64) -> String {
    let level = |share: f64| number(share * vdd);
    match measure {
        Measure::Delay { input, input_edge, output, output_edge } => format!(
            "meas tran {name} trig v({input}) val={} {}=1 targ v({output}) val={} {}=last",
            level(DELAY_SHARE),
            input_edge.name(),
            level(DELAY_SHARE),
            output_edge.name()
        ),
        Measure::Transition { output, edge } => {
            let (from, to) = match edge {
                Edge::Rise => (SLEW_LOW, SLEW_HIGH),
                Edge::Fall => (SLEW_HIGH, SLEW_LOW),
            };
            let edge = edge.name();
            format!(
                "meas tran {name} trig v({output}) val={} {edge}=last targ v({output}) val={} {edge}=last",
                level(from),
                level(to)
            )
        }
        Measure::SupplyCharge => format!(
            "meas tran {name}_mean avg i(lq_vdd)\nlet {name} = (v(qvdd)[length(time)-1] - v(qvdd)[0]) * {} + {name}_mean * (time[length(time)-1] - time[0])",
            number(CHARGE_FARADS)
        ),
        Measure::InputCharge { input } => format!("meas tran {name} integ i(vin_{input})"),
        Measure::First { node } => format!("let {name} = v({node})[0]"),
        Measure::Last { node } => format!("let {name} = v({node})[length(time)-1]"),
        Measure::SupplyCurrent => format!("let {name} = i(vvdd)"),
        Measure::SupplyChargeIn { from, to } => {
            // the last time point can fall a rounding short of the stop, where find fails
            let end = number((to - 1e-6 * (to - from)) * 1e-9);
            let (from, to) = (number(from * 1e-9), number(to * 1e-9));
            format!(
                "meas tran {name}_from find v(qvdd) at={from}\nmeas tran {name}_to find v(qvdd) at={end}\n\
                 meas tran {name}_mean avg i(lq_vdd) from={from} to={to}\n\
                 let {name} = ({name}_to - {name}_from) * {} + {name}_mean * ({to} - {from})",
                number(CHARGE_FARADS)
            )
        }
        Measure::InputChargeIn { input, from, to } => {
            format!("meas tran {name} integ i(vin_{input}) from={} to={}", number(from * 1e-9), number(to * 1e-9))
        }
        Measure::SupplyCurrentMean { from, to } => {
            format!("meas tran {name} avg i(vvdd) from={} to={}", number(from * 1e-9), number(to * 1e-9))
        }
        Measure::At { node, time } => format!("meas tran {name} find v({node}) at={}", number(time * 1e-9)),
    }
}

/// Pulse source values: low, high, delay, rise, fall, width, period. A level
/// is a pulse between equal values; a ramp never reaches its falling edge.
fn pulse(drive: &Drive, vdd: f64) -> [String; 7] {
    let rail = |high: bool| if high { vdd } else { 0.0 };
    let (from, to, duration) = match *drive {
        Drive::Level(high) => (rail(high), rail(high), 1e-11),
        Drive::Ramp(edge, slew) => {
            let (from, to) = edge.levels();
            (rail(from), rail(to), grid::ramp(slew) * 1e-9)
        }
        Drive::Wave(_) => unreachable!("a deck with a wave has piecewise linear sources"),
    };
    [from, to, grid::RAMP_START * 1e-9, duration, duration, 1.0, 2.0].map(number)
}

/// Piecewise linear source values: time (s) and level (V) in turn. A level
/// is flat, a ramp starts at RAMP_START.
fn pwl(drive: &Drive, vdd: f64) -> Vec<String> {
    let rail = |high: bool| if high { 1.0 } else { 0.0 };
    let points = match drive {
        Drive::Level(high) => vec![(0.0, rail(*high)), (1.0, rail(*high))],
        Drive::Ramp(edge, slew) => {
            let (from, to) = edge.levels();
            vec![(0.0, rail(from)), (grid::RAMP_START, rail(from)), (grid::RAMP_START + grid::ramp(*slew), rail(to))]
        }
        Drive::Wave(points) => points.clone(),
    };
    points.iter().flat_map(|&(time, share)| [number(time * 1e-9), number(share * vdd)]).collect()
}

/// Numbers in decks, to nine significant digits.
fn number(value: f64) -> String {
    significant(value, 9)
}

/// A number rounded to some significant digits, in the shortest form.
pub fn significant(value: f64, digits: usize) -> String {
    let rounded: f64 = format!("{:.*e}", digits.saturating_sub(1), value).parse().unwrap_or(value);
    format!("{rounded:e}")
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::Arc;

    fn cell() -> Cell {
        Cell {
            name: "be_test_1".to_string(),
            inputs: vec!["A".to_string(), "B".to_string()],
            outputs: vec!["X".to_string()],
            power: "VDD".to_string(),
            ground: "VSS".to_string(),
            arcs: Vec::<Arc>::new(),
            flop: None,
            netlist: PathBuf::from("build/extracted/be_test_1.spice"),
            include: PathBuf::from("/abs/be_test_1.spice"),
            ports: ["X", "A", "B", "VDD", "VSS"].map(String::from).to_vec(),
        }
    }

    fn corner() -> Corner {
        Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 }
    }

    fn models() -> Models {
        Models { lines: vec![".lib models/cornerMOSlv.lib mos_tt".to_string()], spiceinit: PathBuf::from(".spiceinit") }
    }

    #[test]
    fn ramp_pulse_lasts_slew_over_sixty_percent() {
        let values = pulse(&Drive::Ramp(Edge::Fall, 0.3), 1.2);
        assert_eq!(values[0], "1.2e0");
        assert_eq!(values[1], "0e0");
        assert_eq!(values[2], "2e-11");
        let duration: f64 = values[3].parse().unwrap();
        assert!((duration - 0.5e-9).abs() < 1e-20);
    }

    #[test]
    fn deck_runs_each_step_and_appends_its_line() {
        let step = Step {
            drives: vec![Drive::Ramp(Edge::Rise, 0.0186), Drive::Level(true)],
            loads: vec![0.3],
            analysis: Analysis::Tran(4.0),
            measures: vec![
                Measure::Delay {
                    input: "A".to_string(),
                    input_edge: Edge::Rise,
                    output: "X".to_string(),
                    output_edge: Edge::Fall,
                },
                Measure::Last { node: "X".to_string() },
            ],
        };
        let deck = write("be_test_1 typ_1p20V_25C table_A_X_fall", &cell(), &corner(), &models(), &[step]);
        let lines: Vec<&str> = deck.lines().collect();
        assert_eq!(lines[0], "* be_test_1 typ_1p20V_25C table_A_X_fall");
        assert!(lines.contains(&".option seed=1"));
        assert!(lines.contains(&".temp 25"));
        assert!(lines.contains(&"xdut X A B VDD VSS be_test_1"));
        assert!(lines.contains(&"vvdd VDD 0 1.2"));
        assert!(lines.contains(&"fq_vdd 0 qvdd vvdd 1") && lines.contains(&"cq_vdd qvdd 0 1e-12") && lines.contains(&"lq_vdd qvdd 0 1e0"), "{lines:?}");
        assert!(deck.contains("abstol=4e-10\n"));
        assert!(lines.contains(&"alter @vin_B[pulse] = [ 1.2e0 1.2e0 2e-11 1e-11 1e-11 1e0 2e0 ]"));
        assert!(lines.contains(&"alter cload_X c=3e-13"));
        assert!(lines.contains(&"tran 4e-12 4e-9 0 4e-11"));
        assert!(lines.contains(&"meas tran m0 trig v(A) val=6e-1 rise=1 targ v(X) val=6e-1 fall=last"));
        assert!(lines.contains(&"let m1 = v(X)[length(time)-1]"));
        assert!(lines.contains(&"echo \"0 $&m0 $&m1\" >> measured.txt"));
        assert_eq!(&lines[lines.len() - 3..], ["quit", ".endc", ".end"]);
    }

    #[test]
    fn abstol_follows_the_supply() {
        assert_eq!(significant(1.08 / 3e9, 3), "3.6e-10");
        assert_eq!(significant(1.2 / 3e9, 3), "4e-10");
    }

    #[test]
    fn transition_of_a_fall_runs_from_eighty_to_twenty_percent() {
        let command = measure_command("m1", &Measure::Transition { output: "X".to_string(), edge: Edge::Fall }, 1.0);
        assert_eq!(command, "meas tran m1 trig v(X) val=8e-1 fall=last targ v(X) val=2e-1 fall=last");
    }

    #[test]
    fn unknown_process_and_missing_kit_fail() {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_default();
        assert!(Models::load(&root, "xx").unwrap_err().contains("process xx"));
        let error = Models::load(Path::new("nokit"), "tt").unwrap_err();
        assert!(error.contains("cornerMOSlv.lib"), "{error}");
    }

    #[test]
    fn windowed_measures_name_their_times_in_seconds() {
        let command = |measure: Measure| measure_command("m2", &measure, 1.2);
        assert_eq!(
            command(Measure::SupplyChargeIn { from: 1.5, to: 4.0 }),
            "meas tran m2_from find v(qvdd) at=1.5e-9\nmeas tran m2_to find v(qvdd) at=3.9999975e-9\n\
             meas tran m2_mean avg i(lq_vdd) from=1.5e-9 to=4e-9\n\
             let m2 = (m2_to - m2_from) * 1e-12 + m2_mean * (4e-9 - 1.5e-9)"
        );
        assert_eq!(
            command(Measure::SupplyCharge),
            "meas tran m2_mean avg i(lq_vdd)\nlet m2 = (v(qvdd)[length(time)-1] - v(qvdd)[0]) * 1e-12 + m2_mean * (time[length(time)-1] - time[0])"
        );
        assert_eq!(
            command(Measure::InputChargeIn { input: "CLK".to_string(), from: 0.631, to: 1.162 }),
            "meas tran m2 integ i(vin_CLK) from=6.31e-10 to=1.162e-9"
        );
        assert_eq!(command(Measure::SupplyCurrentMean { from: 2.0, to: 3.0 }), "meas tran m2 avg i(vvdd) from=2e-9 to=3e-9");
        assert_eq!(command(Measure::At { node: "Q".to_string(), time: 0.75 }), "meas tran m2 find v(Q) at=7.5e-10");
    }

    #[test]
    fn piecewise_sources_take_every_drive() {
        assert_eq!(pwl(&Drive::Level(true), 1.2), ["0e0", "1.2e0", "1e-9", "1.2e0"]);
        assert_eq!(pwl(&Drive::Ramp(Edge::Rise, 0.6), 1.0), ["0e0", "0e0", "2e-11", "0e0", "1.02e-9", "1e0"]);
        assert_eq!(pwl(&Drive::Wave(vec![(0.0, 1.0), (0.1, 1.0), (0.2, 0.5)]), 1.08), ["0e0", "1.08e0", "1e-10", "1.08e0", "2e-10", "5.4e-1"]);

        // a deck with a wave gives every input a piecewise linear source, and a window step
        let step = Step {
            drives: vec![Drive::Wave(vec![(0.0, 0.0), (1.0, 1.0)]), Drive::Level(false)],
            loads: vec![0.0234],
            analysis: Analysis::Window { from: 3.0, stop: 5.0 },
            measures: vec![Measure::Last { node: "X".to_string() }],
        };
        let deck = write("be_test_1 typ_1p20V_25C flop", &cell(), &corner(), &models(), &[step]);
        assert!(deck.contains("vin_A A 0 pwl(0e0 0e0 1e-9 0e0)\n"), "{deck}");
        assert!(deck.contains("alter @vin_A[pwl] = [ 0e0 0e0 1e-9 1.2e0 ]\n"), "{deck}");
        assert!(deck.contains("alter @vin_B[pwl] = [ 0e0 0e0 1e-9 0e0 ]\n"), "{deck}");
        assert!(deck.contains("tran 2e-12 5e-9 0 2e-11\n"), "{deck}");
    }
}

