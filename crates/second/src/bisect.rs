// ============================================================================
// bisect.rs : least passing value by plain bisection
// ============================================================================

/// Steps that take a bracket of this width to under the resolution.
pub fn steps(width: f64, resolution: f64) -> usize {
    let mut count = 0;
    let mut span = width;
    while span >= resolution {
        span /= 2.0;
        count += 1;
    }
    count
}

/// The least value between low and high that passes, to under the
/// resolution, as the passing end of the bracket. Both ends are tried
/// first: high must pass and low must fail, or the search fails. A trial
/// that cannot be judged ends the search with its error.
pub fn least_passing(
    low: f64,
    high: f64,
    resolution: f64,
    mut trial: impl FnMut(f64) -> Result<bool, String>,
) -> Result<Search, String> {
    if !(low < high) || !(resolution > 0.0) {
        return Err(format!("bracket {low} to {high} at resolution {resolution} is not a bracket"));
    }
    if !trial(high)? {
        return Err(format!("bracket does not hold: {high} fails"));
    }
    if trial(low)? {
        return Err(format!("bracket does not hold: {low} passes"));
    }

    let count = steps(high - low, resolution);
    let (mut failing, mut passing) = (low, high);
    for _ in 0..count {
        let middle = 0.5 * (failing + passing);
        if trial(middle)? {
            passing = middle;
        } else {
            failing = middle;
        }
    }
    Ok(Search { value: passing, failing, trials: count + 2 })
}

/// Outcome of a search.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Search {
    pub value: f64,
    pub failing: f64,
    pub trials: usize,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn converges_within_its_step_count() {
        for boundary in [-123.456, -0.2, 0.0, 17.0, 299.9] {
            let mut tried = 0;
            let search = least_passing(-200.0, 300.0, 0.5, |x| {
                tried += 1;
                Ok(x >= boundary)
            })
            .unwrap();
            assert_eq!(tried, 2 + steps(500.0, 0.5));
            assert_eq!(search.trials, tried);
            assert!(search.value >= boundary && search.value - boundary < 0.5, "{boundary}: {search:?}");
            assert!(search.value - search.failing < 0.5);
        }
        assert_eq!(steps(500.0, 0.5), 10);
        assert_eq!(steps(512.0, 0.5), 11);
    }

    #[test]
    fn bracket_that_does_not_hold() {
        let high_fails = least_passing(-200.0, 300.0, 0.5, |x| Ok(x >= 400.0)).unwrap_err();
        assert!(high_fails.contains("300 fails"), "{high_fails}");
        let low_passes = least_passing(-200.0, 300.0, 0.5, |x| Ok(x >= -250.0)).unwrap_err();
        assert!(low_passes.contains("-200 passes"), "{low_passes}");
        assert!(least_passing(5.0, 5.0, 0.5, |_| Ok(true)).is_err());
    }

    #[test]
    fn trial_error_ends_the_search() {
        let mut tried = 0;
        let error = least_passing(-200.0, 300.0, 0.5, |x| {
            tried += 1;
            if tried == 5 { Err("no waveform".to_string()) } else { Ok(x >= 0.0) }
        })
        .unwrap_err();
        assert_eq!(error, "no waveform");
        assert_eq!(tried, 5);
    }
}
