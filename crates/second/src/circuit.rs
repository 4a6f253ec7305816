// ============================================================================
// circuit.rs : test circuits on the extracted netlists
// ============================================================================

use std::path::Path;

use crate::session::Setup;

/// Ports of the cell's .subckt line in the netlist, which must be the
/// expected ones in some order.
pub fn ports(netlist: &Path, cell: &str, expected: &[&str]) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("netlist {}: {e}", netlist.display()))?;
    let mut found = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            found.push(words[2..].iter().map(|w| w.to_string()).collect::<Vec<String>>());
        }
    }
    let ports = match found.len() {
        1 => found.remove(0),
        0 => return Err(format!("netlist {}: no .subckt {cell}", netlist.display())),
        n => return Err(format!("netlist {}: {n} .subckt {cell} lines", netlist.display())),
    };
    let mut sorted_found = ports.clone();
    sorted_found.sort();
    let mut sorted_expected: Vec<String> = expected.iter().map(|p| p.to_string()).collect();
    sorted_expected.sort();
    if sorted_found != sorted_expected {
        return Err(format!("netlist {}: {cell} has ports {}, not {}", netlist.display(), ports.join(" "), expected.join(" ")));
    }
    if !text.lines().any(|line| line.trim_start().to_lowercase().starts_with(".ends")) {
        return Err(format!("netlist {}: no .ends", netlist.display()));
    }
    Ok(ports)
}

/// Source of an input pin.
pub fn source(pin: &str) -> String {
    format!("v{}", pin.to_lowercase())
}

/// Deck of the cell with a supply, a pwl source on each input (all at 0 V
/// until altered) and a load (fF) on each output.
pub fn deck(setup: &Setup, title: &str, netlist: &Path, cell: &str, inputs: &[&str], loads: &[(&str, f64)]) -> Result<String, String> {
    let mut expected: Vec<&str> = inputs.to_vec();
    expected.extend(loads.iter().map(|(pin, _)| *pin));
    expected.extend(["VDD", "VSS"]);
    let ports = ports(netlist, cell, &expected)?;
    let name = netlist.file_name().and_then(|n| n.to_str()).ok_or_else(|| format!("{}: no file name", netlist.display()))?;

    let mut text = setup.preamble(title);
    text += &format!(".include {name}\n");
    text += &format!("xdut {} {cell}\n", ports.join(" "));
    text += &format!("vvdd VDD 0 {}\nvvss VSS 0 0\n", setup.corner.vdd);
    for pin in inputs {
        text += &format!("{} {pin} 0 pwl(0 0 1n 0)\n", source(pin));
    }
    for (pin, load) in loads {
        text += &format!("cload_{} {pin} 0 {load}f\n", pin.to_lowercase());
    }
    text += ".end\n";
    Ok(text)
}
