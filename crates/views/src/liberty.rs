// ============================================================================
// liberty.rs : Liberty of one corner, per cell and merged
// ============================================================================

use std::collections::BTreeMap;

use layout::expr::{self, Expr};
use layout::{CellSource, Direction};

use crate::generated;
use crate::measurements::{
    capacitance_range, Arc, Check, ConstraintTable, Measurements, PinCapacitance, Quantity, Sense, SideCapacitance, Table, CONSTRAINT_SLEWS, LOADS,
    SLEWS,
};
use crate::verilog::{double_edge, functions, port_names, DoubleEdge};

/// bedge's own names, since the kit's stand for its 7 x 7 and 4 x 4 indices
pub const DELAY_TEMPLATE:       &str = "TIMING_DELAY_5x5";
pub const POWER_TEMPLATE:       &str = "POWER_5x5";
pub const CONSTRAINT_TEMPLATE:  &str = "CONSTRAINT_3x3";
pub const PULSE_TEMPLATE:       &str = "MPW_CONSTRAINT_3";
pub const CLOCK_POWER_TEMPLATE: &str = "PASSIVE_POWER_5";

/// How a double-edge flop's storage is written.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Storage {
    /// A statetable in which both clock edges load the data, which lets
    /// signoff's arcs check simulate the constraints.
    Statetable,
    /// An ff group clocked on both levels' edges, whose constraints signoff
    /// does not simulate.
    ClockedOnAlso,
}

/// OpenSTA, Yosys (read_liberty -lib) and signoff's liberty check read the
/// statetable without a warning.
pub const STORAGE: Storage = Storage::Statetable;

/// Name of the flop's stored value.
pub const STATE_NODE: &str = "IQ";

/// Pin limits as the kit's Liberty gives them for its _1 cells.
const MIN_CAPACITANCE_PF: f64 = 0.001;
const MAX_CAPACITANCE_PF: f64 = 0.3;
const MAX_TRANSITION_NS:  f64 = 2.5074;

/// The library's simple attributes around its nominal conditions, in the
/// kit's order and with its values. The kit's wire-load models are left out.
const BEFORE_CONDITIONS: [(&str, &str); 17] = [
    ("delay_model",                   "table_lookup"),
    ("current_unit",                  "\"1uA\""),
    ("leakage_power_unit",            "\"1pW\""),
    ("pulling_resistance_unit",       "\"1kohm\""),
    ("time_unit",                     "\"1ns\""),
    ("voltage_unit",                  "\"1V\""),
    ("default_cell_leakage_power",    "0"),
    ("default_fanout_load",           "1"),
    ("default_inout_pin_cap",         "0.006"),
    ("default_input_pin_cap",         "0.006"),
    ("default_leakage_power_density", "0"),
    ("default_max_capacitance",       "0.3"),
    ("default_max_fanout",            "8"),
    ("default_max_transition",        "2.5074"),
    ("default_output_pin_cap",        "0"),
    ("input_threshold_pct_fall",      "50"),
    ("input_threshold_pct_rise",      "50"),
];

const AFTER_CONDITIONS: [(&str, &str); 7] = [
    ("output_threshold_pct_fall",     "50"),
    ("output_threshold_pct_rise",     "50"),
    ("slew_derate_from_library",      "1"),
    ("slew_lower_threshold_pct_fall", "20"),
    ("slew_lower_threshold_pct_rise", "20"),
    ("slew_upper_threshold_pct_fall", "80"),
    ("slew_upper_threshold_pct_rise", "80"),
];

/// The kit gives process 1 at every corner.
const PROCESS: &str = "1";

pub fn library_name(corner: &str) -> String {
    format!("bedge_{corner}")
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

/// A whole Liberty file of one cell at the corner of its measurements.
pub fn write(source: &CellSource, area_um2: f64, measurements: &Measurements) -> Result<String, String> {
    let meta = &measurements.meta;
    let cell = cell(source, area_um2, measurements)?;
    let mut header = header(&meta.corner, meta.vdd, meta.temp);
    if double_edge(source)?.is_some() {
        header += &flop_templates();
    }
    Ok(format!("/* {} */\n{header}{cell}}}\n", generated("liberty")))
}

/// The library group's opening line and everything before its first cell.
pub fn header(corner: &str, vdd: f64, temp: f64) -> String {
    let library = library_name(corner);
    let (temp, vdd) = (number(temp), number(vdd));
    let simple = |(name, value): &(&str, &str)| format!("  {name} : {value};\n");

    // units, defaults and thresholds, with capacitive_load_unit second as in the kit
    let mut text = format!("library ({library}) {{\n");
    text += &simple(&BEFORE_CONDITIONS[0]);
    text += "  capacitive_load_unit (1,pf);\n";
    text += &BEFORE_CONDITIONS[1..].iter().map(simple).collect::<String>();
    text += &simple(&("nom_process", PROCESS));
    text += &simple(&("nom_temperature", &temp));
    text += &simple(&("nom_voltage", &vdd));
    text += &AFTER_CONDITIONS.iter().map(simple).collect::<String>();

    // conditions
    text += &format!("  operating_conditions ({library}) {{\n");
    text += &format!("    process : {PROCESS};\n    temperature : {temp};\n    voltage : {vdd};\n  }}\n");
    text += &format!("  default_operating_conditions : {library};\n");

    // templates
    let index = format!("    index_1 (\"{}\");\n    index_2 (\"{}\");\n", row(&SLEWS), row(&LOADS));
    text += &format!("  power_lut_template ({POWER_TEMPLATE}) {{\n");
    text += "    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n";
    text += &format!("{index}  }}\n");
    text += &format!("  lu_table_template ({DELAY_TEMPLATE}) {{\n");
    text += "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n";
    text += &format!("{index}  }}\n");
    text
}

/// The templates that only flops use, after the header's own; a library
/// without flops leaves them out.
pub fn flop_templates() -> String {
    let constraint = row(&CONSTRAINT_SLEWS);
    let mut text = format!("  lu_table_template ({CONSTRAINT_TEMPLATE}) {{\n");
    text += "    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n";
    text += &format!("    index_1 (\"{constraint}\");\n    index_2 (\"{constraint}\");\n  }}\n");
    text += &format!("  lu_table_template ({PULSE_TEMPLATE}) {{\n");
    text += "    variable_1 : constrained_pin_transition;\n";
    text += &format!("    index_1 (\"{constraint}\");\n  }}\n");
    text += &format!("  power_lut_template ({CLOCK_POWER_TEMPLATE}) {{\n");
    text += "    variable_1 : input_transition_time;\n";
    text += &format!("    index_1 (\"{}\");\n  }}\n", row(&SLEWS));
    text
}

/// One library of the corner holding every cell of the per-cell files,
/// whose headers must agree but for the flop templates.
pub fn merge(corner: &str, files: &[(String, String)]) -> Result<String, String> {
    let first_line = format!("/* {} */", generated("liberty"));
    let opening = format!("library ({}) {{", library_name(corner));
    let mut common: Option<(&str, &str)> = None;
    let mut names: BTreeMap<&str, &str> = BTreeMap::new();
    let mut cells = String::new();
    let flop_templates = flop_templates();
    let mut with_flops = false;

    for (origin, text) in files {
        let Some(body) = text.strip_prefix(&first_line).and_then(|rest| rest.strip_prefix('\n')) else {
            return Err(format!("{origin}: the first line is not '{first_line}'"));
        };
        if body.lines().next() != Some(opening.as_str()) {
            return Err(format!("{origin}: the second line is not '{opening}'"));
        }
        let start = body.find("\n  cell (").ok_or(format!("{origin}: no cell group"))? + 1;
        let end = body.strip_suffix("\n}\n").ok_or(format!("{origin}: the library group does not end the file"))?.len() + 1;
        let (header, group) = (&body[..start], &body[start..end]);

        let (header, flops) = match header.strip_suffix(&flop_templates) {
            Some(base) => (base, true),
            None => (header, false),
        };
        with_flops |= flops;
        match common {
            None => common = Some((origin, header)),
            Some((first, expected)) if expected != header => {
                return Err(format!("{origin}: the library header differs from that of {first}"));
            }
            Some(_) => {}
        }
        let name = group["  cell (".len()..].split(')').next().unwrap_or_default();
        if group.matches("\n  cell (").count() > 0 || !group.ends_with("\n  }\n") {
            return Err(format!("{origin}: expected one cell group"));
        }
        if let Some(first) = names.insert(name, origin) {
            return Err(format!("{origin}: cell {name} is also in {first}"));
        }
        cells += group;
    }

    let (_, header) = common.ok_or("no cell to merge")?;
    let templates = if with_flops { flop_templates.as_str() } else { "" };
    Ok(format!("/* {} */\n{header}{templates}{cells}}}\n", generated("merge")))
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

/// The cell group, from the source's pins and functions and the
/// measurements of one corner.
pub fn cell(source: &CellSource, area_um2: f64, measurements: &Measurements) -> Result<String, String> {
    let name = &source.name;
    let origin = &measurements.origin;
    check_meta(source, area_um2, measurements)?;
    if let Some(flop) = double_edge(source)? {
        return flop_cell(source, &flop, area_um2, measurements);
    }

    let functions = functions(source)?;
    let arcs = timing_arcs(source, &functions, measurements)?;
    let inputs = port_names(source, Direction::Input);
    let leakages = leakage_states(&inputs, measurements)?;
    for pin in measurements.capacitances.keys() {
        if !inputs.contains(&pin.as_str()) {
            return Err(format!("{origin}: capacitance of {pin}, which is not an input of {name}"));
        }
    }

    let mut text = format!("  cell ({name}) {{\n    area : {};\n", number(area_um2));
    let mean = leakages.iter().map(|(_, value)| value).sum::<f64>() / leakages.len() as f64;
    text += &format!("    cell_leakage_power : {};\n", number(mean));
    for (when, value) in &leakages {
        text += &format!("    leakage_power () {{\n      value : {};\n      when : \"{when}\";\n    }}\n", number(*value));
    }

    for port in source.ordered_ports() {
        let pin = &port.name;
        match port.direction {
            Direction::Output => {
                text += &format!("    pin ({pin}) {{\n      direction : \"output\";\n");
                text += &format!("      function : \"{}\";\n", function_text(&functions[pin]));
                text += &format!("      min_capacitance : {};\n", number(MIN_CAPACITANCE_PF));
                text += &format!("      max_capacitance : {};\n", number(MAX_CAPACITANCE_PF));
                let own: Vec<&Arc> = arcs.iter().copied().filter(|arc| arc.output == *pin).collect();
                for arc in &own {
                    text += &format!("      timing () {{\n        related_pin : \"{}\";\n", arc.related);
                    text += &format!("        timing_sense : {};\n        timing_type : combinational;\n", arc.sense.name());
                    for quantity in [Quantity::CellRise, Quantity::RiseTransition, Quantity::CellFall, Quantity::FallTransition] {
                        text += &table(quantity.name(), DELAY_TEMPLATE, arc.table(quantity));
                    }
                    text += "      }\n";
                }
                for arc in &own {
                    text += &internal_power(arc, &inputs, origin)?;
                }
                text += "    }\n";
            }
            Direction::Input => {
                let capacitance = measurements.capacitances.get(pin).ok_or(format!("{origin}: no capacitance of input {pin}"))?;
                text += &format!("    pin ({pin}) {{\n      direction : \"input\";\n");
                text += &input_capacitance(capacitance, side_capacitances(measurements, pin));
                text += "    }\n";
            }
            // the kit's Liberty has no supply pins
            Direction::Power | Direction::Ground => {}
        }
    }
    text += "  }\n";
    Ok(text)
}

/// Measurements of the cell, at its corner's conditions, and a drawn area.
fn check_meta(source: &CellSource, area_um2: f64, measurements: &Measurements) -> Result<(), String> {
    let name = &source.name;
    let origin = &measurements.origin;
    let meta = &measurements.meta;
    if meta.cell != *name {
        return Err(format!("{origin}: measurements of cell {}, not {name}", meta.cell));
    }
    let (vdd, temp) = corner_conditions(&meta.corner).map_err(|e| format!("{origin}: {e}"))?;
    if (meta.vdd - vdd).abs() > 1e-9 || meta.temp != temp {
        return Err(format!(
            "{origin}: vdd {} V and temp {} C are not those of corner {} ({vdd} V, {temp} C)",
            meta.vdd, meta.temp, meta.corner
        ));
    }
    if !(area_um2.is_finite() && area_um2 > 0.0) {
        return Err(format!("{name}: area {area_um2} um^2"));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Double-edge flop
// ----------------------------------------------------------------------------

/// The cell group of a double-edge flop: both clock edges' arcs to the
/// output, setup and hold at both edges, the clock's pulse widths and
/// internal power, and leakage per state of clock, data and output.
/// dont_use keeps every mapper from picking it.
fn flop_cell(source: &CellSource, flop: &DoubleEdge, area_um2: f64, measurements: &Measurements) -> Result<String, String> {
    let name = &source.name;
    let origin = &measurements.origin;
    let (output, clock, data) = (flop.output.as_str(), flop.clock.as_str(), flop.data.as_str());

    // every figure present, and none of another pin
    let arcs: Vec<&Arc> = Sense::EDGES
        .into_iter()
        .map(|edge| measurements.edge_arc(output, clock, edge).ok_or(format!("{origin}: no {} arc {clock} -> {output}", edge.name())))
        .collect::<Result<_, _>>()?;
    if let Some(arc) = measurements.arcs.iter().find(|arc| !arcs.iter().any(|a| std::ptr::eq(*a, *arc))) {
        return Err(format!(
            "{origin}:{}: arc {} -> {} ({}): {name} has only the arcs of {clock}'s edges to {output}",
            arc.line,
            arc.related,
            arc.output,
            arc.sense.name()
        ));
    }
    let mut constraints = Vec::new();
    for edge in Sense::EDGES {
        for check in Check::ALL {
            let constraint = measurements
                .constraint(check, data, clock, edge)
                .ok_or(format!("{origin}: no {}_{} of {data} to {clock}", check.name(), edge.edge_word().unwrap_or_default()))?;
            constraints.push(constraint);
        }
    }
    if let Some(c) = measurements.constraints.iter().find(|c| !constraints.iter().any(|own| std::ptr::eq(*own, *c))) {
        return Err(format!("{origin}:{}: {} of {} to {}, which {name} does not have", c.line, c.timing_type(), c.pin, c.related));
    }
    let widths = measurements.pulse_width(clock).ok_or(format!("{origin}: no pulse width of {clock}"))?;
    if let Some(other) = measurements.pulse_widths.iter().find(|p| p.pin != clock) {
        return Err(format!("{origin}:{}: pulse width of {}, which is not the clock of {name}", other.line, other.pin));
    }
    let states = [clock, data, output];
    for (pin, kind) in [(clock, "clock"), (data, "data")] {
        if !measurements.input_energies.iter().any(|energy| energy.pin == pin) {
            return Err(format!("{origin}: no {kind} energy of {pin}"));
        }
    }
    for energy in &measurements.input_energies {
        let kind = if energy.pin == clock { "clock" } else { "data" };
        if energy.pin != clock && energy.pin != data {
            return Err(format!("{origin}:{}: input energy of {}, which is not the clock or data of {name}", energy.line, energy.pin));
        }
        let when = expr::parse(&energy.when).map_err(|e| format!("{origin}:{}: {kind} energy state '{}': {e}", energy.line, energy.when))?;
        if let Some(other) = when.inputs().into_iter().find(|n| !states.contains(&n.as_str()) || *n == energy.pin) {
            let others: Vec<&str> = states.iter().copied().filter(|s| *s != energy.pin).collect();
            return Err(format!(
                "{origin}:{}: {kind} energy state '{}' names {other}, which is not {}",
                energy.line,
                energy.when,
                others.join(" or ")
            ));
        }
    }
    let pin_energies = |pin: &str| {
        let mut text = String::new();
        for energy in measurements.input_energies.iter().filter(|energy| energy.pin == pin) {
            text += &format!("      internal_power () {{\n        when : \"{}\";\n", energy.when);
            text += &clock_power_table("rise_power", &energy.rise);
            text += &clock_power_table("fall_power", &energy.fall);
            text += "      }\n";
        }
        text
    };
    let leakages = leakage_states(&states, measurements)?;
    for pin in measurements.capacitances.keys() {
        if pin != clock && pin != data {
            return Err(format!("{origin}: capacitance of {pin}, which is not an input of {name}"));
        }
    }
    let capacitance = |pin: &str| measurements.capacitances.get(pin).ok_or(format!("{origin}: no capacitance of input {pin}"));
    let (clock_capacitance, data_capacitance) = (capacitance(clock)?, capacitance(data)?);

    // area, dont_use, leakage and storage
    let mut text = format!("  cell ({name}) {{\n    area : {};\n    dont_use : true;\n", number(area_um2));
    let mean = leakages.iter().map(|(_, value)| value).sum::<f64>() / leakages.len() as f64;
    text += &format!("    cell_leakage_power : {};\n", number(mean));
    for (when, value) in &leakages {
        text += &format!("    leakage_power () {{\n      value : {};\n      when : \"{when}\";\n    }}\n", number(*value));
    }
    text += &storage(flop, STORAGE);

    for port in source.ordered_ports() {
        let pin = port.name.as_str();
        if pin == output {
            // The flow's second Yosys read (-unit_delay -wb -ignore_miss_func) cannot
            // resolve a function that names a statetable node, so Q takes state_function.
            text += &format!("    pin ({pin}) {{\n      direction : \"output\";\n");
            match STORAGE {
                Storage::Statetable => {
                    text += &format!("      state_function : \"{STATE_NODE}\";\n      internal_node : \"{STATE_NODE}\";\n");
                }
                Storage::ClockedOnAlso => text += &format!("      function : \"{STATE_NODE}\";\n"),
            }
            text += &format!("      min_capacitance : {};\n", number(MIN_CAPACITANCE_PF));
            text += &format!("      max_capacitance : {};\n", number(MAX_CAPACITANCE_PF));
            for arc in &arcs {
                text += &format!("      timing () {{\n        related_pin : \"{clock}\";\n");
                text += &format!("        timing_sense : non_unate;\n        timing_type : {};\n", arc.sense.name());
                for quantity in [Quantity::CellRise, Quantity::RiseTransition, Quantity::CellFall, Quantity::FallTransition] {
                    text += &table(quantity.name(), DELAY_TEMPLATE, arc.table(quantity));
                }
                text += "      }\n";
            }
            // one group stands for both edges, which a double-edge clock uses alike
            text += &format!("      internal_power () {{\n        related_pin : \"{clock}\";\n");
            text += &table("rise_power", POWER_TEMPLATE, &edge_mean(arcs[0], arcs[1], Quantity::RiseEnergy));
            text += &table("fall_power", POWER_TEMPLATE, &edge_mean(arcs[0], arcs[1], Quantity::FallEnergy));
            text += "      }\n    }\n";
        } else if pin == clock {
            text += &format!("    pin ({pin}) {{\n      clock : true;\n      direction : \"input\";\n");
            text += &input_capacitance(clock_capacitance, side_capacitances(measurements, clock));
            text += &format!("      timing () {{\n        related_pin : \"{clock}\";\n        timing_type : min_pulse_width;\n");
            text += &pulse_table("rise_constraint", &widths.high);
            text += &pulse_table("fall_constraint", &widths.low);
            text += "      }\n";
            text += &pin_energies(clock);
            text += "    }\n";
        } else if pin == data {
            text += &format!("    pin ({pin}) {{\n      direction : \"input\";\n");
            text += &input_capacitance(data_capacitance, side_capacitances(measurements, data));
            for constraint in &constraints {
                text += &format!("      timing () {{\n        related_pin : \"{clock}\";\n        timing_type : {};\n", constraint.timing_type());
                text += &constraint_table("rise_constraint", &constraint.rise);
                text += &constraint_table("fall_constraint", &constraint.fall);
                text += "      }\n";
            }
            text += &pin_energies(data);
            text += "    }\n";
        }
    }
    text += "  }\n";
    Ok(text)
}

/// The group that stores the flop's state: both clock edges load the data,
/// and a steady clock holds it.
pub fn storage(flop: &DoubleEdge, storage: Storage) -> String {
    let (clock, data) = (&flop.clock, &flop.data);
    match storage {
        Storage::Statetable => format!(
            "    statetable (\"{clock} {data}\", \"{STATE_NODE}\") {{\n      table : \"R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N\";\n    }}\n"
        ),
        Storage::ClockedOnAlso => format!(
            "    ff ({STATE_NODE}, {STATE_NODE}N) {{\n      clocked_on : \"{clock}\";\n      clocked_on_also : \"!{clock}\";\n      next_state : \"{data}\";\n    }}\n"
        ),
    }
}

/// Point by point mean of one quantity over the two clock edges' arcs.
fn edge_mean(rising: &Arc, falling: &Arc, quantity: Quantity) -> Table {
    let (a, b) = (rising.table(quantity), falling.table(quantity));
    let mut mean = [[0.0; LOADS.len()]; SLEWS.len()];
    for i in 0..SLEWS.len() {
        for j in 0..LOADS.len() {
            mean[i][j] = (a[i][j] + b[i][j]) / 2.0;
        }
    }
    mean
}

fn side_capacitances<'a>(measurements: &'a Measurements, pin: &str) -> &'a [SideCapacitance] {
    measurements.side_capacitances.get(pin).map_or(&[], Vec::as_slice)
}

/// The characterised state's capacitance, and the range over the side
/// states where it varies by more than CAPACITANCE_SPREAD.
fn input_capacitance(capacitance: &PinCapacitance, sides: &[SideCapacitance]) -> String {
    let mut text = format!("      max_transition : {};\n", number(MAX_TRANSITION_NS));
    text += &format!("      capacitance : {};\n", number((capacitance.rise + capacitance.fall) / 2.0));
    text += &format!("      rise_capacitance : {};\n", number(capacitance.rise));
    text += &format!("      fall_capacitance : {};\n", number(capacitance.fall));
    if let Some([rise, fall]) = capacitance_range(capacitance, sides) {
        text += &format!("      rise_capacitance_range ({}, {});\n", number(rise.0), number(rise.1));
        text += &format!("      fall_capacitance_range ({}, {});\n", number(fall.0), number(fall.1));
    }
    text
}

/// One internal_power group per class of side states, rise and fall of one
/// class together; a when names only the cell's other inputs.
fn internal_power(arc: &Arc, inputs: &[&str], origin: &str) -> Result<String, String> {
    let mut whens: Vec<&str> = Vec::new();
    for energy in &arc.energies {
        let named = match energy.when.as_str() {
            "" => Default::default(),
            when => expr::parse(when)
                .map_err(|e| format!("{origin}:{}: energy state '{when}' of {} -> {}: {e}", energy.line, arc.related, arc.output))?
                .inputs(),
        };
        if let Some(other) = named.into_iter().find(|n| !inputs.contains(&n.as_str()) || *n == arc.related) {
            return Err(format!(
                "{origin}:{}: energy state '{}' of {} -> {} names {other}, which is not another input",
                energy.line, energy.when, arc.related, arc.output
            ));
        }
        if !whens.contains(&energy.when.as_str()) {
            whens.push(&energy.when);
        }
    }
    let mut text = String::new();
    for when in whens {
        text += &format!("      internal_power () {{\n        related_pin : \"{}\";\n", arc.related);
        if !when.is_empty() {
            text += &format!("        when : \"{when}\";\n");
        }
        for (rises, group) in [(true, "rise_power"), (false, "fall_power")] {
            if let Some(energy) = arc.energies(rises).find(|energy| energy.when == when) {
                text += &table(group, POWER_TEMPLATE, &energy.table);
            }
        }
        text += "      }\n";
    }
    Ok(text)
}

fn constraint_table(group: &str, values: &ConstraintTable) -> String {
    let index = row(&CONSTRAINT_SLEWS);
    let mut text = format!("        {group} ({CONSTRAINT_TEMPLATE}) {{\n");
    text += &format!("          index_1 (\"{index}\");\n          index_2 (\"{index}\");\n");
    text += "          values ( \\\n";
    let rows: Vec<String> = values.iter().map(|values| format!("            \"{}\"", row(values))).collect();
    text += &rows.join(", \\\n");
    text += " \\\n          );\n        }\n";
    text
}

fn pulse_table(group: &str, values: &[f64]) -> String {
    let mut text = format!("        {group} ({PULSE_TEMPLATE}) {{\n");
    text += &format!("          index_1 (\"{}\");\n", row(&CONSTRAINT_SLEWS));
    text += &format!("          values ( \\\n            \"{}\" \\\n          );\n        }}\n", row(values));
    text
}

fn clock_power_table(group: &str, values: &[f64]) -> String {
    let mut text = format!("        {group} ({CLOCK_POWER_TEMPLATE}) {{\n");
    text += &format!("          index_1 (\"{}\");\n", row(&SLEWS));
    text += &format!("          values ( \\\n            \"{}\" \\\n          );\n        }}\n", row(values));
    text
}

/// The arc of every input that each output depends on, outputs and inputs
/// in port order. The measured sense must be the function's, since the
/// timing group carries no when and so stands for every side state.
pub(crate) fn timing_arcs<'a>(
    source: &CellSource,
    functions: &BTreeMap<String, Expr>,
    measurements: &'a Measurements,
) -> Result<Vec<&'a Arc>, String> {
    let origin = &measurements.origin;
    let inputs = port_names(source, Direction::Input);
    let mut arcs = Vec::new();

    for output in port_names(source, Direction::Output) {
        for &input in &inputs {
            let sense = function_sense(&functions[output], input, &inputs);
            match (sense, measurements.arc(output, input)) {
                (Some(sense), Some(arc)) if arc.sense == sense => arcs.push(arc),
                (Some(sense), Some(arc)) => {
                    return Err(format!(
                        "{origin}:{}: arc {input} -> {output} is {}, but the function of {output} makes it {}",
                        arc.line,
                        arc.sense.name(),
                        sense.name()
                    ));
                }
                (Some(_), None) => return Err(format!("{origin}: no arc {input} -> {output}")),
                (None, _) => {}
            }
        }
    }

    if let Some(arc) = measurements.arcs.iter().find(|arc| !arcs.iter().any(|a| std::ptr::eq(*a, *arc))) {
        return Err(format!(
            "{origin}:{}: arc {} -> {}: {} has no output {} that depends on input {}",
            arc.line, arc.related, arc.output, source.name, arc.output, arc.related
        ));
    }
    Ok(arcs)
}

/// How an output follows one input over every state of the others; None
/// where it does not depend on it.
pub fn function_sense(function: &Expr, input: &str, inputs: &[&str]) -> Option<Sense> {
    let others: Vec<&str> = inputs.iter().copied().filter(|name| *name != input).collect();
    let (mut rises, mut falls) = (false, false);
    for state in 0..1u32 << others.len() {
        let value = |level: bool| {
            function.eval(&|name| {
                if name == input {
                    level
                } else {
                    others.iter().position(|other| *other == name).is_some_and(|k| state >> k & 1 == 1)
                }
            })
        };
        match (value(false), value(true)) {
            (false, true) => rises = true,
            (true, false) => falls = true,
            _ => {}
        }
    }
    match (rises, falls) {
        (true, false) => Some(Sense::PositiveUnate),
        (false, true) => Some(Sense::NegativeUnate),
        (true, true) => Some(Sense::NonUnate),
        (false, false) => None,
    }
}

/// Leakage of every full input state, one row each, in the file's order.
fn leakage_states(inputs: &[&str], measurements: &Measurements) -> Result<Vec<(String, f64)>, String> {
    let origin = &measurements.origin;
    let mut parsed = Vec::new();
    for leakage in &measurements.leakages {
        let when = expr::parse(&leakage.when).map_err(|e| format!("{origin}: leakage state '{}': {e}", leakage.when))?;
        if let Some(name) = when.inputs().into_iter().find(|name| !inputs.contains(&name.as_str())) {
            return Err(format!("{origin}: leakage state '{}' names {name}, which is not an input", leakage.when));
        }
        parsed.push(when);
    }

    let mut covered = vec![Vec::new(); parsed.len()];
    for state in 0..1u32 << inputs.len() {
        let level = |name: &str| inputs.iter().position(|input| *input == name).is_some_and(|k| state >> k & 1 == 1);
        let matching: Vec<usize> = (0..parsed.len()).filter(|&k| parsed[k].eval(&level)).collect();
        let describe = || inputs.iter().map(|name| if level(name) { name.to_string() } else { format!("!{name}") }).collect::<Vec<_>>().join("&");
        match matching[..] {
            [k] => covered[k].push(state),
            [] => return Err(format!("{origin}: no leakage of state {}", describe())),
            [first, second, ..] => {
                return Err(format!(
                    "{origin}: leakage states '{}' and '{}' both hold in {}",
                    measurements.leakages[first].when,
                    measurements.leakages[second].when,
                    describe()
                ));
            }
        }
    }
    if let Some(k) = covered.iter().position(|states| states.len() != 1) {
        return Err(format!("{origin}: leakage state '{}' is not one full input state", measurements.leakages[k].when));
    }

    Ok(measurements.leakages.iter().map(|leakage| (leakage.when.clone(), leakage.value)).collect())
}

/// Supply and temperature that a corner's name gives: typ_1p20V_25C is
/// 1.2 V and 25 C, m40C is -40 C.
pub fn corner_conditions(corner: &str) -> Result<(f64, f64), String> {
    let unknown = || format!("corner name '{corner}' is not PROCESS_VOLTSV_TEMPC");
    let [_, volts, temp] = corner.split('_').collect::<Vec<_>>()[..] else { return Err(unknown()) };
    let volts: f64 = volts.strip_suffix('V').map(|v| v.replacen('p', ".", 1)).and_then(|v| v.parse().ok()).ok_or_else(unknown)?;
    let temp = temp.strip_suffix('C').ok_or_else(unknown)?;
    let temp: f64 = match temp.strip_prefix('m') {
        Some(below) => below.parse::<f64>().map(|t| -t),
        None => temp.parse(),
    }
    .map_err(|_| unknown())?;
    Ok((volts, temp))
}

// ----------------------------------------------------------------------------
// Text
// ----------------------------------------------------------------------------

/// Liberty's Boolean syntax, every binary operation in parentheses.
pub fn function_text(function: &Expr) -> String {
    match function {
        Expr::Var(name) => name.clone(),
        Expr::Not(a) => format!("!{}", function_text(a)),
        Expr::And(a, b) => format!("({}&{})", function_text(a), function_text(b)),
        Expr::Xor(a, b) => format!("({}^{})", function_text(a), function_text(b)),
        Expr::Or(a, b) => format!("({}|{})", function_text(a), function_text(b)),
    }
}

fn table(group: &str, template: &str, values: &Table) -> String {
    let mut text = format!("        {group} ({template}) {{\n");
    text += &format!("          index_1 (\"{}\");\n          index_2 (\"{}\");\n", row(&SLEWS), row(&LOADS));
    text += "          values ( \\\n";
    let rows: Vec<String> = values.iter().map(|values| format!("            \"{}\"", row(values))).collect();
    text += &rows.join(", \\\n");
    text += " \\\n          );\n        }\n";
    text
}

fn row(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

/// Six significant digits, as C's %g prints them and the kit's Liberty
/// shows them.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("Rust's exponent format");
    let exponent: i32 = exponent.parse().expect("Rust's exponent format");
    if !(-4..6).contains(&exponent) {
        let sign = if exponent < 0 { '-' } else { '+' };
        format!("{}e{sign}{:02}", trim(mantissa), exponent.abs())
    } else {
        let decimals = (5 - exponent) as usize;
        trim(&format!("{value:.decimals$}")).to_string()
    }
}

fn trim(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measurements::synthetic::{self, text};
    use crate::measurements::{self, PinCapacitance};
    use liberty_parser::liberty::Group;
    use liberty_parser::Value;

    const TYPICAL: &str = "typ_1p20V_25C";
    const SLOW: &str = "slow_1p08V_125C";
    const ORIGIN: &str = "build/char/typ_1p20V_25C/be_xor3_test.csv";

    fn xor3_source() -> CellSource {
        let mut source = CellSource::new("be_xor3_test");
        source
            .port("X", Direction::Output)
            .port("A", Direction::Input)
            .port("B", Direction::Input)
            .port("C", Direction::Input)
            .port("VDD", Direction::Power)
            .port("VSS", Direction::Ground)
            .function("X", "A ^ B ^ C");
        source
    }

    fn inverter_source() -> CellSource {
        let mut source = CellSource::new("be_inv_test");
        source
            .port("VSS", Direction::Ground)
            .port("A", Direction::Input)
            .port("X", Direction::Output)
            .port("VDD", Direction::Power)
            .function("X", "!A");
        source
    }

    fn xor3(corner: &str, vdd: f64, temp: f64) -> Measurements {
        measurements::parse(&text(&synthetic::xor3(corner, vdd, temp)), ORIGIN).unwrap()
    }

    fn typical() -> Measurements {
        xor3(TYPICAL, 1.2, 25.0)
    }

    fn edited(edit: impl FnOnce(&mut Vec<String>)) -> Measurements {
        let mut lines = synthetic::xor3(TYPICAL, 1.2, 25.0);
        edit(&mut lines);
        measurements::parse(&text(&lines), ORIGIN).unwrap()
    }

    fn read_back(text: &str) -> Group {
        let mut libraries = liberty_parser::parse_lib(text).unwrap_or_else(|e| {
            let message = format!("{e:?}");
            panic!("not read: {}", &message[..message.len().min(400)])
        });
        assert_eq!(libraries.len(), 1);
        libraries.0.remove(0)
    }

    fn float(group: &Group, name: &str) -> f64 {
        group.simple_attribute(name).unwrap_or_else(|| panic!("{} has no {name}", group.name)).float()
    }

    fn string(group: &Group, name: &str) -> String {
        group.simple_attribute(name).unwrap_or_else(|| panic!("{} has no {name}", group.name)).string()
    }

    fn close(written: f64, expected: f64) -> bool {
        (written - expected).abs() <= 5e-6 * expected.abs()
    }

    fn table_values(group: &Group, name: &str) -> Vec<Vec<f64>> {
        let table = group.iter_subgroups_of_type(name).next().unwrap_or_else(|| panic!("no {name}"));
        assert_eq!(table.complex_attribute("index_1").unwrap()[0].float_group(), SLEWS);
        assert_eq!(table.complex_attribute("index_2").unwrap()[0].float_group(), LOADS);
        table.complex_attribute("values").unwrap().iter().map(Value::float_group).collect()
    }

    // ---- numbers and names

    #[test]
    fn numbers_as_the_kit_prints_them() {
        for (value, text) in [
            (0.0807687, "0.0807687"),
            (1.27008e6, "1.27008e+06"),
            (0.01011, "0.01011"),
            (2.5074, "2.5074"),
            (1.0e-5, "1e-05"),
            (25.0, "25"),
            (-40.0, "-40"),
            (0.3, "0.3"),
            (14.5152, "14.5152"),
            (-0.001234567, "-0.00123457"),
            (9.9999996, "10"),
            (123456.7, "123457"),
            (0.0, "0"),
        ] {
            assert_eq!(number(value), text, "{value}");
        }
    }

    #[test]
    fn conditions_from_corner_names() {
        assert_eq!(corner_conditions(TYPICAL), Ok((1.2, 25.0)));
        assert_eq!(corner_conditions(SLOW), Ok((1.08, 125.0)));
        assert_eq!(corner_conditions("fast_1p32V_m40C"), Ok((1.32, -40.0)));
        for garbled in ["typ", "typ_1p20_25C", "typ_1p20V_25", "typ_1p20V_25C_x", "typ_1pxV_25C", "typ_1p20V_mC"] {
            assert!(corner_conditions(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn functions_in_liberty_syntax() {
        for (source, liberty) in [("A ^ B ^ C", "((A^B)^C)"), ("!(A & B) | C", "(!(A&B)|C)"), ("!A", "!A")] {
            assert_eq!(function_text(&expr::parse(source).unwrap()), liberty);
        }
    }

    #[test]
    fn senses_from_functions() {
        let inputs = ["A", "B", "C"];
        for (function, input, sense) in [
            ("A & B", "A", Some(Sense::PositiveUnate)),
            ("!(A & B)", "B", Some(Sense::NegativeUnate)),
            ("A ^ B ^ C", "C", Some(Sense::NonUnate)),
            ("A & B", "C", None),
            ("A | !A & B", "A", Some(Sense::PositiveUnate)),
            ("A & !A | B", "A", None),
        ] {
            assert_eq!(function_sense(&expr::parse(function).unwrap(), input, &inputs), sense, "{function} {input}");
        }
    }

    // ---- header against the kit

    fn kit_header(corner: &str) -> Group {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds the kit");
        let path = std::path::Path::new(&root)
            .join(tech::KIT_NAME)
            .join(format!("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"));
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let header = &text[..text.find("\n  cell (").expect("a cell in the kit's Liberty")];

        // the parser cannot read the wire-load selection, which bedge leaves out
        let start = header.find("\n  wire_load_selection (").expect("the kit's wire-load selection");
        let end = start + header[start..].find("\n  }").expect("its end") + "\n  }".len();
        read_back(&format!("{}{}\n}}\n", &header[..start], &header[end..]))
    }

    #[test]
    fn header_follows_the_kit_at_both_corners() {
        for (corner, vdd, temp) in [(TYPICAL, 1.2, 25.0), (SLOW, 1.08, 125.0)] {
            let kit = kit_header(corner);
            let ours = read_back(&format!("{}}}\n", header(corner, vdd, temp)));
            assert_eq!(ours.name, format!("bedge_{corner}"));

            for (name, value) in ours.iter_simple_attributes() {
                let expected = match name.as_str() {
                    "default_operating_conditions" => Value::Expression(ours.name.clone()),
                    _ => kit.simple_attribute(name).unwrap_or_else(|| panic!("the kit has no {name}")).clone(),
                };
                assert_eq!(*value, expected, "{corner} {name}");
            }
            assert_eq!(ours.iter_simple_attributes().count(), 28);
            assert_eq!(ours.complex_attribute("capacitive_load_unit"), kit.complex_attribute("capacitive_load_unit"));

            let conditions = ours.iter_subgroups_of_type("operating_conditions").next().unwrap();
            assert_eq!(conditions.name, ours.name);
            let kit_conditions = kit.iter_subgroups_of_type("operating_conditions").next().unwrap();
            assert_eq!(conditions.attributes, kit_conditions.attributes, "{corner}");

            // own names, the kit's variables, an index drawn from the kit's
            for (template, name, kit_name) in [
                ("power_lut_template", POWER_TEMPLATE, "POWER_7x7ds1"),
                ("lu_table_template",  DELAY_TEMPLATE, "TIMING_DELAY_7x7ds1"),
            ] {
                let groups: Vec<&Group> = ours.iter_subgroups_of_type(template).collect();
                assert_eq!(groups.len(), 1, "{corner} {template}");
                let group = groups[0];
                assert_eq!(group.name, name);
                assert!(kit.iter_subgroups().all(|g| g.name != name), "{corner}: the kit has a {name}");
                let kit_group = kit.iter_subgroups_of_type(template).find(|g| g.name == kit_name).unwrap();
                for variable in ["variable_1", "variable_2"] {
                    assert_eq!(group.simple_attribute(variable), kit_group.simple_attribute(variable), "{corner} {template} {variable}");
                }
                for (index, values) in [("index_1", &SLEWS[..]), ("index_2", &LOADS[..])] {
                    let own = group.complex_attribute(index).unwrap()[0].float_group();
                    let kit_values = kit_group.complex_attribute(index).unwrap()[0].float_group();
                    assert_eq!(own, values, "{corner} {template} {index}");
                    assert!(own.iter().all(|v| kit_values.contains(v)), "{corner} {template} {index}: {own:?} against {kit_values:?}");
                    assert_eq!((own.first(), own.last()), (kit_values.first(), kit_values.last()), "{corner} {template} {index}");
                }
                assert_eq!(group.attributes.len(), 4, "{corner} {template}");
            }
        }
    }

    // ---- cells read back

    #[test]
    fn every_table_value_reads_back_as_measured() {
        let measured = typical();
        let text = write(&xor3_source(), 34.4736, &measured).unwrap();
        assert!(text.starts_with("/* Generated by bedge liberty; do not edit. */\nlibrary (bedge_typ_1p20V_25C) {\n"));

        let library = read_back(&text);
        let cell = library.get_cell("be_xor3_test").unwrap();
        let pin = cell.get_pin("X").unwrap();
        assert_eq!(string(pin, "direction"), "output");
        assert_eq!(string(pin, "function"), "((A^B)^C)");
        assert_eq!(float(pin, "max_capacitance"), 0.3);

        let timings: Vec<&Group> = pin.iter_subgroups_of_type("timing").collect();
        let powers: Vec<&Group> = pin.iter_subgroups_of_type("internal_power").collect();
        // one group per class: the rise and fall classes of A and of B differ, those of C are one
        assert_eq!((timings.len(), powers.len()), (3, 5));
        let whens: Vec<String> = powers.iter().map(|p| string(p, "when")).collect();
        assert_eq!(whens, ["!B&!C", "B&!C", "A&!C", "A&C", "!A&B"]);
        assert!(powers[0].iter_subgroups_of_type("fall_power").next().is_none());
        assert!(powers[1].iter_subgroups_of_type("rise_power").next().is_none());
        let (rises, falls) = ([powers[0], powers[2], powers[4]], [powers[1], powers[3], powers[4]]);
        for (k, input) in ["A", "B", "C"].into_iter().enumerate() {
            let timing = timings[k];
            assert_eq!(string(timing, "related_pin"), input);
            assert_eq!(timing.simple_attribute("timing_sense"), Some(&Value::Expression("non_unate".to_string())));
            assert_eq!(timing.simple_attribute("timing_type"), Some(&Value::Expression("combinational".to_string())));
            assert!(timing.simple_attribute("when").is_none());
            assert_eq!(string(rises[k], "related_pin"), input);
            assert_eq!(string(falls[k], "related_pin"), input);

            let groups = [
                (timing, "cell_rise", Quantity::CellRise),
                (timing, "rise_transition", Quantity::RiseTransition),
                (timing, "cell_fall", Quantity::CellFall),
                (timing, "fall_transition", Quantity::FallTransition),
                (rises[k], "rise_power", Quantity::RiseEnergy),
                (falls[k], "fall_power", Quantity::FallEnergy),
            ];
            for (group, name, quantity) in groups {
                let values = table_values(group, name);
                assert_eq!(values.len(), SLEWS.len());
                for (i, row) in values.iter().enumerate() {
                    assert_eq!(row.len(), LOADS.len());
                    for (j, value) in row.iter().enumerate() {
                        let expected = synthetic::value(quantity, k, i, j);
                        assert!(close(*value, expected), "{input} {name} [{i}][{j}]: {value} against {expected}");
                    }
                }
            }
        }
    }

    #[test]
    fn a_capacitance_range_past_five_percent_reads_back() {
        // A: 0.0021 pF rising and 0.00221 pF falling in its characterised state
        let with_sides = |rise: f64| {
            edited(|lines| {
                lines.push("side_capacitance_rise,A,,!B&!C,,,,0.0021".to_string());
                lines.push("side_capacitance_fall,A,,!B&!C,,,,0.00221".to_string());
                lines.push(format!("side_capacitance_rise,A,,B&C,,,,{rise}"));
                lines.push("side_capacitance_fall,A,,B&C,,,,0.00221".to_string());
            })
        };
        let library_pin = |measured: &Measurements| {
            let text = write(&xor3_source(), 34.4736, measured).unwrap();
            let library = read_back(&text);
            library.get_cell("be_xor3_test").unwrap().get_pin("A").unwrap().clone()
        };
        let pin = library_pin(&with_sides(0.002205));
        assert!(pin.complex_attribute("rise_capacitance_range").is_none());
        assert_eq!(float(&pin, "rise_capacitance"), 0.0021);

        let text = write(&xor3_source(), 34.4736, &with_sides(0.002206)).unwrap();
        assert!(text.contains("      rise_capacitance_range (0.0021, 0.002206);\n      fall_capacitance_range (0.00221, 0.00221);\n"), "{text}");
        let pin = library_pin(&with_sides(0.002206));
        assert!(pin.complex_attribute("rise_capacitance_range").is_some());
        assert_eq!(float(&pin, "rise_capacitance"), 0.0021);
    }

    #[test]
    fn an_energy_class_that_names_its_own_input_fails() {
        let measured = edited(|lines| {
            for line in lines.iter_mut().filter(|l| l.starts_with("rise_energy,X,A,")) {
                *line = line.replace(",!B&!C,", ",A&!C,");
            }
        });
        let error = write(&xor3_source(), 34.4736, &measured).unwrap_err();
        assert!(error.contains("energy state 'A&!C' of A -> X names A, which is not another input"), "{error}");
    }

    #[test]
    fn states_that_change_between_points_leave_the_text_as_it_was() {
        // arc B -> X rises in !A&C at the first slew, A&!C elsewhere
        let restated = edited(|lines| {
            for line in lines.iter_mut().filter(|l| l.contains(",X,B,A&!C,non_unate,0.0186,") && !l.starts_with("rise_energy")) {
                *line = line.replace(",A&!C,", ",!A&C,");
            }
        });
        assert_eq!(restated.arc("X", "B").unwrap().rise_states[0][0], "!A&C");
        assert_eq!(write(&xor3_source(), 34.4736, &restated).unwrap(), write(&xor3_source(), 34.4736, &typical()).unwrap());
    }

    #[test]
    fn area_pins_capacitance_and_leakage_read_back() {
        let text = write(&xor3_source(), 34.4736, &typical()).unwrap();
        let library = read_back(&text);
        let cell = library.get_cell("be_xor3_test").unwrap();
        assert_eq!(float(cell, "area"), 34.4736);
        assert!(cell.simple_attribute("dont_use").is_none());

        // pins in CDL order, no supplies
        let pins: Vec<&str> = cell.iter_pins().map(|p| p.name.as_str()).collect();
        assert_eq!(pins, ["X", "A", "B", "C"]);
        for (p, name) in ["A", "B", "C"].into_iter().enumerate() {
            let pin = cell.get_pin(name).unwrap();
            let (rise, fall) = (synthetic::capacitance(p, false), synthetic::capacitance(p, true));
            assert_eq!(string(pin, "direction"), "input");
            assert_eq!(float(pin, "max_transition"), 2.5074);
            assert!(close(float(pin, "rise_capacitance"), rise));
            assert!(close(float(pin, "fall_capacitance"), fall));
            assert!(close(float(pin, "capacitance"), (rise + fall) / 2.0));
        }

        // 100 + 7.5 k pW for k = 0 to 7, mean 126.25 pW
        assert_eq!(float(cell, "cell_leakage_power"), 126.25);
        let leakages: Vec<&Group> = cell.iter_subgroups_of_type("leakage_power").collect();
        assert_eq!(leakages.len(), 8);
        assert_eq!(string(leakages[5], "when"), "A&!B&C");
        assert_eq!(float(leakages[5], "value"), 137.5);
    }

    #[test]
    fn inverter_reads_back_with_a_negative_arc() {
        let measured = measurements::parse(&text(&synthetic::inverter()), ORIGIN).unwrap();
        let library = read_back(&write(&inverter_source(), 5.4432, &measured).unwrap());
        let cell = library.get_cell("be_inv_test").unwrap();
        let pin = cell.get_pin("X").unwrap();
        assert_eq!(string(pin, "function"), "!A");
        let timing = pin.iter_subgroups_of_type("timing").next().unwrap();
        assert_eq!(timing.simple_attribute("timing_sense"), Some(&Value::Expression("negative_unate".to_string())));
        assert!(close(table_values(timing, "cell_fall")[3][2], synthetic::value(Quantity::CellFall, 0, 3, 2)));
        assert_eq!(cell.iter_pins().map(|p| p.name.as_str()).collect::<Vec<_>>(), ["X", "A"]);
    }

    #[test]
    fn slow_corner_header_from_its_measurements() {
        let library = read_back(&write(&xor3_source(), 34.4736, &xor3(SLOW, 1.08, 125.0)).unwrap());
        assert_eq!(library.name, "bedge_slow_1p08V_125C");
        assert_eq!(float(&library, "nom_voltage"), 1.08);
        assert_eq!(float(&library, "nom_temperature"), 125.0);
    }

    // ---- refusals

    fn refused(source: &CellSource, measured: &Measurements, words: &str) {
        let error = write(source, 34.4736, measured).unwrap_err();
        assert!(error.contains(words), "{error}");
    }

    #[test]
    fn conditions_other_than_the_corner_fail() {
        refused(&xor3_source(), &xor3(TYPICAL, 1.08, 25.0), "are not those of corner typ_1p20V_25C");
        refused(&xor3_source(), &xor3(TYPICAL, 1.2, 125.0), "are not those of corner typ_1p20V_25C");
        refused(&xor3_source(), &xor3("typical", 1.2, 25.0), "corner name 'typical'");
    }

    #[test]
    fn measurements_of_another_cell_fail() {
        let mut source = xor3_source();
        source.name = "be_xor3_other".to_string();
        refused(&source, &typical(), "measurements of cell be_xor3_test, not be_xor3_other");
    }

    #[test]
    fn sense_other_than_the_function_fails_naming_the_line() {
        let measured = edited(|lines| {
            for line in lines.iter_mut().filter(|l| l.contains(",X,B,") && l.contains(",non_unate,")) {
                *line = line.replace(",non_unate,", ",positive_unate,");
            }
        });
        let line = measured.arc("X", "B").unwrap().line;
        refused(&xor3_source(), &measured, &format!("{ORIGIN}:{line}: arc B -> X is positive_unate, but the function of X makes it non_unate"));
    }

    #[test]
    fn missing_or_extra_arc_fails() {
        let measured = edited(|lines| lines.retain(|l| !l.contains(",X,C,")));
        refused(&xor3_source(), &measured, "no arc C -> X");

        let mut source = xor3_source();
        source.functions.clear();
        source.function("X", "A ^ B");
        source.ports.retain(|p| p.name != "C");
        let measured = edited(|lines| {
            lines.retain(|l| !l.starts_with("capacitance_") || !l.contains(",C,"));
        });
        refused(&source, &measured, "arc C -> X: be_xor3_test has no output X that depends on input C");
    }

    #[test]
    fn capacitance_must_be_of_every_input_and_only_inputs() {
        let measured = edited(|lines| lines.retain(|l| !l.starts_with("capacitance_") || !l.contains(",B,")));
        refused(&xor3_source(), &measured, "no capacitance of input B");

        let mut measured = typical();
        measured.capacitances.insert("X".to_string(), PinCapacitance { rise: 0.002, fall: 0.002 });
        refused(&xor3_source(), &measured, "capacitance of X, which is not an input");
    }

    #[test]
    fn leakage_must_cover_each_input_state_once() {
        let measured = edited(|lines| lines.retain(|l| !l.starts_with("leakage,,,A&B&C,")));
        refused(&xor3_source(), &measured, "no leakage of state A&B&C");

        let measured = edited(|lines| lines.push("leakage,,,A&B,,,,150".to_string()));
        refused(&xor3_source(), &measured, "leakage states 'A&B&!C' and 'A&B' both hold in A&B&!C");

        let measured = edited(|lines| {
            lines.retain(|l| !l.starts_with("leakage,,,A&B&C,") && !l.starts_with("leakage,,,A&B&!C,"));
            lines.push("leakage,,,A&B,,,,150".to_string());
        });
        refused(&xor3_source(), &measured, "leakage state 'A&B' is not one full input state");

        let measured = edited(|lines| lines.push("leakage,,,A&B&C&D,,,,150".to_string()));
        refused(&xor3_source(), &measured, "leakage state 'A&B&C&D' names D, which is not an input");
    }

    #[test]
    fn area_that_is_not_positive_fails() {
        for area in [0.0, -1.0, f64::NAN] {
            assert!(write(&xor3_source(), area, &typical()).is_err(), "{area}");
        }
    }

    // ---- merge

    fn files() -> Vec<(String, String)> {
        let inverter = measurements::parse(&text(&synthetic::inverter()), ORIGIN).unwrap();
        vec![
            ("be_xor3_test.lib".to_string(), write(&xor3_source(), 34.4736, &typical()).unwrap()),
            ("be_inv_test.lib".to_string(), write(&inverter_source(), 5.4432, &inverter).unwrap()),
        ]
    }

    #[test]
    fn merge_holds_one_header_and_every_cell() {
        let files = files();
        let merged = merge(TYPICAL, &files).unwrap();
        assert!(merged.starts_with("/* Generated by bedge merge; do not edit. */\nlibrary (bedge_typ_1p20V_25C) {\n"));
        assert_eq!(merged.matches("library (").count(), 1);
        assert_eq!(merged.matches("lu_table_template (").count(), 1);

        let library = read_back(&merged);
        let cells: Vec<&str> = library.iter_cells().map(|c| c.name.as_str()).collect();
        assert_eq!(cells, ["be_xor3_test", "be_inv_test"]);
        for (_, text) in &files {
            let single = read_back(text);
            let cell = single.iter_cells().next().unwrap();
            assert_eq!(library.get_cell(&cell.name), Some(cell));
        }
    }

    #[test]
    fn merge_refuses_what_it_cannot_join() {
        let files = files();
        assert_eq!(merge(TYPICAL, &[]).unwrap_err(), "no cell to merge");

        let error = merge(SLOW, &files).unwrap_err();
        assert!(error.contains("is not 'library (bedge_slow_1p08V_125C) {'"), "{error}");

        let mut other = files.clone();
        other[1].1 = other[1].1.replace("nom_temperature : 25;", "nom_temperature : 26;");
        assert_eq!(merge(TYPICAL, &other).unwrap_err(), "be_inv_test.lib: the library header differs from that of be_xor3_test.lib");

        let mut other = files.clone();
        other[1].1 = other[1].1.replacen("/* Generated by bedge liberty", "/* Generated elsewhere", 1);
        assert!(merge(TYPICAL, &other).unwrap_err().starts_with("be_inv_test.lib: the first line"));

        let twice = vec![files[0].clone(), ("copy.lib".to_string(), files[0].1.clone())];
        assert_eq!(merge(TYPICAL, &twice).unwrap_err(), "copy.lib: cell be_xor3_test is also in be_xor3_test.lib");

        let mut cut = files.clone();
        let length = cut[0].1.len();
        cut[0].1.truncate(length - 2);
        assert!(merge(TYPICAL, &cut).unwrap_err().contains("does not end the file"));

        let mut two = files.clone();
        let inverter_cell = &files[1].1[files[1].1.find("  cell (").unwrap()..files[1].1.len() - 2];
        let at = two[0].1.len() - 2;
        two[0].1.insert_str(at, inverter_cell);
        assert!(merge(TYPICAL, &two).unwrap_err().contains("expected one cell group"));
    }

    // ---- double-edge flop

    const FLOP_ORIGIN: &str = "build/char/typ_1p20V_25C/be_detff_test.csv";

    fn flop_source() -> CellSource {
        let mut source = CellSource::new("be_detff_test");
        source
            .port("Q", Direction::Output)
            .port("CLK", Direction::Input)
            .port("D", Direction::Input)
            .port("VDD", Direction::Power)
            .port("VSS", Direction::Ground)
            .double_edge("Q", "CLK", "D");
        source
    }

    fn flop_edited(edit: impl FnOnce(&mut Vec<String>)) -> Measurements {
        let mut lines = synthetic::flop(TYPICAL, 1.2, 25.0);
        edit(&mut lines);
        measurements::parse(&text(&lines), FLOP_ORIGIN).unwrap()
    }

    fn flop_text() -> String {
        write(&flop_source(), 50.8032, &flop_edited(|_| {})).unwrap()
    }

    fn timing_of<'a>(pin: &'a Group, timing_type: &str) -> &'a Group {
        let found: Vec<&Group> = pin
            .iter_subgroups_of_type("timing")
            .filter(|t| t.simple_attribute("timing_type") == Some(&Value::Expression(timing_type.to_string())))
            .collect();
        assert_eq!(found.len(), 1, "{} {timing_type}", pin.name);
        found[0]
    }

    /// Values of a table of one index, or of two as rows.
    fn rows_of(group: &Group, name: &str, index: &[&[f64]]) -> Vec<Vec<f64>> {
        let table = group.iter_subgroups_of_type(name).next().unwrap_or_else(|| panic!("no {name}"));
        for (k, values) in index.iter().enumerate() {
            assert_eq!(table.complex_attribute(&format!("index_{}", k + 1)).unwrap()[0].float_group(), *values, "{name}");
        }
        assert!(table.complex_attribute(&format!("index_{}", index.len() + 1)).is_none(), "{name}");
        table.complex_attribute("values").unwrap().iter().map(Value::float_group).collect()
    }

    #[test]
    fn flop_tables_read_back_as_measured() {
        let library = read_back(&flop_text());
        let cell = library.get_cell("be_detff_test").unwrap();
        assert_eq!(cell.iter_pins().map(|p| p.name.as_str()).collect::<Vec<_>>(), ["Q", "CLK", "D"]);

        // both clock edges' tables, and their mean energy
        let q = cell.get_pin("Q").unwrap();
        assert_eq!(string(q, "state_function"), "IQ");
        assert!(q.simple_attribute("function").is_none());
        assert_eq!(string(q, "internal_node"), "IQ");
        for (k, edge) in ["rising_edge", "falling_edge"].into_iter().enumerate() {
            let timing = timing_of(q, edge);
            assert_eq!(string(timing, "related_pin"), "CLK");
            assert_eq!(timing.simple_attribute("timing_sense"), Some(&Value::Expression("non_unate".to_string())));
            for quantity in [Quantity::CellRise, Quantity::RiseTransition, Quantity::CellFall, Quantity::FallTransition] {
                let values = rows_of(timing, quantity.name(), &[&SLEWS, &LOADS]);
                for (i, row) in values.iter().enumerate() {
                    for (j, value) in row.iter().enumerate() {
                        assert!(close(*value, synthetic::value(quantity, k, i, j)), "{edge} {quantity:?} [{i}][{j}]");
                    }
                }
            }
        }
        let powers: Vec<&Group> = q.iter_subgroups_of_type("internal_power").collect();
        assert_eq!(powers.len(), 1);
        assert_eq!(string(powers[0], "related_pin"), "CLK");
        for (name, quantity) in [("rise_power", Quantity::RiseEnergy), ("fall_power", Quantity::FallEnergy)] {
            let values = rows_of(powers[0], name, &[&SLEWS, &LOADS]);
            for (i, row) in values.iter().enumerate() {
                for (j, value) in row.iter().enumerate() {
                    let mean = (synthetic::value(quantity, 0, i, j) + synthetic::value(quantity, 1, i, j)) / 2.0;
                    assert!(close(*value, mean), "{name} [{i}][{j}]: {value} against {mean}");
                }
            }
        }

        // setup and hold of both data edges at both clock edges
        let d = cell.get_pin("D").unwrap();
        assert_eq!(d.iter_subgroups_of_type("timing").count(), 4);
        for (clock, edge) in ["rising", "falling"].into_iter().enumerate() {
            for check in Check::ALL {
                let timing = timing_of(d, &format!("{}_{edge}", check.name()));
                assert_eq!(string(timing, "related_pin"), "CLK");
                for (data, name) in ["rise_constraint", "fall_constraint"].into_iter().enumerate() {
                    let values = rows_of(timing, name, &[&CONSTRAINT_SLEWS, &CONSTRAINT_SLEWS]);
                    for (i, row) in values.iter().enumerate() {
                        for (j, value) in row.iter().enumerate() {
                            let expected = synthetic::constraint(check, clock, data, i, j);
                            assert!(close(*value, expected), "{check:?} {edge} {name} [{i}][{j}]: {value} against {expected}");
                        }
                    }
                }
            }
        }

        // the clock: pulse widths and the energy of edges that leave Q
        let clk = cell.get_pin("CLK").unwrap();
        assert_eq!(clk.simple_attribute("clock"), Some(&Value::Bool(true)));
        let width = timing_of(clk, "min_pulse_width");
        assert_eq!(string(width, "related_pin"), "CLK");
        for (phase, name) in ["rise_constraint", "fall_constraint"].into_iter().enumerate() {
            let values = rows_of(width, name, &[&CONSTRAINT_SLEWS]);
            assert_eq!(values.len(), 1);
            for (k, value) in values[0].iter().enumerate() {
                assert!(close(*value, synthetic::pulse_width(phase, k)), "{name} [{k}]: {value}");
            }
        }
        let energies: Vec<&Group> = clk.iter_subgroups_of_type("internal_power").collect();
        assert_eq!(energies.len(), 2);
        for (level, when) in ["!D&!Q", "D&Q"].into_iter().enumerate() {
            assert_eq!(string(energies[level], "when"), when);
            for (edge, name) in ["rise_power", "fall_power"].into_iter().enumerate() {
                let values = rows_of(energies[level], name, &[&SLEWS]);
                let expected: Vec<f64> = (0..5).map(|k| synthetic::clock_energy(edge, level, k)).collect();
                assert_eq!(values.len(), 1);
                assert!(values[0].iter().zip(&expected).all(|(v, e)| close(*v, *e)), "{when} {name}: {values:?}");
            }
        }

        // capacitance and leakage of every state of CLK, D and Q
        for (p, name) in ["CLK", "D"].into_iter().enumerate() {
            let pin = cell.get_pin(name).unwrap();
            assert!(close(float(pin, "rise_capacitance"), synthetic::capacitance(p, false)), "{name}");
            assert!(close(float(pin, "fall_capacitance"), synthetic::capacitance(p, true)), "{name}");
        }
        let leakages: Vec<&Group> = cell.iter_subgroups_of_type("leakage_power").collect();
        assert_eq!(leakages.len(), 8);
        assert_eq!(string(leakages[6], "when"), "CLK&D&!Q");
        assert_eq!(float(leakages[6], "value"), 360.0);
        assert_eq!(float(cell, "cell_leakage_power"), 335.0);
    }

    #[test]
    fn flop_is_dont_use_and_both_clock_edges_load_the_data() {
        let text = flop_text();
        let cell = read_back(&text).get_cell("be_detff_test").unwrap().clone();
        assert_eq!(cell.simple_attribute("dont_use"), Some(&Value::Bool(true)));
        assert_eq!(STORAGE, Storage::Statetable);
        let table = "      table : \"R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N\";\n";
        assert!(text.contains(&format!("    statetable (\"CLK D\", \"IQ\") {{\n{table}    }}\n")), "{text}");
        assert!(!text.contains(" ff ("));
    }

    #[test]
    fn the_other_storage_is_an_ff_clocked_on_both_edges() {
        let flop = double_edge(&flop_source()).unwrap().unwrap();
        assert_eq!(
            storage(&flop, Storage::ClockedOnAlso),
            "    ff (IQ, IQN) {\n      clocked_on : \"CLK\";\n      clocked_on_also : \"!CLK\";\n      next_state : \"D\";\n    }\n"
        );
    }

    #[test]
    fn flop_templates_follow_the_kit() {
        let kit_path = std::path::Path::new(&std::env::var_os("PDK_ROOT").expect("PDK_ROOT"))
            .join(tech::KIT_NAME)
            .join(format!("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{TYPICAL}.lib"));
        let kit_text = std::fs::read_to_string(&kit_path).unwrap();
        let ours = read_back(&format!("library (x) {{\n{}}}\n", flop_templates()));
        for (name, kit_name, index) in [
            (CONSTRAINT_TEMPLATE,  "CONSTRAINT_4x4",       &CONSTRAINT_SLEWS[..]),
            (PULSE_TEMPLATE,       "mpw_CONSTRAINT_4x4",   &CONSTRAINT_SLEWS[..]),
            (CLOCK_POWER_TEMPLATE, "passive_POWER_7x1ds1", &SLEWS[..]),
        ] {
            assert!(!kit_text.contains(&format!("({name})")), "the kit has a {name}");
            let start = kit_text.find(&format!("({kit_name}) {{")).unwrap();
            let kit_group = read_back(&format!("library (k) {{\n  lu_table_template {}}}\n", &kit_text[start..start + kit_text[start..].find("  }").unwrap() + 4]));
            let kit_group = kit_group.iter_subgroups().next().unwrap();
            let group = ours.iter_subgroups().find(|g| g.name == name).unwrap();
            for variable in ["variable_1", "variable_2"] {
                assert_eq!(group.simple_attribute(variable), kit_group.simple_attribute(variable), "{name} {variable}");
            }
            let own = group.complex_attribute("index_1").unwrap()[0].float_group();
            let kit_values = kit_group.complex_attribute("index_1").unwrap()[0].float_group();
            assert_eq!(own, index);
            assert!(own.iter().all(|v| kit_values.contains(v)), "{name}: {own:?} against {kit_values:?}");
            assert_eq!((own.first(), own.last()), (kit_values.first(), kit_values.last()), "{name}");
        }
    }

    #[test]
    fn flop_without_each_figure_or_with_foreign_ones_fails() {
        let refused_flop = |edit: &dyn Fn(&mut Vec<String>), words: &str| {
            let error = write(&flop_source(), 50.8032, &flop_edited(edit)).unwrap_err();
            assert!(error.contains(words), "{words}: {error}");
        };
        refused_flop(&|lines| lines.retain(|l| !l.contains(",Q,CLK,,falling_edge,")), "no falling_edge arc CLK -> Q");
        refused_flop(&|lines| lines.retain(|l| !l.starts_with("hold_") || !l.contains(",rising_edge,")), "no hold_rising of D to CLK");
        refused_flop(&|lines| lines.retain(|l| !l.starts_with("min_pulse_width_")), "no pulse width of CLK");
        refused_flop(&|lines| lines.retain(|l| !l.starts_with("input_energy_")), "no clock energy of CLK");
        refused_flop(&|lines| lines.retain(|l| !l.starts_with("capacitance_") || !l.contains(",D,")), "no capacitance of input D");
        refused_flop(&|lines| lines.retain(|l| !l.starts_with("leakage,,,CLK&D&Q,")), "no leakage of state CLK&D&Q");
        // copies of whole tables under other pins
        let copied = |lines: &mut Vec<String>, keep: &dyn Fn(&str) -> bool, from: &str, to: &str| {
            let copies: Vec<String> = lines.iter().filter(|l| keep(l)).map(|l| l.replacen(from, to, 1)).collect();
            assert!(!copies.is_empty());
            lines.extend(copies);
        };
        refused_flop(
            &|lines| copied(lines, &|l| l.contains(",Q,CLK,,rising_edge,"), ",Q,CLK,", ",Q,D,"),
            "arc D -> Q (rising_edge): be_detff_test has only the arcs of CLK's edges to Q",
        );
        refused_flop(
            &|lines| copied(lines, &|l| l.starts_with("setup_") && l.contains(",D,CLK,,rising_edge,"), ",D,CLK,", ",CLK,D,"),
            "setup_rising of CLK to D, which be_detff_test does not have",
        );
        refused_flop(&|lines| copied(lines, &|l| l.starts_with("min_pulse_width_"), ",CLK,", ",D,"), "pulse width of D, which is not the clock");
        refused_flop(&|lines| copied(lines, &|l| l.starts_with("capacitance_") && l.contains(",CLK,"), ",CLK,", ",Q,"), "capacitance of Q, which is not an input");
        refused_flop(&|lines| {
            for line in lines.iter_mut().filter(|l| l.starts_with("input_energy_") && l.contains(",D&Q,")) {
                *line = line.replace(",D&Q,", ",CLK&Q,");
            }
        }, "clock energy state 'CLK&Q' names CLK");
    }

    #[test]
    fn merge_adds_the_flop_templates_once_after_the_header() {
        let flop_file = ("be_detff_test.lib".to_string(), flop_text());
        let mut files = files();
        files.insert(1, flop_file.clone());
        let merged = merge(TYPICAL, &files).unwrap();
        assert_eq!(merged.matches(&format!("lu_table_template ({CONSTRAINT_TEMPLATE})")).count(), 1);
        let library = read_back(&merged);
        assert_eq!(library.iter_cells().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["be_xor3_test", "be_detff_test", "be_inv_test"]);
        assert_eq!(library.get_cell("be_detff_test"), read_back(&flop_file.1).get_cell("be_detff_test"));
        assert!(merged.find(&flop_templates()).unwrap() < merged.find("  cell (").unwrap());

        // a library without a flop leaves them out
        let plain = merge(TYPICAL, &self::files()).unwrap();
        assert!(!plain.contains(CONSTRAINT_TEMPLATE));

        // a flop's file whose header differs otherwise is still refused
        let mut other = vec![files[0].clone(), flop_file];
        other[1].1 = other[1].1.replace("nom_voltage : 1.2;", "nom_voltage : 1.3;");
        assert_eq!(merge(TYPICAL, &other).unwrap_err(), "be_detff_test.lib: the library header differs from that of be_xor3_test.lib");
    }
}
