// ============================================================================
// measure.rs : strict reading of ngspice's log and measured values
// ============================================================================

/// The first line of the log that tells of an error or a failed measurement,
/// after the lines that lead up to it, which often hold the reason.
pub fn check_log(log: &str) -> Result<(), String> {
    const CONTEXT: usize = 3;
    let lines: Vec<&str> = log.lines().map(str::trim).filter(|line| !line.is_empty()).collect();
    let found = lines.iter().position(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("error") || lower.contains("failed")
    });
    match found {
        Some(at) => Err(format!("ngspice: {}", lines[at.saturating_sub(CONTEXT)..=at].join(" / "))),
        None => Ok(()),
    }
}

/// The values of every step from the measured file, where step i's line is
/// `i v1 v2 ...` with exactly counts[i] finite numbers. Any other line, a
/// repeated or missing step, or a word that is not a number fails.
pub fn parse(text: &str, counts: &[usize]) -> Result<Vec<Vec<f64>>, String> {
    let mut steps: Vec<Option<Vec<f64>>> = vec![None; counts.len()];
    for (number, line) in text.lines().enumerate() {
        let at = |message: String| format!("measured line {}: {message}", number + 1);
        let mut words = line.split_whitespace();
        let step: usize = match words.next() {
            Some(word) => word.parse().map_err(|_| at(format!("'{word}' is not a step number")))?,
            None => return Err(at("empty line".to_string())),
        };
        let Some(slot) = steps.get_mut(step) else {
            return Err(at(format!("step {step} is not in the job")));
        };
        if slot.is_some() {
            return Err(at(format!("step {step} appears twice")));
        }

        let values = words
            .map(|word| match word.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => Err(at(format!("'{word}' is not a number"))),
            })
            .collect::<Result<Vec<f64>, String>>()?;
        if values.len() != counts[step] {
            return Err(at(format!("step {step} has {} values where {} are measured", values.len(), counts[step])));
        }
        *slot = Some(values);
    }

    steps
        .into_iter()
        .enumerate()
        .map(|(step, values)| values.ok_or(format!("no measured line for step {step}")))
        .collect()
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_every_step_in_any_order() {
        let values = parse("1 2.5E-10 -3e-14\n0 1.2 0\n", &[2, 2]).unwrap();
        assert_eq!(values, [vec![1.2, 0.0], vec![2.5e-10, -3e-14]]);
    }

    #[test]
    fn non_number_fails() {
        let error = parse("0 1.2 abc\n", &[2]).unwrap_err();
        assert_eq!(error, "measured line 1: 'abc' is not a number");
        assert!(parse("0 nan\n", &[1]).unwrap_err().contains("'nan' is not a number"));
        assert!(parse("0 inf\n", &[1]).unwrap_err().contains("'inf' is not a number"));
        assert!(parse("0 1.2V\n", &[1]).unwrap_err().contains("'1.2V'"));
    }

    #[test]
    fn missing_value_fails() {
        // ngspice echoes nothing for a measurement that did not exist
        let error = parse("0 2.5E-10 \n", &[2]).unwrap_err();
        assert!(error.contains("step 0 has 1 values where 2 are measured"), "{error}");
    }

    #[test]
    fn extra_value_fails() {
        assert!(parse("0 1 2 3\n", &[2]).unwrap_err().contains("3 values where 2"));
    }

    #[test]
    fn missing_step_fails() {
        assert_eq!(parse("0 1\n", &[1, 1]).unwrap_err(), "no measured line for step 1");
        assert_eq!(parse("", &[1]).unwrap_err(), "no measured line for step 0");
    }

    #[test]
    fn extra_unknown_line_fails() {
        assert!(parse("0 1\nnote 5\n", &[1]).unwrap_err().contains("'note' is not a step number"));
        assert!(parse("0 1\n1 1\n", &[1]).unwrap_err().contains("step 1 is not in the job"));
        assert!(parse("0 1\n0 1\n", &[1]).unwrap_err().contains("step 0 appears twice"));
        assert!(parse("0 1\n\n", &[1]).unwrap_err().contains("empty line"));
    }

    #[test]
    fn log_errors_and_failed_measurements_fail() {
        assert!(check_log("Circuit: * cell\nNo. of Data Rows : 199\n").is_ok());
        let error = check_log("Error: measure  m0  trig(TARG) : out of interval\n").unwrap_err();
        assert_eq!(error, "ngspice: Error: measure  m0  trig(TARG) : out of interval");
        let log = "a\nb\n\nNetlist line no. 3:\nUndefined parameter [x]\nERROR: fatal error in ngspice\nc\n";
        let error = check_log(log).unwrap_err();
        assert_eq!(error, "ngspice: b / Netlist line no. 3: / Undefined parameter [x] / ERROR: fatal error in ngspice");
        assert!(check_log(" meas tran m0 trig v(a) failed!\n").is_err());
        assert!(check_log("simulation error in line 3\n").is_err());
    }
}
