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

    /// The state that matches full levels on every input the function reads
    /// besides the arc's own.
    pub fn state_of(&self, levels: &[bool]) -> Option<usize> {
        self.states.iter().position(|state| self.side.iter().all(|&i| state.levels[i] == levels[i]))
    }

    /// other inputs read, port order
    pub fn side(&self) -> &[usize] {
        &self.side
    }

    /// full levels with the input set
    pub fn levels(&self, state: usize, input: bool) -> Vec<bool> {
        let mut levels = self.states[state].levels.clone();
        levels[self.pin] = input;
        levels
    }
}

// ----------------------------------------------------------------------------
// Classes of side states for energy
// ----------------------------------------------------------------------------

/// Side states of an arc's output edge in which the input makes the same
/// edge and every other output moves the same way.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Class {
    pub input_edge: Edge,
    /// per output of the cell in port order, None for the arc's own output
    /// and for an output that stays
    pub others: Vec<Option<Edge>>,
    /// in state order
    pub states: Vec<usize>,
}

impl Class {
    /// outputs that switch, the arc's own included
    pub fn switched(&self) -> usize {
        1 + self.others.iter().flatten().count()
    }
}

/// How an output moves when an input makes an edge from full levels: None
/// when no arc of the input reaches the output or its state does not
/// sensitise it.
pub fn moves(arcs: &[Arc], pin: usize, output: &str, levels: &[bool], input_edge: Edge) -> Option<Edge> {
    let arc = arcs.iter().find(|a| a.pin == pin && a.output == output)?;
    let state = arc.state_of(levels)?;
    Some(if arc.states[state].follows { input_edge } else { input_edge.opposite() })
}

/// The classes of an arc's output edge, in the order of their first states.
/// Fails where another output reads an input that the arc's function does
/// not, which the arc's states would not tell apart.
pub fn classes(arcs: &[Arc], arc: usize, edge: Edge, outputs: &[String], inputs: &[String]) -> Result<Vec<Class>, String> {
    let this = &arcs[arc];
    for other in arcs.iter().filter(|a| a.pin == this.pin && a.output != this.output) {
        if let Some(&unread) = other.side.iter().find(|i| !this.side.contains(i)) {
            return Err(format!(
                "{} reads {}, which {} does not, so the classes of {} to {} need states of their own",
                other.output, inputs[unread], this.output, this.input, this.output
            ));
        }
    }

    let mut classes: Vec<Class> = Vec::new();
    for state in 0..this.states.len() {
        let input_edge = this.input_edge(state, edge);
        let levels = this.levels(state, input_edge.levels().0);
        let others: Vec<Option<Edge>> = outputs
            .iter()
            .map(|output| if *output == this.output { None } else { moves(arcs, this.pin, output, &levels, input_edge) })
            .collect();
        match classes.iter_mut().find(|c| c.input_edge == input_edge && c.others == others) {
            Some(class) => class.states.push(state),
            None => classes.push(Class { input_edge, others, states: vec![state] }),
        }
    }
    Ok(classes)
}

/// Liberty when of a set of an arc's states over the inputs its function
/// reads besides its own, as a sum of the fewest merged terms the greedy
/// cover finds; empty when the set holds every assignment of them.
pub fn class_when(arc: &Arc, states: &[usize], inputs: &[String]) -> String {
    let side = &arc.side;
    let width = side.len();
    // a term: per side input Some(level), or None where it does not matter
    let minterm = |state: usize| -> Vec<Option<bool>> { side.iter().map(|&i| Some(arc.states[state].levels[i])).collect() };
    let mut terms: Vec<Vec<Option<bool>>> = states.iter().map(|&s| minterm(s)).collect();
    if terms.len() == 1 << width {
        return String::new();
    }

    // prime terms by merging pairs that differ in one input
    let mut primes: Vec<Vec<Option<bool>>> = Vec::new();
    while !terms.is_empty() {
        let mut merged: Vec<Vec<Option<bool>>> = Vec::new();
        let mut used = vec![false; terms.len()];
        for a in 0..terms.len() {
            for b in a + 1..terms.len() {
                let differ: Vec<usize> = (0..width).filter(|&k| terms[a][k] != terms[b][k]).collect();
                if let [k] = differ[..] {
                    if terms[a][k].is_some() && terms[b][k].is_some() {
                        let mut term = terms[a].clone();
                        term[k] = None;
                        used[a] = true;
                        used[b] = true;
                        if !merged.contains(&term) {
                            merged.push(term);
                        }
                    }
                }
            }
        }
        for (term, used) in terms.iter().zip(&used) {
            if !used && !primes.contains(term) {
                primes.push(term.clone());
            }
        }
        terms = merged;
    }

    // greedy cover, the widest term first
    let covers = |term: &[Option<bool>], state: usize| term.iter().zip(minterm(state)).all(|(t, m)| t.is_none() || *t == m);
    let mut left: Vec<usize> = states.to_vec();
    let mut chosen: Vec<Vec<Option<bool>>> = Vec::new();
    while !left.is_empty() {
        let best = primes
            .iter()
            .max_by_key(|term| (left.iter().filter(|&&s| covers(term, s)).count(), term.iter().filter(|t| t.is_none()).count()))
            .expect("every state lies in a prime term")
            .clone();
        left.retain(|&s| !covers(&best, s));
        chosen.push(best);
    }
    chosen.sort();
    chosen.reverse();

    let text = |term: &Vec<Option<bool>>| {
        when(side.iter().zip(term).filter_map(|(&i, level)| level.map(|level| (inputs[i].as_str(), level))))
    };
    match chosen.as_slice() {
        [only] => text(only),
        many => many.iter().map(|term| format!("({})", text(term))).collect::<Vec<_>>().join("|"),
    }
}

/// The table of each class: among the states whose timing table is
/// measured (delays per point), the slowest over the whole table, the first
/// of equal sums; else the class's first state, which needs a table job.
pub fn class_state(class: &Class, measured: &[(usize, &[f64])]) -> (usize, bool) {
    let mut best: Option<(usize, f64)> = None;
    for &state in &class.states {
        if let Some((_, delays)) = measured.iter().find(|(s, _)| *s == state) {
            let sum: f64 = delays.iter().sum();
            if best.is_none_or(|(_, slowest)| sum > slowest) {
                best = Some((state, sum));
            }
        }
    }
    match best {
        Some((state, _)) => (state, true),
        None => (class.states[0], false),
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

    fn full_adder() -> (Vec<Arc>, Vec<String>, Vec<String>) {
        let mut source = CellSource::new("test_fa");
        source.port("S", Direction::Output).port("CO", Direction::Output);
        for name in ["A", "B", "CI"] {
            source.port(name, Direction::Input);
        }
        source.port("VDD", Direction::Power).port("VSS", Direction::Ground);
        source.function("S", "A ^ B ^ CI").function("CO", "A & B | A & CI | B & CI");
        let inputs: Vec<String> = ["A", "B", "CI"].map(String::from).to_vec();
        let outputs: Vec<String> = ["S", "CO"].map(String::from).to_vec();
        (arcs(&source, &inputs, &outputs).unwrap(), inputs, outputs)
    }

    #[test]
    fn full_adder_sum_edge_has_a_class_with_the_carry_and_one_without() {
        let (arcs, inputs, outputs) = full_adder();
        let found = classes(&arcs, 0, Edge::Rise, &outputs, &inputs).unwrap();
        assert_eq!(found.len(), 2);
        // A rising with B = CI leaves CO; A falling with B != CI takes CO down
        assert_eq!((found[0].input_edge, found[0].others.clone(), found[0].states.clone()), (Edge::Rise, vec![None, None], vec![0, 3]));
        assert_eq!((found[1].input_edge, found[1].others.clone(), found[1].states.clone()), (Edge::Fall, vec![None, Some(Edge::Fall)], vec![1, 2]));
        assert_eq!((found[0].switched(), found[1].switched()), (1, 2));
        assert_eq!(class_when(&arcs[0], &found[0].states, &inputs), "(B&CI)|(!B&!CI)");
        assert_eq!(class_when(&arcs[0], &found[1].states, &inputs), "(B&!CI)|(!B&CI)");

        // A to CO rising: only A rising, and S falls with it
        let carry = arcs.iter().position(|a| a.output == "CO" && a.input == "A").unwrap();
        let found = classes(&arcs, carry, Edge::Rise, &outputs, &inputs).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].others, [Some(Edge::Fall), None]);
        assert_eq!(class_when(&arcs[carry], &found[0].states, &inputs), "(B&!CI)|(!B&CI)");
    }

    #[test]
    fn class_when_merges_terms_and_is_empty_for_every_state() {
        let (arcs, inputs) = arcs_of("A & B | A & C | !A & !B & !C", &["A", "B", "C"]).unwrap();
        let a = &arcs[0];
        let every: Vec<usize> = (0..a.states.len()).collect();
        assert_eq!(class_when(a, &every, &inputs), "");
        let (xor, inputs) = arcs_of("A ^ B ^ C", &["A", "B", "C"]).unwrap();
        assert_eq!(class_when(&xor[0], &[0, 1], &inputs), "!B");
        assert_eq!(class_when(&xor[0], &[3], &inputs), "B&C");
    }

    #[test]
    fn an_output_that_reads_an_input_the_arc_does_not_fails() {
        let mut source = CellSource::new("test_cell");
        source.port("X", Direction::Output).port("Y", Direction::Output);
        for name in ["A", "B", "C"] {
            source.port(name, Direction::Input);
        }
        source.port("VDD", Direction::Power).port("VSS", Direction::Ground);
        source.function("X", "A & B").function("Y", "A & C");
        let inputs: Vec<String> = ["A", "B", "C"].map(String::from).to_vec();
        let outputs: Vec<String> = ["X", "Y"].map(String::from).to_vec();
        let arcs = arcs(&source, &inputs, &outputs).unwrap();
        let error = classes(&arcs, 0, Edge::Rise, &outputs, &inputs).unwrap_err();
        assert!(error.contains("Y reads C, which X does not"), "{error}");
    }

    #[test]
    fn a_class_takes_its_slowest_timed_state_in_either_order_else_its_first() {
        let class = Class { input_edge: Edge::Rise, others: vec![None], states: vec![1, 2] };
        let (slow, fast) = (vec![0.3, 0.4], vec![0.3, 0.39]);
        assert_eq!(class_state(&class, &[(1, &slow), (2, &fast)]), (1, true));
        assert_eq!(class_state(&class, &[(1, &fast), (2, &slow)]), (2, true));
        assert_eq!(class_state(&class, &[(1, &slow), (2, &slow)]), (1, true));
        assert_eq!(class_state(&class, &[(0, &slow), (3, &slow)]), (1, false));
        assert_eq!(class_state(&class, &[]), (1, false));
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
