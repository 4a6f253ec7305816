// ============================================================================
// verilog.rs : Verilog model from the cell's functions
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use layout::expr::{self, Expr};
use layout::{CellSource, Direction, Function};

use crate::liberty;
use crate::measurements::{Arc, Check, Measurements, Quantity, Sense, CONSTRAINT_SLEWS, LOADS, SLEWS};
use crate::{generated, save_error, write_atomic, GENERATED};

/// Index of the table point that gives the specify delays: slew 0.0966 ns,
/// load 0.0234 pF.
pub const SPECIFY_SLEW: usize = 1;
pub const SPECIFY_LOAD: usize = 1;

/// Index of the constraint point that gives setup and hold: data and clock
/// slew 0.0186 ns, the smallest.
pub const SPECIFY_CONSTRAINT: usize = 0;

/// A double-edge flop: output takes data at both edges of clock.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DoubleEdge {
    pub output: String,
    pub clock: String,
    pub data: String,
}

/// The model is written from the source's functions and never from its
/// transistors, so that comparing it with the netlist tests the netlist.
pub fn write(source: &CellSource) -> Result<String, String> {
    match double_edge(source)? {
        Some(flop) => Ok(flop_module(source, &flop, GENERATED, None)),
        None => Ok(module(source, &functions(source)?, GENERATED, None)),
    }
}

/// The model with a specify block of path delays from the typical corner's
/// measurements.
pub fn write_timed(source: &CellSource, typical: &Measurements) -> Result<String, String> {
    let cell = &source.name;
    if typical.meta.cell != *cell {
        return Err(format!("{}: measurements of cell {}, not {cell}", typical.origin, typical.meta.cell));
    }
    if let Some(flop) = double_edge(source)? {
        let block = flop_specify(&flop, typical)?;
        return Ok(flop_module(source, &flop, &generated("verilog"), Some(&block)));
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
        let (output, expr) = match function {
            Function::Comb { output, expr } => (output, expr),
            Function::DoubleEdge { output, .. } => {
                return Err(format!("{cell}: output {output} is a double-edge flop, not a combinational function"));
            }
        };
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

/// The cell's double-edge flop, checked against its ports; none where every
/// function is combinational. A flop is its cell's only function, and its
/// clock and data are the cell's only inputs.
pub fn double_edge(source: &CellSource) -> Result<Option<DoubleEdge>, String> {
    let cell = &source.name;
    let mut flops = source.functions.iter().filter_map(|function| match function {
        Function::DoubleEdge { output, clock, data } => Some(DoubleEdge { output: output.clone(), clock: clock.clone(), data: data.clone() }),
        Function::Comb { .. } => None,
    });
    let Some(flop) = flops.next() else { return Ok(None) };
    if source.functions.len() > 1 {
        return Err(format!("{cell}: the double-edge flop of {} must be the cell's only function", flop.output));
    }

    let outputs = port_names(source, Direction::Output);
    let inputs = port_names(source, Direction::Input);
    if !outputs.contains(&flop.output.as_str()) {
        return Err(format!("{cell}: function of {}: {} is not an output port", flop.output, flop.output));
    }
    if outputs.len() > 1 {
        return Err(format!("{cell}: a double-edge flop has one output, not {}", outputs.join(", ")));
    }
    for (role, name) in [("clock", &flop.clock), ("data", &flop.data)] {
        if !inputs.contains(&name.as_str()) {
            return Err(format!("{cell}: the {role} {name} of {} is not an input port", flop.output));
        }
    }
    if flop.clock == flop.data {
        return Err(format!("{cell}: {} is both clock and data of {}", flop.clock, flop.output));
    }
    if let Some(other) = inputs.iter().find(|name| **name != flop.clock && **name != flop.data) {
        return Err(format!("{cell}: input {other} is neither clock nor data of {}", flop.output));
    }
    Ok(Some(flop))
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

/// A flop's model: a register loaded at both clock edges, x until the first.
fn flop_module(source: &CellSource, flop: &DoubleEdge, first_line: &str, specify: Option<&str>) -> String {
    let cell = &source.name;
    let (output, clock, data) = (&flop.output, &flop.clock, &flop.data);
    let inputs = port_names(source, Direction::Input);

    let mut text = format!("// {first_line}\n`timescale 1ns/1ps\n`celldefine\n\n");
    text += &format!("module {cell} ({output}, {});\n\n", inputs.join(", "));
    text += &format!("    output {output};\n    input {};\n\n", inputs.join(", "));
    text += &format!("    // {output} takes {data} at both edges of {clock}, and is x until the first\n");
    text += "    reg IQ;\n";
    text += &format!("    always @(posedge {clock} or negedge {clock})\n        IQ <= {data};\n");
    text += &format!("    assign {output} = IQ;\n");
    if let Some(block) = specify {
        text += "\n";
        text += block;
    }
    text += "\nendmodule\n`endcelldefine\n";
    text
}

/// Path delays of both clock edges, setup and hold of both data edges at
/// both clock edges.
fn flop_specify(flop: &DoubleEdge, typical: &Measurements) -> Result<String, String> {
    let origin = &typical.origin;
    let (output, clock, data) = (&flop.output, &flop.clock, &flop.data);
    let point = CONSTRAINT_SLEWS[SPECIFY_CONSTRAINT];

    let mut block = format!(
        "    // {clock} to {output}: cell_rise and cell_fall of the {} tables at slew {} ns, load {} pF;\n",
        typical.meta.corner, SLEWS[SPECIFY_SLEW], LOADS[SPECIFY_LOAD]
    );
    block += &format!("    // setup and hold: the constraint tables at data and clock slew {point} ns, as its Liberty carries them\n");
    block += "    specify\n";
    for edge in Sense::EDGES {
        let arc = typical.edge_arc(output, clock, edge).ok_or(format!("{origin}: no {} arc {clock} -> {output}", edge.name()))?;
        let (rise, fall) = specify_delays(arc);
        block += &format!(
            "        ({} {clock} => ({output} +: {data})) = ({}, {});\n",
            event(edge),
            liberty::number(rise),
            liberty::number(fall)
        );
    }
    for edge in Sense::EDGES {
        for check in Check::ALL {
            let constraint = typical
                .constraint(check, data, clock, edge)
                .ok_or(format!("{origin}: no {}_{} of {data} to {clock}", check.name(), edge.edge_word().unwrap_or_default()))?;
            for (data_event, table) in [("posedge", &constraint.rise), ("negedge", &constraint.fall)] {
                let limit = liberty::number(table[SPECIFY_CONSTRAINT][SPECIFY_CONSTRAINT]);
                block += &match check {
                    Check::Setup => format!("        $setup({data_event} {data}, {} {clock}, {limit});\n", event(edge)),
                    Check::Hold  => format!("        $hold({} {clock}, {data_event} {data}, {limit});\n", event(edge)),
                };
            }
        }
    }
    block += "    endspecify\n";
    Ok(block)
}

/// posedge or negedge of a clock edge.
fn event(edge: Sense) -> &'static str {
    match edge {
        Sense::FallingEdge => "negedge",
        _ => "posedge",
    }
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
        source.functions.retain(|function| !matches!(function, Function::Comb { output, .. } if output == "CO"));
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

    // ---- double-edge flop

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

    fn flop_typical(edit: impl FnOnce(&mut Vec<String>)) -> Measurements {
        let mut lines = synthetic::flop("typ_1p20V_25C", 1.2, 25.0);
        edit(&mut lines);
        measurements::parse(&synthetic::text(&lines), "be_detff_test.csv").unwrap()
    }

    #[test]
    fn flop_model_loads_at_both_edges_and_starts_unknown() {
        let text = write(&flop_source()).unwrap();
        let expected = "\
// Generated by bedge draw; do not edit.
`timescale 1ns/1ps
`celldefine

module be_detff_test (Q, CLK, D);

    output Q;
    input CLK, D;

    // Q takes D at both edges of CLK, and is x until the first
    reg IQ;
    always @(posedge CLK or negedge CLK)
        IQ <= D;
    assign Q = IQ;

endmodule
`endcelldefine
";
        assert_eq!(text, expected);
    }

    /// The synthetic tables at slew 0.0966 ns and load 0.0234 pF give edge k
    /// cell_rise = 0.0312 (1 + k/8) + 0.41 x 0.0966 + 2.3 x 0.0234 ns and
    /// cell_fall = 0.0268 (1 + k/8) + 0.37 x 0.0966 + 1.9 x 0.0234 ns, and at
    /// the smallest slews setup 0.047 and hold -0.038 ns, plus 0.0031 at the
    /// falling clock edge and 0.0017 for a falling data edge.
    #[test]
    fn flop_specify_values_are_their_table_points() {
        let text = write_timed(&flop_source(), &flop_typical(|_| {})).unwrap();
        let block = "\
    specify
        (posedge CLK => (Q +: D)) = (0.124626, 0.107002);
        (negedge CLK => (Q +: D)) = (0.128526, 0.110352);
        $setup(posedge D, posedge CLK, 0.047);
        $setup(negedge D, posedge CLK, 0.0487);
        $hold(posedge CLK, posedge D, -0.038);
        $hold(posedge CLK, negedge D, -0.0363);
        $setup(posedge D, negedge CLK, 0.0501);
        $setup(negedge D, negedge CLK, 0.0518);
        $hold(negedge CLK, posedge D, -0.0349);
        $hold(negedge CLK, negedge D, -0.0332);
    endspecify
";
        assert!(text.contains(block), "{text}");
        assert!(text.starts_with("// Generated by bedge verilog; do not edit.\n"));
        assert!(text.contains("at data and clock slew 0.0186 ns"), "{text}");

        // each line follows its own table point
        let measured = flop_typical(|_| {});
        for (k, edge) in Sense::EDGES.into_iter().enumerate() {
            let (rise, fall) = specify_delays(measured.edge_arc("Q", "CLK", edge).unwrap());
            assert_eq!((rise, fall), (synthetic::value(Quantity::CellRise, k, 1, 1), synthetic::value(Quantity::CellFall, k, 1, 1)));
        }
    }

    #[test]
    fn swapped_edges_or_a_unit_slip_show_in_the_specify_block() {
        // the falling edge's tables under rising_edge and the reverse
        let swapped = flop_typical(|lines| {
            for line in lines.iter_mut() {
                *line = if line.contains(",rising_edge,") {
                    line.replace(",rising_edge,", ",falling_edge,")
                } else {
                    line.replace(",falling_edge,", ",rising_edge,")
                };
            }
        });
        let text = write_timed(&flop_source(), &swapped).unwrap();
        assert!(text.contains("        (posedge CLK => (Q +: D)) = (0.128526, 0.110352);\n"), "{text}");
        assert!(text.contains("        $setup(posedge D, posedge CLK, 0.0501);\n"), "{text}");

        // a hold written in ps reads a thousand times larger
        let slipped = flop_typical(|lines| {
            let at = lines.iter().position(|l| l.starts_with("hold_rise,D,CLK,,rising_edge,0.0186,0.0186,")).unwrap();
            lines[at] = "hold_rise,D,CLK,,rising_edge,0.0186,0.0186,-38".to_string();
        });
        let text = write_timed(&flop_source(), &slipped).unwrap();
        assert!(text.contains("        $hold(posedge CLK, posedge D, -38);\n"), "{text}");
    }

    #[test]
    fn flop_model_without_a_constraint_or_edge_fails() {
        let measured = flop_typical(|lines| lines.retain(|l| !l.starts_with("hold_") || !l.contains(",falling_edge,")));
        assert_eq!(write_timed(&flop_source(), &measured).unwrap_err(), "be_detff_test.csv: no hold_falling of D to CLK");
        let measured = flop_typical(|lines| lines.retain(|l| !l.contains(",Q,CLK,,rising_edge,")));
        assert_eq!(write_timed(&flop_source(), &measured).unwrap_err(), "be_detff_test.csv: no rising_edge arc CLK -> Q");
    }

    #[test]
    fn a_flop_must_be_its_cells_only_function_with_clock_and_data_inputs() {
        let refused = |edit: &dyn Fn(&mut CellSource), words: &str| {
            let mut source = flop_source();
            edit(&mut source);
            assert_eq!(write(&source).unwrap_err(), format!("be_detff_test: {words}"));
        };
        refused(&|s| { s.function("Q", "D"); }, "the double-edge flop of Q must be the cell's only function");
        refused(&|s| s.functions = vec![Function::DoubleEdge { output: "Q".into(), clock: "CK".into(), data: "D".into() }], "the clock CK of Q is not an input port");
        refused(&|s| s.functions = vec![Function::DoubleEdge { output: "Q".into(), clock: "CLK".into(), data: "Q".into() }], "the data Q of Q is not an input port");
        refused(&|s| s.functions = vec![Function::DoubleEdge { output: "Q".into(), clock: "CLK".into(), data: "CLK".into() }], "CLK is both clock and data of Q");
        refused(&|s| s.functions = vec![Function::DoubleEdge { output: "X".into(), clock: "CLK".into(), data: "D".into() }], "function of X: X is not an output port");
        refused(&|s| { s.port("R", Direction::Input); }, "input R is neither clock nor data of Q");
        refused(&|s| { s.port("QN", Direction::Output); }, "a double-edge flop has one output, not Q, QN");

        // a combinational reader refuses the flop
        let error = functions(&flop_source()).unwrap_err();
        assert_eq!(error, "be_detff_test: output Q is a double-edge flop, not a combinational function");
    }
}
