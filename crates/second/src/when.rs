// ============================================================================
// when.rs : Liberty when conditions
// ============================================================================

use std::collections::BTreeMap;

/// Pin levels of one state, by pin name.
pub type State = BTreeMap<String, bool>;

/// Builds a state from pin names and levels.
pub fn state(levels: &[(&str, bool)]) -> State {
    levels.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
}

/// Evaluates a when condition written with !, &, |, parentheses, 1, 0 and
/// pin names. A pin that the state does not hold, or any other character,
/// is an error.
pub fn holds(condition: &str, state: &State) -> Result<bool, String> {
    let mut parser = Parser { text: condition.as_bytes(), at: 0, state };
    let value = parser.any()?;
    parser.skip_space();
    if parser.at != parser.text.len() {
        return Err(parser.error("unexpected text"));
    }
    Ok(value)
}

struct Parser<'a> {
    text: &'a [u8],
    at: usize,
    state: &'a State,
}

impl Parser<'_> {
    fn error(&self, what: &str) -> String {
        let text = String::from_utf8_lossy(self.text);
        format!("when \"{text}\": {what} at character {}", self.at + 1)
    }

    fn skip_space(&mut self) {
        while self.at < self.text.len() && self.text[self.at].is_ascii_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.skip_space();
        self.text.get(self.at).copied()
    }

    // or of terms
    fn any(&mut self) -> Result<bool, String> {
        let mut value = self.all()?;
        while self.peek() == Some(b'|') {
            self.at += 1;
            let term = self.all()?;
            value = value || term;
        }
        Ok(value)
    }

    // and of factors
    fn all(&mut self) -> Result<bool, String> {
        let mut value = self.factor()?;
        while self.peek() == Some(b'&') {
            self.at += 1;
            let factor = self.factor()?;
            value = value && factor;
        }
        Ok(value)
    }

    fn factor(&mut self) -> Result<bool, String> {
        match self.peek() {
            Some(b'!') => {
                self.at += 1;
                Ok(!self.factor()?)
            }
            Some(b'(') => {
                self.at += 1;
                let value = self.any()?;
                if self.peek() != Some(b')') {
                    return Err(self.error("missing )"));
                }
                self.at += 1;
                Ok(value)
            }
            Some(b'1') => {
                self.at += 1;
                Ok(true)
            }
            Some(b'0') => {
                self.at += 1;
                Ok(false)
            }
            Some(c) if c.is_ascii_alphabetic() || c == b'_' => {
                let start = self.at;
                while self.at < self.text.len() && (self.text[self.at].is_ascii_alphanumeric() || self.text[self.at] == b'_') {
                    self.at += 1;
                }
                let pin = String::from_utf8_lossy(&self.text[start..self.at]).to_string();
                match self.state.get(&pin) {
                    Some(level) => Ok(*level),
                    None => {
                        self.at = start;
                        Err(self.error(&format!("pin {pin} has no level in this state")))
                    }
                }
            }
            Some(_) => Err(self.error("unexpected character")),
            None => Err(self.error("condition ends early")),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn side() -> State {
        state(&[("B", false), ("CI", true)])
    }

    #[test]
    fn operators_and_constants() {
        let cases = [
            ("CI", true),
            ("B", false),
            ("!B", true),
            ("!!B", false),
            ("!B&CI", true),
            ("B&CI", false),
            ("B|CI", true),
            ("B|!CI", false),
            ("!(B|CI)", false),
            ("(!B&CI)|(B&!CI)", true),
            ("B&CI|!B&CI", true),
            ("B&(CI|!B)", false),
            ("1", true),
            ("0", false),
            ("1&!0", true),
            ("0|B", false),
            (" ! B & CI ", true),
        ];
        for (condition, expected) in cases {
            assert_eq!(holds(condition, &side()), Ok(expected), "{condition}");
        }
    }

    #[test]
    fn and_binds_tighter_than_or() {
        let levels = state(&[("X", true), ("Y", false), ("Z", false)]);
        assert_eq!(holds("X|Y&Z", &levels), Ok(true));
        assert_eq!(holds("(X|Y)&Z", &levels), Ok(false));
    }

    #[test]
    fn refused_conditions() {
        for condition in ["", "A&B", "B&", "(B", "B)", "B+CI", "B^CI", "B'", "!", "2", "B CI", "&B"] {
            assert!(holds(condition, &side()).is_err(), "{condition}");
        }
    }
}
