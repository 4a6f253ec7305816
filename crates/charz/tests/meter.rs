// ============================================================================
// meter.rs : supply charge meter against a known charge
// ============================================================================

mod common;

use std::fs;
use std::path::PathBuf;
use std::process::Command;

use charz::deck::{self, Analysis, Drive, Measure, Models, Step};
use charz::{measure, Cell, Corner};
use common::*;

const STEADY_OHMS: f64 = 1e5;
const EVENT_SIEMENS: f64 = 1e-4;

/// A rises over 0.5 to 0.7 ns and falls over 1.5 to 1.7 ns (ns, share of VDD).
const WAVE: [(f64, f64); 5] = [(0.0, 0.0), (0.5, 0.0), (0.7, 1.0), (1.5, 1.0), (1.7, 0.0)];

/// Supply charge from one time to another (C, positive into the source):
/// the steady current and B1's, whose integral over a ramp is exact by
/// trapezoids.
fn expected(vdd: f64, from: f64, to: f64) -> f64 {
    let mut event = 0.0;
    for pair in WAVE.windows(2) {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        let (a, b) = (t0.max(from), t1.min(to));
        if b > a {
            let at = |t: f64| v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            event += 0.5 * (at(a) + at(b)) * (b - a);
        }
    }
    let (last, level) = WAVE[WAVE.len() - 1];
    if to > last {
        event += level * (to - from.max(last));
    }
    -((vdd / STEADY_OHMS) * (to - from) + EVENT_SIEMENS * vdd * event) * 1e-9
}

#[test]
fn meter_reads_a_known_charge_beside_a_steady_current() {
    let build = build("meter");
    let netlist = build.join("extracted/meter_standin.spice");
    fs::copy(case("meter_standin.spice"), &netlist).unwrap();
    let cell = Cell {
        name: "meter_standin".to_string(),
        inputs: vec!["A".to_string()],
        outputs: vec!["X".to_string()],
        power: "VDD".to_string(),
        ground: "VSS".to_string(),
        arcs: Vec::new(),
        flop: None,
        netlist: netlist.clone(),
        include: netlist.canonicalize().unwrap(),
        ports: ["X", "A", "VDD", "VSS"].map(String::from).to_vec(),
    };
    let corner = Corner::load(&repository().join("signoff/central.limits.toml"), CORNER).unwrap();
    let models = Models { lines: Vec::new(), spiceinit: PathBuf::from(".spiceinit") };

    // windows before, across and after the event, and the whole run
    let windows = [(0.1, 0.4), (0.4, 1.0), (1.0, 2.0), (2.0, 2.5)];
    let mut measures: Vec<Measure> = windows.iter().map(|&(from, to)| Measure::SupplyChargeIn { from, to }).collect();
    measures.push(Measure::SupplyCharge);
    let step = Step { drives: vec![Drive::Wave(WAVE.to_vec())], loads: vec![0.001], analysis: Analysis::Tran(2.5), measures };
    let text = deck::write("meter_standin", &cell, &corner, &models, std::slice::from_ref(&step));
    fs::write(build.join(deck::DECK), text).unwrap();

    let status = Command::new("ngspice").arg("-b").arg(deck::DECK).current_dir(&build).output().unwrap();
    let log = String::from_utf8_lossy(&status.stdout).to_string() + &String::from_utf8_lossy(&status.stderr);
    assert!(status.status.success(), "{log}");
    measure::check_log(&log).unwrap();
    let measured = fs::read_to_string(build.join(deck::MEASURED)).unwrap();
    let values = measure::parse(&measured, &[windows.len() + 1]).unwrap();

    // within 0.1%; the steady current alone is 12 uA
    let mut wanted: Vec<f64> = windows.iter().map(|&(from, to)| expected(corner.vdd, from, to)).collect();
    wanted.push(expected(corner.vdd, 0.0, 2.5));
    for (k, (value, want)) in values[0].iter().zip(&wanted).enumerate() {
        assert!((value - want).abs() <= 1e-3 * want.abs(), "window {k}: {value:e} C against {want:e} C");
    }

    fs::remove_dir_all(&build).unwrap();
}

#[test]
fn expected_charge_adds_the_steady_current_and_the_event() {
    // 0.4 to 1.0 ns: 12 uA for 0.6 ns, then B1 at half VDD over 0.2 ns and full VDD over 0.3 ns
    let want = -(12e-6 * 0.6e-9 + 1e-4 * 1.2 * (0.5 * 0.2 + 0.3) * 1e-9);
    assert!((expected(1.2, 0.4, 1.0) - want).abs() < 1e-24);
    assert!((expected(1.2, 2.0, 2.5) + 12e-6 * 0.5e-9).abs() < 1e-24);
}
