// ============================================================================
// bisect.rs : least passing value by bisection or downward scan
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

/// The least value from which every value up to high passes, where
/// passing need not be monotone. The scan steps down from high, which must
/// pass, in equal steps of at most `most_step` until a value fails, and
/// the boundary is then bisected between that value and the one above it.
/// Low must fail, so a scan that reaches it passing fails the search.
pub fn outermost_passing(
    low: f64,
    high: f64,
    most_step: f64,
    resolution: f64,
    mut trial: impl FnMut(f64) -> Result<bool, String>,
) -> Result<Search, String> {
    if !(low < high) || !(most_step > 0.0) || !(resolution > 0.0) {
        return Err(format!("bracket {low} to {high} at step {most_step} and resolution {resolution} is not a bracket"));
    }
    if !trial(high)? {
        return Err(format!("bracket does not hold: {high} fails"));
    }

    // scan
    let count = ((high - low) / most_step).ceil() as usize;
    let step = (high - low) / count as f64;
    let mut passing = high;
    let mut failing = None;
    let mut tried = 1;
    for k in 1..=count {
        let value = if k == count { low } else { high - k as f64 * step };
        tried += 1;
        if !trial(value)? {
            failing = Some(value);
            break;
        }
        passing = value;
    }
    let Some(mut failing) = failing else {
        return Err(format!("bracket does not hold: {low} passes"));
    };

    // bisection below the last passing scan point
    let halvings = steps(passing - failing, resolution);
    for _ in 0..halvings {
        let middle = 0.5 * (failing + passing);
        if trial(middle)? {
            passing = middle;
        } else {
            failing = middle;
        }
    }
    Ok(Search { value: passing, failing, trials: tried + halvings })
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

    // passes from 12 ps on, but for a late bump at 125 to 150 ps
    fn bumped(x: f64) -> bool {
        x >= 12.0 && !(125.0..=150.0).contains(&x)
    }

    #[test]
    fn scan_finds_the_bump_above_an_inner_boundary() {
        let search = outermost_passing(-200.0, 300.0, 15.0, 0.5, |x| Ok(bumped(x))).unwrap();
        assert!(search.value > 150.0 && search.value - 150.0 < 0.5, "{search:?}");
        assert!(!bumped(search.failing) && search.value - search.failing < 0.5);
        let plain = least_passing(-200.0, 300.0, 0.5, |x| Ok(bumped(x))).unwrap();
        assert!(plain.value < 13.0, "{plain:?}");
    }

    #[test]
    fn scan_finds_a_bump_one_step_wide() {
        let step = 500.0 / 34.0;
        for phase in [0.0, 0.01, 0.3, 0.5, 0.99] {
            let start = 300.0 - 14.0 * step + phase * step;
            let failing = |x: f64| x < -50.0 || (x >= start && x < start + step);
            let search = outermost_passing(-200.0, 300.0, 15.0, 0.5, |x| Ok(!failing(x))).unwrap();
            let edge = start + step;
            assert!(search.value >= edge && search.value - edge < 0.5, "{phase}: {search:?}");
        }
    }

    #[test]
    fn scan_steps_at_most_its_step_down_to_low() {
        let mut tried = Vec::new();
        let search = outermost_passing(-200.0, 300.0, 15.0, 0.5, |x| {
            tried.push(x);
            Ok(x >= -190.0)
        })
        .unwrap();
        let scanned = 35;
        assert_eq!(tried[0], 300.0);
        assert_eq!(tried[scanned - 1], -200.0);
        assert!(tried[..scanned].windows(2).all(|p| p[0] - p[1] <= 15.0 && p[0] > p[1]), "{tried:?}");
        assert_eq!(search.trials, tried.len());
        assert_eq!(tried.len(), scanned + steps(500.0 / 34.0, 0.5));
        assert!(search.value >= -190.0 && search.value + 190.0 < 0.5, "{search:?}");
    }

    #[test]
    fn scan_agrees_with_bisection_where_monotone() {
        for boundary in [-123.456, -0.2, 0.0, 17.0, 299.9] {
            let scan = outermost_passing(-200.0, 300.0, 15.0, 0.5, |x| Ok(x >= boundary)).unwrap();
            assert!(scan.value >= boundary && scan.value - boundary < 0.5, "{boundary}: {scan:?}");
            assert!(scan.value - scan.failing < 0.5);
        }
    }

    #[test]
    fn scan_bracket_that_does_not_hold() {
        let high_fails = outermost_passing(-200.0, 300.0, 15.0, 0.5, |x| Ok(x < 295.0)).unwrap_err();
        assert!(high_fails.contains("300 fails"), "{high_fails}");
        let low_passes = outermost_passing(-200.0, 300.0, 15.0, 0.5, |x| Ok(x >= -250.0)).unwrap_err();
        assert!(low_passes.contains("-200 passes"), "{low_passes}");
        assert!(outermost_passing(5.0, 5.0, 15.0, 0.5, |_| Ok(true)).is_err());
        assert!(outermost_passing(-200.0, 300.0, 0.0, 0.5, |_| Ok(true)).is_err());
    }

    #[test]
    fn trial_error_ends_the_scan() {
        let mut tried = 0;
        let error = outermost_passing(-200.0, 300.0, 15.0, 0.5, |x| {
            tried += 1;
            if tried == 5 { Err("no waveform".to_string()) } else { Ok(bumped(x)) }
        })
        .unwrap_err();
        assert_eq!(error, "no waveform");
        assert_eq!(tried, 5);
    }
}
