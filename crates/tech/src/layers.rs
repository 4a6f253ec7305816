// ============================================================================
// layers.rs : layer names from sg13g2.lyp, checked against sg13g2.map
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use crate::{read_text, TechError};

pub(crate) type LayerMap = BTreeMap<String, (i16, i16)>;

/// Reads every <name> and <source> pair of the layer properties.
pub(crate) fn read_layer_properties(path: &Path) -> Result<LayerMap, TechError> {
    let text = read_text(path)?;
    parse_layer_properties(&text).map_err(|message| TechError::new(path, message))
}

fn parse_layer_properties(text: &str) -> Result<LayerMap, String> {
    let mut layers = LayerMap::new();
    let mut entry: Option<(Option<String>, Option<String>)> = None;
    let mut closed = false;

    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let number = index + 1;

        if line == "<properties>" {
            if entry.is_some() {
                return Err(format!("line {number}: <properties> inside <properties>"));
            }
            entry = Some((None, None));
        } else if line == "</properties>" {
            let (name, source) = entry
                .take()
                .ok_or_else(|| format!("line {number}: </properties> without <properties>"))?;
            let (name, source) = match (name, source) {
                (Some(name), Some(source)) => (name, source),
                _ => {
                    return Err(format!(
                        "line {number}: properties without both <name> and <source>"
                    ))
                }
            };
            let spec = parse_source(&source)
                .ok_or_else(|| format!("line {number}: source {source} is not layer/datatype"))?;
            if let Some(previous) = layers.insert(name.clone(), spec) {
                if previous != spec {
                    return Err(format!(
                        "line {number}: {name} is given twice with different sources"
                    ));
                }
            }
        } else if line == "</layer-properties>" {
            closed = true;
        } else if let Some((name, source)) = entry.as_mut() {
            if let Some(value) = element(line, "name").map_err(|m| format!("line {number}: {m}"))? {
                *name = Some(value);
            } else if let Some(value) =
                element(line, "source").map_err(|m| format!("line {number}: {m}"))?
            {
                *source = Some(value);
            }
        }
    }

    if entry.is_some() || !closed {
        return Err("ends before </layer-properties>".to_string());
    }
    if layers.is_empty() {
        return Err("holds no layers".to_string());
    }
    Ok(layers)
}

/// Text of <tag>text</tag> when the line opens with that tag.
fn element(line: &str, tag: &str) -> Result<Option<String>, String> {
    let open = format!("<{tag}>");
    let close = format!("</{tag}>");
    match line.strip_prefix(&open) {
        None => Ok(None),
        Some(rest) => match rest.strip_suffix(&close) {
            Some(value) => Ok(Some(value.trim().to_string())),
            None => Err(format!("{open} not closed on its line")),
        },
    }
}

fn parse_source(source: &str) -> Option<(i16, i16)> {
    let (layer, datatype) = source.split_once('/')?;
    Some((layer.parse().ok()?, datatype.parse().ok()?))
}

// ----------------------------------------------------------------------------
// Layer map check
// ----------------------------------------------------------------------------

struct MapRow {
    line: usize,
    name: String,
    types: String,
    spec: (i16, i16),
}

impl MapRow {
    /// Drawing rows carry NET, pin rows only PIN and LEFPIN, and pin labels
    /// sit on the NAME row of the metal's pins.
    fn serves(&self, metal: &str, purpose: &str) -> bool {
        match purpose {
            "drawing" => self.name == metal && self.types.split(',').any(|t| t == "NET"),
            "pin" => self.name == metal && self.types == "PIN,LEFPIN",
            _ => self.name == "NAME" && self.types == format!("{metal}/PIN"),
        }
    }
}

/// The map's drawing, pin and label rows of each metal agree with the layer
/// properties' .drawing, .pin and .text entries.
pub(crate) fn check_layer_map(
    path: &Path,
    layers: &LayerMap,
    metals: &[&str],
    properties: &Path,
) -> Result<(), TechError> {
    let text = read_text(path)?;
    let rows = parse_layer_map(&text).map_err(|message| TechError::new(path, message))?;

    for metal in metals {
        for purpose in ["drawing", "pin", "text"] {
            let found: Vec<&MapRow> = rows
                .iter()
                .filter(|row| row.serves(metal, purpose))
                .collect();
            let row = match found.as_slice() {
                [row] => row,
                [] => return Err(TechError::new(path, format!("no {metal} {purpose} row"))),
                _ => {
                    return Err(TechError::new(
                        path,
                        format!("more than one {metal} {purpose} row"),
                    ))
                }
            };

            let name = format!("{metal}.{purpose}");
            let listed = layers
                .get(&name)
                .ok_or_else(|| TechError::new(properties, format!("no layer {name}")))?;
            if *listed != row.spec {
                return Err(TechError::new(
                    path,
                    format!(
                        "line {}: {} {} maps to {}/{}, but {} gives {name} as {}/{}",
                        row.line,
                        row.name,
                        row.types,
                        row.spec.0,
                        row.spec.1,
                        properties.display(),
                        listed.0,
                        listed.1
                    ),
                ));
            }
        }
    }
    Ok(())
}

fn parse_layer_map(text: &str) -> Result<Vec<MapRow>, String> {
    let mut rows = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let row = match fields.as_slice() {
            [name, types, layer, datatype] => match (layer.parse(), datatype.parse()) {
                (Ok(layer), Ok(datatype)) => Some(MapRow {
                    line: index + 1,
                    name: name.to_string(),
                    types: types.to_string(),
                    spec: (layer, datatype),
                }),
                _ => None,
            },
            _ => None,
        };
        rows.push(row.ok_or_else(|| format!("line {}: cannot read {line:?}", index + 1))?);
    }
    if rows.is_empty() {
        return Err("holds no rows".to_string());
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PROPERTIES: &str = "<layer-properties>\n <properties>\n  <name>Metal1.pin</name>\n  <source>8/2</source>\n </properties>\n</layer-properties>\n";

    #[test]
    fn properties_pair_name_and_source() {
        let layers = parse_layer_properties(PROPERTIES).unwrap();
        assert_eq!(layers.get("Metal1.pin"), Some(&(8, 2)));
    }

    #[test]
    fn properties_without_source_fail() {
        let text = PROPERTIES.replace("  <source>8/2</source>\n", "");
        assert!(parse_layer_properties(&text).is_err());
    }

    #[test]
    fn properties_with_bad_source_fail() {
        let text = PROPERTIES.replace("8/2", "8-2");
        assert!(parse_layer_properties(&text).is_err());
    }

    #[test]
    fn map_with_short_row_fails() {
        assert!(parse_layer_map("Metal1 PIN,LEFPIN 8\n").is_err());
        assert!(parse_layer_map("Metal1 PIN,LEFPIN 8 x\n").is_err());
        assert!(parse_layer_map("# only a comment\n").is_err());
    }
}
