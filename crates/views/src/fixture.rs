// ============================================================================
// fixture.rs : small cell, layout and kit for the writer tests
// ============================================================================

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

use geom::{Point, Rect};
use layout::{CellLayout, CellSource, Direction, Layer, Pin, Shape};
use tech::{Band, Kit, RowFacts, Site, TieContacts};

// ----------------------------------------------------------------------------
// Temporary folder
// ----------------------------------------------------------------------------

/// Folder under the system's temporary directory, removed on drop.
pub struct TempDir {
    path: PathBuf,
}

impl TempDir {
    pub fn new(label: &str) -> TempDir {
        static COUNTER: AtomicU64 = AtomicU64::new(0);
        let count = COUNTER.fetch_add(1, Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("bedge_views_{}_{}_{}", label, std::process::id(), count));
        let _ = fs::remove_dir_all(&path);
        fs::create_dir_all(&path).unwrap();
        TempDir { path }
    }

    pub fn path(&self) -> &Path {
        &self.path
    }
}

impl Drop for TempDir {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.path);
    }
}

// ----------------------------------------------------------------------------
// Buffer cell of two inverters
// ----------------------------------------------------------------------------

pub fn buffer_source() -> CellSource {
    let mut source = CellSource::new("be_buf_test");
    source
        .port("X", Direction::Output)
        .port("A", Direction::Input)
        .port("VDD", Direction::Power)
        .port("VSS", Direction::Ground)
        .function("X", "A")
        .nmos("MN0", "net1", "A", "VSS", 550)
        .pmos("MP0", "net1", "A", "VDD", 840)
        .nmos("MN1", "X", "net1", "VSS", 740)
        .pmos("MP1", "X", "net1", "VDD", 1120);
    source
}

pub fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect { x0, y0, x1, y1 }
}

fn shape(layer: Layer, rect: Rect, net: Option<&str>) -> Shape {
    Shape { layer, rect, net: net.map(str::to_string), origin: "fixture".to_string() }
}

pub fn buffer_layout() -> CellLayout {
    use Layer::*;

    let shapes = vec![
        // rails
        shape(Metal1, rect(0, -220, 1920, 220), Some("VSS")),
        shape(Metal1, rect(0, 3560, 1920, 4000), Some("VDD")),
        shape(Metal1, rect(330, -220, 590, 1210), Some("VSS")),
        // signal metal
        shape(Metal1, rect(310, 1520, 625, 1850), Some("A")),
        shape(Metal1, rect(855, 610, 1085, 3175), Some("net1")),
        shape(Metal1, rect(1335, 610, 1565, 3175), Some("X")),
        shape(Metal1, rect(1335, 1900, 1800, 2100), Some("X")),
        shape(Metal2, rect(700, 2400, 1700, 2600), Some("net1")),
        shape(Metal2, rect(1300, 1000, 1700, 1200), Some("X")),
        shape(Via1, rect(880, 2410, 1070, 2590), Some("net1")),
        // devices, with overlapping Activ in the lower row
        shape(Activ, rect(200, 400, 1000, 1140), Some("net1")),
        shape(Activ, rect(900, 400, 1700, 1140), Some("X")),
        shape(Activ, rect(200, 2200, 1700, 3320), Some("X")),
        shape(GatPoly, rect(650, 300, 780, 3400), Some("A")),
        shape(GatPoly, rect(1130, 300, 1260, 3400), Some("net1")),
        shape(Cont, rect(890, 700, 1050, 860), Some("net1")),
        shape(Cont, rect(1350, 700, 1510, 860), Some("X")),
        shape(Cont, rect(1350, 2500, 1510, 2660), Some("X")),
        shape(PSd, rect(0, 2100, 1920, 3500), None),
        shape(NWell, rect(-150, 2000, 2070, 4000), None),
    ];

    let pin = |port: &str, label: Point| Pin {
        port: port.to_string(),
        rects: shapes.iter().filter(|s| s.layer == Metal1 && s.net.as_deref() == Some(port)).map(|s| s.rect).collect(),
        label,
    };
    let pins = vec![
        pin("X", Point { x: 1440, y: 2100 }),
        pin("A", Point { x: 480, y: 1680 }),
        pin("VDD", Point { x: 960, y: 3780 }),
        pin("VSS", Point { x: 960, y: 0 }),
    ];

    CellLayout { name: "be_buf_test".to_string(), width: 1920, height: 3780, shapes, pins }
}

// ----------------------------------------------------------------------------
// Kit with the real layer numbers
// ----------------------------------------------------------------------------

pub fn kit() -> Kit {
    let layers: BTreeMap<String, (i16, i16)> = [
        ("Activ.drawing",       (1, 0)),
        ("GatPoly.drawing",     (5, 0)),
        ("Cont.drawing",        (6, 0)),
        ("Metal1.drawing",      (8, 0)),
        ("Metal1.pin",          (8, 2)),
        ("Metal1.text",         (8, 25)),
        ("Via1.drawing",        (19, 0)),
        ("Metal2.drawing",      (10, 0)),
        ("pSD.drawing",         (14, 0)),
        ("NWell.drawing",       (31, 0)),
        ("prBoundary.boundary", (189, 4)),
    ]
    .into_iter()
    .map(|(name, numbers)| (name.to_string(), numbers))
    .collect();

    // the writers read no row facts
    let band = Band { overhang: 0, y0: 0, y1: 0 };
    let contacts = TieContacts { size: 0, pitch: 0, offset: 0, y0: 0, y1: 0 };
    Kit {
        root: PathBuf::from("ihp-sg13g2"),
        layers,
        site: Site { name: "CoreSite".to_string(), width: 480, height: 3780 },
        routing: Vec::new(),
        row: RowFacts {
            vss_rail: band,
            vdd_rail: band,
            nwell: band,
            psd: Vec::new(),
            vss_tie: band,
            vdd_tie: band,
            vss_contacts: contacts,
            vdd_contacts: contacts,
        },
        rule_values: BTreeMap::new(),
        deck_values: Default::default(),
        grid: 5,
    }
}
