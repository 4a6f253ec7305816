// ============================================================================
// corner.rs : corners of the sign-off limits file
// ============================================================================

use std::fs;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    /// model section: tt, ss, ff, sf or fs
    pub process: String,
    /// V
    pub vdd: f64,
    /// C
    pub temp: f64,
}

impl Corner {
    pub fn load(limits: &Path, name: &str) -> Result<Corner, String> {
        let text = fs::read_to_string(limits).map_err(|e| format!("{}: {e}", limits.display()))?;
        Corner::parse(&text, name).map_err(|e| format!("{}: {e}", limits.display()))
    }

    pub fn parse(text: &str, name: &str) -> Result<Corner, String> {
        let table: toml::Table = text.parse().map_err(|e: toml::de::Error| e.message().to_string())?;
        let mut names = Vec::new();
        for corner in tables(&table)? {
            let this = text_key(corner, "name")?;
            if this == name {
                return read(corner, this);
            }
            names.push(this);
        }
        Err(format!("no [[corner]] named {name} (corners: {})", names.join(", ")))
    }

    /// Every [[corner]] of a parsed limits file, in its order.
    pub fn all(table: &toml::Table) -> Result<Vec<Corner>, String> {
        tables(table)?.into_iter().map(|corner| read(corner, text_key(corner, "name")?)).collect()
    }
}

fn tables(table: &toml::Table) -> Result<Vec<&toml::Table>, String> {
    let corners = match table.get("corner") {
        Some(toml::Value::Array(corners)) => corners,
        Some(_) => return Err("corner is not a list of [[corner]] tables".to_string()),
        None => return Err("no [[corner]]".to_string()),
    };
    corners
        .iter()
        .map(|corner| match corner {
            toml::Value::Table(corner) => Ok(corner),
            _ => Err("a [[corner]] is not a table".to_string()),
        })
        .collect()
}

fn read(corner: &toml::Table, name: String) -> Result<Corner, String> {
    Ok(Corner {
        process: text_key(corner, "process")?,
        vdd: number_key(corner, "vdd", &name)?,
        temp: number_key(corner, "temp", &name)?,
        name,
    })
}

fn text_key(corner: &toml::Table, key: &str) -> Result<String, String> {
    match corner.get(key) {
        Some(toml::Value::String(value)) => Ok(value.clone()),
        Some(_) => Err(format!("[[corner]] key {key} is not text")),
        None => Err(format!("a [[corner]] has no {key}")),
    }
}

fn number_key(corner: &toml::Table, key: &str, name: &str) -> Result<f64, String> {
    match corner.get(key) {
        Some(toml::Value::Float(value)) => Ok(*value),
        Some(toml::Value::Integer(value)) => Ok(*value as f64),
        Some(_) => Err(format!("[[corner]] {name}: {key} is not a number")),
        None => Err(format!("[[corner]] {name} has no {key}")),
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "cells"
[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
[[corner]]
name    = "slow_1p08V_125C"
process = "ss"
vdd     = 1.08
temp    = 125
"#;

    #[test]
    fn reads_the_named_corner() {
        let corner = Corner::parse(LIMITS, "slow_1p08V_125C").unwrap();
        assert_eq!(corner.process, "ss");
        assert_eq!(corner.vdd, 1.08);
        assert_eq!(corner.temp, 125.0);
    }

    #[test]
    fn unknown_corner_lists_the_known_ones() {
        let error = Corner::parse(LIMITS, "fast_1p32V_m40C").unwrap_err();
        assert!(error.contains("no [[corner]] named fast_1p32V_m40C"), "{error}");
        assert!(error.contains("typ_1p20V_25C, slow_1p08V_125C"), "{error}");
    }

    #[test]
    fn unknown_corner_error_names_the_file() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/central.limits.toml");
        let error = Corner::load(&path, "nocorner").unwrap_err();
        assert!(error.contains("central.limits.toml"), "{error}");
    }

    #[test]
    fn missing_file_fails() {
        let error = Corner::load(Path::new("no/such.limits.toml"), "typ_1p20V_25C").unwrap_err();
        assert!(error.starts_with("no/such.limits.toml:"), "{error}");
    }

    #[test]
    fn garbled_limits_fail() {
        assert!(Corner::parse("[[corner]\nname = 1", "typ").is_err());
        assert!(Corner::parse("kind = \"cells\"", "typ").unwrap_err().contains("no [[corner]]"));

        let text = LIMITS.replace("vdd     = 1.20", "vdd     = \"1.2\"");
        let error = Corner::parse(&text, "typ_1p20V_25C").unwrap_err();
        assert!(error.contains("vdd is not a number"), "{error}");

        let text = LIMITS.replace("process = \"tt\"\n", "");
        let error = Corner::parse(&text, "typ_1p20V_25C").unwrap_err();
        assert!(error.contains("no process"), "{error}");
    }
}
