// ============================================================================
// liberty.rs : figures read from the merged Liberty
// ============================================================================

use std::path::Path;

use liberty_parser::liberty::{Attribute, Group};
use liberty_parser::Value;

use crate::when::{self, State};

/// Index values are matched to this much (ns or pF).
const INDEX_MATCH: f64 = 1e-9;

/// Units that the figures below assume, as the library states them.
const UNITS: [(&str, &str); 4] =
    [("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1uA"), ("leakage_power_unit", "1pW")];

/// One library of a Liberty file.
#[derive(Debug)]
pub struct Library {
    root: Group,
    origin: String,
}

/// Input capacitance of a pin (pF), with its ranges where it has them.
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitance {
    pub rise: f64,
    pub fall: f64,
    pub rise_range: Option<(f64, f64)>,
    pub fall_range: Option<(f64, f64)>,
}

impl Library {
    pub fn read(path: &Path) -> Result<Library, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        Library::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<Library, String> {
        let libraries = liberty_parser::parse_lib(text).map_err(|e| {
            let message = format!("{e}");
            let short: String = message.chars().take(300).collect();
            format!("{origin}: not read as Liberty: {short}")
        })?;
        let mut libraries = libraries.0;
        if libraries.len() != 1 {
            return Err(format!("{origin}: {} libraries, not one", libraries.len()));
        }
        let root = libraries.remove(0);
        if root.type_ != "library" {
            return Err(format!("{origin}: top group is {}, not library", root.type_));
        }
        let library = Library { root, origin: origin.to_string() };
        library.check_units()?;
        Ok(library)
    }

    // units
    fn check_units(&self) -> Result<(), String> {
        for (name, expected) in UNITS {
            let found = text(one_simple(&self.root, name, &self.origin)?);
            if found != expected {
                return Err(format!("{}: {name} is {found}, not {expected}", self.origin));
            }
        }
        let load = self
            .root
            .complex_attribute("capacitive_load_unit")
            .ok_or_else(|| format!("{}: no capacitive_load_unit", self.origin))?;
        let words: Vec<String> = load.iter().map(text).collect();
        if words.len() != 2 || number(&load[0]) != Some(1.0) || !words[1].eq_ignore_ascii_case("pf") {
            return Err(format!("{}: capacitive_load_unit is ({}), not (1,pf)", self.origin, words.join(",")));
        }
        Ok(())
    }

    /// nom_voltage and nom_temperature of the library.
    pub fn nominal(&self) -> Result<(f64, f64), String> {
        let voltage = float(one_simple(&self.root, "nom_voltage", &self.origin)?, "nom_voltage", &self.origin)?;
        let temperature =
            float(one_simple(&self.root, "nom_temperature", &self.origin)?, "nom_temperature", &self.origin)?;
        Ok((voltage, temperature))
    }

    fn cell(&self, name: &str) -> Result<&Group, String> {
        let cells: Vec<&Group> = self.root.subgroups.iter().filter(|g| g.type_ == "cell" && unquote(&g.name) == name).collect();
        match cells.len() {
            1 => Ok(cells[0]),
            0 => Err(format!("{}: no cell {name}", self.origin)),
            n => Err(format!("{}: cell {name} appears {n} times", self.origin)),
        }
    }

    fn pin<'a>(&'a self, cell: &str, pin: &str) -> Result<&'a Group, String> {
        let group = self.cell(cell)?;
        let pins: Vec<&Group> = group.subgroups.iter().filter(|g| g.type_ == "pin" && unquote(&g.name) == pin).collect();
        match pins.len() {
            1 => Ok(pins[0]),
            0 => Err(format!("{}: no pin {pin} in {cell}", self.origin)),
            n => Err(format!("{}: pin {pin} appears {n} times in {cell}", self.origin)),
        }
    }

    /// A setup, hold or pulse-width table of the pin at the given slews (ns).
    /// Setup and hold tables are read at (slew, slew), a pulse width table
    /// at its one index.
    pub fn constraint(&self, cell: &str, pin: &str, timing_type: &str, table: &str, slew: f64) -> Result<f64, String> {
        let group = self.pin(cell, pin)?;
        let where_ = format!("{}: {timing_type} on pin {pin} of {cell}", self.origin);
        let timings: Vec<&Group> = group
            .iter_subgroups_of_type("timing")
            .filter(|t| t.simple_attribute("timing_type").map(text).as_deref() == Some(timing_type))
            .collect();
        let timing = match timings.len() {
            1 => timings[0],
            0 => return Err(format!("{where_}: no such timing group")),
            n => return Err(format!("{where_}: {n} timing groups")),
        };
        let related = text(one_simple(timing, "related_pin", &where_)?);
        if related != "CLK" {
            return Err(format!("{where_}: related to {related}, not CLK"));
        }
        let lookup = one_table(timing, table, &where_)?;
        let second = if timing_type == "min_pulse_width" { None } else { Some(slew) };
        lookup.at(slew, second, &format!("{where_}: {table}"))
    }

    /// leakage_power (pW) of the one group whose when holds in the state.
    pub fn leakage(&self, cell: &str, state: &State) -> Result<f64, String> {
        let group = self.cell(cell)?;
        let where_ = format!("{}: leakage_power of {cell}", self.origin);
        let mut found = Vec::new();
        for leakage in group.iter_subgroups_of_type("leakage_power") {
            let Some(condition) = leakage.simple_attribute("when") else { continue };
            if when::holds(&text(condition), state).map_err(|e| format!("{where_}: {e}"))? {
                found.push(leakage);
            }
        }
        match found.len() {
            1 => float(one_simple(found[0], "value", &where_)?, "value", &where_),
            0 => Err(format!("{where_}: no group's when holds in {}", shown(state))),
            n => Err(format!("{where_}: {n} groups' when hold in {}", shown(state))),
        }
    }

    /// Energy entry (pJ) of an internal_power table on the pin: the one group
    /// with this related pin (or none given, for an input's own power) that
    /// holds the table and whose when holds in the state. A group with no
    /// when holds in every state. The table is read at the slew and, for a
    /// two-index table, the load.
    pub fn internal_energy(
        &self,
        cell: &str,
        pin: &str,
        related: Option<&str>,
        table: &str,
        state: &State,
        slew: f64,
        load: Option<f64>,
    ) -> Result<f64, String> {
        let group = self.pin(cell, pin)?;
        let towards = related.map(|r| format!(" related to {r}")).unwrap_or_default();
        let where_ = format!("{}: {table} of pin {pin} of {cell}{towards}", self.origin);
        let mut found = Vec::new();
        for power in group.iter_subgroups_of_type("internal_power") {
            let group_related = match power.simple_attribute("related_pin") {
                Some(value) => Some(text(value)),
                None => None,
            };
            let wanted = match (related, group_related.as_deref()) {
                (Some(r), Some(g)) => r == g,
                (None, None) => true,
                (None, Some(g)) => g == pin,
                (Some(_), None) => false,
            };
            if !wanted || power.iter_subgroups_of_type(table).next().is_none() {
                continue;
            }
            let holds = match power.simple_attribute("when") {
                Some(condition) => when::holds(&text(condition), state).map_err(|e| format!("{where_}: {e}"))?,
                None => true,
            };
            if holds {
                found.push(power);
            }
        }
        let power = match found.len() {
            1 => found[0],
            0 => return Err(format!("{where_}: no group's when holds in {}", shown(state))),
            n => return Err(format!("{where_}: {n} groups' when hold in {}", shown(state))),
        };
        one_table(power, table, &where_)?.at(slew, load, &where_)
    }

    /// Capacitances (pF) of an input pin.
    pub fn capacitance(&self, cell: &str, pin: &str) -> Result<Capacitance, String> {
        let group = self.pin(cell, pin)?;
        let where_ = format!("{}: pin {pin} of {cell}", self.origin);
        let value = |name: &str| float(one_simple(group, name, &where_)?, name, &where_);
        let range = |name: &str| -> Result<Option<(f64, f64)>, String> {
            let Some(values) = group.attributes.get(name) else { return Ok(None) };
            let values = match values.as_slice() {
                [Attribute::Complex(values)] => values,
                _ => return Err(format!("{where_}: {name} is not one complex attribute")),
            };
            let numbers: Option<Vec<f64>> = values.iter().map(number).collect();
            match numbers.as_deref() {
                Some([low, high]) if low <= high => Ok(Some((*low, *high))),
                _ => Err(format!("{where_}: {name} is not (least, greatest)")),
            }
        };
        Ok(Capacitance {
            rise: value("rise_capacitance")?,
            fall: value("fall_capacitance")?,
            rise_range: range("rise_capacitance_range")?,
            fall_range: range("fall_capacitance_range")?,
        })
    }
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------

struct Table {
    first: Vec<f64>,
    second: Option<Vec<f64>>,
    values: Vec<Vec<f64>>,
}

impl Table {
    fn at(&self, first: f64, second: Option<f64>, where_: &str) -> Result<f64, String> {
        let row = position(&self.first, first).ok_or_else(|| format!("{where_}: index_1 holds no {first}"))?;
        let column = match (&self.second, second) {
            (Some(index), Some(value)) => {
                position(index, value).ok_or_else(|| format!("{where_}: index_2 holds no {value}"))?
            }
            (None, None) => 0,
            (Some(_), None) => return Err(format!("{where_}: a two-index table where one index was expected")),
            (None, Some(_)) => return Err(format!("{where_}: a one-index table where two were expected")),
        };
        let width = self.second.as_ref().map_or(self.first.len(), Vec::len);
        let rows = if self.second.is_some() { self.first.len() } else { 1 };
        if self.values.len() != rows || self.values.iter().any(|r| r.len() != width) {
            return Err(format!("{where_}: values are not {rows} rows of {width}"));
        }
        let (row, column) = if self.second.is_some() { (row, column) } else { (0, row) };
        Ok(self.values[row][column])
    }
}

fn position(index: &[f64], value: f64) -> Option<usize> {
    index.iter().position(|x| (x - value).abs() <= INDEX_MATCH)
}

fn one_table(group: &Group, name: &str, where_: &str) -> Result<Table, String> {
    let tables: Vec<&Group> = group.iter_subgroups_of_type(name).collect();
    let table = match tables.len() {
        1 => tables[0],
        0 => return Err(format!("{where_}: no {name}")),
        n => return Err(format!("{where_}: {name} appears {n} times")),
    };
    let groups = |attribute: &str| -> Result<Option<Vec<Vec<f64>>>, String> {
        match table.attributes.get(attribute).map(Vec::as_slice) {
            None => Ok(None),
            Some([Attribute::Complex(values)]) => values
                .iter()
                .map(|v| match v {
                    Value::FloatGroup(numbers) => Ok(numbers.clone()),
                    Value::Float(number) => Ok(vec![*number]),
                    other => Err(format!("{where_}: {name} {attribute} holds {other}")),
                })
                .collect::<Result<Vec<_>, _>>()
                .map(Some),
            Some(_) => Err(format!("{where_}: {name} has {attribute} more than once")),
        }
    };
    let single = |attribute: &str| -> Result<Option<Vec<f64>>, String> {
        match groups(attribute)? {
            None => Ok(None),
            Some(mut rows) if rows.len() == 1 => Ok(Some(rows.remove(0))),
            Some(_) => Err(format!("{where_}: {name} {attribute} is not one list")),
        }
    };
    let first = single("index_1")?.ok_or_else(|| format!("{where_}: {name} has no index_1"))?;
    let second = single("index_2")?;
    let values = groups("values")?.ok_or_else(|| format!("{where_}: {name} has no values"))?;
    Ok(Table { first, second, values })
}

// ----------------------------------------------------------------------------
// Attributes
// ----------------------------------------------------------------------------

fn one_simple<'a>(group: &'a Group, name: &str, where_: &str) -> Result<&'a Value, String> {
    match group.attributes.get(name).map(Vec::as_slice) {
        Some([Attribute::Simple(value)]) => Ok(value),
        Some([]) | None => Err(format!("{where_}: no {name}")),
        Some(_) => Err(format!("{where_}: {name} is not one simple attribute")),
    }
}

fn text(value: &Value) -> String {
    match value {
        Value::String(s) | Value::Expression(s) => unquote(s).to_string(),
        other => unquote(&other.to_string()).to_string(),
    }
}

fn number(value: &Value) -> Option<f64> {
    match value {
        Value::Float(x) => Some(*x),
        Value::String(s) | Value::Expression(s) => s.trim().parse().ok(),
        _ => None,
    }
}

fn float(value: &Value, name: &str, where_: &str) -> Result<f64, String> {
    number(value).filter(|x| x.is_finite()).ok_or_else(|| format!("{where_}: {name} {value} is not a number"))
}

fn unquote(name: &str) -> &str {
    name.trim().trim_matches('"')
}

fn shown(state: &State) -> String {
    let pins: Vec<String> = state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
    pins.join(" ")
}
