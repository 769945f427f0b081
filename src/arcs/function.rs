use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Result, bail};

/// A Boolean function in Liberty's syntax: `!` or a trailing `'` for NOT, `&` or `*` for AND,
/// `^` for XOR, `|` or `+` for OR, parentheses, pin names and the constants 0 and 1. Liberty
/// also reads a space between two terms as AND, which we refuse, because a missing operator in
/// a description reads the same way.
#[derive(Debug, Clone, PartialEq)]
pub struct Function {
    text: String,
    expression: Expression,
}

#[derive(Debug, Clone, PartialEq)]
enum Expression {
    Constant(bool),
    Name(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Xor,
    Or,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<(usize, Token)>> {
    let mut tokens = Vec::new();
    let characters: Vec<(usize, char)> = text.char_indices().collect();
    let mut i = 0;
    while i < characters.len() {
        let (at, c) = characters[i];
        let token = match c {
            ' ' | '\t' => {
                i += 1;
                continue;
            }
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '^' => Token::Xor,
            '|' | '+' => Token::Or,
            '(' => Token::Open,
            ')' => Token::Close,
            '0' => Token::Constant(false),
            '1' => Token::Constant(true),
            c if c.is_ascii_alphabetic() || c == '_' => {
                let mut end = i;
                while end < characters.len() && (characters[end].1.is_ascii_alphanumeric() || characters[end].1 == '_') {
                    end += 1;
                }
                let name: String = characters[i..end].iter().map(|(_, c)| c).collect();
                tokens.push((at, Token::Name(name)));
                i = end;
                continue;
            }
            other => bail!("`{text}`: unexpected `{other}` at column {}", at + 1),
        };
        tokens.push((at, token));
        i += 1;
    }
    Ok(tokens)
}

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<(usize, Token)>,
    next: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next).map(|(_, t)| t)
    }

    fn column(&self) -> usize {
        self.tokens.get(self.next).map(|(at, _)| at + 1).unwrap_or(self.text.len() + 1)
    }

    fn or(&mut self) -> Result<Expression> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.next += 1;
            left = Expression::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expression> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.next += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expression> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And) => {
                    self.next += 1;
                    left = Expression::And(Box::new(left), Box::new(self.unary()?));
                }
                Some(Token::Name(_) | Token::Constant(_) | Token::Open | Token::Not) => {
                    bail!("`{}`: two terms without an operator at column {}", self.text, self.column())
                }
                _ => return Ok(left),
            }
        }
    }

    fn unary(&mut self) -> Result<Expression> {
        let column = self.column();
        let mut term = match self.tokens.get(self.next).map(|(_, t)| t.clone()) {
            Some(Token::Not) => {
                self.next += 1;
                Expression::Not(Box::new(self.unary()?))
            }
            Some(Token::Name(name)) => {
                self.next += 1;
                Expression::Name(name)
            }
            Some(Token::Constant(level)) => {
                self.next += 1;
                Expression::Constant(level)
            }
            Some(Token::Open) => {
                self.next += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("`{}`: unclosed parenthesis, expected `)` at column {}", self.text, self.column());
                }
                self.next += 1;
                inner
            }
            _ => bail!("`{}`: expected a term at column {column}", self.text),
        };
        while self.peek() == Some(&Token::Prime) {
            self.next += 1;
            term = Expression::Not(Box::new(term));
        }
        Ok(term)
    }
}

impl Function {
    pub fn parse(text: &str) -> Result<Function> {
        let mut parser = Parser { text, tokens: tokens(text)?, next: 0 };
        if parser.tokens.is_empty() {
            bail!("an empty function");
        }
        let expression = parser.or()?;
        if parser.next != parser.tokens.len() {
            bail!("`{text}`: unexpected text at column {}", parser.column());
        }
        Ok(Function { text: text.to_string(), expression })
    }

    pub fn text(&self) -> &str {
        &self.text
    }

    /// Every name that the function reads.
    pub fn names(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        collect(&self.expression, &mut names);
        names
    }

    /// The function's value; a name without a level is an error.
    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        evaluate(&self.expression, levels).map_err(|name| anyhow::anyhow!("`{}` reads {name}, which has no level", self.text))
    }

    /// The function as a product of literals, in its written order, when it is one.
    pub fn literals(&self) -> Option<Vec<(String, bool)>> {
        let mut literals = Vec::new();
        product(&self.expression, &mut literals).then_some(literals)
    }
}

fn collect(expression: &Expression, names: &mut BTreeSet<String>) {
    match expression {
        Expression::Constant(_) => {}
        Expression::Name(name) => {
            names.insert(name.clone());
        }
        Expression::Not(inner) => collect(inner, names),
        Expression::And(a, b) | Expression::Xor(a, b) | Expression::Or(a, b) => {
            collect(a, names);
            collect(b, names);
        }
    }
}

fn evaluate(expression: &Expression, levels: &BTreeMap<String, bool>) -> std::result::Result<bool, String> {
    Ok(match expression {
        Expression::Constant(level) => *level,
        Expression::Name(name) => *levels.get(name).ok_or_else(|| name.clone())?,
        Expression::Not(inner) => !evaluate(inner, levels)?,
        Expression::And(a, b) => evaluate(a, levels)? & evaluate(b, levels)?,
        Expression::Xor(a, b) => evaluate(a, levels)? ^ evaluate(b, levels)?,
        Expression::Or(a, b) => evaluate(a, levels)? | evaluate(b, levels)?,
    })
}

fn product(expression: &Expression, literals: &mut Vec<(String, bool)>) -> bool {
    match expression {
        Expression::Name(name) => {
            literals.push((name.clone(), true));
            true
        }
        Expression::Not(inner) => match inner.as_ref() {
            Expression::Name(name) => {
                literals.push((name.clone(), false));
                true
            }
            _ => false,
        },
        Expression::And(a, b) => product(a, literals) && product(b, literals),
        _ => false,
    }
}

/// Names of the stored state that `next_state`, `data_in` and Liberty's storage groups read.
pub const STATE: &str = "IQ";
pub const STATE_INVERTED: &str = "IQ_N";

pub fn is_stored(name: &str) -> bool {
    name == STATE || name == STATE_INVERTED
}

/// Levels with the stored state added, for a function that may read it.
pub fn with_stored(levels: &BTreeMap<String, bool>, stored: bool) -> BTreeMap<String, bool> {
    let mut levels = levels.clone();
    levels.insert(STATE.to_string(), stored);
    levels.insert(STATE_INVERTED.to_string(), !stored);
    levels
}

/// The `sdf_cond` of a `when` that is a product of literals, in the form SDF readers take
/// (`SCE == 1'b0 && DE == 1'b1`).
pub fn sdf_cond(when: &Function) -> Result<String> {
    let literals = when.literals().ok_or_else(|| anyhow::anyhow!("`{}` is no product of pin levels, so it has no sdf_cond", when.text()))?;
    let terms: Vec<String> = literals.iter().map(|(name, level)| format!("{name} == 1'b{}", u8::from(*level))).collect();
    Ok(terms.join(" && "))
}

/// Every assignment of `names` in counting order, the first name as the most significant bit.
pub fn assignments(names: &[String]) -> Vec<BTreeMap<String, bool>> {
    (0..1usize << names.len())
        .map(|code| names.iter().enumerate().map(|(bit, name)| (name.clone(), code >> (names.len() - 1 - bit) & 1 == 1)).collect())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(n, l)| (n.to_string(), *l)).collect()
    }

    #[test]
    fn a_scan_mux_selects_by_its_enable() {
        let next = Function::parse("(D&!SCE) | (SCD&SCE)").unwrap();
        for (d, scd, sce) in [(false, true, false), (true, false, false), (false, true, true), (true, false, true)] {
            let expected = if sce { scd } else { d };
            assert_eq!(next.eval(&levels(&[("D", d), ("SCD", scd), ("SCE", sce)])).unwrap(), expected);
        }
        assert_eq!(next.names().into_iter().collect::<Vec<_>>(), ["D", "SCD", "SCE"]);
    }

    #[test]
    fn operators_bind_as_liberty_reads_them() {
        // AND before XOR before OR, and both NOT forms
        let f = Function::parse("A | B & C").unwrap();
        assert!(f.eval(&levels(&[("A", true), ("B", false), ("C", false)])).unwrap());
        assert!(!f.eval(&levels(&[("A", false), ("B", true), ("C", false)])).unwrap());
        let g = Function::parse("A ^ B * C'").unwrap();
        assert!(g.eval(&levels(&[("A", false), ("B", true), ("C", false)])).unwrap());
        assert!(!g.eval(&levels(&[("A", true), ("B", true), ("C", false)])).unwrap());
        assert!(Function::parse("!1 + 0").unwrap().eval(&BTreeMap::new()).is_ok_and(|v| !v));
    }

    #[test]
    fn garbled_functions_fail_with_their_column() {
        for (text, column) in [("A &", "column 4"), ("(A | B", "column 7"), ("A B", "column 3"), ("A # B", "column 3"), ("A)", "column 2")] {
            let error = format!("{:#}", Function::parse(text).unwrap_err());
            assert!(error.contains(column), "{text}: {error}");
        }
        assert!(Function::parse("").is_err());
        assert!(Function::parse("  ").is_err());
    }

    #[test]
    fn a_name_without_a_level_fails() {
        let f = Function::parse("A & B").unwrap();
        let error = format!("{:#}", f.eval(&levels(&[("A", false)])).unwrap_err());
        assert!(error.contains('B'), "{error}");
    }

    #[test]
    fn sdf_conditions_of_products() {
        assert_eq!(sdf_cond(&Function::parse("!SCE").unwrap()).unwrap(), "SCE == 1'b0");
        assert_eq!(sdf_cond(&Function::parse("DE & !SCE").unwrap()).unwrap(), "DE == 1'b1 && SCE == 1'b0");
        assert!(sdf_cond(&Function::parse("A | B").unwrap()).is_err());
        assert!(sdf_cond(&Function::parse("!(A & B)").unwrap()).is_err());
    }

    #[test]
    fn assignments_count_up() {
        let all = assignments(&["A".into(), "B".into()]);
        assert_eq!(all.len(), 4);
        assert_eq!(all[1], levels(&[("A", false), ("B", true)]));
        assert_eq!(assignments(&[]).len(), 1);
    }
}
