// ============================================================================
// arcs.rs : timing arcs, side states and senses from a cell's function
// ============================================================================

use layout::expr::{self, Expr};
use layout::{CellSource, Function};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    /// levels before and after
    pub fn levels(self) -> (bool, bool) {
        match self {
            Edge::Rise => (false, true),
            Edge::Fall => (true, false),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    /// Liberty timing_sense
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

/// One side state of an arc: the levels of every input of the cell, the arc's
/// own input held low.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct State {
    pub levels: Vec<bool>,
    /// The output follows the input in this state (else it inverts it).
    pub follows: bool,
}

/// Input to output of a combinational function.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Arc {
    pub output: String,
    pub input: String,
    /// index among the cell's inputs
    pub pin: usize,
    pub sense: Sense,
    /// The sensitising side states, in truth-table order over the other inputs
    /// that the function reads, the first of them the most significant.
    pub states: Vec<State>,
    /// other inputs read, port order
    side: Vec<usize>,
}

impl Arc {
    /// The input edge that moves the output along `output` in a state.
    pub fn input_edge(&self, state: usize, output: Edge) -> Edge {
        if self.states[state].follows {
            output
        } else {
            output.opposite()
        }
    }

    /// Liberty when expression of a side state, such as `!B&C`; empty when
    /// the function reads no other input.
    pub fn when(&self, state: usize, inputs: &[String]) -> String {
        when(self.side.iter().map(|&i| (inputs[i].as_str(), self.states[state].levels[i])))
    }

    /// full levels with the input set
    pub fn levels(&self, state: usize, input: bool) -> Vec<bool> {
        let mut levels = self.states[state].levels.clone();
        levels[self.pin] = input;
        levels
    }
}

/// `A&!B&C` from names and levels.
pub fn when<'a>(levels: impl Iterator<Item = (&'a str, bool)>) -> String {
    levels.map(|(name, high)| if high { name.to_string() } else { format!("!{name}") }).collect::<Vec<_>>().join("&")
}

/// Every full input state in truth-table order, the first input the most significant.
pub fn all_states(count: usize) -> Vec<Vec<bool>> {
    (0..1usize << count).map(|row| (0..count).map(|bit| row >> (count - 1 - bit) & 1 == 1).collect()).collect()
}

/// Arcs of every output of every combinational function, in function order and
/// then the cell's input order.
pub fn arcs(source: &CellSource, inputs: &[String], outputs: &[String]) -> Result<Vec<Arc>, String> {
    let mut arcs = Vec::new();
    for function in &source.functions {
        match function {
            Function::Comb { output, expr } => {
                if !outputs.contains(output) {
                    return Err(format!("function of {output}: {output} is not an output port"));
                }
                let parsed = expr::parse(expr).map_err(|e| format!("function of {output}: {e}"))?;
                let read = parsed.inputs();
                if let Some(name) = read.iter().find(|name| !inputs.contains(name)) {
                    return Err(format!("function of {output}: {name} is not an input port"));
                }
                let read: Vec<usize> = (0..inputs.len()).filter(|&i| read.contains(&inputs[i])).collect();
                for &pin in &read {
                    arcs.push(arc(&parsed, output, inputs, &read, pin)?);
                }
            }
        }
    }
    Ok(arcs)
}

fn arc(function: &Expr, output: &str, inputs: &[String], read: &[usize], pin: usize) -> Result<Arc, String> {
    let side: Vec<usize> = read.iter().copied().filter(|&i| i != pin).collect();
    let value = |levels: &[bool]| function.eval(&|name| inputs.iter().position(|n| n == name).is_some_and(|i| levels[i]));

    let mut states = Vec::new();
    for assignment in all_states(side.len()) {
        let mut levels = vec![false; inputs.len()];
        for (&i, &level) in side.iter().zip(&assignment) {
            levels[i] = level;
        }
        let low = value(&levels);
        levels[pin] = true;
        let high = value(&levels);
        levels[pin] = false;
        if low != high {
            states.push(State { levels, follows: high });
        }
    }

    let sense = match (states.iter().any(|s| s.follows), states.iter().any(|s| !s.follows)) {
        (true, false) => Sense::Positive,
        (false, true) => Sense::Negative,
        (true, true) => Sense::Non,
        (false, false) => return Err(format!("function of {output}: {} never changes {output}", inputs[pin])),
    };
    Ok(Arc { output: output.to_string(), input: inputs[pin].clone(), pin, sense, states, side })
}

/// The state whose delays sum the greatest; the first of equal sums wins.
pub fn slowest(delays: &[Vec<f64>]) -> Option<usize> {
    let sums: Vec<f64> = delays.iter().map(|d| d.iter().sum()).collect();
    let mut best: Option<usize> = None;
    for (i, &sum) in sums.iter().enumerate() {
        if best.is_none_or(|b| sum > sums[b]) {
            best = Some(i);
        }
    }
    best
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use layout::Direction;

    fn cell(function: &str, inputs: &[&str]) -> (CellSource, Vec<String>, Vec<String>) {
        let mut source = CellSource::new("test_cell");
        source.port("X", Direction::Output);
        for name in inputs {
            source.port(name, Direction::Input);
        }
        source.port("VDD", Direction::Power).port("VSS", Direction::Ground);
        source.function("X", function);
        (source, inputs.iter().map(|s| s.to_string()).collect(), vec!["X".to_string()])
    }

    fn arcs_of(function: &str, inputs: &[&str]) -> Result<(Vec<Arc>, Vec<String>), String> {
        let (source, inputs, outputs) = cell(function, inputs);
        arcs(&source, &inputs, &outputs).map(|a| (a, inputs))
    }

    #[test]
    fn xor3_has_four_side_states_per_input_and_is_non_unate() {
        let (arcs, inputs) = arcs_of("A ^ B ^ C", &["A", "B", "C"]).unwrap();
        assert_eq!(arcs.len(), 3);
        let a = &arcs[0];
        assert_eq!((a.input.as_str(), a.output.as_str(), a.sense), ("A", "X", Sense::Non));
        let whens: Vec<String> = (0..a.states.len()).map(|s| a.when(s, &inputs)).collect();
        assert_eq!(whens, ["!B&!C", "!B&C", "B&!C", "B&C"]);
        assert_eq!(arcs[1].when(0, &inputs), "!A&!C");
        assert_eq!(arcs[2].when(3, &inputs), "A&B");
    }

    #[test]
    fn input_edge_follows_or_inverts() {
        let (arcs, _) = arcs_of("A ^ B", &["A", "B"]).unwrap();
        let a = &arcs[0];
        assert_eq!(a.input_edge(0, Edge::Rise), Edge::Rise);
        assert_eq!(a.input_edge(1, Edge::Rise), Edge::Fall);
        assert_eq!(a.levels(1, true), [true, true]);
    }

    #[test]
    fn nand_is_negative_unate_with_one_state() {
        let (arcs, inputs) = arcs_of("!(A & B)", &["A", "B"]).unwrap();
        assert_eq!(arcs[0].sense, Sense::Negative);
        assert_eq!(arcs[0].states.len(), 1);
        assert_eq!(arcs[0].when(0, &inputs), "B");
        assert_eq!(arcs[0].input_edge(0, Edge::Rise), Edge::Fall);
    }

    #[test]
    fn majority_is_positive_unate() {
        let (arcs, inputs) = arcs_of("A & B | A & C | B & C", &["A", "B", "C"]).unwrap();
        assert!(arcs.iter().all(|a| a.sense == Sense::Positive));
        let whens: Vec<String> = (0..2).map(|s| arcs[0].when(s, &inputs)).collect();
        assert_eq!(whens, ["!B&C", "B&!C"]);
    }

    #[test]
    fn one_input_function_has_an_empty_when() {
        let (arcs, inputs) = arcs_of("A", &["A"]).unwrap();
        assert_eq!(arcs[0].sense, Sense::Positive);
        assert_eq!(arcs[0].when(0, &inputs), "");
    }

    #[test]
    fn unread_inputs_stay_low_and_out_of_the_when() {
        let (arcs, inputs) = arcs_of("A & C", &["A", "B", "C"]).unwrap();
        assert_eq!(arcs.len(), 2);
        assert_eq!(arcs[0].when(0, &inputs), "C");
        assert_eq!(arcs[0].states[0].levels, [false, false, true]);
    }

    #[test]
    fn input_that_never_matters_fails() {
        let error = arcs_of("A & B | A & !B", &["A", "B"]).map(|_| ()).unwrap_err();
        assert!(error.contains("B never changes X"), "{error}");
    }

    #[test]
    fn unknown_names_fail() {
        assert!(arcs_of("A & D", &["A", "B"]).unwrap_err().contains("D is not an input port"));
        let (mut source, inputs, outputs) = cell("A", &["A"]);
        source.function("Y", "A");
        assert!(arcs(&source, &inputs, &outputs).unwrap_err().contains("Y is not an output port"));
        assert!(arcs_of("A &", &["A"]).unwrap_err().contains("function of X: column"));
    }

    #[test]
    fn full_states_count_in_truth_table_order() {
        let states = all_states(3);
        assert_eq!(states.len(), 8);
        assert_eq!(states[1], [false, false, true]);
        assert_eq!(states[4], [true, false, false]);
        let names = ["A", "B", "C"];
        assert_eq!(when(names.iter().copied().zip(states[5].iter().copied())), "A&!B&C");
    }

    #[test]
    fn slowest_picks_the_greatest_sum_in_either_order() {
        let fast = vec![0.10, 0.20, 0.30, 0.40, 0.25];
        let slow = vec![0.10, 0.20, 0.30, 0.45, 0.25];
        assert_eq!(slowest(&[fast.clone(), slow.clone()]), Some(1));
        assert_eq!(slowest(&[slow.clone(), fast.clone()]), Some(0));
    }

    #[test]
    fn slowest_sums_all_five_points() {
        // the greatest single delay is not the greatest sum
        let peak = vec![0.1, 0.1, 0.1, 0.9, 0.1];
        let broad = vec![0.3, 0.3, 0.3, 0.3, 0.3];
        assert_eq!(slowest(&[peak.clone(), broad.clone()]), Some(1));
        assert_eq!(slowest(&[broad, peak]), Some(0));
    }

    #[test]
    fn slowest_tie_goes_to_the_first() {
        let a = vec![0.2, 0.3];
        let b = vec![0.3, 0.2];
        assert_eq!(slowest(&[a.clone(), b.clone()]), Some(0));
        assert_eq!(slowest(&[b, a]), Some(0));
        assert_eq!(slowest(&[]), None);
    }
}
