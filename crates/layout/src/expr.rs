// ============================================================================
// expr.rs : Boolean expressions over port names
// ============================================================================

use std::collections::BTreeSet;

/// Precedence from tightest: `!`, `&`, `^`, `|`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, value: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Expr::Var(name) => value(name),
            Expr::Not(a) => !a.eval(value),
            Expr::And(a, b) => a.eval(value) & b.eval(value),
            Expr::Xor(a, b) => a.eval(value) ^ b.eval(value),
            Expr::Or(a, b) => a.eval(value) | b.eval(value),
        }
    }

    pub fn inputs(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Var(name) => {
                names.insert(name.clone());
            }
            Expr::Not(a) => a.collect(names),
            Expr::And(a, b) | Expr::Xor(a, b) | Expr::Or(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }

    /// Verilog with every binary operation in parentheses.
    pub fn to_verilog(&self) -> String {
        match self {
            Expr::Var(name) => name.clone(),
            Expr::Not(a) => format!("~{}", a.to_verilog()),
            Expr::And(a, b) => format!("({} & {})", a.to_verilog(), b.to_verilog()),
            Expr::Xor(a, b) => format!("({} ^ {})", a.to_verilog(), b.to_verilog()),
            Expr::Or(a, b) => format!("({} | {})", a.to_verilog(), b.to_verilog()),
        }
    }
}

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Eq)]
enum Token {
    Name(String),
    Not,
    And,
    Xor,
    Or,
    Open,
    Close,
}

impl Token {
    fn describe(&self) -> String {
        match self {
            Token::Name(name) => format!("'{name}'"),
            Token::Not => "'!'".to_string(),
            Token::And => "'&'".to_string(),
            Token::Xor => "'^'".to_string(),
            Token::Or => "'|'".to_string(),
            Token::Open => "'('".to_string(),
            Token::Close => "')'".to_string(),
        }
    }
}

/// Errors give the column, counted from 1, where the text goes wrong.
pub fn parse(text: &str) -> Result<Expr, String> {
    let tokens = tokenize(text)?;
    if tokens.is_empty() {
        return Err("empty expression".to_string());
    }

    let mut parser = Parser { tokens, next: 0, end: text.chars().count() + 1 };
    let expr = parser.or()?;
    match parser.peek() {
        None => Ok(expr),
        Some((Token::Close, column)) => Err(format!("column {column}: ')' has no matching '('")),
        Some((token, column)) => Err(format!("column {column}: expected an operator, found {}", token.describe())),
    }
}

fn tokenize(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        let column = i + 1;
        let token = match c {
            '!' => Token::Not,
            '&' => Token::And,
            '^' => Token::Xor,
            '|' => Token::Or,
            '(' => Token::Open,
            ')' => Token::Close,
            c if c.is_whitespace() => {
                i += 1;
                continue;
            }
            c if c.is_ascii_alphabetic() || c == '_' => {
                let start = i;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                    i += 1;
                }
                tokens.push((Token::Name(chars[start..i].iter().collect()), column));
                continue;
            }
            c => return Err(format!("column {column}: unexpected character '{c}'")),
        };
        tokens.push((token, column));
        i += 1;
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    next: usize,
    /// Column just past the text, for errors at its end.
    end: usize,
}

impl Parser {
    fn peek(&self) -> Option<(Token, usize)> {
        self.tokens.get(self.next).cloned()
    }

    fn accept(&mut self, wanted: &Token) -> bool {
        match self.tokens.get(self.next) {
            Some((token, _)) if token == wanted => {
                self.next += 1;
                true
            }
            _ => false,
        }
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while self.accept(&Token::Or) {
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.accept(&Token::Xor) {
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.accept(&Token::And) {
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        if self.accept(&Token::Not) {
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }

        match self.peek() {
            Some((Token::Name(name), _)) => {
                self.next += 1;
                Ok(Expr::Var(name))
            }
            Some((Token::Open, column)) => {
                self.next += 1;
                let inner = self.or()?;
                if self.accept(&Token::Close) {
                    Ok(inner)
                } else {
                    Err(format!("column {column}: '(' is never closed"))
                }
            }
            Some((token, column)) => Err(format!("column {column}: expected a name, '!' or '(', found {}", token.describe())),
            None => Err(format!("column {}: expression ends where an operand is expected", self.end)),
        }
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn eval_with(expr: &Expr, ones: &[&str]) -> bool {
        expr.eval(&|name| ones.contains(&name))
    }

    #[test]
    fn xor3_truth_table() {
        let expr = parse("A ^ B ^ C").unwrap();
        for row in 0..8u32 {
            let names = ["A", "B", "C"];
            let ones: Vec<&str> = (0..3).filter(|bit| row >> bit & 1 == 1).map(|bit| names[bit]).collect();
            assert_eq!(eval_with(&expr, &ones), row.count_ones() % 2 == 1, "row {row}");
        }
    }

    #[test]
    fn precedence_not_and_xor_or() {
        let expr = parse("A | B ^ C & !D").unwrap();
        assert_eq!(expr.to_verilog(), "(A | (B ^ (C & ~D)))");

        let expr = parse("!A & B").unwrap();
        assert_eq!(expr.to_verilog(), "(~A & B)");

        let expr = parse("!(A & B)").unwrap();
        assert_eq!(expr.to_verilog(), "~(A & B)");
    }

    #[test]
    fn operators_of_one_level_group_to_the_left() {
        assert_eq!(parse("A & B & C").unwrap().to_verilog(), "((A & B) & C)");
        assert_eq!(parse("A | B | C").unwrap().to_verilog(), "((A | B) | C)");
    }

    #[test]
    fn parentheses_override_precedence() {
        let expr = parse("(A | B) & C").unwrap();
        assert!(!eval_with(&expr, &["A"]));
        assert!(eval_with(&expr, &["A", "C"]));

        let plain = parse("A | B & C").unwrap();
        assert!(eval_with(&plain, &["A"]));
    }

    #[test]
    fn majority_of_three() {
        let expr = parse("A & B | A & CI | B & CI").unwrap();
        assert!(!eval_with(&expr, &["A"]));
        assert!(eval_with(&expr, &["A", "CI"]));
        assert!(eval_with(&expr, &["B", "CI"]));
        assert!(!eval_with(&expr, &["CI"]));
    }

    #[test]
    fn inputs_are_sorted_and_unique() {
        let expr = parse("X2 & X1 | !X2 ^ CI").unwrap();
        let inputs: Vec<String> = expr.inputs().into_iter().collect();
        assert_eq!(inputs, ["CI", "X1", "X2"]);
    }

    #[test]
    fn names_with_digits_and_underscores() {
        let expr = parse("RESET_B & A1").unwrap();
        assert_eq!(expr.to_verilog(), "(RESET_B & A1)");
    }

    #[test]
    fn empty_expression_fails() {
        assert_eq!(parse("").unwrap_err(), "empty expression");
        assert_eq!(parse("   ").unwrap_err(), "empty expression");
    }

    #[test]
    fn unbalanced_parentheses_fail_with_column() {
        let error = parse("(A & B").unwrap_err();
        assert!(error.starts_with("column 1:"), "{error}");
        assert!(error.contains("never closed"), "{error}");

        let error = parse("A & B)").unwrap_err();
        assert!(error.starts_with("column 6:"), "{error}");
        assert!(error.contains("no matching"), "{error}");

        let error = parse("((A)").unwrap_err();
        assert!(error.starts_with("column 1:"), "{error}");
    }

    #[test]
    fn garbled_text_fails_with_column() {
        let error = parse("A + B").unwrap_err();
        assert_eq!(error, "column 3: unexpected character '+'");

        let error = parse("A & & B").unwrap_err();
        assert!(error.starts_with("column 5:"), "{error}");

        let error = parse("A B").unwrap_err();
        assert!(error.starts_with("column 3:"), "{error}");

        let error = parse("A &").unwrap_err();
        assert!(error.starts_with("column 4:"), "{error}");

        let error = parse("()").unwrap_err();
        assert!(error.starts_with("column 2:"), "{error}");

        let error = parse("1A").unwrap_err();
        assert!(error.starts_with("column 1:"), "{error}");
    }
}
