// ============================================================================
// lef.rs : core site and routing layers from the kit's LEF files
// ============================================================================

use std::path::Path;

use crate::{read_text, um_to_nm, Direction, RoutingLayer, Site, TechError};

/// A LEF block such as LAYER Metal1 ... END Metal1, split into statements.
struct Block {
    name: String,
    statements: Vec<Vec<String>>,
}

impl Block {
    /// The one statement opening with keyword, if any.
    fn statement(&self, keyword: &str) -> Result<Option<&[String]>, String> {
        let mut found = self.statements.iter().filter(|s| s[0] == keyword);
        match (found.next(), found.next()) {
            (None, _) => Ok(None),
            (Some(statement), None) => Ok(Some(&statement[1..])),
            (Some(_), Some(_)) => Err(format!(
                "{} has more than one {keyword} statement",
                self.name
            )),
        }
    }

    fn required(&self, keyword: &str) -> Result<&[String], String> {
        self.statement(keyword)?
            .ok_or_else(|| format!("{} has no {keyword} statement", self.name))
    }

    fn length(&self, keyword: &str) -> Result<i64, String> {
        match self.required(keyword)? {
            [value] => length(value).map_err(|m| format!("{} {keyword}: {m}", self.name)),
            other => Err(format!(
                "{} {keyword} {} is not one number",
                self.name,
                other.join(" ")
            )),
        }
    }
}

fn length(text: &str) -> Result<i64, String> {
    let value: f64 = text
        .parse()
        .map_err(|_| format!("{text} is not a number"))?;
    um_to_nm(value)
}

/// Tokens of each line, comments removed and semicolons split off.
fn token_lines(text: &str) -> Vec<Vec<String>> {
    text.lines()
        .map(|line| {
            let code = line.split('#').next().unwrap_or("");
            let mut tokens = Vec::new();
            for word in code.split_whitespace() {
                match word.strip_suffix(';') {
                    Some(head) if !head.is_empty() => {
                        tokens.push(head.to_string());
                        tokens.push(";".to_string());
                    }
                    _ => tokens.push(word.to_string()),
                }
            }
            tokens
        })
        .collect()
}

/// The token lines of a LEF file, which must close with END LIBRARY; a file
/// cut short loses that line.
fn library(text: &str) -> Result<Vec<Vec<String>>, String> {
    let lines = token_lines(text);
    match lines.iter().rev().find(|line| !line.is_empty()) {
        Some(last) if last == &["END", "LIBRARY"] => Ok(lines),
        _ => Err("does not close with END LIBRARY".to_string()),
    }
}

/// Every block opened by a line holding just kind and a name.
fn blocks(lines: &[Vec<String>], kind: &str) -> Result<Vec<Block>, String> {
    let mut found = Vec::new();
    let mut index = 0;
    while index < lines.len() {
        let line = &lines[index];
        index += 1;
        if line.len() != 2 || line[0] != kind {
            continue;
        }

        let name = line[1].clone();
        let opened = index;
        let mut statements = Vec::new();
        let mut current: Vec<String> = Vec::new();
        loop {
            let Some(line) = lines.get(index) else {
                return Err(format!("{kind} {name} at line {opened} has no END {name}"));
            };
            index += 1;
            if current.is_empty() && line.len() == 2 && line[0] == "END" && line[1] == name {
                break;
            }
            for token in line {
                if token == ";" {
                    if current.is_empty() {
                        return Err(format!("line {index}: empty statement in {kind} {name}"));
                    }
                    statements.push(std::mem::take(&mut current));
                } else {
                    current.push(token.clone());
                }
            }
        }
        found.push(Block { name, statements });
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// Core site
// ----------------------------------------------------------------------------

/// The one site of class CORE.
pub(crate) fn read_site(path: &Path) -> Result<Site, TechError> {
    let text = read_text(path)?;
    parse_site(&text).map_err(|message| TechError::new(path, message))
}

fn parse_site(text: &str) -> Result<Site, String> {
    let sites = blocks(&library(text)?, "SITE")?;
    let mut core = Vec::new();
    for site in &sites {
        if site.statement("CLASS")? == Some(&["CORE".to_string()][..]) {
            core.push(site);
        }
    }
    let site = match core.as_slice() {
        [site] => site,
        [] => return Err("no SITE of CLASS CORE".to_string()),
        _ => return Err("more than one SITE of CLASS CORE".to_string()),
    };

    match site.required("SIZE")? {
        [width, by, height] if by == "BY" => Ok(Site {
            name: site.name.clone(),
            width: length(width).map_err(|m| format!("SITE {} SIZE: {m}", site.name))?,
            height: length(height).map_err(|m| format!("SITE {} SIZE: {m}", site.name))?,
        }),
        other => Err(format!(
            "SITE {} SIZE {} is not width BY height",
            site.name,
            other.join(" ")
        )),
    }
}

// ----------------------------------------------------------------------------
// Routing layers and grid
// ----------------------------------------------------------------------------

/// The named routing layers, in the order given, and the manufacturing grid.
pub(crate) fn read_tech(
    path: &Path,
    metals: &[&str],
) -> Result<(Vec<RoutingLayer>, i64), TechError> {
    let text = read_text(path)?;
    parse_tech(&text, metals).map_err(|message| TechError::new(path, message))
}

fn parse_tech(text: &str, metals: &[&str]) -> Result<(Vec<RoutingLayer>, i64), String> {
    let lines = library(text)?;
    let layers = blocks(&lines, "LAYER")?;

    let mut routing = Vec::new();
    for metal in metals {
        let found: Vec<&Block> = layers.iter().filter(|b| b.name == *metal).collect();
        let block = match found.as_slice() {
            [block] => block,
            [] => return Err(format!("no LAYER {metal}")),
            _ => return Err(format!("more than one LAYER {metal}")),
        };

        if block.required("TYPE")? != ["ROUTING"] {
            return Err(format!("LAYER {metal} is not of TYPE ROUTING"));
        }
        let direction = match block.required("DIRECTION")? {
            [d] if d == "HORIZONTAL" => Direction::Horizontal,
            [d] if d == "VERTICAL" => Direction::Vertical,
            other => {
                return Err(format!(
                    "LAYER {metal} DIRECTION {} is neither HORIZONTAL nor VERTICAL",
                    other.join(" ")
                ))
            }
        };
        routing.push(RoutingLayer {
            name: metal.to_string(),
            direction,
            pitch: block.length("PITCH")?,
            offset: block.length("OFFSET")?,
            width: block.length("WIDTH")?,
        });
    }

    let grids: Vec<&Vec<String>> = lines
        .iter()
        .filter(|l| l.first().map(String::as_str) == Some("MANUFACTURINGGRID"))
        .collect();
    let grid = match grids.as_slice() {
        [line] => match line.as_slice() {
            [_, value, end] if end == ";" => {
                length(value).map_err(|m| format!("MANUFACTURINGGRID: {m}"))?
            }
            _ => {
                return Err(format!(
                    "MANUFACTURINGGRID {} is not one number",
                    line[1..].join(" ")
                ))
            }
        },
        [] => return Err("no MANUFACTURINGGRID".to_string()),
        _ => return Err("more than one MANUFACTURINGGRID".to_string()),
    };
    if grid <= 0 {
        return Err(format!("MANUFACTURINGGRID {grid} nm is not positive"));
    }
    Ok((routing, grid))
}

#[cfg(test)]
mod tests {
    use super::*;

    const TECH: &str = "MANUFACTURINGGRID 0.005 ;\n\
        LAYER Metal1\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n  PITCH 0.42 ;\n  OFFSET 0.0 ;\n  WIDTH 0.16 ;\n\
        SPACINGTABLE\n  PARALLELRUNLENGTH 0.00 1.00\n  WIDTH 0.00 0.18 0.18 ;\nEND Metal1\n\nEND LIBRARY\n";

    #[test]
    fn tech_reads_layer_and_grid() {
        let (routing, grid) = parse_tech(TECH, &["Metal1"]).unwrap();
        assert_eq!(grid, 5);
        assert_eq!(
            routing,
            vec![RoutingLayer {
                name: "Metal1".into(),
                direction: Direction::Horizontal,
                pitch: 420,
                offset: 0,
                width: 160
            }]
        );
    }

    #[test]
    fn tech_without_end_fails() {
        let text = TECH.replace("END Metal1\n", "");
        assert!(parse_tech(&text, &["Metal1"]).is_err());
        let text = TECH.replace("END LIBRARY\n", "");
        assert!(parse_tech(&text, &["Metal1"]).is_err());
    }

    #[test]
    fn tech_with_two_pitches_fails() {
        let text = TECH.replace("PITCH 0.42 ;", "PITCH 0.42 0.48 ;");
        assert!(parse_tech(&text, &["Metal1"]).is_err());
    }

    #[test]
    fn tech_off_nm_value_fails() {
        let text = TECH.replace("PITCH 0.42 ;", "PITCH 0.4205 ;");
        assert!(parse_tech(&text, &["Metal1"]).is_err());
    }

    #[test]
    fn tech_unknown_direction_fails() {
        let text = TECH.replace("HORIZONTAL", "DIAGONAL");
        assert!(parse_tech(&text, &["Metal1"]).is_err());
    }

    #[test]
    fn site_picks_the_core_site() {
        let text = "SITE IOSite\n  CLASS PAD ;\n  SIZE 1 BY 2 ;\nEND IOSite\n\
            SITE CoreSite\n  CLASS CORE ;\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n\
            MACRO a\n  SITE CoreSite ;\nEND a\nEND LIBRARY\n";
        assert_eq!(
            parse_site(text).unwrap(),
            Site {
                name: "CoreSite".into(),
                width: 480,
                height: 3780
            }
        );
    }

    #[test]
    fn site_without_size_fails() {
        assert!(parse_site("SITE CoreSite\n  CLASS CORE ;\nEND CoreSite\nEND LIBRARY\n").is_err());
    }
}
