// ============================================================================
// rules.rs : rule table and its trace to the kit's values
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use toml::Value;

use crate::{read_text, Kit, Rule, Rules, TechError, RULE_DECK, RULE_VALUES};

impl Rule {
    /// Length in nm, rounded.
    pub fn nm(&self) -> i64 {
        (self.value * 1e3).round() as i64
    }

    /// Area in nm2 (um2 times 1e6), rounded.
    pub fn nm2(&self) -> i64 {
        (self.value * 1e6).round() as i64
    }
}

impl Rules {
    pub fn load(path: &Path) -> Result<Rules, TechError> {
        let text = read_text(path)?;
        Rules::parse(&text, path)
    }

    pub fn parse(text: &str, origin: &Path) -> Result<Rules, TechError> {
        let error = |message: String| TechError::new(origin, message);
        let table: toml::Table = text
            .parse()
            .map_err(|e| error(format!("not a readable TOML file: {e}")))?;

        let mut rules = BTreeMap::new();
        for (key, entry) in &table {
            let fields = entry
                .as_table()
                .ok_or_else(|| error(format!("{key} is not a table")))?;
            if let Some(field) = fields
                .keys()
                .find(|f| !["value", "rule", "text", "deck"].contains(&f.as_str()))
            {
                return Err(error(format!("[{key}] has an unknown field {field}")));
            }

            let value = match fields.get("value") {
                Some(Value::Float(v)) if v.is_finite() => *v,
                Some(Value::Integer(v)) => *v as f64,
                Some(other) => return Err(error(format!("[{key}] value {other} is not a number"))),
                None => return Err(error(format!("[{key}] has no value"))),
            };
            let string = |name: &str| match fields.get(name) {
                Some(Value::String(s)) => Ok(s.clone()),
                Some(other) => Err(error(format!("[{key}] {name} {other} is not a string"))),
                None => Err(error(format!("[{key}] has no {name}"))),
            };

            let rule = Rule {
                key: key.clone(),
                value,
                rule: string("rule")?,
                text: string("text")?,
                deck: match fields.get("deck") {
                    Some(_) => Some(string("deck")?),
                    None => None,
                },
            };
            rules.insert(key.clone(), rule);
        }

        if rules.is_empty() {
            return Err(error("holds no rules".to_string()));
        }
        Ok(Rules {
            rules,
            origin: origin.to_path_buf(),
        })
    }

    /// The file the table was read from.
    pub fn origin(&self) -> &Path {
        &self.origin
    }

    pub fn get(&self, key: &str) -> Result<&Rule, TechError> {
        self.rules
            .get(key)
            .ok_or_else(|| TechError::new(&self.origin, format!("no rule {key} in the rule table")))
    }

    /// Value of a length rule in nm; a missing key is an error.
    pub fn nm(&self, key: &str) -> Result<i64, TechError> {
        Ok(self.get(key)?.nm())
    }

    /// Value of an area rule in nm2; a missing key is an error.
    pub fn nm2(&self, key: &str) -> Result<i64, TechError> {
        Ok(self.get(key)?.nm2())
    }

    /// Every value equals the kit's: under its key in the kit's values, or
    /// under its rule name in the rule deck the entry names.
    pub fn trace(&self, kit: &Kit) -> Result<(), TechError> {
        let values = kit.path(RULE_VALUES);
        let deck = kit.path(RULE_DECK);
        let deck_name = deck.file_name().and_then(|name| name.to_str());
        let mut faults = Vec::new();

        for rule in self.rules.values() {
            let (found, source) = match &rule.deck {
                None => match kit.rule_values.get(&rule.key) {
                    Some(&value) => (value, &values),
                    None => {
                        faults.push(format!(
                            "{} = {} has no number under that key in {}",
                            rule.key,
                            rule.value,
                            values.display()
                        ));
                        continue;
                    }
                },
                Some(named) if Some(named.as_str()) != deck_name => {
                    faults.push(format!(
                        "{} names deck {named}, but the deck read is {}",
                        rule.key,
                        deck.display()
                    ));
                    continue;
                }
                Some(_) => match kit.deck_values.get(&rule.rule) {
                    Some(&value) => (value, &deck),
                    None => {
                        faults.push(format!(
                            "{} = {}: rule {} has no output line with a value in {}",
                            rule.key,
                            rule.value,
                            rule.rule,
                            deck.display()
                        ));
                        continue;
                    }
                },
            };

            let theirs = Rule {
                value: found,
                ..rule.clone()
            };
            // nm2 as well, so that an area off by less than 1e-3 um2 fails
            if theirs.nm() != rule.nm() || theirs.nm2() != rule.nm2() {
                faults.push(format!(
                    "{} = {} differs from the kit's {} in {}",
                    rule.key,
                    rule.value,
                    found,
                    source.display()
                ));
            }
        }

        if faults.is_empty() {
            Ok(())
        } else {
            Err(TechError::new(&self.origin, faults.join("; ")))
        }
    }
}
