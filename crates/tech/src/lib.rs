// ============================================================================
// tech : rule table and the kit's facts
// ============================================================================

use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

mod kit;
mod layers;
mod lef;
mod row;
mod rules;
mod sides;

pub use kit::{
    MetalLayers, CELL_GDS, CELL_LEF, KIT_NAME, LAYER_MAP, LAYER_PROPERTIES, METALS, PITCH_CELL,
    ROW_CELL, RULE_DECK, RULE_VALUES, TECH_LEF,
};
pub use sides::{outside, rail_spans, KitSides, Side, SideEdge, KEEP_OUT_LAYERS};

/// Error naming the file it concerns.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct TechError {
    pub file: PathBuf,
    pub message: String,
}

impl TechError {
    pub fn new(file: impl Into<PathBuf>, message: impl Into<String>) -> TechError {
        TechError {
            file: file.into(),
            message: message.into(),
        }
    }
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
    /// Key in the kit's rule values, such as M1_b; a table key only when a
    /// deck gives the value.
    pub key: String,
    /// Value in um, as the kit gives it.
    pub value: f64,
    /// Rule name in the deck, such as M1.b.
    pub rule: String,
    /// The rule's text in the deck.
    pub text: String,
    /// Rule deck whose output line gives the value, for rules the kit's
    /// values file has no key for.
    pub deck: Option<String>,
}

/// Rules by key, with the file they were read from.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Rules {
    pub rules: BTreeMap<String, Rule>,
    origin: PathBuf,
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
    /// Values of the rule deck's output lines (sg13g2_maximal.drc), by rule
    /// name such as M2.c1.
    pub deck_values: BTreeMap<String, f64>,
    /// Manufacturing grid, nm.
    pub grid: i64,
}

// ----------------------------------------------------------------------------
// Shared readers
// ----------------------------------------------------------------------------

pub(crate) fn read_text(path: &Path) -> Result<String, TechError> {
    fs::read_to_string(path).map_err(|error| TechError::new(path, format!("cannot read: {error}")))
}

/// A length in um as whole nm; a value off the nm grid is an error.
pub(crate) fn um_to_nm(value: f64) -> Result<i64, String> {
    let scaled = value * 1e3;
    let whole = scaled.round();
    if !scaled.is_finite() || (scaled - whole).abs() > 1e-6 {
        return Err(format!("{value} um is not a whole number of nm"));
    }
    Ok(whole as i64)
}
