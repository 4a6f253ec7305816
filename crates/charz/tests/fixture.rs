// ============================================================================
// fixture.rs : the job machinery against an RC whose delay is known
// ============================================================================

mod common;

use std::fs;

use charz::grid::{ramp, LOADS, SLEWS};
use common::*;

/// Output of a unit ramp of full duration t_ramp into an RC of time
/// constant tau, at time t from the ramp's start.
fn response(t: f64, t_ramp: f64, tau: f64) -> f64 {
    let during = |t: f64| (t - tau * (1.0 - (-t / tau).exp())) / t_ramp;
    if t <= t_ramp {
        during(t)
    } else {
        1.0 - (1.0 - during(t_ramp)) * (-(t - t_ramp) / tau).exp()
    }
}

/// Input 50% to output 50%, the crossing found by bisection.
fn analytic_delay(slew: f64, tau: f64) -> f64 {
    let t_ramp = ramp(slew);
    let (mut low, mut high) = (0.0, t_ramp + 50.0 * tau);
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if response(middle, t_ramp, tau) < 0.5 {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high) - 0.5 * t_ramp
}

#[test]
fn analytic_delay_has_its_limits() {
    // a step into an RC crosses half way at tau ln 2; a slow ramp lags by tau
    assert!((analytic_delay(1e-6, 1.0) - std::f64::consts::LN_2).abs() < 1e-3);
    assert!((analytic_delay(600.0, 1.0) - 1.0).abs() < 1e-3);
}

#[test]
fn delays_capacitance_leakage_and_energy_of_the_rc_fixture() {
    let build = build("fixture");
    place_fixture(&build, |text| text);
    let setup = setup(&build, 2, "ngspice".into());

    let summaries = charz::characterise(&[rc_source()], &setup).unwrap();
    assert_eq!(summaries.len(), 1);
    assert_eq!(summaries[0].jobs, 6);
    assert!(summaries[0].cpu_seconds > 0.0);
    let rows = rows(&summaries[0].csv);

    // delay at two table points, both edges, within 1% of the closed form
    for (slew, load) in [(1, 2), (3, 4)] {
        let tau = RESISTANCE * LOADS[load] * 1e-12 * 1e9;
        let expected = analytic_delay(SLEWS[slew], tau);
        for quantity in ["cell_rise", "cell_fall"] {
            let measured = value(&rows, quantity, &SLEWS[slew].to_string(), &LOADS[load].to_string());
            let error = (measured - expected).abs() / expected;
            assert!(error < 0.01, "{quantity} at ({slew}, {load}): {measured} ns against {expected} ns");
        }
    }

    // the input charges only the load through R1
    let capacitance: Vec<f64> = rows.iter().filter(|r| r[0].starts_with("capacitance")).map(|r| r[7].parse().unwrap()).collect();
    assert_eq!(capacitance.len(), 2);
    for c in capacitance {
        assert!((c - LOADS[0]).abs() < 0.01 * LOADS[0], "{c} pF");
    }

    // R2 draws VDD^2 / R2 in both states, and nothing else comes from VDD
    let vdd = setup.corner.vdd;
    let leakage: Vec<f64> = rows.iter().filter(|r| r[0] == "leakage").map(|r| r[7].parse().unwrap()).collect();
    assert_eq!(leakage.len(), 2);
    for watts in leakage {
        let expected = vdd * vdd / STATIC_RESISTANCE * 1e12;
        assert!((watts - expected).abs() < 0.001 * expected, "{watts} pW");
    }
    let static_energy = vdd * vdd / STATIC_RESISTANCE * 1e-9 * 1e12;
    for row in rows.iter().filter(|r| r[0] == "fall_energy") {
        let energy: f64 = row[7].parse().unwrap();
        assert!(energy.abs() < 0.001 * static_energy, "fall energy {energy} pJ");
    }

    // the meta rows
    let meta = |key: &str| rows.iter().find(|r| r[0] == "meta" && r[1] == key).unwrap()[7].clone();
    assert_eq!(meta("cell"), "rc_fixture");
    assert_eq!(meta("corner"), CORNER);
    assert_eq!(meta("process"), "tt");
    assert_eq!(meta("jobs"), "6");
    assert_eq!(rows.iter().filter(|r| r[0] == "cell_rise").count(), 25);
    assert_eq!(rows.iter().filter(|r| r[0] == "screen_rise").count(), 5);
    assert!(rows.iter().all(|r| r.len() == 8));

    fs::remove_dir_all(&build).unwrap();
}
