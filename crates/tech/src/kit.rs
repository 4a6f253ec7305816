// ============================================================================
// kit.rs : facts read from the kit's files
// ============================================================================

use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::path::{Path, PathBuf};

use serde_json::Value;

use crate::layers::{check_layer_map, read_layer_properties};
use crate::lef::{read_site, read_tech};
use crate::row::{read_row_facts, RowLayers};
use crate::{read_text, Kit, RoutingLayer, TechError};

pub const KIT_NAME: &str = "ihp-sg13g2";

// Kit files
pub const RULE_VALUES: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
pub const RULE_DECK: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc";
pub const LAYER_PROPERTIES: &str = "libs.tech/klayout/tech/sg13g2.lyp";
pub const LAYER_MAP: &str = "libs.tech/klayout/tech/sg13g2.map";
pub const CELL_LEF: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
pub const TECH_LEF: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
pub const CELL_GDS: &str = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds";

// Kit cells
pub const ROW_CELL: &str = "sg13g2_fill_1";
pub const PITCH_CELL: &str = "sg13g2_fill_2";

/// Routing metals, read from the tech LEF and checked in the layer map.
pub const METALS: [&str; 5] = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"];

/// GDS layers of one metal: drawing, pin and pin label.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MetalLayers {
    pub drawing: (i16, i16),
    pub pin: (i16, i16),
    pub label: (i16, i16),
}

impl Kit {
    /// Reads every fact from pdk_root/kit; kit must be ihp-sg13g2.
    pub fn load(pdk_root: &Path, kit: &str) -> Result<Kit, TechError> {
        let root = pdk_root.join(kit);
        if kit != KIT_NAME {
            return Err(TechError::new(
                root,
                format!("unknown kit {kit}; the only kit read is {KIT_NAME}"),
            ));
        }
        if !root.is_dir() {
            return Err(TechError::new(root, "kit folder not found"));
        }

        let rule_values = read_rule_values(&root.join(RULE_VALUES))?;
        let deck_values = read_deck_values(&root.join(RULE_DECK))?;

        let properties = root.join(LAYER_PROPERTIES);
        let layers = read_layer_properties(&properties)?;
        check_layer_map(&root.join(LAYER_MAP), &layers, &METALS, &properties)?;

        let site = read_site(&root.join(CELL_LEF))?;
        let (routing, grid) = read_tech(&root.join(TECH_LEF), &METALS)?;

        let spec = |name: &str| {
            layers
                .get(name)
                .copied()
                .ok_or_else(|| TechError::new(&properties, format!("no layer {name}")))
        };
        let row_layers = RowLayers {
            metal1: spec("Metal1.drawing")?,
            nwell: spec("NWell.drawing")?,
            psd: spec("pSD.drawing")?,
            activ: spec("Activ.drawing")?,
            cont: spec("Cont.drawing")?,
            boundary: spec("prBoundary.boundary")?,
        };
        let row = read_row_facts(&root.join(CELL_GDS), &row_layers, ROW_CELL, PITCH_CELL)?;

        Ok(Kit {
            root,
            layers,
            site,
            routing,
            row,
            rule_values,
            deck_values,
            grid,
        })
    }

    /// As load, with PDK_ROOT from the environment.
    pub fn from_env(kit: &str) -> Result<Kit, TechError> {
        Kit::from_pdk_root(std::env::var_os("PDK_ROOT").as_deref(), kit)
    }

    /// As load, with PDK_ROOT given as the environment would give it.
    pub fn from_pdk_root(pdk_root: Option<&OsStr>, kit: &str) -> Result<Kit, TechError> {
        match pdk_root {
            Some(root) if !root.is_empty() => Kit::load(Path::new(root), kit),
            _ => Err(TechError::new(
                "PDK_ROOT",
                format!("PDK_ROOT is not set; it must name the folder that holds {kit}"),
            )),
        }
    }

    pub fn layer(&self, name: &str) -> Result<(i16, i16), TechError> {
        self.layers
            .get(name)
            .copied()
            .ok_or_else(|| TechError::new(self.path(LAYER_PROPERTIES), format!("no layer {name}")))
    }

    /// Drawing, pin and label layers of a routing metal, as the layer map gives them.
    pub fn metal(&self, name: &str) -> Result<MetalLayers, TechError> {
        if !METALS.contains(&name) {
            return Err(TechError::new(
                self.path(LAYER_MAP),
                format!("{name} is not a routing metal checked in the layer map"),
            ));
        }
        Ok(MetalLayers {
            drawing: self.layer(&format!("{name}.drawing"))?,
            pin: self.layer(&format!("{name}.pin"))?,
            label: self.layer(&format!("{name}.text"))?,
        })
    }

    pub fn routing_layer(&self, name: &str) -> Result<&RoutingLayer, TechError> {
        self.routing
            .iter()
            .find(|layer| layer.name == name)
            .ok_or_else(|| TechError::new(self.path(TECH_LEF), format!("no routing layer {name}")))
    }

    /// Kit-relative path, such as libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds.
    pub fn path(&self, relative: &str) -> PathBuf {
        self.root.join(relative)
    }
}

/// Numeric values under drc_rules. The kit leaves some rules without a number
/// (LBE_h reads "No value"); those are left out rather than failing the load.
fn read_rule_values(path: &Path) -> Result<BTreeMap<String, f64>, TechError> {
    let error = |message: String| TechError::new(path, message);
    let text = read_text(path)?;
    let json: Value =
        serde_json::from_str(&text).map_err(|e| error(format!("not a readable JSON file: {e}")))?;
    let rules = json
        .get("drc_rules")
        .and_then(Value::as_object)
        .ok_or_else(|| error("no drc_rules object".to_string()))?;

    let mut values = BTreeMap::new();
    for (key, value) in rules {
        match value {
            Value::Number(number) => {
                let number = number
                    .as_f64()
                    .ok_or_else(|| error(format!("{key} = {number} is out of range")))?;
                values.insert(key.clone(), number);
            }
            Value::String(_) => {}
            other => {
                return Err(error(format!(
                    "{key} = {other} is neither a number nor a string"
                )))
            }
        }
    }
    if values.is_empty() {
        return Err(error("drc_rules holds no numbers".to_string()));
    }
    Ok(values)
}

/// Values of the deck's output("RULE", "... = VALUE") lines, by rule name.
fn read_deck_values(path: &Path) -> Result<BTreeMap<String, f64>, TechError> {
    let text = read_text(path)?;
    parse_deck_values(&text).map_err(|message| TechError::new(path, message))
}

/// Messages without " = " belong to rules with no number and are left out;
/// a message that ends in " = " and no number is an error.
fn parse_deck_values(text: &str) -> Result<BTreeMap<String, f64>, String> {
    const OPEN: &str = "output(\"";
    let mut values = BTreeMap::new();

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let Some(start) = line.find(OPEN) else {
            continue;
        };
        let call = &line[start + OPEN.len()..];
        let (rule, rest) = call
            .split_once("\", \"")
            .ok_or_else(|| format!("line {number}: output without rule and message"))?;
        let (message, _) = rest
            .split_once("\")")
            .ok_or_else(|| format!("line {number}: output message of {rule} not closed"))?;
        if rule.is_empty() || rule.contains(char::is_whitespace) {
            return Err(format!("line {number}: rule name {rule:?} is not a rule"));
        }
        let Some((_, value)) = message.rsplit_once(" = ") else {
            continue;
        };

        let value: f64 = value
            .trim()
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| format!("line {number}: {rule} = {value} is not a number"))?;
        if let Some(previous) = values.insert(rule.to_string(), value) {
            if previous != value {
                return Err(format!(
                    "line {number}: {rule} = {value}, but an earlier line gives {previous}"
                ));
            }
        }
    }

    if values.is_empty() {
        return Err("holds no output line with a rule value".to_string());
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    const DECK: &str = "\
end.().output(\"M2.c\", \"Min. Metal2 enclosure of Via1 = 0.005\")
end.().output(\"M2.c1\", \"Min. Metal2 endcap enclosure of Via1 (For vias at corners.) = 0.05\")
output(\"Cnt.h\", \"Cont must be covered with Metal1\")
";

    #[test]
    fn deck_values_by_rule() {
        let values = parse_deck_values(DECK).unwrap();
        assert_eq!(values.get("M2.c"), Some(&0.005));
        assert_eq!(values.get("M2.c1"), Some(&0.05));
        assert!(!values.contains_key("Cnt.h"));
    }

    #[test]
    fn deck_value_not_a_number_fails() {
        let error = parse_deck_values(&DECK.replace("= 0.05", "= O.05")).unwrap_err();
        assert!(
            error.contains("line 2") && error.contains("M2.c1"),
            "{error}"
        );
        assert!(parse_deck_values(&DECK.replace("= 0.05", "= ")).is_err());
    }

    #[test]
    fn deck_line_cut_short_fails() {
        assert!(parse_deck_values("output(\"M2.c1\"").is_err());
        assert!(parse_deck_values("output(\"M2.c1\", \"Min. = 0.05").is_err());
    }

    #[test]
    fn deck_rule_given_twice_fails() {
        let twice = format!("{DECK}output(\"M2.c\", \"Min. Metal2 enclosure = 0.01\")\n");
        assert!(parse_deck_values(&twice).is_err());
        let again = format!("{DECK}output(\"M2.c\", \"Min. Metal2 enclosure = 0.005\")\n");
        assert!(parse_deck_values(&again).is_ok());
    }

    #[test]
    fn deck_without_values_fails() {
        assert!(parse_deck_values("output(\"Cnt.h\", \"Cont on Metal1\")\n").is_err());
        assert!(parse_deck_values("").is_err());
    }
}
