// ============================================================================
// grid.rs : table index values, thresholds and transient timing
// ============================================================================

// defined beside its reader
pub use views::measurements::{LOADS, SLEWS};

const LAST_SLEW: usize = SLEWS.len() - 1;
const LAST_LOAD: usize = LOADS.len() - 1;

/// Screening points as (slew, load) indices: the four corners and the centre.
pub const SCREEN: [(usize, usize); 5] = [
    (0,             0),
    (0,             LAST_LOAD),
    (LAST_SLEW,     0),
    (LAST_SLEW,     LAST_LOAD),
    (LAST_SLEW / 2, LAST_LOAD / 2),
];

// ----------------------------------------------------------------------------
// Thresholds, shares of VDD
// ----------------------------------------------------------------------------

pub const DELAY_SHARE: f64 = 0.5;
pub const SLEW_LOW: f64 = 0.2;
pub const SLEW_HIGH: f64 = 0.8;

/// Farthest an output may stand from its rail at the start and stop of a transient.
pub const SETTLED_SHARE: f64 = 0.02;

// ----------------------------------------------------------------------------
// Transient timing (ns)
// ----------------------------------------------------------------------------

/// The operating point holds the inputs until the ramp starts.
pub const RAMP_START: f64 = 0.02;

/// Settling after the ramp: about five output time constants of a _1 output
/// stage at the slow corner on the largest load, plus the cell's own delay.
const SETTLE: f64 = 2.0;
const SETTLE_PER_PF: f64 = 40.0;

/// Maximum time step as a share of the stop time.
pub const STEP_SHARE: f64 = 0.01;

/// Full duration of a straight ramp whose 20% to 80% time is the slew.
pub fn ramp(slew: f64) -> f64 {
    slew / (SLEW_HIGH - SLEW_LOW)
}

pub fn stop_time(slew: f64, load: f64) -> f64 {
    RAMP_START + ramp(slew) + SETTLE + SETTLE_PER_PF * load
}

pub fn settled(value: f64, rail: f64, vdd: f64) -> bool {
    (value - rail).abs() <= SETTLED_SHARE * vdd
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ramp_lasts_the_slew_over_sixty_percent() {
        assert!((ramp(0.6) - 1.0).abs() < 1e-12);
        assert!((ramp(SLEWS[LAST_SLEW]) - 4.179).abs() < 1e-12);
    }

    #[test]
    fn stop_time_grows_with_slew_and_load() {
        let base = stop_time(SLEWS[0], LOADS[0]);
        assert!(stop_time(SLEWS[LAST_SLEW], LOADS[0]) > base);
        assert!(stop_time(SLEWS[0], LOADS[LAST_LOAD]) > base);
        assert!(base > RAMP_START + ramp(SLEWS[0]));
    }

    #[test]
    fn settled_limit_is_two_percent_of_vdd() {
        assert!(settled(1.2 - 0.019 * 1.2, 1.2, 1.2));
        assert!(!settled(1.2 - 0.021 * 1.2, 1.2, 1.2));
        assert!(settled(0.019 * 1.08, 0.0, 1.08));
        assert!(!settled(0.021 * 1.08, 0.0, 1.08));
        assert!(!settled(-0.021 * 1.08, 0.0, 1.08));
    }

    #[test]
    fn screening_points_are_corners_and_centre() {
        let points: Vec<(f64, f64)> = SCREEN.iter().map(|&(slew, load)| (SLEWS[slew], LOADS[load])).collect();
        assert_eq!(points, [(0.0186, 0.001), (0.0186, 0.3), (2.5074, 0.001), (2.5074, 0.3), (0.3294, 0.0648)]);
    }
}
