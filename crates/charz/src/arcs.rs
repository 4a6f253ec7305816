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

    /// Side state as names and digits, such as `B0C1`, for folder names;
    /// empty when the function reads no other input.
    pub fn tag(&self, state: usize, inputs: &[String]) -> String {
        self.side.iter().map(|&i| format!("{}{}", inputs[i], u8::from(self.states[state].levels[i]))).collect()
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
/// then the cell's input order; none of a double-edge flop.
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
            // a flop's jobs are its own, in flop.rs
            Function::DoubleEdge { .. } => {}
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

/// At each point, the row whose delay is the greatest there; the first of
/// equal delays wins. Rows are states or candidates, each with one delay per point.
pub fn slowest_at_each(delays: &[Vec<f64>]) -> Result<Vec<usize>, String> {
    let Some(first) = delays.first() else {
        return Err("no state to choose from".to_string());
    };
    if first.is_empty() {
        return Err("no point to choose at".to_string());
    }
    if let Some(row) = delays.iter().position(|d| d.len() != first.len()) {
        return Err(format!("row {row} has {} delays where row 0 has {}", delays[row].len(), first.len()));
    }
    let slowest = |point: usize| {
        let mut best = 0;
        for (row, d) in delays.iter().enumerate().skip(1) {
            if d[point] > delays[best][point] {
                best = row;
            }
        }
        best
    };
    Ok((0..first.len()).map(slowest).collect())
}

/// The states slowest at one screening point or more, in state order.
pub fn candidates(delays: &[Vec<f64>]) -> Result<Vec<usize>, String> {
    let mut states = slowest_at_each(delays)?;
    states.sort_unstable();
    states.dedup();
    Ok(states)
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
        assert_eq!(arcs[1].tag(1, &inputs), "A0C1");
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
        assert_eq!(arcs[0].tag(0, &inputs), "");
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
    fn crossing_states_each_win_where_they_are_slower_in_either_order() {
        let early = vec![0.30, 0.25, 0.50, 0.90, 0.40];
        let late  = vec![0.20, 0.35, 0.60, 0.80, 0.40];
        assert_eq!(slowest_at_each(&[early.clone(), late.clone()]).unwrap(), [0, 1, 1, 0, 0]);
        assert_eq!(slowest_at_each(&[late.clone(), early.clone()]).unwrap(), [1, 0, 0, 1, 0]);
        assert_eq!(candidates(&[early.clone(), late.clone()]).unwrap(), [0, 1]);
        assert_eq!(candidates(&[late, early]).unwrap(), [0, 1]);
    }

    #[test]
    fn equal_delays_go_to_the_first() {
        let a = vec![0.2, 0.3, 0.4];
        let b = vec![0.2, 0.3, 0.4];
        assert_eq!(slowest_at_each(&[a.clone(), b.clone()]).unwrap(), [0, 0, 0]);
        assert_eq!(candidates(&[a, b]).unwrap(), [0]);

        // just past equal, the later wins
        let c = vec![0.2, 0.3 + 1e-12, 0.4];
        assert_eq!(slowest_at_each(&[vec![0.2, 0.3, 0.4], c]).unwrap(), [0, 1, 0]);
    }

    #[test]
    fn one_state_wins_everywhere_alone_and_when_slower_throughout() {
        let only = vec![0.1, 0.2, 0.3, 0.4, 0.5];
        assert_eq!(slowest_at_each(std::slice::from_ref(&only)).unwrap(), [0; 5]);
        assert_eq!(candidates(std::slice::from_ref(&only)).unwrap(), [0]);

        let faster = vec![0.09, 0.19, 0.29, 0.39, 0.49];
        assert_eq!(candidates(&[faster.clone(), only.clone(), faster.clone()]).unwrap(), [1]);
        // slowest at one point only
        let peak = vec![0.1, 0.1, 0.1, 0.9, 0.1];
        let broad = vec![0.3, 0.3, 0.3, 0.3, 0.3];
        assert_eq!(candidates(&[peak, broad]).unwrap(), [0, 1]);
    }

    #[test]
    fn no_state_or_unequal_rows_fail() {
        assert_eq!(slowest_at_each(&[]).unwrap_err(), "no state to choose from");
        assert_eq!(candidates(&[]).unwrap_err(), "no state to choose from");
        let error = slowest_at_each(&[vec![0.1, 0.2], vec![0.1]]).unwrap_err();
        assert_eq!(error, "row 1 has 1 delays where row 0 has 2");
        assert!(slowest_at_each(&[vec![0.1], vec![0.1, 0.2]]).is_err());
        assert_eq!(candidates(&[vec![], vec![]]).unwrap_err(), "no point to choose at");
    }
}
