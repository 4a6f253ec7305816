// ============================================================================
// report.rs : verdicts and the printed table
// ============================================================================

/// One compared figure, or one that could not be compared.
#[derive(Debug, Clone)]
pub struct Row {
    pub name: String,
    pub unit: &'static str,
    pub second: Option<f64>,
    pub liberty: Option<f64>,
    pub bound: String,
    pub passed: bool,
    pub note: String,
}

impl Row {
    pub fn failed(name: &str, unit: &'static str, note: String) -> Row {
        Row { name: name.to_string(), unit, second: None, liberty: None, bound: String::new(), passed: false, note }
    }
}

/// Within a share of the second simulation's value.
pub fn within_share(second: f64, liberty: f64, share: f64) -> bool {
    (liberty - second).abs() <= share * second.abs()
}

/// Within a range widened by a share at each end.
pub fn within_range(second: f64, least: f64, greatest: f64, share: f64) -> bool {
    second >= least * (1.0 - share) && second <= greatest * (1.0 + share)
}

/// Greatest of labelled values, the first of equals.
pub fn greatest<'a>(values: &[(&'a str, f64)]) -> Option<(&'a str, f64)> {
    values.iter().copied().fold(None, |best, (label, value)| match best {
        Some((_, top)) if top >= value => best,
        _ => Some((label, value)),
    })
}

/// Prints the rows against the Liberty and gives the counts passed and
/// failed.
pub fn print(title: &str, rows: &[Row]) -> (usize, usize) {
    print_against(title, "Liberty", rows)
}

/// Prints the rows with the reference column headed as given.
pub fn print_against(title: &str, reference: &str, rows: &[Row]) -> (usize, usize) {
    let number = |value: Option<f64>| value.map_or("-".to_string(), |v| format!("{v:.3}"));
    println!("{title}");
    println!();
    println!("{:<40} {:>10} {:>10} {:>9} {:<18} {:<7} note", "figure", "second", reference, "ratio", "bound", "verdict");
    for row in rows {
        let ratio = match (row.second, row.liberty) {
            (Some(s), Some(l)) if s != 0.0 => format!("{:.3}", l / s),
            _ => "-".to_string(),
        };
        println!(
            "{:<40} {:>10} {:>10} {:>9} {:<18} {:<7} {}",
            format!("{} ({})", row.name, row.unit),
            number(row.second),
            number(row.liberty),
            ratio,
            row.bound,
            if row.passed { "pass" } else { "FAIL" },
            row.note
        );
    }
    let passed = rows.iter().filter(|r| r.passed).count();
    let failed = rows.len() - passed;
    println!();
    println!("{passed} passed, {failed} failed");
    (passed, failed)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn greatest_in_both_orders() {
        assert_eq!(greatest(&[("D 1", 101.0), ("D 0", 87.5)]), Some(("D 1", 101.0)));
        assert_eq!(greatest(&[("D 0", 87.5), ("D 1", 101.0)]), Some(("D 1", 101.0)));
        assert_eq!(greatest(&[("D 0", -3.0), ("D 1", -7.0)]), Some(("D 0", -3.0)));
        assert_eq!(greatest(&[("D 1", -7.0), ("D 0", -3.0)]), Some(("D 0", -3.0)));
        assert_eq!(greatest(&[]), None);
    }

    #[test]
    fn share_just_past_each_side() {
        assert!(within_share(20.0, 21.99, 0.10));
        assert!(!within_share(20.0, 22.01, 0.10));
        assert!(within_share(20.0, 18.01, 0.10));
        assert!(!within_share(20.0, 17.99, 0.10));
    }

    #[test]
    fn range_just_past_each_end() {
        assert!(within_range(7.0 * 0.9501, 7.0, 8.0, 0.05));
        assert!(!within_range(7.0 * 0.9499, 7.0, 8.0, 0.05));
        assert!(within_range(8.0 * 1.0499, 7.0, 8.0, 0.05));
        assert!(!within_range(8.0 * 1.0501, 7.0, 8.0, 0.05));
    }
}
