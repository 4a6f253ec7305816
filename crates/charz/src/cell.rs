// ============================================================================
// cell.rs : a cell's pins, arcs and extracted netlist
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};

use layout::{CellSource, Direction};

use crate::arcs::{self, Arc};
use crate::flop::Flop;

/// Configuration whose extraction writes build/extracted/CELL.spice.
pub const EXTRACT_CONFIGURATION: &str = "signoff/central.toml";

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub power: String,
    pub ground: String,
    pub arcs: Vec<Arc>,
    /// a double-edge flop, whose cell has no combinational arc
    pub flop: Option<Flop>,
    /// netlist as named for the record
    pub netlist: PathBuf,
    /// the same, absolute for ngspice
    pub include: PathBuf,
    /// .subckt port order
    pub ports: Vec<String>,
}

impl Cell {
    pub fn plan(source: &CellSource, netlist: &Path) -> Result<Cell, String> {
        let names = |direction| -> Vec<String> {
            source.ports.iter().filter(|p| p.direction == direction).map(|p| p.name.clone()).collect()
        };
        let inputs = names(Direction::Input);
        let outputs = names(Direction::Output);
        let (power, ground) = match (names(Direction::Power).as_slice(), names(Direction::Ground).as_slice()) {
            ([power], [ground]) => (power.clone(), ground.clone()),
            _ => return Err("needs exactly one power and one ground port".to_string()),
        };
        let arcs = arcs::arcs(source, &inputs, &outputs)?;
        let flop = match views::verilog::double_edge(source)? {
            Some(flop) => Some(Flop::plan(flop, &inputs)?),
            None => None,
        };
        if arcs.is_empty() && flop.is_none() {
            return Err("has no combinational function or flop to characterise".to_string());
        }

        let text = fs::read_to_string(netlist).map_err(|e| {
            format!(
                "{}: {e}; `signoff extract {EXTRACT_CONFIGURATION} {}` writes the extracted netlist",
                netlist.display(),
                source.name
            )
        })?;
        let ports = subckt_ports(&text, &source.name).map_err(|e| format!("{}: {e}", netlist.display()))?;
        for port in &source.ports {
            if !ports.iter().any(|p| p.eq_ignore_ascii_case(&port.name)) {
                return Err(format!("{}: the subcircuit has no port {}", netlist.display(), port.name));
            }
        }
        if let Some(extra) = ports.iter().find(|p| !source.ports.iter().any(|q| q.name.eq_ignore_ascii_case(p))) {
            return Err(format!("{}: port {extra} is not a port of the cell source", netlist.display()));
        }
        let include = fs::canonicalize(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;

        Ok(Cell {
            name: source.name.clone(),
            inputs,
            outputs,
            power,
            ground,
            arcs,
            flop,
            netlist: netlist.to_path_buf(),
            include,
            ports,
        })
    }
}

/// A combinational cell for the tests, outputs first in port order.
#[cfg(test)]
pub(crate) fn test_cell(name: &str, functions: &[(&str, &str)], inputs: &[&str]) -> Cell {
    let mut source = CellSource::new(name);
    for (output, _) in functions {
        source.port(output, Direction::Output);
    }
    for input in inputs {
        source.port(input, Direction::Input);
    }
    source.port("VDD", Direction::Power).port("VSS", Direction::Ground);
    for (output, function) in functions {
        source.function(output, function);
    }
    let inputs: Vec<String> = inputs.iter().map(|s| s.to_string()).collect();
    let outputs: Vec<String> = functions.iter().map(|(o, _)| o.to_string()).collect();
    let mut ports = outputs.clone();
    ports.extend(inputs.iter().cloned());
    ports.extend(["VDD".to_string(), "VSS".to_string()]);
    Cell {
        name: name.to_string(),
        arcs: arcs::arcs(&source, &inputs, &outputs).unwrap(),
        flop: None,
        inputs,
        outputs,
        power: "VDD".to_string(),
        ground: "VSS".to_string(),
        netlist: PathBuf::from(format!("build/extracted/{name}.spice")),
        include: PathBuf::from(format!("{name}.spice")),
        ports,
    }
}

/// Ports of `.subckt NAME ...`, continuation lines included.
pub fn subckt_ports(text: &str, name: &str) -> Result<Vec<String>, String> {
    let mut lines = text.lines().map(str::trim);
    while let Some(line) = lines.next() {
        let mut words = line.split_whitespace();
        let is_subckt = words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt"));
        if !is_subckt || !words.next().is_some_and(|w| w.eq_ignore_ascii_case(name)) {
            continue;
        }
        let mut ports: Vec<String> = words.map(str::to_string).collect();
        for next in lines.by_ref() {
            let Some(rest) = next.strip_prefix('+') else { break };
            ports.extend(rest.split_whitespace().map(str::to_string));
        }
        if let Some(parameter) = ports.iter().find(|p| p.contains('=')) {
            return Err(format!(".subckt {name} has a parameter {parameter}"));
        }
        return Ok(ports);
    }
    Err(format!("no .subckt {name}"))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_ports_across_continuation_lines() {
        let text = "* title\n.SUBCKT other Z\n.ends\n.subckt be_xor3_1 X A\n+ B C\n+ VDD VSS\nM1 a b c d m\n.ends\n";
        assert_eq!(subckt_ports(text, "be_xor3_1").unwrap(), ["X", "A", "B", "C", "VDD", "VSS"]);
        assert_eq!(subckt_ports(text, "OTHER").unwrap(), ["Z"]);
    }

    #[test]
    fn missing_or_parameterised_subckt_fails() {
        assert!(subckt_ports("* nothing\n", "be_xor3_1").unwrap_err().contains("no .subckt be_xor3_1"));
        assert!(subckt_ports(".subckt be_xor3_1\n", "be_xor3").is_err());
        let error = subckt_ports(".subckt c X A w=1u\n", "c").unwrap_err();
        assert!(error.contains("parameter w=1u"), "{error}");
    }

    #[test]
    fn missing_netlist_names_the_file_and_its_maker() {
        let source = cells_fixture();
        let error = Cell::plan(&source, Path::new("build/extracted/absent_cell.spice")).unwrap_err();
        assert!(error.starts_with("build/extracted/absent_cell.spice:"), "{error}");
        assert!(error.contains("signoff extract signoff/central.toml absent_cell"), "{error}");
    }

    fn cells_fixture() -> CellSource {
        let mut source = CellSource::new("absent_cell");
        source
            .port("X", Direction::Output)
            .port("A", Direction::Input)
            .port("VDD", Direction::Power)
            .port("VSS", Direction::Ground)
            .function("X", "A");
        source
    }
}
