// ============================================================================
// tech : rule table and the kit's facts
// ============================================================================
//
// Interface fixed for the other crates; bodies to be written.

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

/// Error naming the file it concerns.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct TechError {
    pub file: PathBuf,
    pub message: String,
}

impl fmt::Display for TechError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.file.display(), self.message)
    }
}

impl std::error::Error for TechError {}

// ----------------------------------------------------------------------------
// Rule table
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Rule {
    /// Key in the kit's rule values, such as M1_b.
    pub key: String,
    /// Value in um, as the kit gives it.
    pub value: f64,
    /// Rule name in the deck, such as M1.b.
    pub rule: String,
    /// The rule's text in the deck.
    pub text: String,
}

impl Rule {
    /// Value in nm (lengths) or in 1e-6 um2 (areas), rounded.
    pub fn nm(&self) -> i64 {
        todo!()
    }
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Rules {
    pub rules: BTreeMap<String, Rule>,
}

impl Rules {
    pub fn load(path: &Path) -> Result<Rules, TechError> { todo!() }
    pub fn parse(text: &str, origin: &Path) -> Result<Rules, TechError> { todo!() }
    /// Value of a length rule in nm; a missing key is an error.
    pub fn nm(&self, key: &str) -> Result<i64, TechError> { todo!() }
    /// Every value equals the kit's, and every key exists in the kit's values.
    pub fn trace(&self, kit: &Kit) -> Result<(), TechError> { todo!() }
}

// ----------------------------------------------------------------------------
// Kit facts
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Horizontal,
    Vertical,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RoutingLayer {
    pub name: String,
    pub direction: Direction,
    pub pitch: i64,
    pub offset: i64,
    pub width: i64,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Site {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

/// A band that spans the cell's width plus an overhang on each side.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Band {
    pub overhang: i64,
    pub y0: i64,
    pub y1: i64,
}

/// Contacts of a tie: size, pitch and offset along x, and the band they sit in.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct TieContacts {
    pub size: i64,
    pub pitch: i64,
    pub offset: i64,
    pub y0: i64,
    pub y1: i64,
}

/// Row facts read from sg13g2_fill_1 (nm, cell origin at its lower left corner).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RowFacts {
    /// Metal1 rails: VSS band and VDD band.
    pub vss_rail: Band,
    pub vdd_rail: Band,
    pub nwell: Band,
    /// pSD bands, lower (substrate tie) first.
    pub psd: Vec<Band>,
    /// Tie Activ bands: under VSS (p+) and under VDD (n+).
    pub vss_tie: Band,
    pub vdd_tie: Band,
    pub vss_contacts: TieContacts,
    pub vdd_contacts: TieContacts,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Kit {
    /// PDK_ROOT/ihp-sg13g2
    pub root: PathBuf,
    /// Layer names of sg13g2.lyp (such as Metal1.pin) to GDS layer and datatype.
    pub layers: BTreeMap<String, (i16, i16)>,
    pub site: Site,
    pub routing: Vec<RoutingLayer>,
    pub row: RowFacts,
    /// The DRC deck's rule values (sg13g2_tech_default.json).
    pub rule_values: BTreeMap<String, f64>,
    /// Manufacturing grid, nm.
    pub grid: i64,
}

impl Kit {
    /// Reads every fact from pdk_root/kit; kit must be ihp-sg13g2.
    pub fn load(pdk_root: &Path, kit: &str) -> Result<Kit, TechError> { todo!() }
    /// As load, with PDK_ROOT from the environment.
    pub fn from_env(kit: &str) -> Result<Kit, TechError> { todo!() }
    pub fn layer(&self, name: &str) -> Result<(i16, i16), TechError> { todo!() }
    pub fn routing_layer(&self, name: &str) -> Result<&RoutingLayer, TechError> { todo!() }
    /// Kit-relative path, such as libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds.
    pub fn path(&self, relative: &str) -> PathBuf { todo!() }
}
