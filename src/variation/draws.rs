use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::deck::include_target;
use crate::kit::models::ModelSection;

/// Evaluates one parameter expression of the kit. `lookup` gives the value of a name, already
/// lowercased, or `None` when the name is unknown. Every `agauss(mean, sigma, n)` in the
/// expression returns `mean + draw * sigma / n`, and every `gauss(mean, relative, n)` returns
/// `mean + draw * mean * relative / n`, as ngspice reads them.
pub fn evaluate(expression: &str, draw: f64, lookup: &mut dyn FnMut(&str) -> Result<Option<f64>>) -> Result<f64> {
    let tokens = tokens(expression)?;
    let mut parser = Parser { expression, tokens, position: 0, draw, lookup };
    let value = parser.sum()?;
    match parser.tokens.get(parser.position) {
        None => Ok(value),
        Some(Token::Symbol(')' | '}')) => bail!("unbalanced parenthesis in {expression}"),
        Some(token) => bail!("unexpected {token} in {expression}"),
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Number(f64),
    Name(String),
    Symbol(char),
}

impl std::fmt::Display for Token {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Token::Number(value) => write!(formatter, "number {value}"),
            Token::Name(name) => write!(formatter, "name {name}"),
            Token::Symbol(symbol) => write!(formatter, "'{symbol}'"),
        }
    }
}

fn tokens(expression: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = expression.chars().collect();
    let mut tokens = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        let digit_at = |k: usize| chars.get(k).is_some_and(|c| c.is_ascii_digit());

        if c.is_whitespace() {
            i += 1;
        } else if c.is_ascii_digit() || (c == '.' && digit_at(i + 1)) {
            let start = i;
            while digit_at(i) {
                i += 1;
            }
            if chars.get(i) == Some(&'.') {
                i += 1;
                while digit_at(i) {
                    i += 1;
                }
            }
            let signed = matches!(chars.get(i + 1), Some('+' | '-'));
            if matches!(chars.get(i), Some('e' | 'E')) && (digit_at(i + 1) || (signed && digit_at(i + 2))) {
                i += if signed { 2 } else { 1 };
                while digit_at(i) {
                    i += 1;
                }
            }
            let text: String = chars[start..i].iter().collect();

            // 0.017u reads as 17 nm to ngspice; refuse it rather than take 0.017
            if chars.get(i).is_some_and(|c| c.is_alphanumeric() || *c == '_') {
                let mut end = i;
                while chars.get(end).is_some_and(|c| c.is_alphanumeric() || *c == '_') {
                    end += 1;
                }
                let word: String = chars[start..end].iter().collect();
                bail!("number {word} carries a scale suffix, which is not read, in {expression}");
            }
            let value = text.parse().with_context(|| format!("bad number {text} in {expression}"))?;
            tokens.push(Token::Number(value));
        } else if c.is_alphabetic() || c == '_' {
            let start = i;
            while chars.get(i).is_some_and(|c| c.is_alphanumeric() || *c == '_') {
                i += 1;
            }
            let name: String = chars[start..i].iter().collect();
            tokens.push(Token::Name(name.to_lowercase()));
        } else if "+-*/(){},".contains(c) {
            tokens.push(Token::Symbol(c));
            i += 1;
        } else {
            bail!("unexpected character '{c}' in {expression}");
        }
    }
    Ok(tokens)
}

struct Parser<'a> {
    expression: &'a str,
    tokens: Vec<Token>,
    position: usize,
    draw: f64,
    lookup: &'a mut dyn FnMut(&str) -> Result<Option<f64>>,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.position).cloned();
        self.position += 1;
        token
    }

    fn sum(&mut self) -> Result<f64> {
        let mut value = self.product()?;
        loop {
            match self.peek() {
                Some(Token::Symbol('+')) => {
                    self.position += 1;
                    value += self.product()?;
                }
                Some(Token::Symbol('-')) => {
                    self.position += 1;
                    value -= self.product()?;
                }
                _ => return Ok(value),
            }
        }
    }

    fn product(&mut self) -> Result<f64> {
        let mut value = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::Symbol('*')) => {
                    self.position += 1;
                    value *= self.unary()?;
                }
                Some(Token::Symbol('/')) => {
                    self.position += 1;
                    let divisor = self.unary()?;
                    if divisor == 0.0 {
                        bail!("division by zero in {}", self.expression);
                    }
                    value /= divisor;
                }
                _ => return Ok(value),
            }
        }
    }

    fn unary(&mut self) -> Result<f64> {
        if self.peek() == Some(&Token::Symbol('-')) {
            self.position += 1;
            return Ok(-self.unary()?);
        }
        self.primary()
    }

    fn primary(&mut self) -> Result<f64> {
        let expression = self.expression;
        match self.next() {
            None => bail!("{expression} ends where an operand should be"),
            Some(Token::Number(value)) => Ok(value),
            Some(Token::Name(name)) if self.peek() == Some(&Token::Symbol('(')) => self.call(&name),
            Some(Token::Name(name)) => match (self.lookup)(&name)? {
                Some(value) => Ok(value),
                None => bail!("unknown parameter {name} in {expression}"),
            },

            // the kit writes {a} + b for one value, so braces group like parentheses
            Some(Token::Symbol(open @ ('(' | '{'))) => {
                let close = if open == '(' { ')' } else { '}' };
                let value = self.sum()?;
                if self.next() != Some(Token::Symbol(close)) {
                    bail!("unbalanced parenthesis in {expression}");
                }
                Ok(value)
            }
            Some(token) => bail!("unexpected {token} in {expression}"),
        }
    }

    fn call(&mut self, name: &str) -> Result<f64> {
        let expression = self.expression;
        let arity = match name {
            "sqrt" | "exp" => 1,
            "agauss" | "gauss" => 3,
            _ => bail!("unknown function {name} in {expression}"),
        };

        // arguments
        self.position += 1;
        let mut arguments = Vec::new();
        if self.peek() == Some(&Token::Symbol(')')) {
            self.position += 1;
        } else {
            loop {
                arguments.push(self.sum()?);
                match self.next() {
                    Some(Token::Symbol(',')) => {}
                    Some(Token::Symbol(')')) => break,
                    _ => bail!("unbalanced parenthesis in {expression}"),
                }
            }
        }
        if arguments.len() != arity {
            bail!("{name} takes {arity} arguments, not {}, in {expression}", arguments.len());
        }

        match name {
            "sqrt" if arguments[0] < 0.0 => bail!("square root of {} in {expression}", arguments[0]),
            "sqrt" => Ok(arguments[0].sqrt()),
            "exp" => Ok(arguments[0].exp()),
            _ if arguments[2] == 0.0 => bail!("{name} with n = 0 in {expression}"),
            "agauss" => Ok(arguments[0] + self.draw * arguments[1] / arguments[2]),

            // ngspice reads gauss's second argument relative to its first, so gauss(0, r, n) is 0
            _ => Ok(arguments[0] + self.draw * arguments[0] * arguments[1] / arguments[2]),
        }
    }
}

/// One line of a model file with its `+` continuations joined, comments removed.
#[derive(Debug, Clone)]
pub(crate) struct Statement {
    pub(crate) line: usize,
    pub(crate) text: String,
}

pub(crate) fn statements(text: &str) -> Vec<Statement> {
    let mut statements: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.split(';').next().unwrap_or_default().trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), statements.last_mut()) {
            (Some(rest), Some(last)) => {
                last.text.push(' ');
                last.text.push_str(rest);
            }
            _ => statements.push(Statement { line: index + 1, text: line.to_string() }),
        }
    }
    statements
}

pub(crate) fn keyword(text: &str) -> (String, &str) {
    let text = text.trim_start();
    let end = text.find(|c: char| c.is_ascii_whitespace()).unwrap_or(text.len());
    (text[..end].to_ascii_lowercase(), &text[end..])
}

/// `name = value` pairs, several to a line, and the words between them such as the nodes of an
/// instance. Each word is kept with the number of pairs before it.
#[derive(Debug, Default)]
pub(crate) struct Items {
    pub(crate) pairs: Vec<Pair>,
    pub(crate) words: Vec<(usize, String)>,
}

/// `start` is where the value begins in the text, its brace or quote included.
#[derive(Debug)]
pub(crate) struct Pair {
    pub(crate) name: String,
    pub(crate) value: String,
    pub(crate) start: usize,
}

pub(crate) fn items(text: &str) -> Result<Items> {
    let bytes = text.as_bytes();
    let is_name = |b: u8| b.is_ascii_alphanumeric() || b == b'_';
    let skip_space = |mut k: usize| {
        while k < bytes.len() && bytes[k].is_ascii_whitespace() {
            k += 1;
        }
        k
    };

    let mut items = Items::default();
    let mut i = skip_space(0);
    while i < bytes.len() {
        let start = i;
        let mut name_end = start;
        while name_end < bytes.len() && is_name(bytes[name_end]) {
            name_end += 1;
        }
        let equals = skip_space(name_end);
        let is_pair = name_end > start && bytes.get(equals) == Some(&b'=') && bytes.get(equals + 1) != Some(&b'=');

        if is_pair {
            let name = text[start..name_end].to_ascii_lowercase();
            let value_start = skip_space(equals + 1);
            if value_start == bytes.len() {
                bail!("{name} has no value in {text}");
            }
            let (value, end) = value_at(text, value_start)?;
            items.pairs.push(Pair { name, value, start: value_start });
            i = end;
        } else if matches!(bytes[start], b'(' | b')') {
            items.words.push((items.pairs.len(), text[start..start + 1].to_string()));
            i = start + 1;
        } else {
            let end = word_end(text, start)?;
            items.words.push((items.pairs.len(), text[start..end].to_string()));
            i = end;
        }
        i = skip_space(i);
    }
    Ok(items)
}

fn value_at(text: &str, start: usize) -> Result<(String, usize)> {
    let bytes = text.as_bytes();
    match bytes[start] {
        b'{' => {
            let end = closing_brace(text, start)?;
            Ok((text[start + 1..end].trim().to_string(), end + 1))
        }
        quote @ (b'\'' | b'"') => {
            let Some(length) = text[start + 1..].find(quote as char) else {
                bail!("unclosed quote in {text}");
            };
            Ok((text[start + 1..start + 1 + length].trim().to_string(), start + length + 2))
        }
        _ => {
            let mut depth = 0usize;
            let mut end = start;
            while end < bytes.len() {
                match bytes[end] {
                    b'(' => depth += 1,
                    b')' if depth == 0 => break,
                    b')' => depth -= 1,
                    b if b.is_ascii_whitespace() && depth == 0 => break,
                    _ => {}
                }
                end += 1;
            }
            Ok((text[start..end].to_string(), end))
        }
    }
}

fn closing_brace(text: &str, open: usize) -> Result<usize> {
    let mut depth = 0usize;
    for (k, b) in text.bytes().enumerate().skip(open) {
        match b {
            b'{' => depth += 1,
            b'}' if depth == 1 => return Ok(k),
            b'}' => depth -= 1,
            _ => {}
        }
    }
    bail!("unclosed brace in {text}")
}

fn word_end(text: &str, start: usize) -> Result<usize> {
    let bytes = text.as_bytes();
    let mut end = start;
    while end < bytes.len() && !bytes[end].is_ascii_whitespace() {
        end = match bytes[end] {
            b'{' => closing_brace(text, end)? + 1,
            _ => end + 1,
        };
    }
    Ok(end)
}

#[derive(Debug, Clone)]
pub(crate) struct Assignment {
    pub(crate) expression: String,
    pub(crate) place: String,
}

pub(crate) fn parameter_assignments(statement: &Statement, source: &str) -> Result<Vec<(String, Assignment)>> {
    let place = format!("{source}:{}", statement.line);
    let (_, rest) = keyword(&statement.text);
    let items = items(rest).with_context(|| format!("{place}: cannot read {}", statement.text))?;
    if items.pairs.is_empty() {
        bail!("{place}: no assignment in {}", statement.text);
    }

    // A lone assignment runs to the end of the line: ngspice-45 adds the
    // "+ process_mc_factor*MC_PR_SWITCH*AGAUSS(...)" after the braces of sw_polycd and its
    // neighbours to the value. Among several assignments it would drop such a term, so refuse it.
    let expressions: Vec<String> = match (items.pairs.as_slice(), items.words.first()) {
        (_, None) => items.pairs.iter().map(|pair| pair.value.clone()).collect(),
        ([pair], Some((1, _))) => vec![rest[pair.start..].trim().to_string()],
        (_, Some((_, word))) => bail!("{place}: unexpected {word} in {}", statement.text),
    };

    Ok(items
        .pairs
        .iter()
        .zip(expressions)
        .map(|(pair, expression)| (pair.name.clone(), Assignment { expression, place: place.clone() }))
        .collect())
}

/// The global `.param` values of one section of the model library: its own `.param` lines and
/// the top-level ones of the files it includes, a later assignment replacing an earlier one.
/// Values are worked out when asked for, since models_global.spice uses sw_tox_lv_mc before
/// it sets it.
#[derive(Debug, Clone)]
pub struct Parameters {
    pub library: PathBuf,
    pub section: String,
    /// The statements of each included file, kept for the device subcircuits.
    pub(crate) files: Vec<(String, Vec<Statement>)>,
    pub(crate) assignments: BTreeMap<String, Assignment>,
}

impl Parameters {
    pub fn read(library: &Path, section: &str) -> Result<Parameters> {
        let models = ModelSection::read(library, section)?;
        let mut parameters = Parameters {
            library: library.to_path_buf(),
            section: section.to_string(),
            files: Vec::new(),
            assignments: BTreeMap::new(),
        };
        let own = format!("{} section {section}", library.display());
        for line in &models.lines {
            match include_target(line) {
                Some(file) => {
                    let path = PathBuf::from(file);
                    let text = std::fs::read_to_string(&path)
                        .with_context(|| format!("cannot read the model file {}", path.display()))?;
                    let source = path.display().to_string();
                    let statements = statements(&text);
                    parameters.collect(&statements, &source)?;
                    parameters.files.push((source, statements));
                }
                None => parameters.collect(&statements(line), &own)?,
            }
        }
        Ok(parameters)
    }

    fn collect(&mut self, statements: &[Statement], source: &str) -> Result<()> {
        let mut depth = 0usize;
        for statement in statements {
            match keyword(&statement.text).0.as_str() {
                ".subckt" => depth += 1,
                ".ends" => depth = depth.saturating_sub(1),
                ".param" if depth == 0 => {
                    for (name, assignment) in parameter_assignments(statement, source)? {
                        self.assignments.insert(name, assignment);
                    }
                }
                _ => {}
            }
        }
        Ok(())
    }

    pub fn value(&self, name: &str) -> Result<f64> {
        let name = name.to_lowercase();
        self.resolve(&name, &mut Vec::new())?.ok_or_else(|| {
            anyhow!("section {} of {} sets no parameter {name}", self.section, self.library.display())
        })
    }

    // Global draws are held at their mean. An AGAUSS at the top level is one process draw for
    // the whole run, not the device's mismatch draw that the shift is taken against.
    fn resolve(&self, name: &str, trail: &mut Vec<String>) -> Result<Option<f64>> {
        resolve(&self.assignments, name, &|_| Ok(None), trail)
    }


    /// The threshold shift of one device per unit mismatch draw, in volts, at W and L in um
    /// and mult 1: half the difference of its delvto at draws +1 and -1.
    ///
    /// Every AGAUSS of the device takes the same draw. That fits nfet_01v8 and pfet_01v8_hvt,
    /// which draw once each, but a device with two independent draws would need their root sum
    /// of squares instead.
    pub fn threshold_shift_per_draw(&self, device: &str, width: f64, length: f64) -> Result<f64> {
        for (label, size) in [("width", width), ("length", length)] {
            if !(size.is_finite() && size > 0.0) {
                bail!("{device}: {label} {size} um is not a positive size");
            }
        }
        let subcircuit = self.subcircuit(device)?;
        let given = [("l", length), ("w", width), ("mult", 1.0)];
        let plus = subcircuit.delvto(self, &given, 1.0)?;
        let minus = subcircuit.delvto(self, &given, -1.0)?;
        Ok((plus - minus) / 2.0)
    }

    fn subcircuit(&self, device: &str) -> Result<Subcircuit> {
        let mut found: Vec<Subcircuit> = Vec::new();
        for (source, statements) in &self.files {
            found.extend(Subcircuit::find(statements, device, source)?);
        }

        match found.len() {
            0 => bail!(
                "no subcircuit {device} in the files of section {} of {}",
                self.section,
                self.library.display()
            ),
            1 => Ok(found.remove(0)),
            _ => {
                let places: Vec<&str> = found.iter().map(|subcircuit| subcircuit.place.as_str()).collect();
                bail!("subcircuit {device} is defined more than once: {}", places.join(", "))
            }
        }
    }
}

/// The value of `name` among `assignments`, each draw at its mean. `fixed` answers a name first,
/// for a switch held at a value or a name that must not be read.
pub(crate) fn resolve(
    assignments: &BTreeMap<String, Assignment>,
    name: &str,
    fixed: &dyn Fn(&str) -> Result<Option<f64>>,
    trail: &mut Vec<String>,
) -> Result<Option<f64>> {
    if let Some(value) = fixed(name)? {
        return Ok(Some(value));
    }
    let Some(assignment) = assignments.get(name) else {
        return Ok(None);
    };
    if trail.iter().any(|earlier| earlier == name) {
        bail!("parameter {name} depends on itself through {}", trail.join(", "));
    }
    trail.push(name.to_string());
    let value = evaluate(&assignment.expression, 0.0, &mut |other| resolve(assignments, other, fixed, trail))
        .with_context(|| format!("parameter {name} at {}", assignment.place));
    trail.pop();
    value.map(Some)
}

/// The default parameters, `.param` lines and delvto of one device subcircuit.
#[derive(Debug)]
struct Subcircuit {
    name: String,
    place: String,
    parameters: Vec<(String, Assignment)>,
    delvto: Assignment,
}

impl Subcircuit {
    fn find(statements: &[Statement], device: &str, source: &str) -> Result<Vec<Subcircuit>> {
        let mut found = Vec::new();
        let mut depth = 0usize;
        let mut index = 0;
        while index < statements.len() {
            let statement = &statements[index];
            let (head, rest) = keyword(&statement.text);
            index += 1;
            match head.as_str() {
                ".subckt" if depth == 0 && keyword(rest).0 == device.to_ascii_lowercase() => {
                    let end = statements[index..]
                        .iter()
                        .position(|later| keyword(&later.text).0 == ".ends")
                        .map(|offset| index + offset)
                        .with_context(|| format!("{source}:{}: {device} has no .ends", statement.line))?;
                    found.push(Subcircuit::read(statement, &statements[index..end], device, source)?);
                    index = end + 1;
                }
                ".subckt" => depth += 1,
                ".ends" => depth = depth.saturating_sub(1),
                _ => {}
            }
        }
        Ok(found)
    }

    fn read(header: &Statement, body: &[Statement], device: &str, source: &str) -> Result<Subcircuit> {
        let place = format!("{source}:{}", header.line);

        // defaults on the .subckt line
        let (_, rest) = keyword(&header.text);
        let mut parameters: Vec<(String, Assignment)> = items(rest)
            .with_context(|| format!("{place}: cannot read {}", header.text))?
            .pairs
            .into_iter()
            .map(|pair| (pair.name, Assignment { expression: pair.value, place: place.clone() }))
            .collect();

        // .param lines and the delvto of an instance or model card
        let mut delvtos = Vec::new();
        for statement in body {
            let here = format!("{source}:{}", statement.line);
            if keyword(&statement.text).0 == ".param" {
                parameters.extend(parameter_assignments(statement, source)?);
                continue;
            }
            let items = items(&statement.text).with_context(|| format!("{here}: cannot read {}", statement.text))?;
            for pair in items.pairs.into_iter().filter(|pair| pair.name == "delvto") {
                delvtos.push(Assignment { expression: pair.value, place: here.clone() });
            }
        }

        let delvto = match delvtos.len() {
            0 => bail!("{place}: subcircuit {device} sets no delvto"),
            1 => delvtos.remove(0),
            _ => {
                let places: Vec<&str> = delvtos.iter().map(|delvto| delvto.place.as_str()).collect();
                bail!("{place}: subcircuit {device} sets delvto more than once: {}", places.join(", "))
            }
        };
        Ok(Subcircuit { name: device.to_string(), place, parameters, delvto })
    }

    fn delvto(&self, globals: &Parameters, given: &[(&str, f64)], draw: f64) -> Result<f64> {
        let mut locals: BTreeMap<String, f64> =
            given.iter().map(|(name, value)| (name.to_string(), *value)).collect();

        // The instance's l, w and mult stand in for the body's `.param l = 1 w = 1` defaults,
        // so those lines are passed over rather than evaluated.
        let local_or_global = |locals: &BTreeMap<String, f64>, expression: &str| {
            evaluate(expression, draw, &mut |other| match locals.get(other) {
                Some(value) => Ok(Some(*value)),
                None => globals.resolve(other, &mut Vec::new()),
            })
        };
        for (name, assignment) in &self.parameters {
            if given.iter().any(|(set, _)| set == name) {
                continue;
            }
            let value = local_or_global(&locals, &assignment.expression)
                .with_context(|| format!("parameter {name} of {} at {}", self.name, assignment.place))?;
            locals.insert(name.clone(), value);
        }

        local_or_global(&locals, &self.delvto.expression)
            .with_context(|| format!("delvto of {} at {}", self.name, self.delvto.place))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::ScratchFolder;

    fn plain(expression: &str, draw: f64) -> Result<f64> {
        let names = BTreeMap::from([("a".to_string(), 2.0), ("b_1".to_string(), 0.5)]);
        evaluate(expression, draw, &mut |name| Ok(names.get(name).copied()))
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs().max(1.0)
    }

    fn library() -> PathBuf {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
        root.join("sky130A/libs.tech/combined/sky130.lib.spice")
    }

    fn scratch(name: &str) -> ScratchFolder {
        ScratchFolder::temporary(&format!("variation-{name}")).unwrap()
    }

    #[test]
    fn arithmetic_and_names() {
        assert!(close(plain("1 + 2 * 3", 0.0).unwrap(), 7.0));
        assert!(close(plain("(1 + 2) * 3", 0.0).unwrap(), 9.0));
        assert!(close(plain("8 / 4 / 2", 0.0).unwrap(), 1.0));
        assert!(close(plain("10 - 4 - 3", 0.0).unwrap(), 3.0));
        assert!(close(plain("-a * 3", 0.0).unwrap(), -6.0));
        assert!(close(plain("2 - -a", 0.0).unwrap(), 4.0));
        assert!(close(plain("A*B_1 + 3.5e-1", 0.0).unwrap(), 1.35));
        assert!(close(plain(".5E+1 + 1e-03", 0.0).unwrap(), 5.001));
        assert!(close(plain("{1 + 1} + a", 0.0).unwrap(), 4.0));
        assert!(close(plain("sqrt(a * 8)", 0.0).unwrap(), 4.0));
        assert!(close(plain("SQRT(0.65 * 0.15)", 0.0).unwrap(), 0.0975f64.sqrt()));
    }

    #[test]
    fn agauss_takes_the_draw() {
        // 0.5 + draw * 0.3 / 3
        assert!(close(plain("agauss(0.5, 0.3, 3)", 1.0).unwrap(), 0.6));
        assert!(close(plain("agauss(0.5, 0.3, 3)", -1.0).unwrap(), 0.4));
        assert!(close(plain("AGAUSS(0,1.0,1)", 0.0).unwrap(), 0.0));

        // 3.356e-3 * agauss / sqrt(0.25) at draw -1
        assert!(close(plain("3.356e-3*AGAUSS(0,1.0,1)/sqrt(b_1*b_1)", -1.0).unwrap(), -6.712e-3));
    }

    #[test]
    fn gauss_is_relative_and_exp_wraps_a_draw() {
        // 2 + 1 * 2 * 0.05 / 1, and a mean of zero never moves
        assert!(close(plain("gauss(a, 0.05, 1)", 1.0).unwrap(), 2.1));
        assert!(close(plain("{0.00135} + 1*1*GAUSS(0,0.025,1)", 3.0).unwrap(), 0.00135));

        // the kit's sw_nw_rs_mult: 1 + exp(draw * 0.12)
        assert!(close(plain("{1.0} + 1*1*EXP(AGAUSS(0,0.12,1))", -1.0).unwrap(), 1.0 + (-0.12f64).exp()));
        assert!(plain("exp(1, 2)", 0.0).is_err());
        assert!(plain("gauss(1, 0.1, 0)", 0.0).is_err());
    }

    #[test]
    fn garbled_expressions_fail() {
        let unknown = plain("a + nokit_vth", 0.0).unwrap_err();
        assert!(unknown.to_string().contains("unknown parameter nokit_vth"), "{unknown}");
        let function = plain("unif(0, 1)", 0.0).unwrap_err();
        assert!(function.to_string().contains("unknown function unif"), "{function}");
        for text in ["(1 + 2", "1 + 2)", "sqrt(a", "{1 + 2)"] {
            let error = plain(text, 0.0).unwrap_err();
            assert!(error.to_string().contains("unbalanced parenthesis"), "{text}: {error}");
        }
        for text in ["1 +", "a *", "-"] {
            assert!(plain(text, 0.0).is_err(), "{text}");
        }
        for text in ["", "1 2", "0.017u", "sqrt(1, 2)", "agauss(0, 1)", "1 / (a - 2)", "a ^ 2"] {
            assert!(plain(text, 0.0).is_err(), "{text}");
        }
    }

    #[test]
    fn scratch_library() {
        let dir = scratch("library");
        std::fs::write(
            dir.join("global.spice"),
            "* globals\n\
             .param\n\
             + mm_vt = 4e-3 ;  matching constant\n\
             * between continuations\n\
             + vt_sum = {vt_corner+vt_mc}\n\
             .param vt_corner = {0.01+corner_factor*0.0} + corner_factor*MC_PR_SWITCH*AGAUSS(0.001,0.002,1)\n\
             .param vt_mc = 0\n\
             .subckt inner a b\n\
             .param local_only = 1\n\
             .ends inner\n",
        )
        .unwrap();
        std::fs::write(
            dir.join("fet.spice"),
            ".subckt demo_fet d g s b mult=1\n\
             +\n\
             .param l = 1 w = 1 nf = 1\n\
             + vt_swing = {vt_sum+mm_vt*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n\
             \n\
             Mdemo d g s b demo_model l = {l} w = {w} nf = {nf}\n\
             + delvto = {vt_swing*(0.5/l+1)}\n\
             .model demo_model.1 nmos\n\
             + level = 54 vth0 = 0.5\n\
             .ends demo_fet\n\
             .subckt flat_fet d g s b mult=1\n\
             .param l = 1 w = 1\n\
             Mflat d g s b flat_model l = {l} w = {w} delvto = {vt_sum*2}\n\
             .ends flat_fet\n\
             .subckt bare_fet d g s b\n\
             Mbare d g s b bare_model\n\
             .ends bare_fet\n\
             .subckt lost_fet d g s b\n\
             Mlost d g s b lost_model delvto = {nokit_vth*2}\n\
             .ends lost_fet\n",
        )
        .unwrap();
        std::fs::write(
            dir.join("lib.spice"),
            ".lib tt\n.param corner_factor=1\n.param MC_PR_SWITCH=1\n.include global.spice\n.include fet.spice\n.endl tt\n",
        )
        .unwrap();
        let parameters = Parameters::read(&dir.join("lib.spice"), "tt").unwrap();

        // the term after the braces counts, its draw held at the mean
        assert!(close(parameters.value("vt_sum").unwrap(), 0.011));
        assert!(close(parameters.value("MM_VT").unwrap(), 4e-3));
        assert!(parameters.value("local_only").is_err());

        // 4e-3 / sqrt(0.25 * 1) * (0.5 / 0.25 + 1)
        let shift = parameters.threshold_shift_per_draw("demo_fet", 1.0, 0.25).unwrap();
        assert!(close(shift, 4e-3 / 0.25f64.sqrt() * 3.0), "{shift}");

        // no AGAUSS in delvto, so no shift
        assert_eq!(parameters.threshold_shift_per_draw("flat_fet", 1.0, 0.25).unwrap(), 0.0);

        let bare = parameters.threshold_shift_per_draw("bare_fet", 1.0, 0.25).unwrap_err();
        assert!(format!("{bare:#}").contains("sets no delvto"), "{bare:#}");
        let lost = parameters.threshold_shift_per_draw("lost_fet", 1.0, 0.25).unwrap_err();
        assert!(format!("{lost:#}").contains("unknown parameter nokit_vth"), "{lost:#}");
        assert!(parameters.threshold_shift_per_draw("demo_fet", 0.0, 0.25).is_err());
    }

    #[test]
    fn nfet_01v8_carries_its_geometry_factor() {
        let parameters = Parameters::read(&library(), "tt_mm").unwrap();
        let mismatch = parameters.value("sw_mm_vth0_sky130_fd_pr__nfet_01v8").unwrap();
        assert_eq!(mismatch, 3.356e-3);

        // inv_1's nfet
        let (width, length) = (0.65f64, 0.15f64);
        let shift = parameters.threshold_shift_per_draw("sky130_fd_pr__nfet_01v8", width, length).unwrap();
        let plain = mismatch / (width * length).sqrt();
        let geometry = (0.008 * 8.0 / length + 0.992)
            * (0.035 * 7.0 / width + 0.965)
            * (0.001 * 56.0 / (width * length) + 0.999);
        let ratio = shift / plain;
        println!("nfet_01v8 W {width} L {length}: shift {shift:.6e} V, plain {plain:.6e} V, ratio {ratio:.5}, geometry {geometry:.5}");

        assert!((ratio - 2.9953).abs() < 0.01, "{ratio}");
        assert!((ratio - 1.0).abs() > 1.0, "{ratio}");
        assert!(close(shift, plain * geometry), "{shift} against {}", plain * geometry);
    }

    #[test]
    fn pfet_01v8_hvt_adds_its_draw_outside_the_factor() {
        let parameters = Parameters::read(&library(), "tt_mm").unwrap();
        let mismatch = parameters.value("sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt").unwrap();
        assert_eq!(mismatch, 5.5e-3);

        let (width, length) = (1.0f64, 0.15f64);
        let shift = parameters.threshold_shift_per_draw("sky130_fd_pr__pfet_01v8_hvt", width, length).unwrap();
        let expected = mismatch / (width * length).sqrt();
        println!("pfet_01v8_hvt W {width} L {length}: shift {shift:.6e} V, expected {expected:.6e} V");

        assert!(((shift - expected) / expected).abs() < 1e-9, "{shift} against {expected}");
    }

    #[test]
    fn unknown_device_and_section_fail() {
        let parameters = Parameters::read(&library(), "tt_mm").unwrap();
        let device = parameters.threshold_shift_per_draw("sky130_fd_pr__nokit_01v8", 1.0, 0.15).unwrap_err();
        assert!(format!("{device:#}").contains("no subcircuit sky130_fd_pr__nokit_01v8"), "{device:#}");

        assert!(Parameters::read(&library(), "nokit").is_err());
    }
}
