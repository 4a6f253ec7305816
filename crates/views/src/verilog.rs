// ============================================================================
// verilog.rs : Verilog model from the cell's functions
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use layout::expr::{self, Expr};
use layout::{CellSource, Direction, Function};

use crate::liberty;
use crate::measurements::{Arc, Measurements, Quantity, LOADS, SLEWS};
use crate::{generated, save_error, write_atomic, GENERATED};

/// Index of the table point that gives the specify delays: slew 0.0966 ns,
/// load 0.0234 pF.
pub const SPECIFY_SLEW: usize = 1;
pub const SPECIFY_LOAD: usize = 1;

/// The model is written from the source's functions and never from its
/// transistors, so that comparing it with the netlist tests the netlist.
pub fn write(source: &CellSource) -> Result<String, String> {
    Ok(module(source, &functions(source)?, GENERATED, None))
}

/// The model with a specify block of path delays from the typical corner's
/// measurements.
pub fn write_timed(source: &CellSource, typical: &Measurements) -> Result<String, String> {
    let cell = &source.name;
    if typical.meta.cell != *cell {
        return Err(format!("{}: measurements of cell {}, not {cell}", typical.origin, typical.meta.cell));
    }

    let functions = functions(source)?;
    let arcs = liberty::timing_arcs(source, &functions, typical)?;
    let mut block = format!(
        "    // cell_rise and cell_fall of the {} tables at slew {} ns, load {} pF, as its Liberty carries them\n",
        typical.meta.corner, SLEWS[SPECIFY_SLEW], LOADS[SPECIFY_LOAD]
    );
    block += "    specify\n";
    for arc in arcs {
        let (rise, fall) = specify_delays(arc);
        block += &format!("        ({} => {}) = ({}, {});\n", arc.related, arc.output, liberty::number(rise), liberty::number(fall));
    }
    block += "    endspecify\n";
    Ok(module(source, &functions, &generated("verilog"), Some(&block)))
}

/// Rise and fall delay in ns of a path, at the specify point.
pub fn specify_delays(arc: &Arc) -> (f64, f64) {
    let at = |quantity| arc.table(quantity)[SPECIFY_SLEW][SPECIFY_LOAD];
    (at(Quantity::CellRise), at(Quantity::CellFall))
}

/// Each output's parsed function, checked against the ports.
pub(crate) fn functions(source: &CellSource) -> Result<BTreeMap<String, Expr>, String> {
    let cell = &source.name;
    let ports = source.ordered_ports();
    let outputs = port_names(source, Direction::Output);
    let inputs = port_names(source, Direction::Input);

    let mut functions = BTreeMap::new();
    for function in &source.functions {
        let Function::Comb { output, expr } = function;
        if !outputs.contains(&output.as_str()) {
            return Err(format!("{cell}: function of {output}: {output} is not an output port"));
        }
        let parsed = expr::parse(expr).map_err(|e| format!("{cell}: function of {output}: {e}"))?;
        if let Some(name) = parsed.inputs().into_iter().find(|name| !inputs.contains(&name.as_str())) {
            return Err(format!("{cell}: function of {output} names {name}, which is not an input port"));
        }
        if functions.insert(output.clone(), parsed).is_some() {
            return Err(format!("{cell}: output {output} has more than one function"));
        }
    }
    if let Some(output) = ports.iter().find(|p| p.direction == Direction::Output && !functions.contains_key(&p.name)) {
        return Err(format!("{cell}: output {} has no function", output.name));
    }
    Ok(functions)
}

/// Names of the ports of one direction, in CDL order.
pub(crate) fn port_names(source: &CellSource, direction: Direction) -> Vec<&str> {
    source.ordered_ports().into_iter().filter(|p| p.direction == direction).map(|p| p.name.as_str()).collect()
}

fn module(source: &CellSource, functions: &BTreeMap<String, Expr>, first_line: &str, specify: Option<&str>) -> String {
    let cell = &source.name;
    let outputs = port_names(source, Direction::Output);
    let inputs = port_names(source, Direction::Input);

    let mut signals = outputs.clone();
    signals.extend(&inputs);
    let mut text = format!("// {first_line}\n`timescale 1ns/1ps\n`celldefine\n\n");
    text += &format!("module {cell} ({});\n\n", signals.join(", "));
    for output in &outputs {
        text += &format!("    output {output};\n");
    }
    if !inputs.is_empty() {
        text += &format!("    input {};\n", inputs.join(", "));
    }
    text += "\n";
    for output in &outputs {
        text += &format!("    assign {output} = {};\n", functions[*output].to_verilog());
    }
    if let Some(block) = specify {
        text += "\n";
        text += block;
    }
    text += "\nendmodule\n`endcelldefine\n";
    text
}

pub fn save(path: &Path, source: &CellSource) -> Result<(), String> {
    let text = write(source)?;
    write_atomic(path, text.as_bytes()).map_err(|e| save_error(path, e))
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fixture::{buffer_source, TempDir};
    use crate::measurements::{self, synthetic};

    fn full_adder() -> CellSource {
        let mut source = CellSource::new("be_fa_test");
        source
            .port("CO", Direction::Output)
            .port("S", Direction::Output)
            .port("A", Direction::Input)
            .port("B", Direction::Input)
            .port("CI", Direction::Input)
            .port("VDD", Direction::Power)
            .port("VSS", Direction::Ground)
            .function("S", "A ^ B ^ CI")
            .function("CO", "A & B | CI & (A | B)");
        source
    }

    #[test]
    fn buffer_model() {
        let text = write(&buffer_source()).unwrap();
        let expected = "\
// Generated by bedge draw; do not edit.
`timescale 1ns/1ps
`celldefine

module be_buf_test (X, A);

    output X;
    input A;

    assign X = A;

endmodule
`endcelldefine
";
        assert_eq!(text, expected);
    }

    #[test]
    fn ports_in_cdl_order_without_supplies() {
        let mut source = full_adder();
        source.ports.rotate_left(2);
        let text = write(&source).unwrap();
        assert!(text.contains("module be_fa_test (CO, S, A, B, CI);\n"), "{text}");
        assert!(text.contains("    output CO;\n    output S;\n    input A, B, CI;\n"), "{text}");
        assert!(!text.contains("VDD") && !text.contains("VSS"), "{text}");
    }

    #[test]
    fn assignments_in_output_order_with_full_parentheses() {
        let text = write(&full_adder()).unwrap();
        assert!(text.contains("    assign CO = ((A & B) | (CI & (A | B)));\n    assign S = ((A ^ B) ^ CI);\n"), "{text}");
    }

    #[test]
    fn output_without_function_fails() {
        let mut source = full_adder();
        source.functions.retain(|Function::Comb { output, .. }| output != "CO");
        assert_eq!(write(&source).unwrap_err(), "be_fa_test: output CO has no function");
    }

    #[test]
    fn function_naming_a_non_port_fails() {
        let mut source = buffer_source();
        source.functions = vec![Function::Comb { output: "X".to_string(), expr: "A & net1".to_string() }];
        assert_eq!(write(&source).unwrap_err(), "be_buf_test: function of X names net1, which is not an input port");

        source.functions = vec![Function::Comb { output: "Z".to_string(), expr: "A".to_string() }];
        assert_eq!(write(&source).unwrap_err(), "be_buf_test: function of Z: Z is not an output port");
    }

    #[test]
    fn function_reading_an_output_or_supply_fails() {
        let mut source = full_adder();
        source.functions[1] = Function::Comb { output: "CO".to_string(), expr: "S & A".to_string() };
        let error = write(&source).unwrap_err();
        assert!(error.contains("names S, which is not an input port"), "{error}");

        let mut source = buffer_source();
        source.functions = vec![Function::Comb { output: "X".to_string(), expr: "A & VDD".to_string() }];
        let error = write(&source).unwrap_err();
        assert!(error.contains("names VDD"), "{error}");
    }

    #[test]
    fn second_function_for_one_output_fails() {
        let mut source = buffer_source();
        source.function("X", "!A");
        assert_eq!(write(&source).unwrap_err(), "be_buf_test: output X has more than one function");
    }

    #[test]
    fn garbled_expression_fails_naming_the_cell() {
        let mut source = buffer_source();
        source.functions = vec![Function::Comb { output: "X".to_string(), expr: "A &".to_string() }];
        let error = write(&source).unwrap_err();
        assert!(error.starts_with("be_buf_test: function of X: column 4:"), "{error}");

        source.functions = vec![Function::Comb { output: "X".to_string(), expr: "(A".to_string() }];
        let error = write(&source).unwrap_err();
        assert!(error.starts_with("be_buf_test: function of X: column 1:"), "{error}");
    }

    #[test]
    fn save_writes_nothing_when_the_model_fails() {
        let dir = TempDir::new("verilog");
        let path = dir.path().join("be_fa_test.v");
        save(&path, &full_adder()).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), write(&full_adder()).unwrap());

        let mut broken = full_adder();
        broken.functions.clear();
        let other = dir.path().join("broken.v");
        assert!(save(&other, &broken).is_err());
        assert!(!other.exists());
    }

    // ---- specify block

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

    fn typical(edit: impl FnOnce(&mut Vec<String>)) -> Measurements {
        let mut lines = synthetic::xor3("typ_1p20V_25C", 1.2, 25.0);
        edit(&mut lines);
        measurements::parse(&synthetic::text(&lines), "be_xor3_test.csv").unwrap()
    }

    /// The synthetic tables at slew 0.0966 ns and load 0.0234 pF give arc k
    /// cell_rise = 0.0312 (1 + k/8) + 0.41 x 0.0966 + 2.3 x 0.0234 ns and
    /// cell_fall = 0.0268 (1 + k/8) + 0.37 x 0.0966 + 1.9 x 0.0234 ns.
    #[test]
    fn specify_delays_are_the_tables_at_the_stated_point() {
        let text = write_timed(&xor3_source(), &typical(|_| {})).unwrap();
        let block = "\
    // cell_rise and cell_fall of the typ_1p20V_25C tables at slew 0.0966 ns, load 0.0234 pF, as its Liberty carries them
    specify
        (A => X) = (0.124626, 0.107002);
        (B => X) = (0.128526, 0.110352);
        (C => X) = (0.132426, 0.113702);
    endspecify

endmodule
`endcelldefine
";
        assert!(text.ends_with(block), "{text}");
    }

    #[test]
    fn timed_model_is_the_functional_one_with_its_own_first_line() {
        let timed = write_timed(&xor3_source(), &typical(|_| {})).unwrap();
        let plain = write(&xor3_source()).unwrap();
        assert!(timed.starts_with("// Generated by bedge verilog; do not edit.\n"));

        let start = timed.find("\n    // cell_rise").unwrap();
        let end = timed.find("    endspecify\n").unwrap() + "    endspecify\n".len();
        let stripped = format!("{}{}", &timed[..start], &timed[end..]);
        assert_eq!(stripped.replacen("bedge verilog", "bedge draw", 1), plain);
    }

    #[test]
    fn specify_follows_the_table_point_by_point() {
        let measured = typical(|_| {});
        for (k, arc) in measured.arcs.iter().enumerate() {
            let (rise, fall) = specify_delays(arc);
            assert_eq!(rise, synthetic::value(Quantity::CellRise, k, 1, 1));
            assert_eq!(fall, synthetic::value(Quantity::CellFall, k, 1, 1));
        }
    }

    #[test]
    fn timed_model_of_incomplete_or_foreign_measurements_fails() {
        let measured = typical(|lines| lines.retain(|l| !l.contains(",X,B,")));
        assert_eq!(write_timed(&xor3_source(), &measured).unwrap_err(), "be_xor3_test.csv: no arc B -> X");

        let mut source = xor3_source();
        source.name = "be_xor3_other".to_string();
        let error = write_timed(&source, &typical(|_| {})).unwrap_err();
        assert_eq!(error, "be_xor3_test.csv: measurements of cell be_xor3_test, not be_xor3_other");
    }
}
