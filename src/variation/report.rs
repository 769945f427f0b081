use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Component, Path, PathBuf};
use std::rc::Rc;

use anyhow::{Context, Result, anyhow, bail};

use crate::deck::include_target;
use crate::kit::models::ModelSection;
use crate::variation::draws::{Parameters, Statement, evaluate, items, keyword, parameter_assignments};

const LIBRARY: &str = "libs.tech/combined/sky130.lib.spice";
const NETLIST: &str = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
const SWITCHES: [&str; 5] = ["MC_MM_SWITCH", "MC_PR_SWITCH", "mismatch_factor", "process_mc_factor", "corner_factor"];
const GATES: [&str; 4] = ["mc_mm_switch", "mismatch_factor", "mc_pr_switch", "process_mc_factor"];
const DRAWS: [&str; 2] = ["agauss", "gauss"];

/// What the kit's model library does about mismatch and process variation, read from its files.
#[derive(Debug)]
pub struct KitReport {
    sections: Vec<SectionReport>,
    cells: Vec<Cell>,
    devices: Vec<DeviceReport>,
}

/// The eight cells of the first release, whose devices the report covers.
pub const RELEASE_CELLS: [&str; 8] = [
    "sky130_fd_sc_hd__dfrtp_4",
    "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__dlxtn_2",
    "sky130_fd_sc_hd__dlclkp_4",
    "sky130_fd_sc_hd__sdlclkp_2",
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nand2_1",
];

#[derive(Debug)]
struct SectionReport {
    name: String,
    opens: String,
    closes: String,
    switches: Vec<(String, Option<(f64, String)>)>,
    includes: Vec<Include>,
    file_count: usize,
    unread: Vec<Unread>,
    process: Option<ProcessReport>,
}

#[derive(Debug, Clone)]
struct Include {
    place: String,
    path: String,
    nested: usize,
}

#[derive(Debug)]
struct Cell {
    name: String,
    place: String,
    instances: Vec<Instance>,
}

#[derive(Debug)]
struct Instance {
    device: String,
    width: f64,
    length: f64,
}

#[derive(Debug)]
struct DeviceReport {
    name: String,
    definitions: Vec<(String, Option<Definition>)>,
    mismatch: Vec<Mismatch>,
    global: Vec<Global>,
}

#[derive(Debug, Clone)]
struct Definition {
    place: String,
    chain: Vec<String>,
}

/// The mismatch of one definition of a device, shared by the sections that load it.
#[derive(Debug)]
struct Mismatch {
    place: String,
    sections: Vec<String>,
    draws: Vec<Draw>,
    calls_per_instance: usize,
    gates: Vec<(String, Vec<(String, f64)>)>,
    constants: Vec<Constant>,
    sizes: Vec<Size>,
}

#[derive(Debug, Clone)]
struct Draw {
    parameter: String,
    holder: Holder,
    places: Vec<String>,
    term: String,
    gate: Vec<String>,
    scale: String,
    summand: usize,
    summands: Vec<String>,
    users: Vec<User>,
}

#[derive(Debug, Clone, PartialEq)]
enum Holder {
    Default,
    Parameter,
    Element(String),
    Card(String),
}

#[derive(Debug, Clone)]
struct User {
    parameter: String,
    holder: Holder,
    place: String,
    term: String,
    factors: Vec<String>,
}

#[derive(Debug)]
struct Constant {
    name: String,
    value: f64,
    place: String,
    sections: Vec<String>,
}

#[derive(Debug)]
struct Size {
    width: f64,
    length: f64,
    cells: Vec<String>,
    rows: Vec<SizeRow>,
}

#[derive(Debug)]
struct SizeRow {
    quantity: String,
    scale_value: f64,
    per_draw: Vec<(String, f64)>,
}

/// One device under one section that draws process parameters.
#[derive(Debug)]
struct Global {
    section: String,
    defined: bool,
    rows: Vec<GlobalRow>,
    varying: Vec<(String, Spread, String)>,
    drawn_elsewhere: Vec<(String, Vec<String>)>,
}

#[derive(Debug)]
struct GlobalRow {
    name: String,
    read: String,
    place: String,
    expression: String,
    spread: Spread,
    moves_device: bool,
    moved_by: Vec<String>,
    spectre: Option<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
enum Spread {
    Constant,
    Derived,
    Linear(f64),
    ZeroMeanGauss,
    Curved([f64; 3]),
}

#[derive(Debug)]
struct ProcessReport {
    switch_place: String,
    files: Vec<ProcessFile>,
    odd: Vec<OddReading>,
}

#[derive(Debug)]
struct ProcessFile {
    path: String,
    drawn: usize,
    moving: usize,
    forms: Vec<(String, Vec<usize>)>,
}

#[derive(Debug)]
struct OddReading {
    name: String,
    place: String,
    expression: String,
    at_zero: f64,
    switched_off: f64,
    read_by: Vec<String>,
}

// ---------------------------------------------------------------------------------------------
// statements with their physical lines

#[derive(Debug, Clone)]
struct Located {
    statement: Statement,
    starts: Vec<(usize, usize)>,
}

impl Located {
    fn line_at(&self, offset: usize) -> usize {
        self.starts
            .iter()
            .take_while(|(start, _)| *start <= offset)
            .last()
            .map_or(self.statement.line, |(_, line)| *line)
    }
}

/// The statements of `variation::statements`, each also keeping where its `+` lines begin, so
/// a value on a continuation line is placed at its own line.
fn located(text: &str) -> Vec<Located> {
    let mut found: Vec<Located> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.split(';').next().unwrap_or_default().trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), found.last_mut()) {
            (Some(rest), Some(last)) => {
                last.statement.text.push(' ');
                last.starts.push((last.statement.text.len(), index + 1));
                last.statement.text.push_str(rest);
            }
            _ => found.push(Located {
                statement: Statement { line: index + 1, text: line.to_string() },
                starts: vec![(0, index + 1)],
            }),
        }
    }
    found
}

#[derive(Debug, Clone)]
struct Placed {
    expression: String,
    place: String,
    line: usize,
}

/// The `.param` assignments of one statement, each placed at the line that holds its value.
fn assignments(located: &Located, source: &str) -> Result<Vec<(String, Placed)>> {
    let found = parameter_assignments(&located.statement, source)?;
    let text = &located.statement.text;
    let (_, rest) = keyword(text);
    let offset = text.len() - rest.len();
    let pairs = items(rest)?.pairs;
    Ok(found
        .into_iter()
        .zip(pairs)
        .map(|((name, assignment), pair)| {
            let line = located.line_at(offset + pair.start);
            (name, Placed { expression: assignment.expression, place: format!("{source}:{line}"), line })
        })
        .collect())
}

// ---------------------------------------------------------------------------------------------
// expression text

/// The names and the functions that an expression reads, lowercased, in order.
fn words(expression: &str) -> Vec<(String, bool)> {
    let chars: Vec<char> = expression.chars().collect();
    let mut found = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_ascii_digit() || (c == '.' && chars.get(i + 1).is_some_and(|d| d.is_ascii_digit())) {
            i += 1;
            while i < chars.len() {
                let exponent_sign = matches!(chars[i], '+' | '-') && matches!(chars[i - 1], 'e' | 'E');
                if !(chars[i].is_ascii_alphanumeric() || chars[i] == '.' || exponent_sign) {
                    break;
                }
                i += 1;
            }
        } else if c.is_alphabetic() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            let name: String = chars[start..i].iter().collect();
            let next = chars[i..].iter().find(|c| !c.is_whitespace());
            found.push((name.to_lowercase(), next == Some(&'(')));
        } else {
            i += 1;
        }
    }
    found
}

fn names(expression: &str) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for (name, call) in words(expression) {
        if !call && !found.contains(&name) {
            found.push(name);
        }
    }
    found
}

fn draw_calls(expression: &str) -> usize {
    words(expression).iter().filter(|(name, call)| *call && DRAWS.contains(&name.as_str())).count()
}

fn is_sign(chars: &[char], i: usize) -> bool {
    let Some(before) = chars[..i].iter().rposition(|c| !c.is_whitespace()) else {
        return true;
    };
    if "+-*/(,{".contains(chars[before]) {
        return true;
    }

    // 1.5e-09: the sign belongs to a number when the word before it starts with a digit
    if before + 1 == i && matches!(chars[before], 'e' | 'E') {
        let start = chars[..before].iter().rposition(|c| !(c.is_ascii_alphanumeric() || *c == '.' || *c == '_'));
        let first = start.map_or(0, |k| k + 1);
        return chars.get(first).is_some_and(|c| c.is_ascii_digit() || *c == '.');
    }
    false
}

/// Splits an expression where one of `operators` stands outside every bracket. Each part after
/// the first keeps the operator that begins it.
fn split(expression: &str, operators: &[char]) -> Vec<String> {
    let chars: Vec<char> = expression.chars().collect();
    let mut parts = Vec::new();
    let mut depth = 0i32;
    let mut start = 0;
    for i in 0..chars.len() {
        match chars[i] {
            '(' | '{' => depth += 1,
            ')' | '}' => depth -= 1,
            c if depth == 0 && operators.contains(&c) && !(matches!(c, '+' | '-') && is_sign(&chars, i)) => {
                parts.push(chars[start..i].iter().collect::<String>().trim().to_string());
                start = i;
            }
            _ => {}
        }
    }
    parts.push(chars[start..].iter().collect::<String>().trim().to_string());
    parts.retain(|part| !part.is_empty());
    parts
}

fn summands(expression: &str) -> Vec<String> {
    split(expression, &['+', '-'])
}

fn without_plus(term: &str) -> &str {
    term.strip_prefix('+').map_or(term, str::trim_start)
}

/// The gate (switch names), the factor holding the draw and the remaining scale of one term.
fn parts_of_term(term: &str) -> (Vec<String>, String) {
    let mut gate = Vec::new();
    let mut scale = String::new();
    for (k, factor) in split(without_plus(term), &['*', '/']).into_iter().enumerate() {
        let (operator, operand) = match factor.chars().next() {
            Some(op @ ('*' | '/')) if k > 0 => (op, factor[1..].trim().to_string()),
            _ => ('*', factor.clone()),
        };
        if operator == '*' && GATES.contains(&operand.to_lowercase().as_str()) {
            gate.push(operand);
        } else if draw_calls(&operand) > 0 {
            continue;
        } else if scale.is_empty() && operator == '*' {
            scale = operand;
        } else if scale.is_empty() {
            scale = format!("1/{operand}");
        } else {
            scale = format!("{scale}{operator}{operand}");
        }
    }
    if scale.is_empty() {
        scale = "1".to_string();
    }
    (gate, scale)
}

/// The factors of the term of `expression` that holds `name`, other than `name` itself.
fn factors_with(expression: &str, name: &str) -> Option<(String, Vec<String>)> {
    let term = summands(expression).into_iter().find(|term| names(term).iter().any(|other| other == name))?;
    let factors = split(without_plus(&term), &['*', '/'])
        .into_iter()
        .filter(|factor| factor.trim_start_matches(['*', '/']).trim().to_lowercase() != name)
        .collect();
    Some((without_plus(&term).to_string(), factors))
}

/// A draw term with the arguments of its draw calls left out, and the other terms named by kind.
fn form(expression: &str) -> String {
    let mut parts = Vec::new();
    for term in summands(expression) {
        if draw_calls(&term) == 0 {
            let bare = without_plus(&term);
            parts.push(if bare.starts_with('{') { "{nominal}" } else { "nominal" }.to_string());
            continue;
        }
        let chars: Vec<char> = without_plus(&term).chars().collect();
        let mut text = String::new();
        let mut i = 0;
        while i < chars.len() {
            let rest: String = chars[i..].iter().collect::<String>().to_lowercase();
            let call = DRAWS.iter().find(|name| {
                rest.starts_with(&format!("{name}("))
                    && (i == 0 || !(chars[i - 1].is_alphanumeric() || chars[i - 1] == '_'))
            });
            match call {
                Some(name) => {
                    let open = i + name.len();
                    let mut depth = 0;
                    let mut close = open;
                    for (k, c) in chars.iter().enumerate().skip(open) {
                        match c {
                            '(' => depth += 1,
                            ')' if depth == 1 => {
                                close = k;
                                break;
                            }
                            ')' => depth -= 1,
                            _ => {}
                        }
                    }
                    text.extend(&chars[i..open]);
                    text.push_str("(...)");
                    i = close + 1;
                }
                None => {
                    text.push(chars[i]);
                    i += 1;
                }
            }
        }
        parts.push(text);
    }
    parts.join(" + ")
}

fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs();
    if (1e-3..1e5).contains(&magnitude) {
        let decimals = (3 - magnitude.log10().floor() as i32).max(0) as usize;
        let text = format!("{value:.decimals$}");
        return if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text };
    }
    let text = format!("{value:.3e}");
    let (mantissa, exponent) = text.split_once('e').unwrap_or((&text, "0"));
    let mantissa = if mantissa.contains('.') { mantissa.trim_end_matches('0').trim_end_matches('.') } else { mantissa };
    format!("{mantissa}e{exponent}")
}

fn ranges(lines: &[usize]) -> String {
    let mut parts: Vec<String> = Vec::new();
    let mut k = 0;
    while k < lines.len() {
        let mut end = k;
        while end + 1 < lines.len() && lines[end + 1] == lines[end] + 1 {
            end += 1;
        }
        parts.push(if end == k { lines[k].to_string() } else { format!("{}-{}", lines[k], lines[end]) });
        k = end + 1;
    }
    parts.join(", ")
}

fn list(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

fn code(text: &str) -> String {
    format!("`{}`", text.replace('|', "\\|"))
}

fn table(out: &mut String, header: &[&str], rows: &[Vec<String>]) {
    let _ = writeln!(out, "| {} |", header.join(" | "));
    let _ = writeln!(out, "|{}", "---|".repeat(header.len()));
    for row in rows {
        let _ = writeln!(out, "| {} |", row.join(" | "));
    }
    out.push('\n');
}

// ---------------------------------------------------------------------------------------------
// kit files

#[derive(Debug)]
struct File {
    path: String,
    raw: Vec<String>,
    statements: Vec<Located>,
}

struct Kit {
    root: PathBuf,
    cache: BTreeMap<PathBuf, Rc<File>>,
}

fn normal(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for component in path.components() {
        match component {
            Component::ParentDir => {
                out.pop();
            }
            Component::CurDir => {}
            other => out.push(other),
        }
    }
    out
}

impl Kit {
    fn relative(&self, path: &Path) -> String {
        path.strip_prefix(&self.root).map_or_else(|_| path.display().to_string(), |inner| inner.display().to_string())
    }

    fn load(&mut self, path: &Path, place: &str) -> Result<Rc<File>> {
        if let Some(file) = self.cache.get(path) {
            return Ok(file.clone());
        }
        let relative = self.relative(path);
        if !path.is_file() {
            bail!("{place}: included file {relative} is missing");
        }
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("{place}: cannot read the included file {relative}"))?;
        let file = Rc::new(File {
            path: relative,
            raw: text.lines().map(str::to_string).collect(),
            statements: located(&text),
        });
        self.cache.insert(path.to_path_buf(), file.clone());
        Ok(file)
    }
}

#[derive(Debug, Clone)]
struct Loaded {
    file: Rc<File>,
    chain: Vec<String>,
}

/// One section's files in the order ngspice reads them and its global assignments.
struct Section {
    name: String,
    opens: String,
    closes: String,
    includes: Vec<Include>,
    files: Vec<Loaded>,
    globals: Globals,
    top: Vec<(String, Placed, String)>,
}

fn read_section(kit: &mut Kit, library: &Path, name: &str) -> Result<Section> {
    let section = ModelSection::read(library, name)?;
    let opens = format!("{LIBRARY}:{}", section.opens);
    let closes = format!("{LIBRARY}:{}", section.closes);

    let mut walk = Walk { kit, files: Vec::new(), top: Vec::new(), unread: Vec::new(), stack: Vec::new() };
    let mut includes = Vec::new();
    for (&number, line) in section.numbers.iter().zip(section.lines) {
        let place = format!("{LIBRARY}:{number}");
        match include_target(&line) {
            Some(target) => {
                let before = walk.files.len();
                let path = normal(Path::new(&target));
                walk.walk(&path, vec![place.clone()])?;
                includes.push(Include { place, path: walk.kit.relative(&path), nested: walk.files.len() - before - 1 });
            }
            None => {
                let statement =
                    Located { statement: Statement { line: number, text: line }, starts: vec![(0, number)] };
                for (parameter, placed) in assignments(&statement, LIBRARY)? {
                    walk.top.push((parameter, placed, LIBRARY.to_string()));
                }
            }
        }
    }

    let mut globals = Globals { section: name.to_string(), assignments: BTreeMap::new(), unread: walk.unread };
    for (parameter, placed, _) in &walk.top {
        globals.assignments.entry(parameter.clone()).or_default().push(placed.clone());
    }
    Ok(Section { name: name.to_string(), opens, closes, includes, files: walk.files, globals, top: walk.top })
}

struct Walk<'a> {
    kit: &'a mut Kit,
    files: Vec<Loaded>,
    top: Vec<(String, Placed, String)>,
    unread: Vec<Unread>,
    stack: Vec<PathBuf>,
}

impl Walk<'_> {
    fn walk(&mut self, path: &Path, chain: Vec<String>) -> Result<()> {
        let place = chain.last().cloned().unwrap_or_default();
        if self.stack.iter().any(|open| open == path) {
            bail!("{place}: {} includes itself", self.kit.relative(path));
        }
        let file = self.kit.load(path, &place)?;
        self.files.push(Loaded { file: file.clone(), chain: chain.clone() });
        self.stack.push(path.to_path_buf());

        let dir = path.parent().unwrap_or(Path::new(".")).to_path_buf();
        let mut depth = 0usize;
        for located in &file.statements {
            let here = format!("{}:{}", file.path, located.statement.line);
            if let Some(target) = include_target(&located.statement.text) {
                if depth > 0 {
                    bail!("{here}: an include inside a subcircuit is not read");
                }
                let mut next = chain.clone();
                next.push(here);
                self.walk(&normal(&dir.join(target)), next)?;
                continue;
            }
            match keyword(&located.statement.text).0.as_str() {
                ".subckt" => depth += 1,
                ".ends" => depth = depth.saturating_sub(1),
                head @ (".lib" | ".endl") => bail!("{here}: a {head} line inside an included file is not read"),
                ".param" if depth == 0 => match assignments(located, &file.path) {
                    Ok(found) => {
                        for (parameter, placed) in found {
                            self.top.push((parameter, placed, file.path.clone()));
                        }
                    }
                    Err(error) if process_draw(&located.statement.text) => return Err(error),
                    Err(error) => self.unread.push(unread(located, &file.path, &error)),
                },
                _ => {}
            }
        }
        self.stack.pop();
        Ok(())
    }
}

// ---------------------------------------------------------------------------------------------
// values

struct Globals {
    section: String,
    assignments: BTreeMap<String, Vec<Placed>>,
    unread: Vec<Unread>,
}

/// A top-level `.param` statement that cannot be parsed, kept with the names it seems to set.
/// Reading any of those names fails, so no value is ever taken past it.
#[derive(Debug, Clone)]
struct Unread {
    place: String,
    reason: String,
    names: BTreeSet<String>,
}

fn unread(located: &Located, source: &str, error: &anyhow::Error) -> Unread {
    let text = &located.statement.text;
    let message = error.to_string();
    let before = message.split(text.as_str()).next().unwrap_or_default().trim_end().trim_end_matches(" in");
    let prefix = format!("{source}:{}: ", located.statement.line);
    let reason = before.strip_prefix(&prefix).unwrap_or(before).to_string();
    let last = located.starts.last().map_or(located.statement.line, |(_, line)| *line);
    let first = located.statement.line;
    let place = if last == first { format!("{source}:{first}") } else { format!("{source}:{first}-{last}") };

    // every word followed by = outside quotes and braces
    let chars: Vec<char> = text.chars().collect();
    let mut names = BTreeSet::new();
    let mut depth = 0i32;
    let mut quote = None;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        match (quote, c) {
            (Some(open), _) if c == open => quote = None,
            (Some(_), _) => {}
            (None, '\'' | '"') => quote = Some(c),
            (None, '{' | '(') => depth += 1,
            (None, '}' | ')') => depth -= 1,
            (None, _) if depth == 0 && (c.is_alphabetic() || c == '_') && (i == 0 || chars[i - 1].is_whitespace()) => {
                let start = i;
                while i < chars.len() && (chars[i].is_alphanumeric() || chars[i] == '_') {
                    i += 1;
                }
                let next = chars[i..].iter().position(|c| !c.is_whitespace()).map(|k| i + k);
                if next.is_some_and(|k| chars[k] == '=' && chars.get(k + 1) != Some(&'=')) {
                    names.insert(chars[start..i].iter().collect::<String>().to_lowercase());
                }
                continue;
            }
            _ => {}
        }
        i += 1;
    }
    Unread { place, reason, names }
}

/// One draw moved away from zero, and one parameter held at a value.
#[derive(Default, Clone, Copy)]
struct Setting<'a> {
    moved: Option<(&'a str, f64)>,
    fixed: Option<(&'a str, f64)>,
}

impl Globals {
    fn get(&self, name: &str) -> Result<Option<&Placed>> {
        if let Some(unread) = self.unread.iter().find(|unread| unread.names.contains(name)) {
            bail!(
                "{}: cannot read this .param statement ({}), and it may set {name}, which section {} needs",
                unread.place,
                unread.reason,
                self.section
            );
        }
        Ok(self.assignments.get(name).and_then(|all| all.last()))
    }

    fn resolve(&self, name: &str, setting: Setting, trail: &mut Vec<String>) -> Result<Option<f64>> {
        if let Some((fixed, value)) = setting.fixed
            && fixed == name
        {
            return Ok(Some(value));
        }
        let Some(placed) = self.get(name)? else {
            return Ok(None);
        };
        if trail.iter().any(|earlier| earlier == name) {
            bail!("parameter {name} depends on itself through {}", trail.join(", "));
        }
        let draw = match setting.moved {
            Some((moved, draw)) if moved == name => draw,
            _ => 0.0,
        };
        trail.push(name.to_string());
        let value = evaluate(&placed.expression, draw, &mut |other| self.resolve(other, setting, trail))
            .with_context(|| format!("parameter {name} at {}", placed.place));
        trail.pop();
        value.map(Some)
    }

    fn value(&self, name: &str, setting: Setting) -> Result<f64> {
        self.resolve(name, setting, &mut Vec::new())?
            .ok_or_else(|| anyhow!("section {} sets no parameter {name}", self.section))
    }

    fn expression(&self, expression: &str, draw: f64, setting: Setting) -> Result<f64> {
        evaluate(expression, draw, &mut |other| self.resolve(other, setting, &mut Vec::new()))
    }
}

/// A device's own parameters over the section's, with the instance's l and w.
struct Scope<'a> {
    globals: &'a Globals,
    locals: &'a [(String, Placed)],
    given: [(&'a str, f64); 2],
}

impl Scope<'_> {
    fn resolve(&self, name: &str, trail: &mut Vec<String>) -> Result<Option<f64>> {
        if let Some((_, value)) = self.given.iter().find(|(given, _)| *given == name) {
            return Ok(Some(*value));
        }
        let Some((_, placed)) = self.locals.iter().rev().find(|(local, _)| local == name) else {
            return self.globals.resolve(name, Setting::default(), &mut Vec::new());
        };
        if trail.iter().any(|earlier| earlier == name) {
            bail!("parameter {name} depends on itself through {}", trail.join(", "));
        }
        trail.push(name.to_string());
        let value = evaluate(&placed.expression, 0.0, &mut |other| self.resolve(other, trail))
            .with_context(|| format!("parameter {name} at {}", placed.place));
        trail.pop();
        value.map(Some)
    }

    fn expression(&self, expression: &str, draw: f64) -> Result<f64> {
        evaluate(expression, draw, &mut |other| self.resolve(other, &mut Vec::new()))
    }
}

// ---------------------------------------------------------------------------------------------
// cells

fn size(value: &str, place: &str) -> Result<f64> {
    let (digits, scale) = match value.strip_suffix(['u', 'U']) {
        Some(digits) => (digits, 1e-6),
        None => (value, 1.0),
    };
    let parsed: f64 = digits.parse().with_context(|| format!("{place}: cannot read the size {value}"))?;
    if !(parsed.is_finite() && parsed > 0.0) {
        bail!("{place}: size {value} is not positive");
    }
    Ok(parsed * scale)
}

fn read_cells(root: &Path, names: &[&str]) -> Result<Vec<Cell>> {
    let path = root.join(NETLIST);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read the cell netlist {NETLIST}"))?;
    let statements = located(&text);
    let mut subcircuits: BTreeMap<String, usize> = BTreeMap::new();
    for (index, located) in statements.iter().enumerate() {
        let (head, rest) = keyword(&located.statement.text);
        if head == ".subckt" {
            subcircuits.entry(keyword(rest).0).or_insert(index);
        }
    }

    let mut cells = Vec::new();
    for name in names {
        let Some(&index) = subcircuits.get(&name.to_ascii_lowercase()) else {
            bail!("{NETLIST}: no subcircuit {name}");
        };
        let mut instances = Vec::new();
        flatten(&statements, &subcircuits, index, &mut Vec::new(), &mut instances)?;
        if instances.is_empty() {
            bail!("{NETLIST}:{}: {name} holds no transistor", statements[index].statement.line);
        }
        cells.push(Cell {
            name: name.to_string(),
            place: format!("{NETLIST}:{}", statements[index].statement.line),
            instances,
        });
    }
    Ok(cells)
}

fn flatten(
    statements: &[Located],
    subcircuits: &BTreeMap<String, usize>,
    index: usize,
    open: &mut Vec<usize>,
    instances: &mut Vec<Instance>,
) -> Result<()> {
    let header = &statements[index].statement;
    if open.contains(&index) {
        bail!("{NETLIST}:{}: subcircuit instantiates itself", header.line);
    }
    open.push(index);
    let mut closed = false;
    for located in &statements[index + 1..] {
        let text = &located.statement.text;
        let place = format!("{NETLIST}:{}", located.statement.line);
        let (head, _) = keyword(text);
        if head == ".ends" {
            closed = true;
            break;
        }
        if !head.starts_with('x') {
            bail!("{place}: unexpected line in a cell: {text}");
        }
        let items = items(text).with_context(|| format!("{place}: cannot read {text}"))?;
        let words_first = items.words.iter().all(|(pairs, _)| *pairs == 0);
        let (Some((_, model)), true) = (items.words.last().filter(|_| items.words.len() >= 3), words_first) else {
            bail!("{place}: cannot read the instance {text}");
        };
        let model = model.clone();
        if let Some(&inner) = subcircuits.get(&model.to_ascii_lowercase()) {
            flatten(statements, subcircuits, inner, open, instances)?;
            continue;
        }
        let (mut width, mut length) = (None, None);
        for pair in &items.pairs {
            match pair.name.as_str() {
                "w" => width = Some(size(&pair.value, &place)?),
                "l" => length = Some(size(&pair.value, &place)?),
                other => bail!("{place}: instance parameter {other} is not read"),
            }
        }
        let (Some(width), Some(length)) = (width, length) else {
            bail!("{place}: instance without w and l: {text}");
        };
        instances.push(Instance { device: model, width, length });
    }
    if !closed {
        bail!("{NETLIST}:{}: subcircuit has no .ends", header.line);
    }
    open.pop();
    Ok(())
}

// ---------------------------------------------------------------------------------------------
// device subcircuits

#[derive(Debug)]
struct Use {
    parameter: String,
    expression: String,
    place: String,
    holder: Holder,
    statement: usize,
}

#[derive(Debug)]
struct Body {
    place: String,
    chain: Vec<String>,
    locals: Vec<(String, Placed)>,
    uses: Vec<Use>,
}

fn find_definitions(section: &Section, device: &str) -> Result<Vec<Body>> {
    let mut found = Vec::new();
    let mut seen = BTreeSet::new();
    for loaded in &section.files {
        if !seen.insert(loaded.file.path.clone()) {
            continue;
        }
        let statements = &loaded.file.statements;
        let mut depth = 0usize;
        for (index, located) in statements.iter().enumerate() {
            let (head, rest) = keyword(&located.statement.text);
            match head.as_str() {
                ".subckt" if depth == 0 && keyword(rest).0 == device.to_ascii_lowercase() => {
                    found.push(read_body(loaded, index)?);
                    depth += 1;
                }
                ".subckt" => depth += 1,
                ".ends" => depth = depth.saturating_sub(1),
                _ => {}
            }
        }
    }
    Ok(found)
}

fn read_body(loaded: &Loaded, index: usize) -> Result<Body> {
    let file = &loaded.file;
    let header = &file.statements[index];
    let place = format!("{}:{}", file.path, header.statement.line);
    let mut body = Body { place: place.clone(), chain: loaded.chain.clone(), locals: Vec::new(), uses: Vec::new() };

    let text = &header.statement.text;
    let (_, rest) = keyword(text);
    let offset = text.len() - rest.len();
    let header_items = items(rest).with_context(|| format!("{place}: cannot read {text}"))?;
    for pair in header_items.pairs {
        let line = header.line_at(offset + pair.start);
        let here = format!("{}:{line}", file.path);
        body.locals.push((pair.name.clone(), Placed { expression: pair.value.clone(), place: here.clone(), line }));
        body.uses.push(Use {
            parameter: pair.name,
            expression: pair.value,
            place: here,
            holder: Holder::Default,
            statement: index,
        });
    }

    for (position, located) in file.statements.iter().enumerate().skip(index + 1) {
        let text = &located.statement.text;
        let here = format!("{}:{}", file.path, located.statement.line);
        let (head, rest) = keyword(text);
        match head.as_str() {
            ".ends" => return Ok(body),
            ".param" => {
                for (parameter, placed) in assignments(located, &file.path)? {
                    body.uses.push(Use {
                        parameter: parameter.clone(),
                        expression: placed.expression.clone(),
                        place: placed.place.clone(),
                        holder: Holder::Parameter,
                        statement: position,
                    });
                    body.locals.push((parameter, placed));
                }
            }
            ".model" => {
                let offset = text.len() - rest.len();
                let card = items(rest).with_context(|| format!("{here}: cannot read {text}"))?;
                let name = card
                    .words
                    .first()
                    .map(|(_, word)| word.clone())
                    .with_context(|| format!("{here}: model card without a name"))?;
                for pair in card.pairs {
                    body.uses.push(Use {
                        place: format!("{}:{}", file.path, located.line_at(offset + pair.start)),
                        parameter: pair.name,
                        expression: pair.value,
                        holder: Holder::Card(name.clone()),
                        statement: position,
                    });
                }
            }
            _ if head.starts_with('.') => bail!("{here}: {head} inside subcircuit {place} is not read"),
            _ => {
                let element = items(text).with_context(|| format!("{here}: cannot read {text}"))?;
                let name = element
                    .words
                    .first()
                    .map(|(_, word)| word.clone())
                    .with_context(|| format!("{here}: cannot read {text}"))?;
                for pair in element.pairs {
                    body.uses.push(Use {
                        place: format!("{}:{}", file.path, located.line_at(pair.start)),
                        parameter: pair.name,
                        expression: pair.value,
                        holder: Holder::Element(name.clone()),
                        statement: position,
                    });
                }
            }
        }
    }
    bail!("{place}: subcircuit has no .ends")
}

impl Body {
    fn is_local(&self, name: &str) -> bool {
        self.locals.iter().any(|(local, _)| local == name)
    }

    /// Every draw, card draws with the same term merged, and the AGAUSS calls that apply to
    /// one instance: those outside the cards and those of the card it selects.
    fn draws(&self) -> (Vec<Draw>, usize) {
        let mut draws: Vec<Draw> = Vec::new();
        let mut outside = 0;
        let mut per_card: BTreeMap<usize, usize> = BTreeMap::new();
        for used in &self.uses {
            let calls = draw_calls(&used.expression);
            match used.holder {
                Holder::Card(_) => *per_card.entry(used.statement).or_default() += calls,
                _ => outside += calls,
            }
            let terms = summands(&used.expression);
            for (k, term) in terms.iter().enumerate() {
                if draw_calls(term) == 0 {
                    continue;
                }
                let term_text = without_plus(term).to_string();
                if let Some(draw) = draws.iter_mut().find(|draw| {
                    matches!(draw.holder, Holder::Card(_))
                        && matches!(used.holder, Holder::Card(_))
                        && draw.parameter == used.parameter
                        && draw.term == term_text
                }) {
                    draw.places.push(used.place.clone());
                    continue;
                }
                let (gate, scale) = parts_of_term(term);
                let users = match used.holder {
                    Holder::Parameter => self.users_of(&used.parameter),
                    _ => Vec::new(),
                };
                draws.push(Draw {
                    parameter: used.parameter.clone(),
                    holder: used.holder.clone(),
                    places: vec![used.place.clone()],
                    term: term_text,
                    gate,
                    scale,
                    summand: k + 1,
                    summands: terms.iter().map(|other| without_plus(other).to_string()).collect(),
                    users,
                });
            }
        }
        (draws, outside + per_card.values().copied().max().unwrap_or(0))
    }

    fn users_of(&self, name: &str) -> Vec<User> {
        self.uses
            .iter()
            .filter(|used| used.parameter != name || used.holder != Holder::Parameter)
            .filter_map(|used| {
                let (term, factors) = factors_with(&used.expression, name)?;
                Some(User {
                    parameter: used.parameter.clone(),
                    holder: used.holder.clone(),
                    place: used.place.clone(),
                    term,
                    factors,
                })
            })
            .collect()
    }

    /// The global names that the device reads, each with the first place that reads it.
    fn globals(&self) -> Vec<(String, String)> {
        let mut found: Vec<(String, String)> = Vec::new();
        for used in &self.uses {
            for name in names(&used.expression) {
                if !self.is_local(&name) && !found.iter().any(|(other, _)| *other == name) {
                    found.push((name, used.place.clone()));
                }
            }
        }
        found
    }

    fn has_delvto(&self) -> bool {
        self.uses.iter().any(|used| used.parameter == "delvto" && matches!(used.holder, Holder::Element(_)))
    }
}

/// Every global that `start` reads, directly or through another, with the one it came through.
fn closure(globals: &Globals, start: &[(String, String)]) -> Result<Vec<(String, Option<String>)>> {
    let mut found: Vec<(String, Option<String>)> = Vec::new();
    let mut queue: Vec<(String, Option<String>, String)> =
        start.iter().map(|(name, place)| (name.clone(), None, place.clone())).collect();
    let mut k = 0;
    while k < queue.len() {
        let (name, through, place) = queue[k].clone();
        k += 1;
        if found.iter().any(|(other, _)| *other == name) {
            continue;
        }
        let Some(placed) = globals.get(&name)? else {
            bail!("{place}: {name} is not set in section {}", globals.section);
        };
        found.push((name.clone(), through));
        for inner in names(&placed.expression) {
            queue.push((inner, Some(name.clone()), placed.place.clone()));
        }
    }
    Ok(found)
}

fn process_draw(expression: &str) -> bool {
    draw_calls(expression) > 0 && names(expression).iter().any(|name| name == "mc_pr_switch")
}

/// How a parameter's own draw moves it: values at draws -1, 0 and +1.
fn spread(globals: &Globals, name: &str, placed: &Placed) -> Result<Spread> {
    if draw_calls(&placed.expression) == 0 {
        let constant = names(&placed.expression).is_empty();
        return Ok(if constant { Spread::Constant } else { Spread::Derived });
    }
    let at = |draw: f64| globals.value(name, Setting { moved: Some((name, draw)), fixed: None });
    let values = [at(-1.0)?, at(0.0)?, at(1.0)?];

    // a draw inside exp or sqrt does not scale with the draw
    let curved = summands(&placed.expression).iter().any(|term| {
        split(without_plus(term), &['*', '/']).iter().any(|factor| {
            let operand = factor.trim_start_matches(['*', '/']).trim();
            draw_calls(operand) > 0 && !DRAWS.iter().any(|call| operand.to_lowercase().starts_with(call))
        })
    });
    if curved {
        return Ok(Spread::Curved(values));
    }
    let sigma = (values[2] - values[0]) / 2.0;
    let zero_mean_gauss = words(&placed.expression).iter().any(|(name, call)| *call && name == "gauss");
    Ok(if sigma == 0.0 && zero_mean_gauss { Spread::ZeroMeanGauss } else { Spread::Linear(sigma) })
}

fn spectre_line(section: &Section, name: &str) -> Option<(String, String)> {
    for loaded in &section.files {
        for (index, raw) in loaded.file.raw.iter().enumerate() {
            let Some(comment) = raw.trim_start().strip_prefix('*') else {
                continue;
            };
            let mut words = comment.split_whitespace();
            if words.next() == Some("vary") && words.next().is_some_and(|word| word.eq_ignore_ascii_case(name)) {
                let rest: Vec<&str> = words.collect();
                return Some((format!("{}:{}", loaded.file.path, index + 1), rest.join(" ")));
            }
        }
    }
    None
}

// ---------------------------------------------------------------------------------------------
// reading

impl KitReport {
    /// pdk_root is $PDK_ROOT; sections such as ["tt", "tt_mm", "mc"]; cells are kit cell names
    /// whose devices are found in libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.
    pub fn read(pdk_root: &Path, sections: &[&str], cells: &[&str]) -> Result<KitReport> {
        let root = normal(&pdk_root.join("sky130A"));
        if !root.is_dir() {
            bail!("kit root {} does not exist", root.display());
        }
        if sections.is_empty() || cells.is_empty() {
            bail!("the kit report needs at least one section and one cell");
        }
        let library = root.join(LIBRARY);
        let mut kit = Kit { root: root.clone(), cache: BTreeMap::new() };
        let read: Vec<Section> =
            sections.iter().map(|name| read_section(&mut kit, &library, name)).collect::<Result<_>>()?;

        let cells = read_cells(&root, cells)?;
        let mut device_names: Vec<String> = Vec::new();
        for cell in &cells {
            for instance in &cell.instances {
                if !device_names.contains(&instance.device) {
                    device_names.push(instance.device.clone());
                }
            }
        }

        let mut shifts: BTreeMap<String, Parameters> = BTreeMap::new();
        let mut devices = Vec::new();
        for device in &device_names {
            devices.push(device_report(&read, &cells, device, &library, &mut shifts)?);
        }

        let mut reports = Vec::new();
        for section in &read {
            let switches = SWITCHES
                .iter()
                .map(|switch| {
                    let name = switch.to_lowercase();
                    let value = match section.globals.get(&name)? {
                        Some(placed) => Some((section.globals.value(&name, Setting::default())?, placed.place.clone())),
                        None => None,
                    };
                    Ok((switch.to_string(), value))
                })
                .collect::<Result<Vec<_>>>()?;
            let process = process_report(section, &devices)?;
            reports.push(SectionReport {
                name: section.name.clone(),
                opens: section.opens.clone(),
                closes: section.closes.clone(),
                switches,
                includes: section.includes.clone(),
                file_count: section.files.len(),
                unread: section.globals.unread.clone(),
                process,
            });
        }
        Ok(KitReport { sections: reports, cells, devices })
    }

    /// Devices found in the cells, in order, e.g. sky130_fd_pr__nfet_01v8.
    pub fn devices(&self) -> Vec<String> {
        self.devices.iter().map(|device| device.name.clone()).collect()
    }
}

fn device_report(
    sections: &[Section],
    cells: &[Cell],
    device: &str,
    library: &Path,
    shifts: &mut BTreeMap<String, Parameters>,
) -> Result<DeviceReport> {
    let mut definitions = Vec::new();
    let mut bodies: Vec<Option<Body>> = Vec::new();
    for section in sections {
        let mut found = find_definitions(section, device)?;
        if found.len() > 1 {
            let places: Vec<String> = found.iter().map(|body| body.place.clone()).collect();
            bail!("section {}: subcircuit {device} is defined more than once: {}", section.name, places.join(", "));
        }
        let body = found.pop();
        definitions.push((
            section.name.clone(),
            body.as_ref().map(|body| Definition { place: body.place.clone(), chain: body.chain.clone() }),
        ));
        bodies.push(body);
    }

    // sizes in the cells
    let mut sizes: Vec<(f64, f64, Vec<String>)> = Vec::new();
    for cell in cells {
        for instance in cell.instances.iter().filter(|instance| instance.device == device) {
            match sizes.iter_mut().find(|(w, l, _)| *w == instance.width && *l == instance.length) {
                Some((_, _, users)) if users.contains(&cell.name) => {}
                Some((_, _, users)) => users.push(cell.name.clone()),
                None => sizes.push((instance.width, instance.length, vec![cell.name.clone()])),
            }
        }
    }
    sizes.sort_by(|a, b| a.1.total_cmp(&b.1).then(a.0.total_cmp(&b.0)));

    // mismatch, one entry for each distinct definition
    let mut mismatch: Vec<Mismatch> = Vec::new();
    for body in bodies.iter().flatten() {
        if mismatch.iter().any(|entry| entry.place == body.place) {
            continue;
        }
        let group: Vec<&Section> = sections
            .iter()
            .zip(&bodies)
            .filter(|(_, other)| other.as_ref().is_some_and(|other| other.place == body.place))
            .map(|(section, _)| section)
            .collect();
        mismatch.push(mismatch_of(body, &group, &sizes, device, library, shifts)?);
    }

    // global variation in each section that draws process parameters
    let mut global = Vec::new();
    for (section, body) in sections.iter().zip(&bodies) {
        let switch = match section.globals.get("mc_pr_switch")? {
            Some(_) => section.globals.value("mc_pr_switch", Setting::default())?,
            None => continue,
        };
        if switch == 0.0 {
            continue;
        }
        global.push(global_of(section, body.as_ref(), sections, &bodies)?);
    }

    Ok(DeviceReport { name: device.to_string(), definitions, mismatch, global })
}

fn mismatch_of(
    body: &Body,
    group: &[&Section],
    sizes: &[(f64, f64, Vec<String>)],
    device: &str,
    library: &Path,
    shifts: &mut BTreeMap<String, Parameters>,
) -> Result<Mismatch> {
    let (draws, calls_per_instance) = body.draws();
    let section_names: Vec<String> = group.iter().map(|section| section.name.clone()).collect();

    // gates and constants in each section
    let mut gates = Vec::new();
    let mut constants: Vec<Constant> = Vec::new();
    for draw in &draws {
        let text = draw.gate.join("*");
        if !text.is_empty() && !gates.iter().any(|(other, _)| *other == text) {
            let values = group
                .iter()
                .map(|section| {
                    let value = section
                        .globals
                        .expression(&text, 0.0, Setting::default())
                        .with_context(|| format!("gate {text} of {device} in section {}", section.name))?;
                    Ok((section.name.clone(), value))
                })
                .collect::<Result<Vec<_>>>()?;
            gates.push((text, values));
        }
        for name in names(&draw.scale).into_iter().filter(|name| !body.is_local(name)) {
            for section in group {
                let placed = section
                    .globals
                    .get(&name)?
                    .with_context(|| format!("{}: {name} is not set in section {}", draw.places[0], section.name))?;
                let value = section.globals.value(&name, Setting::default())?;
                match constants.iter_mut().find(|c| c.name == name && c.value == value && c.place == placed.place) {
                    Some(constant) => constant.sections.push(section.name.clone()),
                    None => constants.push(Constant {
                        name: name.clone(),
                        value,
                        place: placed.place.clone(),
                        sections: vec![section.name.clone()],
                    }),
                }
            }
        }
    }

    // values per unit draw at each size
    let mut size_reports = Vec::new();
    for (width, length, cells) in sizes {
        let mut rows = Vec::new();
        let given = [("w", *width), ("l", *length)];
        let through_delvto = body.has_delvto() && draws.len() == 1;
        let first = Scope { globals: &group[0].globals, locals: &body.locals, given };
        for draw in draws.iter().filter(|draw| !(through_delvto && draw.parameter == "delvto")) {
            let mut per_draw = Vec::new();
            for section in group {
                let scope = Scope { globals: &section.globals, locals: &body.locals, given };
                let plus = scope.expression(&draw.term, 1.0)?;
                let minus = scope.expression(&draw.term, -1.0)?;
                per_draw.push((section.name.clone(), (plus - minus) / 2.0));
            }
            let scale_value = first
                .expression(&draw.scale, 0.0)
                .with_context(|| format!("scale of {} at {}", draw.parameter, draw.places[0]))?;
            let quantity = match &draw.holder {
                Holder::Card(_) if draw.places.len() > 1 => {
                    format!("{} ({} model cards)", draw.parameter, draw.places.len())
                }
                _ => draw.parameter.clone(),
            };
            rows.push(SizeRow { quantity, scale_value, per_draw });
        }

        // The threshold shift comes from Parameters::threshold_shift_per_draw. It gives every AGAUSS
        // of the device the same draw, so it is taken only for a device with one.
        if through_delvto {
            let mut per_draw = Vec::new();
            for section in group {
                if !shifts.contains_key(&section.name) {
                    shifts.insert(section.name.clone(), Parameters::read(library, &section.name)?);
                }
                let shift = shifts[&section.name].threshold_shift_per_draw(device, *width, *length)?;
                per_draw.push((section.name.clone(), shift));
            }
            let scale_value = first.expression(&draws[0].scale, 0.0)?;
            rows.push(SizeRow { quantity: "delvto (threshold shift)".to_string(), scale_value, per_draw });
        }
        size_reports.push(Size { width: *width, length: *length, cells: cells.clone(), rows });
    }

    Ok(Mismatch {
        place: body.place.clone(),
        sections: section_names,
        draws,
        calls_per_instance,
        gates,
        constants,
        sizes: size_reports,
    })
}

fn global_of(section: &Section, body: Option<&Body>, sections: &[Section], bodies: &[Option<Body>]) -> Result<Global> {
    let Some(body) = body else {
        // process draws read in the sections that define it
        let mut drawn_elsewhere = Vec::new();
        for (other, other_body) in sections.iter().zip(bodies) {
            let Some(other_body) = other_body else { continue };
            let reach = closure(&other.globals, &other_body.globals())?;
            let mut drawn = Vec::new();
            for (name, _) in &reach {
                if other.globals.get(name)?.is_some_and(|placed| process_draw(&placed.expression)) {
                    drawn.push(name.clone());
                }
            }
            drawn_elsewhere.push((other.name.clone(), drawn));
        }
        return Ok(Global {
            section: section.name.clone(),
            defined: false,
            rows: Vec::new(),
            varying: Vec::new(),
            drawn_elsewhere,
        });
    };

    let globals = &section.globals;
    let direct = body.globals();
    let reach = closure(globals, &direct)?;
    let mut roots: Vec<&str> = Vec::new();
    for (name, _) in &reach {
        if globals.get(name)?.is_some_and(|placed| draw_calls(&placed.expression) > 0) {
            roots.push(name);
        }
    }

    // a root varies the device when moving its draw moves a value that the device reads
    let moves = |target: &str, root: &str| -> Result<bool> {
        let plus = globals.value(target, Setting { moved: Some((root, 1.0)), fixed: None })?;
        let minus = globals.value(target, Setting { moved: Some((root, -1.0)), fixed: None })?;
        Ok(plus != minus)
    };
    let mut varying = Vec::new();
    let mut device_roots = Vec::new();
    for root in &roots {
        let mut moved = false;
        for (name, _) in &direct {
            if moves(name, root)? {
                moved = true;
                break;
            }
        }
        if moved {
            device_roots.push(root.to_string());
        }
    }

    let mut rows = Vec::new();
    for (name, through) in &reach {
        let placed = globals.get(name)?.with_context(|| format!("{name} is not set in section {}", section.name))?;
        let spread = spread(globals, name, placed)?;
        let mut moved_by = Vec::new();
        for root in &roots {
            if moves(name, root)? {
                moved_by.push(root.to_string());
            }
        }
        let read = match (through, direct.iter().find(|(other, _)| other == name)) {
            (_, Some((_, place))) => format!("directly, first at {place}"),
            (Some(through), None) => format!("through {through}"),
            (None, None) => String::new(),
        };
        let spectre = match spread {
            Spread::Constant => spectre_line(section, name),
            _ => None,
        };
        if device_roots.contains(name) {
            varying.push((name.clone(), spread.clone(), placed.place.clone()));
        }
        rows.push(GlobalRow {
            name: name.clone(),
            read,
            place: placed.place.clone(),
            expression: placed.expression.clone(),
            moves_device: moved_by.iter().any(|root| device_roots.contains(root)),
            spread,
            moved_by,
            spectre,
        });
    }
    Ok(Global { section: section.name.clone(), defined: true, rows, varying, drawn_elsewhere: Vec::new() })
}

fn process_report(section: &Section, devices: &[DeviceReport]) -> Result<Option<ProcessReport>> {
    let Some(switch) = section.globals.get("mc_pr_switch")? else {
        return Ok(None);
    };
    if section.globals.value("mc_pr_switch", Setting::default())? == 0.0 {
        return Ok(None);
    }

    let mut files: Vec<ProcessFile> = Vec::new();
    let mut odd = Vec::new();
    for (name, placed, path) in &section.top {
        if !process_draw(&placed.expression) {
            continue;
        }
        let globals = &section.globals;
        let plus = globals.expression(&placed.expression, 1.0, Setting::default())?;
        let minus = globals.expression(&placed.expression, -1.0, Setting::default())?;
        let line = placed.line;
        let shape = form(&placed.expression);
        let entry = match files.iter_mut().position(|file| file.path == *path) {
            Some(k) => &mut files[k],
            None => {
                files.push(ProcessFile { path: path.clone(), drawn: 0, moving: 0, forms: Vec::new() });
                files.last_mut().expect("just pushed")
            }
        };
        entry.drawn += 1;
        if plus != minus {
            entry.moving += 1;
        }
        match entry.forms.iter_mut().find(|(other, _)| *other == shape) {
            Some((_, lines)) => lines.push(line),
            None => entry.forms.push((shape, vec![line])),
        }

        let at_zero = globals.expression(&placed.expression, 0.0, Setting::default())?;
        let switched_off =
            globals.expression(&placed.expression, 0.0, Setting { moved: None, fixed: Some(("mc_pr_switch", 0.0)) })?;
        if at_zero != switched_off {
            let read_by = devices
                .iter()
                .filter(|device| {
                    device
                        .global
                        .iter()
                        .any(|global| global.section == section.name && global.rows.iter().any(|row| row.name == *name))
                })
                .map(|device| device.name.clone())
                .collect();
            odd.push(OddReading {
                name: name.clone(),
                place: placed.place.clone(),
                expression: placed.expression.clone(),
                at_zero,
                switched_off,
                read_by,
            });
        }
    }
    Ok(Some(ProcessReport { switch_place: switch.place.clone(), files, odd }))
}

// ---------------------------------------------------------------------------------------------
// markdown

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

fn spread_text(spread: &Spread) -> String {
    match spread {
        Spread::Constant => "constant".to_string(),
        Spread::Derived => "no draw of its own".to_string(),
        Spread::Linear(sigma) => number(*sigma),
        Spread::ZeroMeanGauss => "0 (GAUSS with mean 0)".to_string(),
        Spread::Curved([minus, zero, plus]) => {
            format!("not linear: {}, {} and {} at draws -1, 0 and +1", number(*minus), number(*zero), number(*plus))
        }
    }
}

fn holder_text(holder: &Holder) -> String {
    match holder {
        Holder::Default => "subcircuit default".to_string(),
        Holder::Parameter => "subcircuit parameter".to_string(),
        Holder::Element(name) => format!("instance {name}"),
        Holder::Card(name) => format!("model card {name}"),
    }
}

impl KitReport {
    /// Markdown body (no title line): sections, devices, global draws, what varies under mc.
    pub fn markdown(&self) -> String {
        let mut out = String::new();
        let _ = writeln!(
            out,
            "Every place below is a file and line of the kit, relative to the kit root (`$PDK_ROOT/sky130A`), \
             and every value is worked out from the kit's own expressions. The model library is {LIBRARY}, and \
             the cells are read from {NETLIST}. When a section assigns a name more than once, the last assignment \
             is the one we read.\n"
        );
        self.write_sections(&mut out);
        self.write_devices(&mut out);
        self.write_mismatch(&mut out);
        self.write_global(&mut out);
        out
    }

    fn write_sections(&self, out: &mut String) {
        let _ = writeln!(out, "## Sections\n");
        let _ = writeln!(
            out,
            "Each section sets its switches with its own `.param` lines and then includes its files in order.\n"
        );
        let mut header = vec!["".to_string()];
        header.extend(self.sections.iter().map(|section| section.name.clone()));
        let mut rows = vec![
            std::iter::once("opens".to_string())
                .chain(self.sections.iter().map(|s| s.opens.clone()))
                .collect::<Vec<_>>(),
            std::iter::once("closes".to_string()).chain(self.sections.iter().map(|s| s.closes.clone())).collect(),
        ];
        for (k, switch) in SWITCHES.iter().enumerate() {
            let mut row = vec![switch.to_string()];
            for section in &self.sections {
                row.push(match &section.switches[k].1 {
                    Some((value, place)) => format!("{} at {place}", number(*value)),
                    None => "not set".to_string(),
                });
            }
            rows.push(row);
        }
        let header: Vec<&str> = header.iter().map(String::as_str).collect();
        table(out, &header, &rows);

        for section in &self.sections {
            let _ = writeln!(out, "### Files of {}\n", section.name);
            let rows: Vec<Vec<String>> = section
                .includes
                .iter()
                .map(|include| vec![include.place.clone(), include.path.clone(), include.nested.to_string()])
                .collect();
            table(out, &["included at", "file", "files it includes in turn"], &rows);
            let _ = writeln!(out, "Section {} reads {} files in all.\n", section.name, section.file_count);
            if !section.unread.is_empty() {
                let rows: Vec<Vec<String>> = section
                    .unread
                    .iter()
                    .map(|unread| vec![unread.place.clone(), unread.reason.clone(), unread.names.len().to_string()])
                    .collect();
                let _ = writeln!(
                    out,
                    "These top-level `.param` statements of section {} cannot be parsed. None carries a process draw, \
                     and no value in this report reads a name that they appear to set.\n",
                    section.name
                );
                table(out, &["statement", "reason", "names it appears to set"], &rows);
            }
        }
    }

    fn write_devices(&self, out: &mut String) {
        let _ = writeln!(out, "## Devices\n");
        let _ =
            writeln!(out, "The devices are the transistor subcircuits that the cells instantiate, counted per cell.\n");
        let devices = self.devices();
        let mut header = vec!["cell".to_string(), "defined at".to_string()];
        header.extend(devices.iter().cloned());
        let rows: Vec<Vec<String>> = self
            .cells
            .iter()
            .map(|cell| {
                let mut row = vec![short(&cell.name).to_string(), cell.place.clone()];
                for device in &devices {
                    row.push(cell.instances.iter().filter(|instance| instance.device == *device).count().to_string());
                }
                row
            })
            .collect();
        let header: Vec<&str> = header.iter().map(String::as_str).collect();
        table(out, &header, &rows);

        let _ = writeln!(out, "### Where each device is defined\n");
        let _ =
            writeln!(out, "A definition reached through nested includes lists the include lines that lead to it.\n");
        let mut header = vec!["device".to_string()];
        header.extend(self.sections.iter().map(|section| section.name.clone()));
        let rows: Vec<Vec<String>> = self
            .devices
            .iter()
            .map(|device| {
                let mut row = vec![device.name.clone()];
                for (_, definition) in &device.definitions {
                    row.push(match definition {
                        Some(definition) => {
                            format!("{} (included through {})", definition.place, definition.chain.join(" → "))
                        }
                        None => "not defined".to_string(),
                    });
                }
                row
            })
            .collect();
        let header: Vec<&str> = header.iter().map(String::as_str).collect();
        table(out, &header, &rows);

        for device in &self.devices {
            for (section, definition) in &device.definitions {
                if definition.is_some() {
                    continue;
                }
                let users: Vec<String> = self
                    .cells
                    .iter()
                    .filter(|cell| cell.instances.iter().any(|instance| instance.device == device.name))
                    .map(|cell| short(&cell.name).to_string())
                    .collect();
                let _ = writeln!(
                    out,
                    "Section {section} does not define {}, so the cells that use it ({}) have no model for those \
                     transistors under {section}.\n",
                    device.name,
                    list(&users)
                );
            }
        }
    }

    fn write_mismatch(&self, out: &mut String) {
        let _ = writeln!(out, "## Mismatch\n");
        let _ = writeln!(
            out,
            "Mismatch is written as AGAUSS calls inside each device subcircuit. For each device we list every call, \
             the value it moves, the switch product that gates it and its scale as written, and then the value per \
             unit draw at each size that the cells use.\n"
        );
        for device in &self.devices {
            for entry in &device.mismatch {
                let _ = writeln!(out, "### {}\n", device.name);
                let _ = writeln!(out, "Defined at {} for {}.\n", entry.place, list(&entry.sections));
                if entry.draws.is_empty() {
                    let _ = writeln!(out, "The subcircuit holds no AGAUSS or GAUSS call, so it draws no mismatch.\n");
                    continue;
                }
                let rows: Vec<Vec<String>> = entry
                    .draws
                    .iter()
                    .map(|draw| {
                        vec![
                            match &draw.holder {
                                Holder::Card(_) if draw.places.len() > 1 => {
                                    format!("{} ({} model cards)", draw.parameter, draw.places.len())
                                }
                                holder => format!("{} ({})", draw.parameter, holder_text(holder)),
                            },
                            draw.places.join(", "),
                            code(&draw.term),
                            code(&draw.gate.join("*")),
                            code(&draw.scale),
                        ]
                    })
                    .collect();
                table(out, &["drawn value", "at", "draw term", "gate", "scale as written"], &rows);

                for draw in &entry.draws {
                    Self::write_draw_position(out, draw);
                }
                let mut drawn: Vec<String> = Vec::new();
                for draw in &entry.draws {
                    if !drawn.contains(&draw.parameter) {
                        drawn.push(draw.parameter.clone());
                    }
                }
                let _ = writeln!(
                    out,
                    "{}\n",
                    match entry.calls_per_instance {
                        1 => "One AGAUSS call applies to an instance, so each instance draws once.".to_string(),
                        n => format!(
                            "{n} AGAUSS calls apply to an instance ({}), so each instance takes {n} independent draws.",
                            list(&drawn)
                        ),
                    }
                );

                let mut header = vec!["gate".to_string()];
                header.extend(entry.sections.iter().cloned());
                let rows: Vec<Vec<String>> = entry
                    .gates
                    .iter()
                    .map(|(gate, values)| {
                        std::iter::once(code(gate)).chain(values.iter().map(|(_, value)| number(*value))).collect()
                    })
                    .collect();
                let header: Vec<&str> = header.iter().map(String::as_str).collect();
                table(out, &header, &rows);

                if !entry.constants.is_empty() {
                    let rows: Vec<Vec<String>> = entry
                        .constants
                        .iter()
                        .map(|c| vec![c.name.clone(), number(c.value), c.place.clone(), list(&c.sections)])
                        .collect();
                    table(out, &["constant of the scale", "value", "set at", "sections"], &rows);
                }

                let mut header: Vec<String> = ["W (um)", "L (um)", "cells", "drawn value", "scale, evaluated"]
                    .iter()
                    .map(|s| s.to_string())
                    .collect();
                header.extend(entry.sections.iter().map(|section| format!("per unit draw in {section}")));
                header.push("ratio to the scale".to_string());
                let mut rows = Vec::new();
                for size in &entry.sizes {
                    let cells: Vec<String> = size.cells.iter().map(|cell| short(cell).to_string()).collect();
                    for row in &size.rows {
                        let mut line = vec![
                            number(size.width),
                            number(size.length),
                            cells.join(", "),
                            row.quantity.clone(),
                            number(row.scale_value),
                        ];
                        line.extend(row.per_draw.iter().map(|(_, value)| number(*value)));
                        let gated = row.per_draw.iter().find(|(_, value)| *value != 0.0);
                        line.push(match gated {
                            Some((section, value)) if row.scale_value != 0.0 => {
                                format!("{} in {section}", number(value / row.scale_value))
                            }
                            _ => "no draw in these sections".to_string(),
                        });
                        rows.push(line);
                    }
                }
                let header: Vec<&str> = header.iter().map(String::as_str).collect();
                table(out, &header, &rows);
                if entry.sizes.iter().any(|size| size.rows.iter().any(|row| row.quantity == "delvto (threshold shift)"))
                {
                    let _ = writeln!(
                        out,
                        "The threshold shift is taken from `Parameters::threshold_shift_per_draw`, which evaluates the whole \
                         delvto expression at draws of +1 and -1 (mult 1) and halves the difference.\n"
                    );
                }
            }
        }
    }

    fn write_draw_position(out: &mut String, draw: &Draw) {
        let total = draw.summands.len();
        if let Holder::Parameter = draw.holder {
            for user in &draw.users {
                let product = user.factors.concat();
                let product = product.strip_prefix('*').unwrap_or(&product);
                let multiplied: Vec<String> = if product.is_empty() { Vec::new() } else { vec![code(product)] };
                let _ = writeln!(
                    out,
                    "{} carries the draw as term {} of {total}, and {} of {} at {} reads it in the term {}{}.\n",
                    draw.parameter,
                    draw.summand,
                    user.parameter,
                    holder_text(&user.holder),
                    user.place,
                    code(&user.term),
                    if multiplied.is_empty() {
                        String::new()
                    } else {
                        format!(", so the draw is multiplied by {}", multiplied.join(" and "))
                    }
                );
            }
            if draw.users.is_empty() {
                let _ = writeln!(out, "No value of the subcircuit reads {}.\n", draw.parameter);
            }
            return;
        }
        if draw.places.len() > 1 {
            let _ = writeln!(
                out,
                "On each of its {} model cards the draw is a term of {} of its own, added to the other terms, so none \
                 of their factors multiplies the draw.\n",
                draw.places.len(),
                draw.parameter
            );
        } else if total > 1 {
            let others: Vec<String> = draw
                .summands
                .iter()
                .enumerate()
                .filter(|(k, _)| k + 1 != draw.summand)
                .map(|(_, term)| code(term))
                .collect();
            let _ = writeln!(
                out,
                "The draw is term {} of {total} of {}. The other terms ({}) are added to it, so none of their factors \
                 multiplies the draw.\n",
                draw.summand,
                draw.parameter,
                others.join(", ")
            );
        }
    }

    fn write_global(&self, out: &mut String) {
        for section in &self.sections {
            let Some(process) = &section.process else { continue };
            let name = &section.name;
            let _ = writeln!(out, "## Global variation under {name}\n");
            let _ = writeln!(
                out,
                "Section {name} sets MC_PR_SWITCH at {}. For each device we list every global parameter that its \
                 expressions read, directly or through another parameter, with its assignment in {name} and the \
                 spread that ngspice gives its own draw. ngspice reads `gauss(mean, rel, n)` relative to its mean, so \
                 a GAUSS term with a mean of 0 is 0.\n",
                process.switch_place
            );
            for device in &self.devices {
                for global in device.global.iter().filter(|global| global.section == *name) {
                    Self::write_device_global(out, &device.name, global);
                }
            }

            let _ = writeln!(out, "### Process parameter files of {name}\n");
            let _ = writeln!(
                out,
                "These files carry top-level `.param` lines whose value adds an MC_PR_SWITCH draw to the nominal. \
                 They stand outside every subcircuit. A parameter moves when its value at draws of +1 and -1 differs.\n"
            );
            let rows: Vec<Vec<String>> = process
                .files
                .iter()
                .map(|file| vec![file.path.clone(), file.drawn.to_string(), file.moving.to_string()])
                .collect();
            table(out, &["file", "drawn parameters", "of which move"], &rows);
            let _ = writeln!(out, "The drawn lines take these forms.\n");
            let mut rows = Vec::new();
            for file in &process.files {
                for (shape, lines) in &file.forms {
                    rows.push(vec![code(shape), format!("{}:{}", file.path, ranges(lines)), lines.len().to_string()]);
                }
            }
            table(out, &["form", "lines", "parameters"], &rows);

            if !process.odd.is_empty() {
                let _ = writeln!(out, "### Nominal readings under {name}\n");
                let _ = writeln!(
                    out,
                    "At a draw of 0 these parameters do not take the value they have with MC_PR_SWITCH at 0.\n"
                );
                let rows: Vec<Vec<String>> = process
                    .odd
                    .iter()
                    .map(|odd| {
                        vec![
                            odd.name.clone(),
                            odd.place.clone(),
                            code(&odd.expression),
                            number(odd.at_zero),
                            number(odd.switched_off),
                            if odd.read_by.is_empty() { "none".to_string() } else { list(&odd.read_by) },
                        ]
                    })
                    .collect();
                table(
                    out,
                    &["parameter", "set at", "expression", "at draw 0", "with MC_PR_SWITCH 0", "read by"],
                    &rows,
                );
            }
        }
    }

    fn write_device_global(out: &mut String, device: &str, global: &Global) {
        let section = &global.section;
        let _ = writeln!(out, "### {device} under {section}\n");
        if !global.defined {
            let _ =
                write!(out, "Section {section} does not define {device}, so nothing varies for it under {section}.");
            let clean: Vec<String> = global
                .drawn_elsewhere
                .iter()
                .filter(|(_, drawn)| drawn.is_empty())
                .map(|(other, _)| other.clone())
                .collect();
            if !clean.is_empty() {
                let _ = write!(
                    out,
                    " In {} {}, which define it, its expressions read no parameter that carries a process draw.",
                    if clean.len() == 1 { "section" } else { "sections" },
                    list(&clean)
                );
            }
            for (other, drawn) in global.drawn_elsewhere.iter().filter(|(_, drawn)| !drawn.is_empty()) {
                let _ = write!(out, " In section {other} its expressions read the process draws of {}.", list(drawn));
            }
            out.push_str("\n\n");
            return;
        }

        let rows: Vec<Vec<String>> = global
            .rows
            .iter()
            .map(|row| {
                let spread = spread_text(&row.spread);
                let moves = match (row.moves_device, row.moved_by.as_slice()) {
                    (false, _) => "no".to_string(),
                    (true, roots) => format!("yes, through {}", list(roots)),
                };
                vec![row.name.clone(), row.read.clone(), row.place.clone(), code(&row.expression), spread, moves]
            })
            .collect();
        table(out, &["parameter", "read", "set at", "expression", "sigma under ngspice", "moves the device"], &rows);

        if global.varying.is_empty() {
            let _ = writeln!(out, "Under {section}, no parameter varies for {device}.\n");
        } else {
            let varying: Vec<String> = global
                .varying
                .iter()
                .map(|(name, spread, place)| format!("{name} (sigma {}, set at {place})", spread_text(spread)))
                .collect();
            let _ = writeln!(out, "Under {section}, the parameters that vary for {device} are {}.\n", list(&varying));
        }

        let zero: Vec<String> = global
            .rows
            .iter()
            .filter(|row| row.spread == Spread::ZeroMeanGauss)
            .map(|row| format!("{} ({})", row.name, row.place))
            .collect();
        if !zero.is_empty() {
            let _ =
                writeln!(out, "The draws of {} are GAUSS terms with a mean of 0, so they stay at 0.\n", list(&zero));
        }
        for row in &global.rows {
            if let Some((place, rest)) = &row.spectre {
                let _ = writeln!(
                    out,
                    "{} is the constant {} at {}. A Spectre statistics comment at {place} gives it `{rest}`, which ngspice does not read.\n",
                    row.name,
                    code(&row.expression),
                    row.place
                );
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use std::sync::OnceLock;

    use super::*;
    use crate::scratch::ScratchFolder;
    use crate::variation::draws::statements;

    const RELEASE: [&str; 8] = RELEASE_CELLS;
    const NFET: &str = "sky130_fd_pr__nfet_01v8";
    const PFET: &str = "sky130_fd_pr__pfet_01v8_hvt";
    const SPECIAL: &str = "sky130_fd_pr__special_nfet_01v8";

    fn pdk_root() -> PathBuf {
        std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into())
    }

    fn release() -> &'static KitReport {
        static REPORT: OnceLock<KitReport> = OnceLock::new();
        REPORT.get_or_init(|| KitReport::read(&pdk_root(), &["tt", "tt_mm", "mc"], &RELEASE).unwrap())
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    fn device<'a>(report: &'a KitReport, name: &str) -> &'a DeviceReport {
        report.devices.iter().find(|device| device.name == name).unwrap()
    }

    fn section<'a>(report: &'a KitReport, name: &str) -> &'a SectionReport {
        report.sections.iter().find(|section| section.name == name).unwrap()
    }

    fn switch(report: &KitReport, section_name: &str, switch: &str) -> (f64, String) {
        let section = section(report, section_name);
        section.switches.iter().find(|(name, _)| name == switch).unwrap().1.clone().unwrap()
    }

    /// The text of a place `path:line` under `root`, read without the report's own code.
    fn kit_line(root: &Path, place: &str) -> String {
        let (path, line) = place.rsplit_once(':').unwrap();
        let number: usize = line.split(['-', ',']).next().unwrap().parse().unwrap();
        let text = std::fs::read_to_string(root.join(path)).unwrap();
        text.lines().nth(number - 1).unwrap_or_else(|| panic!("{place} is past the end of its file")).to_string()
    }

    fn varying(global: &Global) -> Vec<(String, f64)> {
        let mut found: Vec<(String, f64)> = global
            .varying
            .iter()
            .map(|(name, spread, _)| match spread {
                Spread::Linear(sigma) => (name.clone(), *sigma),
                other => panic!("{name} varies as {other:?}"),
            })
            .collect();
        found.sort_by(|a, b| a.0.cmp(&b.0));
        found
    }

    // ------------------------------------------------------------------------------------------
    // text helpers

    #[test]
    fn located_statements_match_the_shared_reader() {
        let text = "* head\n.param a = 1 ; note\n+ b = {a*2}\n* between\n+ c = 3\n\n.subckt x d g\n+ mult=1\nM1 d g d d m\n.ends\n+ stray\n";
        let ours: Vec<(usize, String)> =
            located(text).into_iter().map(|located| (located.statement.line, located.statement.text)).collect();
        let shared: Vec<(usize, String)> =
            statements(text).into_iter().map(|statement| (statement.line, statement.text)).collect();
        assert_eq!(ours, shared);

        // b sits on line 3 and c on line 5
        let first = &located(text)[0];
        let found = assignments(first, "x.spice").unwrap();
        let places: Vec<&str> = found.iter().map(|(_, placed)| placed.place.as_str()).collect();
        assert_eq!(places, ["x.spice:2", "x.spice:3", "x.spice:5"]);
    }

    #[test]
    fn terms_factors_and_forms() {
        let expression = "sw_vth0+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+1.5e-09-2E+3";
        assert_eq!(
            summands(expression),
            ["sw_vth0", "+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)", "+1.5e-09", "-2E+3"]
        );
        assert_eq!(summands("-a*-b + {c-d}"), ["-a*-b", "+ {c-d}"]);

        let (gate, scale) = parts_of_term(&summands(expression)[1]);
        assert_eq!(gate, ["mismatch_factor", "MC_MM_SWITCH"]);
        assert_eq!(scale, "sw_mm/sqrt(l*w*mult)");
        let (gate, scale) = parts_of_term("MC_MM_SWITCH*AGAUSS(0,1.0,1)");
        assert_eq!((gate, scale.as_str()), (vec!["MC_MM_SWITCH".to_string()], "1"));

        assert_eq!(names("a1*exp(B_2) + 4.148E-9/c + 60u"), ["a1", "b_2", "c"]);
        assert_eq!(draw_calls("1+x*EXP(AGAUSS(0,0.12,1)) + gauss(0, 1, 1)"), 2);
        assert_eq!(
            form("{1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.12,1))"),
            "{nominal} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(...))"
        );
        assert_eq!(form("0.0 + MC_PR_SWITCH*AGAUSS(0,1.0,1)"), "nominal + MC_PR_SWITCH*AGAUSS(...)");

        let (term, factors) = factors_with("swx_vth*(0.5/l+1)/w", "swx_vth").unwrap();
        assert_eq!((term.as_str(), factors.concat()), ("swx_vth*(0.5/l+1)/w", "*(0.5/l+1)/w".to_string()));
    }

    #[test]
    fn numbers_and_ranges() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(1.5e-9), "1.5e-9");
        assert_eq!(number(3.356e-3), "0.003356");
        assert_eq!(number(-0.0321937), "-0.03219");
        assert_eq!(number(2.0), "2");
        assert_eq!(number(182.0), "182");
        assert_eq!(number(2.5e6), "2.5e6");
        assert_eq!(ranges(&[17, 18, 19, 35, 37, 38]), "17-19, 35, 37-38");
        assert_eq!(size("650000u", "x").unwrap(), 0.65);
        assert_eq!(size("1e+06u", "x").unwrap(), 1.0);
        for garbled in ["0.65n", "abcu", "-1u", ""] {
            assert!(size(garbled, "x").is_err(), "{garbled}");
        }
    }

    // ------------------------------------------------------------------------------------------
    // the kit on this machine

    #[test]
    fn switches_of_each_section() {
        let report = release();
        let root = pdk_root().join("sky130A");

        let (value, place) = switch(report, "tt_mm", "MC_MM_SWITCH");
        assert_eq!((value, place.as_str()), (1.0, "libs.tech/combined/sky130.lib.spice:293"));
        assert_eq!(kit_line(&root, &place).trim(), ".param MC_MM_SWITCH=1");

        let (value, place) = switch(report, "mc", "MC_PR_SWITCH");
        assert_eq!((value, place.as_str()), (1.0, "libs.tech/combined/sky130.lib.spice:537"));
        assert_eq!(kit_line(&root, &place).trim(), ".param MC_PR_SWITCH=1");

        assert_eq!(switch(report, "tt", "MC_MM_SWITCH").0, 0.0);
        assert_eq!(switch(report, "mc", "MC_MM_SWITCH").0, 0.0);
        assert_eq!(switch(report, "tt_mm", "MC_PR_SWITCH").0, 0.0);
        for name in ["tt", "tt_mm", "mc"] {
            let opens = &section(report, name).opens;
            assert_eq!(kit_line(&root, opens).trim(), format!(".lib {name}"));
        }
    }

    #[test]
    fn nfet_01v8_draws_once_at_swx_vth() {
        let report = release();
        let root = pdk_root().join("sky130A");
        let nfet = device(report, NFET);
        let mismatch = &nfet.mismatch[0];
        assert_eq!(mismatch.sections, ["tt", "tt_mm", "mc"]);
        assert_eq!(mismatch.calls_per_instance, 1);
        assert_eq!(mismatch.draws.len(), 1);

        let draw = &mismatch.draws[0];
        assert_eq!(draw.parameter, "swx_vth");
        assert!(draw.places[0].starts_with("libs.tech/combined/continuous/models_fet.spice:"), "{}", draw.places[0]);
        let line = kit_line(&root, &draw.places[0]);
        assert!(line.trim_start().starts_with("+ swx_vth") && line.contains("AGAUSS"), "{line}");
        assert_eq!(draw.gate.join("*"), "mismatch_factor*MC_MM_SWITCH");
        assert_eq!(draw.scale, "sw_mm_vth0_sky130_fd_pr__nfet_01v8/sqrt(l*w*mult)");

        // delvto carries the geometry factor over the whole of swx_vth
        let user = &draw.users[0];
        assert_eq!(user.parameter, "delvto");
        assert_eq!(user.factors.concat(), "*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)");

        // inv_1's nfet, W 0.65 L 0.15
        let size = mismatch.sizes.iter().find(|size| size.width == 0.65 && size.length == 0.15).unwrap();
        let shift = size.rows.iter().find(|row| row.quantity == "delvto (threshold shift)").unwrap();
        let in_tt_mm = shift.per_draw.iter().find(|(name, _)| name == "tt_mm").unwrap().1;
        assert!(close(shift.scale_value, 3.356e-3 / (0.65f64 * 0.15).sqrt()));
        assert!((in_tt_mm / shift.scale_value - 2.9953).abs() < 1e-3, "{in_tt_mm}");
        assert!(shift.per_draw.iter().filter(|(name, _)| name != "tt_mm").all(|(_, value)| *value == 0.0));
    }

    #[test]
    fn pfet_01v8_hvt_draw_stands_outside_its_factor() {
        let pfet = device(release(), PFET);
        let mismatch = &pfet.mismatch[0];
        let draw = &mismatch.draws[0];
        assert_eq!((draw.parameter.as_str(), draw.summand, draw.summands.len()), ("delvto", 4, 4));
        assert!(draw.summands[0].contains("(0.023*8/l+0.977)"), "{}", draw.summands[0]);

        let size = mismatch.sizes.iter().find(|size| size.width == 1.0 && size.length == 0.15).unwrap();
        let shift = &size.rows[0];
        let in_tt_mm = shift.per_draw.iter().find(|(name, _)| name == "tt_mm").unwrap().1;
        assert!(close(in_tt_mm, 5.5e-3 / 0.15f64.sqrt()), "{in_tt_mm}");
    }

    #[test]
    fn special_nfet_01v8_only_through_corners() {
        let report = release();
        let special = device(report, SPECIAL);
        for (section, definition) in &special.definitions {
            match (section.as_str(), definition) {
                ("tt" | "tt_mm", Some(definition)) => {
                    assert!(
                        definition
                            .place
                            .starts_with("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice:")
                    );
                    assert!(
                        definition.chain[1].starts_with("libs.tech/combined/corners/tt.spice:"),
                        "{:?}",
                        definition.chain
                    );
                }
                ("mc", None) => {}
                other => panic!("unexpected definition {other:?}"),
            }
        }

        // three draws on the card, vth0 at dfrtp_4's W 0.36 L 0.15
        let mismatch = &special.mismatch[0];
        assert_eq!(mismatch.calls_per_instance, 3);
        let size = mismatch.sizes.iter().find(|size| size.width == 0.36 && size.length == 0.15).unwrap();
        assert!(size.cells.iter().any(|cell| cell == "sky130_fd_sc_hd__dfrtp_4"));
        let vth0 = size.rows.iter().find(|row| row.quantity.starts_with("vth0")).unwrap();
        let in_tt_mm = vth0.per_draw.iter().find(|(name, _)| name == "tt_mm").unwrap().1;
        assert!(close(in_tt_mm, 3.356e-3 / (0.36f64 * 0.15).sqrt()), "{in_tt_mm}");

        let global = special.global.iter().find(|global| global.section == "mc").unwrap();
        assert!(!global.defined && global.varying.is_empty());
    }

    #[test]
    fn only_polycd_and_activecd_vary_under_mc() {
        let report = release();
        for name in [NFET, PFET] {
            let global = device(report, name).global.iter().find(|global| global.section == "mc").unwrap();
            let found = varying(global);
            assert_eq!(found.len(), 2, "{name}: {found:?}");
            assert_eq!(found[0].0, "sw_activecd");
            assert!(close(found[0].1, 5e-9), "{found:?}");
            assert_eq!(found[1].0, "sw_polycd");
            assert!(close(found[1].1, 1.5e-9), "{found:?}");

            let threshold =
                global.rows.iter().find(|row| row.name.ends_with("_mc") && row.name.starts_with("sw_vth0")).unwrap();
            assert_eq!((threshold.expression.as_str(), &threshold.spread), ("0", &Spread::Constant));
        }
    }

    #[test]
    fn inv_1_uses_two_devices() {
        let report = KitReport::read(&pdk_root(), &["tt"], &["sky130_fd_sc_hd__inv_1"]).unwrap();
        assert_eq!(report.devices(), [NFET, PFET]);
        assert_eq!(release().devices(), [PFET, NFET, SPECIAL]);
    }

    #[test]
    fn markdown_places_point_at_their_lines() {
        let report = release();
        let root = pdk_root().join("sky130A");
        let markdown = report.markdown();
        println!("{markdown}");
        assert!(!markdown.contains(&root.display().to_string()));

        // every place names a line inside its file
        let mut count = 0;
        for word in markdown.split(|c: char| c.is_whitespace() || "|()`,".contains(c)) {
            let word = word.trim_end_matches('.');
            let is_place = word.starts_with("libs.")
                && word.rsplit_once(':').is_some_and(|(_, n)| n.starts_with(|c: char| c.is_ascii_digit()));
            if is_place {
                kit_line(&root, word);
                count += 1;
            }
        }
        assert!(count > 100, "{count}");

        // spot checks of what a row claims
        let row = |start: &str| markdown.lines().find(|line| line.starts_with(start)).unwrap().to_string();
        let polycd = row("| sw_polycd |");
        let place = polycd.split(" | ").nth(2).unwrap();
        assert!(kit_line(&root, place).contains("sw_polycd"), "{polycd}");
        let constant = row("| sw_mm_vth0_sky130_fd_pr__nfet_01v8 |");
        let place = constant.split(" | ").nth(2).unwrap();
        assert!(kit_line(&root, place).contains("sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03"), "{constant}");
        let rs = row("| sw_nw_rs_mult |");
        let place = rs.split(" | ").nth(1).unwrap();
        assert!(kit_line(&root, place).contains("EXP(AGAUSS(0,0.12,1))"), "{rs}");
        assert!(markdown.contains("Section mc does not define sky130_fd_pr__special_nfet_01v8"));
    }

    // ------------------------------------------------------------------------------------------
    // scratch kits

    struct Scratch {
        dir: ScratchFolder,
    }

    impl Scratch {
        fn new(name: &str) -> Scratch {
            let scratch = Scratch { dir: ScratchFolder::temporary(&format!("report-{name}")).unwrap() };
            scratch.write(
                LIBRARY,
                "* scratch library\n\
                 .lib tt\n\
                 .param MC_MM_SWITCH=1\n\
                 .param MC_PR_SWITCH=0\n\
                 .param corner_factor=1\n\
                 .param process_mc_factor=1\n\
                 .param mismatch_factor=1\n\
                 .include continuous/process.spice\n\
                 .include continuous/global.spice\n\
                 .include continuous/fet.spice\n\
                 .include corners/extra.spice\n\
                 .endl tt\n\
                 \n\
                 .lib mc\n\
                 .param MC_MM_SWITCH=0\n\
                 .param MC_PR_SWITCH=1\n\
                 .param corner_factor=1\n\
                 .param process_mc_factor=1\n\
                 .param mismatch_factor=1\n\
                 .include continuous/process.spice\n\
                 .include continuous/global.spice\n\
                 .include continuous/fet.spice\n\
                 .endl mc\n",
            );
            scratch.write(
                "libs.tech/combined/continuous/process.spice",
                ".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n\
                 .param sw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)\n\
                 .param sw_rs_mult = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.12,1))\n",
            );
            scratch.write(
                "libs.tech/combined/continuous/global.spice",
                ".param\n\
                 + sw_mm_vth0_demo = 4e-3\n\
                 + sw_vth0_demo_mc = 0\n\
                 *    vary sw_vth0_demo_mc   dist=gauss   std=0.006*process_mc_factor\n",
            );
            scratch.write(
                "libs.tech/combined/continuous/fet.spice",
                ".subckt demo_fet d g s b mult=1\n\
                 .param l = 1 w = 1\n\
                 + swx_vth = {sw_mm_vth0_demo*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_demo_mc}\n\
                 Mdemo d g s b demo_model l = {l} w = {w}\n\
                 + delvto = {swx_vth*(0.5/l+1)}\n\
                 .model demo_model.1 nmos\n\
                 + level = 54 lint = {1e-8-sw_polycd} cj = {sw_cj}\n\
                 .ends demo_fet\n",
            );
            scratch.write(
                "libs.tech/combined/corners/extra.spice",
                ".include \"../../../libs.ref/extra/card_fet.spice\"\n",
            );
            scratch.cards(&[1, 3]);
            scratch.write(
                NETLIST,
                ".subckt sky130_fd_sc_hd__demo_1 A VGND VNB VPB VPWR Y\n\
                 X0 VGND A Y VNB demo_fet w=650000u l=150000u\n\
                 X1 VPWR A Y VPB card_fet w=1e+06u\n\
                 + l=150000u\n\
                 .ends\n\
                 .subckt sky130_fd_sc_hd__pair_1 A VGND VNB VPB VPWR Y\n\
                 X0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__demo_1\n\
                 X1 VGND A Y VNB demo_fet w=420000u l=150000u\n\
                 .ends\n",
            );
            scratch
        }

        fn write(&self, path: &str, text: &str) {
            let path = self.dir.join("sky130A").join(path);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, text).unwrap();
        }

        /// card_fet with one model card for each count of AGAUSS calls, in the order given.
        fn cards(&self, counts: &[usize]) {
            let mut text = String::from(
                ".param card_slope = 0.01\n.subckt card_fet d g s b\n.param l = 1 w = 1 mult = 1\nMcard d g s b card_model l = {l} w = {w}\n",
            );
            let terms = [
                "vth0 = {0.4+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(card_slope/sqrt(l*w*mult))}",
                "toxe = {4e-9+MC_MM_SWITCH*AGAUSS(0,1.0,1)*4e-9*card_slope}",
                "voff = {-0.1+MC_MM_SWITCH*AGAUSS(0,1.0,1)*card_slope}",
            ];
            for (k, count) in counts.iter().enumerate() {
                text.push_str(&format!(".model card_model.{k} nmos\n+ level = 54\n"));
                for term in &terms[..*count] {
                    text.push_str(&format!("+ {term}\n"));
                }
            }
            text.push_str(".ends card_fet\n");
            self.write("libs.ref/extra/card_fet.spice", &text);
        }

        fn read(&self, sections: &[&str], cells: &[&str]) -> Result<KitReport> {
            KitReport::read(&self.dir, sections, cells)
        }

        fn error(&self, sections: &[&str], cells: &[&str]) -> String {
            format!("{:#}", self.read(sections, cells).unwrap_err())
        }
    }

    #[test]
    fn scratch_kit_report() {
        let scratch = Scratch::new("report");
        let report = scratch.read(&["tt", "mc"], &["sky130_fd_sc_hd__demo_1"]).unwrap();
        assert_eq!(report.devices(), ["demo_fet", "card_fet"]);

        // demo_fet draws once through swx_vth, and delvto multiplies it by (0.5/l+1)
        let demo = device(&report, "demo_fet");
        let mismatch = &demo.mismatch[0];
        assert_eq!(mismatch.calls_per_instance, 1);
        let draw = &mismatch.draws[0];
        assert_eq!(draw.places, ["libs.tech/combined/continuous/fet.spice:3"]);
        assert_eq!(draw.users[0].factors.concat(), "*(0.5/l+1)");
        let size = &mismatch.sizes[0];
        let shift = size.rows.iter().find(|row| row.quantity == "delvto (threshold shift)").unwrap();
        let expected = 4e-3 / (0.65f64 * 0.15).sqrt() * (0.5 / 0.15 + 1.0);
        assert!(close(shift.per_draw[0].1, expected), "{:?}", shift.per_draw);
        assert_eq!(shift.per_draw[1], ("mc".to_string(), 0.0));

        // card_fet only through the nested include of tt
        let card = device(&report, "card_fet");
        let definition = card.definitions[0].1.as_ref().unwrap();
        assert_eq!(definition.place, "libs.ref/extra/card_fet.spice:2");
        assert_eq!(
            definition.chain,
            ["libs.tech/combined/sky130.lib.spice:11", "libs.tech/combined/corners/extra.spice:1"]
        );
        assert!(card.definitions[1].1.is_none());

        // under mc: sw_polycd varies, sw_cj is a GAUSS with mean 0, the _mc term is a constant
        let global = demo.global.iter().find(|global| global.section == "mc").unwrap();
        assert_eq!(varying(global), [("sw_polycd".to_string(), 1.5e-9)]);
        let cj = global.rows.iter().find(|row| row.name == "sw_cj").unwrap();
        assert_eq!(cj.spread, Spread::ZeroMeanGauss);
        let constant = global.rows.iter().find(|row| row.name == "sw_vth0_demo_mc").unwrap();
        assert_eq!(constant.spectre.as_ref().unwrap().1, "dist=gauss std=0.006*process_mc_factor");

        // sw_rs_mult reads 2 at draw 0 and 1 with the switch off, and no device reads it
        let process = section(&report, "mc").process.as_ref().unwrap();
        assert_eq!(process.files[0].drawn, 3);
        assert_eq!(process.files[0].moving, 2);
        assert_eq!(process.odd.len(), 1);
        assert_eq!((process.odd[0].at_zero, process.odd[0].switched_off), (2.0, 1.0));
        assert!(process.odd[0].read_by.is_empty());
        assert!(section(&report, "tt").process.is_none());

        let markdown = report.markdown();
        assert!(markdown.contains("Section mc does not define card_fet"), "{markdown}");
        assert!(!markdown.contains(&scratch.dir.display().to_string()));
    }

    #[test]
    fn hierarchical_cell_and_sizes() {
        let scratch = Scratch::new("hierarchy");
        let report = scratch.read(&["tt"], &["sky130_fd_sc_hd__pair_1"]).unwrap();
        let cell = &report.cells[0];
        let sizes: Vec<(&str, f64, f64)> =
            cell.instances.iter().map(|instance| (instance.device.as_str(), instance.width, instance.length)).collect();
        assert_eq!(sizes, [("demo_fet", 0.65, 0.15), ("card_fet", 1.0, 0.15), ("demo_fet", 0.42, 0.15)]);

        // sizes run by length, then width
        let demo = device(&report, "demo_fet");
        let widths: Vec<f64> = demo.mismatch[0].sizes.iter().map(|size| size.width).collect();
        assert_eq!(widths, [0.42, 0.65]);
    }

    #[test]
    fn the_card_with_most_draws_counts_in_either_order() {
        for counts in [[1, 3], [3, 1]] {
            let scratch = Scratch::new(&format!("cards-{}{}", counts[0], counts[1]));
            scratch.cards(&counts);
            let report = scratch.read(&["tt"], &["sky130_fd_sc_hd__demo_1"]).unwrap();
            let card = &device(&report, "card_fet").mismatch[0];
            assert_eq!(card.calls_per_instance, 3, "{counts:?}");

            // vth0 stands on both cards with one term, and is read at its own scale
            let vth0 = card.draws.iter().find(|draw| draw.parameter == "vth0").unwrap();
            assert_eq!(vth0.places.len(), 2);
            let row = card.sizes[0].rows.iter().find(|row| row.quantity.starts_with("vth0")).unwrap();
            assert!(close(row.per_draw[0].1, 0.01 / 0.15f64.sqrt()), "{:?}", row.per_draw);
        }
    }

    #[test]
    fn the_last_assignment_holds_in_either_order() {
        for (first, second) in [("2e-3", "4e-3"), ("4e-3", "2e-3")] {
            let scratch = Scratch::new(&format!("order-{first}"));
            scratch.write(
                "libs.tech/combined/continuous/global.spice",
                &format!(
                    ".param sw_mm_vth0_demo = {first}\n.param sw_vth0_demo_mc = 0\n.param sw_mm_vth0_demo = {second}\n"
                ),
            );
            let report = scratch.read(&["tt"], &["sky130_fd_sc_hd__demo_1"]).unwrap();
            let constant = &device(&report, "demo_fet").mismatch[0].constants[0];
            assert_eq!(constant.value, second.parse::<f64>().unwrap());
            assert_eq!(constant.place, "libs.tech/combined/continuous/global.spice:3");
        }
    }

    #[test]
    fn a_tiny_draw_still_varies() {
        let scratch = Scratch::new("tiny");
        scratch.write(
            "libs.tech/combined/continuous/process.spice",
            ".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1e-30,1)\n\
             .param sw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,0,1)\n\
             .param sw_rs_mult = 1\n",
        );
        let report = scratch.read(&["mc"], &["sky130_fd_sc_hd__demo_1"]).unwrap();
        let global = &device(&report, "demo_fet").global[0];
        assert_eq!(varying(global), [("sw_polycd".to_string(), 1e-30)]);
        let process = section(&report, "mc").process.as_ref().unwrap();
        assert_eq!((process.files[0].drawn, process.files[0].moving), (2, 1));
    }

    #[test]
    fn missing_kit_library_and_section_fail() {
        let missing = PathBuf::from("/tmp/nokit/pdk");
        let error = format!("{:#}", KitReport::read(&missing, &["tt"], &["sky130_fd_sc_hd__inv_1"]).unwrap_err());
        assert!(error.contains("kit root /tmp/nokit/pdk/sky130A does not exist"), "{error}");

        let scratch = Scratch::new("missing");
        let error = scratch.error(&["tt", "nokit"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(error.contains("libs.tech/combined/sky130.lib.spice has no section nokit"), "{error}");
        let error = scratch.error(&["tt"], &["sky130_fd_sc_hd__nokit_1"]);
        assert!(error.contains("no subcircuit sky130_fd_sc_hd__nokit_1"), "{error}");

        std::fs::remove_file(scratch.dir.join("sky130A").join(LIBRARY)).unwrap();
        let error = scratch.error(&["tt"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(error.contains("cannot read the model library"), "{error}");
    }

    #[test]
    fn missing_included_file_fails() {
        let scratch = Scratch::new("include");
        std::fs::remove_file(scratch.dir.join("sky130A/libs.ref/extra/card_fet.spice")).unwrap();
        // mc does not include it, tt does through corners/extra.spice
        assert!(scratch.read(&["mc"], &["sky130_fd_sc_hd__demo_1"]).is_ok());
        let error = scratch.error(&["tt"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(
            error.contains(
                "libs.tech/combined/corners/extra.spice:1: included file libs.ref/extra/card_fet.spice is missing"
            ),
            "{error}"
        );
    }

    #[test]
    fn garbled_lines_fail_where_they_are_read() {
        // in the device subcircuit
        let scratch = Scratch::new("garbled-device");
        scratch.write(
            "libs.tech/combined/continuous/fet.spice",
            ".subckt demo_fet d g s b mult=1\n.param l = 1 w = 1\n+ swx_vth = {sw_mm_vth0_demo*AGAUSS(0,1.0,1)\nMdemo d g s b demo_model l = {l} w = {w} delvto = {swx_vth}\n.ends demo_fet\n",
        );
        let error = scratch.error(&["tt"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(
            error.contains("libs.tech/combined/continuous/fet.spice:2") && error.contains("unclosed brace"),
            "{error}"
        );

        // in the library's own lines
        let scratch = Scratch::new("garbled-library");
        let library = scratch.dir.join("sky130A").join(LIBRARY);
        let text =
            std::fs::read_to_string(&library).unwrap().replace(".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH={0");
        std::fs::write(&library, text).unwrap();
        let error = scratch.error(&["tt"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(error.contains("libs.tech/combined/sky130.lib.spice:4"), "{error}");

        // a process draw that cannot be read
        let scratch = Scratch::new("garbled-process");
        scratch.write(
            "libs.tech/combined/continuous/process.spice",
            ".param sw_polycd = {0.0 + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n",
        );
        let error = scratch.error(&["mc"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(error.contains("libs.tech/combined/continuous/process.spice:1"), "{error}");

        // a size that is not a number
        let scratch = Scratch::new("garbled-size");
        scratch.write(NETLIST, ".subckt sky130_fd_sc_hd__demo_1 A Y\nX0 A A Y Y demo_fet w=6x0000u l=150000u\n.ends\n");
        let error = scratch.error(&["tt"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(error.contains(&format!("{NETLIST}:2: cannot read the size 6x0000u")), "{error}");
    }

    #[test]
    fn an_unparsed_statement_fails_only_when_its_names_are_read() {
        // a nested file, as the kit's parameters/invariant.spice is
        let scratch = Scratch::new("unread");
        scratch.write(
            "libs.tech/combined/corners/extra.spice",
            ".include \"../../../libs.ref/extra/card_fet.spice\"\n.include \"more.spice\"\n",
        );
        scratch.write("libs.tech/combined/corners/more.spice", "* more\n.param\n+ far_away = '1' + near_by = '2'\n");
        let report = scratch.read(&["tt"], &["sky130_fd_sc_hd__demo_1"]).unwrap();
        let unread = &section(&report, "tt").unread[0];
        assert_eq!(unread.place, "libs.tech/combined/corners/more.spice:2-3");
        assert!(unread.names.contains("far_away") && unread.names.contains("near_by"));
        assert!(report.markdown().contains("libs.tech/combined/corners/more.spice:2-3"));

        scratch.write("libs.tech/combined/corners/more.spice", ".param far_away = '1' + sw_mm_vth0_demo = '2'\n");
        let error = scratch.error(&["tt"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(error.contains("more.spice:1: cannot read") && error.contains("sw_mm_vth0_demo"), "{error}");
    }

    #[test]
    fn unread_instance_parameters_fail() {
        let scratch = Scratch::new("instance");
        scratch.write(
            NETLIST,
            ".subckt sky130_fd_sc_hd__demo_1 A Y\nX0 A A Y Y demo_fet w=650000u l=150000u m=2\n.ends\n",
        );
        let error = scratch.error(&["tt"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(error.contains("instance parameter m is not read"), "{error}");
        scratch.write(NETLIST, ".subckt sky130_fd_sc_hd__demo_1 A Y\nX0 A A Y Y demo_fet w=650000u\n.ends\n");
        let error = scratch.error(&["tt"], &["sky130_fd_sc_hd__demo_1"]);
        assert!(error.contains("instance without w and l"), "{error}");
    }
}
