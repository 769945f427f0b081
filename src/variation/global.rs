use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use sha2::{Digest, Sha256};

use crate::deck::include_target;
use crate::kit::models::ModelSection;
use crate::scratch::write_whole;
use crate::variation::draws::{Assignment, Statement, evaluate, items, keyword, parameter_assignments, resolve, statements};
use crate::stats::random::Random;

const SECTION: &str = "mc";
const SPECIAL_NFET_SECTION: &str = "tt";
const SPECIAL_NFET_PREFIX: &str = "sky130_fd_pr__special_nfet_01v8__";
const CHECKED_DEVICES: [&str; 2] = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"];
const RANDOM_FUNCTIONS: [&str; 5] = ["agauss", "gauss", "aunif", "unif", "limit"];
const PROCESS_SWITCH: &str = "mc_pr_switch";
const MISMATCH_SWITCH: &str = "mc_mm_switch";
const INCLUDE_DEPTH: usize = 16;

/// The process parameters of section mc of the combined model library, read once so that
/// each sample draws every parameter once for the whole die.
#[derive(Debug, Clone)]
pub struct DieDraw {
    library: PathBuf,
    lines: Vec<SectionLine>,
    files: Vec<ModelFile>,
    parameters: Vec<ProcessParameter>,
    assignments: BTreeMap<String, Assignment>,
    special_nfet: std::result::Result<Vec<PathBuf>, String>,
}

/// One top-level `.param` line of the section that draws a value.
#[derive(Debug, Clone)]
pub struct ProcessParameter {
    pub name: String,
    pub place: String,
    pub expression: String,
    sigma: f64,
    file: usize,
    line: usize,
    span: usize,
}

/// The drawn values of one sample and the model text that loads them. The text includes copies
/// in the seed's folder, which is kept when the sample is dropped, because another sample or
/// another run may load the same copies.
#[derive(Debug)]
pub struct DieSample {
    pub seed: u64,
    pub values: Vec<(String, f64)>,
    pub models: String,
    copies: PathBuf,
}

#[derive(Debug, Clone)]
enum SectionLine {
    Param { names: Vec<String>, text: String },
    Include(usize),
}

/// An included file of the section. The text of a file with process draws is kept with its
/// relative includes made absolute, ready to be copied.
#[derive(Debug, Clone)]
struct ModelFile {
    path: PathBuf,
    text: Option<String>,
}

/// What reading the section gathers before the checks.
#[derive(Default)]
struct Reading {
    assignments: BTreeMap<String, Assignment>,
    statements: Vec<(String, Vec<Statement>)>,
    parameters: Vec<ProcessParameter>,
}

impl DieSample {
    pub fn folder(&self) -> &Path {
        &self.copies
    }
}

impl DieDraw {
    /// Reads section mc of the combined library (sky130.lib.spice).
    pub fn read(library: &Path) -> Result<DieDraw> {
        DieDraw::read_section(library, SECTION)
    }

    fn read_section(library: &Path, section: &str) -> Result<DieDraw> {
        let models = ModelSection::read(library, section)?;
        let own = format!("{} section {section}", library.display());
        let mut reading = Reading::default();
        let mut lines = Vec::new();
        let mut files = Vec::new();

        // section lines and the files they include
        for line in &models.lines {
            if let Some(target) = include_target(line) {
                let path = PathBuf::from(target);
                let index = files.len();
                let draws = reading.file(&path, Some(index), 0)?;
                let text = if draws { Some(copy_template(&path)?) } else { None };
                files.push(ModelFile { path, text });
                lines.push(SectionLine::Include(index));
                continue;
            }
            let statement = Statement { line: 0, text: line.clone() };
            let assignments = parameter_assignments(&statement, &own)?;
            for (name, assignment) in &assignments {
                if draw_count(&assignment.expression) > 0 {
                    bail!("{own}: {name} draws in the section's own lines, which are not copied: {line}");
                }
                reading.assignments.insert(name.clone(), assignment.clone());
            }
            let names: Vec<String> = assignments.into_iter().map(|(name, _)| name).collect();
            if names.len() > 1 && names.iter().any(|name| name == PROCESS_SWITCH || name == MISMATCH_SWITCH) {
                bail!("{own}: a switch shares its line with other parameters: {line}");
            }
            lines.push(SectionLine::Param { names, text: line.clone() });
        }
        for switch in [PROCESS_SWITCH, MISMATCH_SWITCH] {
            let count = lines
                .iter()
                .filter(|line| matches!(line, SectionLine::Param { names, .. } if names[0] == switch))
                .count();
            if count != 1 {
                bail!("{own} sets {switch} {count} times, not once");
            }
        }

        check_fet_parameters(&reading, &own)?;
        let Reading { assignments, parameters, .. } = reading;
        let mut draw = DieDraw {
            library: library.to_path_buf(),
            lines,
            files,
            parameters,
            assignments,
            special_nfet: special_nfet_files(library).map_err(|error| format!("{error:#}")),
        };

        // sigma of every draw as ngspice reads its line
        for index in 0..draw.parameters.len() {
            let parameter = &draw.parameters[index];
            let sigma = draw
                .spread(&parameter.expression)
                .with_context(|| format!("{}: process parameter {}", parameter.place, parameter.name))?;
            draw.parameters[index].sigma = sigma;
        }
        Ok(draw)
    }

    pub fn parameters(&self) -> &[ProcessParameter] {
        &self.parameters
    }

    /// The standard deviation of the value that ngspice's reading of the kit's line gives, with
    /// MC_PR_SWITCH at 1 and the section's factors. For `agauss(m, s, n)` that is s/n times the
    /// factors, and for `gauss(m, r, n)` it is m r/n times the factors, so zero for a mean of
    /// zero. A draw inside `exp` makes the value c exp(s z) plus a constant, whose standard
    /// deviation |c| exp(s^2/2) sqrt(exp(s^2) - 1) is given.
    pub fn sigma(&self, name: &str) -> Result<f64> {
        let name = name.to_lowercase();
        self.parameters
            .iter()
            .find(|parameter| parameter.name == name)
            .map(|parameter| parameter.sigma)
            .ok_or_else(|| anyhow!("section {SECTION} of {} draws no process parameter {name}", self.library.display()))
    }

    /// Writes the copies into `seed{seed}-DIGEST` inside `folder`, where they are left, and returns the
    /// model text that a deck inlines: the section's own .param lines with MC_PR_SWITCH at 0 (the
    /// draws are literal values now) and MC_MM_SWITCH at 1 when `mismatch`, else 0, then the
    /// section's includes in their order, each file with process draws replaced by its copy.
    /// With `special_nfet`, the special_nfet_01v8 model and mismatch files that section tt
    /// includes follow.
    pub fn sample(&self, seed: u64, folder: &Path, mismatch: bool, special_nfet: bool) -> Result<DieSample> {
        let values = self.values(seed)?;
        let special_nfet_files = if special_nfet {
            self.special_nfet.as_ref().map_err(|reason| anyhow!("{reason}"))?.as_slice()
        } else {
            &[]
        };

        // copies
        let mut texts = Vec::new();
        for (index, file) in self.files.iter().enumerate() {
            let Some(text) = &file.text else { continue };
            let mut lines: Vec<String> = text.split('\n').map(str::to_string).collect();
            for (parameter, (_, value)) in self.parameters.iter().zip(&values) {
                if parameter.file != index {
                    continue;
                }
                lines[parameter.line - 1] = format!(".param {} = {value:e}", parameter.name);
                for extra in &mut lines[parameter.line..parameter.line - 1 + parameter.span] {
                    if extra.trim_start().starts_with('+') {
                        *extra = "*".to_string();
                    }
                }
            }
            let stem = file.path.file_stem().and_then(|stem| stem.to_str()).unwrap_or("models");
            texts.push((index, format!("{stem}.seed{seed}.spice"), lines.join("\n")));
        }

        // The seed's folder is kept in the caller's folder (build/kit_report/die for the kit
        // report) rather than the system's temporary folder, so it lasts as long as the cache
        // that keys on the copies' paths and contents. It is never removed here, because every
        // run that draws the seed loads the same paths, and one run's cleanup would pull the
        // copies out from under another run's parse. The name carries a digest of the copies, so
        // a run of another kit or build never overwrites the copies that a run is loading.
        let mut digest = Sha256::new();
        for (_, name, text) in &texts {
            digest.update(name.as_bytes());
            digest.update((text.len() as u64).to_le_bytes());
            digest.update(text.as_bytes());
        }
        let digest = crate::kit::models::hex(&digest.finalize());
        let copies = folder.join(format!("seed{seed}-{}", &digest[..12]));
        std::fs::create_dir_all(&copies).with_context(|| format!("cannot create {}", copies.display()))?;
        let copies = copies.canonicalize().with_context(|| format!("cannot resolve {}", copies.display()))?;
        let mut written = BTreeMap::new();
        for (index, name, text) in &texts {
            let copy = copies.join(name);
            if written.values().any(|earlier| earlier == &copy) {
                bail!("two files of section {SECTION} with process draws are named {name}, and their copies would collide");
            }
            write_copy(&copy, text)?;
            written.insert(*index, copy);
        }

        // model text
        let mut models = format!(
            "* section {SECTION} of {}, process parameters drawn once with seed {seed}\n",
            self.library.display()
        );
        for line in &self.lines {
            let text = match line {
                SectionLine::Param { names, .. } if names[0] == PROCESS_SWITCH => ".param MC_PR_SWITCH=0".to_string(),
                SectionLine::Param { names, .. } if names[0] == MISMATCH_SWITCH => {
                    format!(".param MC_MM_SWITCH={}", u8::from(mismatch))
                }
                SectionLine::Param { text, .. } => text.clone(),
                SectionLine::Include(index) => match written.get(index) {
                    Some(copy) => format!(".include \"{}\"", copy.display()),
                    None => format!(".include \"{}\"", self.files[*index].path.display()),
                },
            };
            models.push_str(&text);
            models.push('\n');
        }
        for path in special_nfet_files {
            models.push_str(&format!(".include \"{}\"\n", path.display()));
        }
        Ok(DieSample { seed, values, models, copies })
    }

    fn values(&self, seed: u64) -> Result<Vec<(String, f64)>> {
        let mut random = Random::new(seed);
        self.parameters
            .iter()
            .map(|parameter| {
                let z = random.normal();
                let value = self
                    .evaluate(&parameter.expression, z)
                    .with_context(|| format!("{}: process parameter {}", parameter.place, parameter.name))?;
                if !value.is_finite() {
                    bail!("{}: process parameter {} is {value} at draw {z}", parameter.place, parameter.name);
                }
                Ok((parameter.name.clone(), value))
            })
            .collect()
    }

    fn evaluate(&self, expression: &str, draw: f64) -> Result<f64> {
        evaluate(expression, draw, &mut |name| self.resolve(name, &mut Vec::new()))
    }

    /// A name that a process line uses, with MC_PR_SWITCH at 1 and every other parameter at
    /// the section's value.
    fn resolve(&self, name: &str, trail: &mut Vec<String>) -> Result<Option<f64>> {
        let fixed = |name: &str| {
            if name == PROCESS_SWITCH {
                return Ok(Some(1.0));
            }
            if let Some(parameter) = self.parameters.iter().find(|parameter| parameter.name == name) {
                bail!("{name} takes its own draw at {}, so a line that uses it cannot be drawn once", parameter.place);
            }
            Ok(None)
        };
        resolve(&self.assignments, name, &fixed, trail)
    }

    /// Standard deviation over the draw of a line whose value is linear in it, or a constant
    /// plus c exp(s z). Any other shape is refused.
    fn spread(&self, expression: &str) -> Result<f64> {
        let mut values = [0.0; 5];
        for (value, z) in values.iter_mut().zip([-2.0, -1.0, 0.0, 1.0, 2.0]) {
            *value = self.evaluate(expression, z)?;
        }
        let steps: Vec<f64> = values.windows(2).map(|pair| pair[1] - pair[0]).collect();
        let size = values.iter().fold(0.0f64, |largest, value| largest.max(value.abs()));

        // rounding of the evaluation, far below any kit sigma
        let rounding = 1e-12 * size;
        if steps.iter().all(|step| (step - steps[0]).abs() <= rounding) {
            return Ok((values[3] - values[1]).abs() / 2.0);
        }

        let ratios: Vec<f64> = steps.windows(2).map(|pair| pair[1] / pair[0]).collect();
        let ratio = ratios[0];
        if ratio > 0.0 && ratios.iter().all(|other| ((other - ratio) / ratio).abs() <= 1e-9) {
            let rate = ratio.ln();
            let scale = steps[2] / (ratio - 1.0);
            let variance = rate * rate;
            return Ok(scale.abs() * (variance / 2.0).exp() * variance.exp_m1().sqrt());
        }
        bail!("the draw enters {expression} neither linearly nor through one exp, so its sigma is not read")
    }
}

impl Reading {
    /// Reads one file of the section and the files it includes, and reports whether the file
    /// itself holds process draws. Only a file that the section includes directly (`index`)
    /// may hold them, since only those are copied. The .param lines of a file included through
    /// another are only searched for draws, because parameters/invariant.spice, which
    /// parameters/montecarlo.spice includes, holds a line that does not parse; a name set only
    /// there counts as unset, which can fail the fet check but never pass it.
    fn file(&mut self, path: &Path, index: Option<usize>, depth: usize) -> Result<bool> {
        if depth > INCLUDE_DEPTH {
            bail!("{} is included more than {INCLUDE_DEPTH} deep", path.display());
        }
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the model file {}", path.display()))?;
        let source = path.display().to_string();
        let folder = path.parent().unwrap_or(Path::new("."));
        let statements = statements(&text);
        let spans = spans(&text, &statements);
        let mut draws = false;
        let mut subcircuits = 0usize;

        for (statement, span) in statements.iter().zip(&spans) {
            let place = format!("{source}:{}", statement.line);
            let (head, _) = keyword(&statement.text);
            match head.as_str() {
                ".subckt" => subcircuits += 1,
                ".ends" => subcircuits = subcircuits.saturating_sub(1),
                _ if subcircuits > 0 => {}
                ".include" | ".inc" => {
                    let target = include_target(&statement.text).with_context(|| format!("{place}: no file in {}", statement.text))?;
                    self.file(&folder.join(target), None, depth + 1)?;
                }
                ".param" if index.is_none() && draw_count(&statement.text) > 0 => {
                    bail!("{place}: a process draw in a file that the section includes only through another: {}", statement.text);
                }
                ".param" if index.is_none() => {}
                ".param" => {
                    let assignments = parameter_assignments(statement, &source)?;
                    let drawn = assignments.iter().any(|(_, assignment)| draw_count(&assignment.expression) > 0);
                    if let Some(index) = index.filter(|_| drawn) {
                        let [(name, assignment)] = assignments.as_slice() else {
                            bail!("{place}: a process draw shares its .param line with other parameters: {}", statement.text);
                        };
                        let count = draw_count(&assignment.expression);
                        if count > 1 {
                            bail!("{place}: {name} holds {count} draws, and a line with more than one draw is not read: {}", statement.text);
                        }
                        self.parameters.push(ProcessParameter {
                            name: name.clone(),
                            place: place.clone(),
                            expression: assignment.expression.clone(),
                            sigma: f64::NAN,
                            file: index,
                            line: statement.line,
                            span: *span,
                        });
                        draws = true;
                    }
                    for (name, assignment) in assignments {
                        self.assignments.insert(name, assignment);
                    }
                }
                _ if draw_count(&statement.text) > 0 => {
                    bail!("{place}: a draw at the top level outside a .param line is not read: {}", statement.text);
                }
                _ => {}
            }
        }
        self.statements.push((source, statements));
        Ok(draws)
    }
}

/// Writes a copy unless the same bytes are already in place. A leftover that differs, garbled or
/// from another draw, is replaced whole through a rename, so a run that is reading it meanwhile
/// finds one whole file or the other.
fn write_copy(path: &Path, text: &str) -> Result<()> {
    match std::fs::read(path) {
        Ok(found) if found == text.as_bytes() => Ok(()),
        _ => write_whole(path, text),
    }
}

/// The number of physical lines of each statement: its first line and its `+` continuations,
/// with any comment lines between them.
fn spans(text: &str, statements: &[Statement]) -> Vec<usize> {
    let raw: Vec<&str> = text.lines().collect();
    statements
        .iter()
        .map(|statement| {
            let mut last = statement.line;
            for (offset, line) in raw[statement.line..].iter().enumerate() {
                let line = line.split(';').next().unwrap_or_default().trim();
                if line.starts_with('+') {
                    last = statement.line + offset + 1;
                } else if !(line.is_empty() || line.starts_with('*')) {
                    break;
                }
            }
            last - statement.line + 1
        })
        .collect()
}

/// The file's text with every relative include made absolute, so that its copy elsewhere
/// loads the same files. The line count stays.
fn copy_template(path: &Path) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the model file {}", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut lines = Vec::new();
    for (number, line) in text.split('\n').enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let head = words.first().map(|word| word.to_ascii_lowercase()).unwrap_or_default();
        let target = match head.as_str() {
            ".include" | ".inc" => include_target(line),
            ".lib" if words.len() == 3 => Some(words[1].trim_matches(|c| c == '"' || c == '\'').to_string()),
            _ => None,
        };
        match target {
            Some(target) if !Path::new(&target).is_absolute() => {
                let absolute = folder.join(&target);
                if !absolute.is_file() {
                    bail!("{}:{}: included file {} is missing", path.display(), number + 1, absolute.display());
                }
                let rest = if head == ".lib" { format!(" {}", words[2]) } else { String::new() };
                lines.push(format!("{} \"{}\"{rest}", words[0], absolute.display()));
            }
            _ => lines.push(line.to_string()),
        }
    }
    Ok(lines.join("\n"))
}

/// Names in an expression, lowercased, each with whether a call's `(` follows it.
fn names(text: &str) -> Vec<(String, bool)> {
    let chars: Vec<char> = text.chars().collect();
    let part = |c: char| c.is_alphanumeric() || c == '_' || c == '.';
    let mut found = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        if !part(chars[i]) {
            i += 1;
            continue;
        }
        let start = i;
        while i < chars.len() && part(chars[i]) {
            i += 1;
        }
        if chars[start].is_alphabetic() || chars[start] == '_' {
            let name: String = chars[start..i].iter().collect::<String>().to_lowercase();
            let call = chars[i..].iter().find(|c| !c.is_whitespace()) == Some(&'(');
            found.push((name, call));
        }
    }
    found
}

fn draw_count(text: &str) -> usize {
    names(text)
        .iter()
        .filter(|(name, call)| *call && RANDOM_FUNCTIONS.contains(&name.as_str()))
        .count()
}

/// Every name that the checked fet subcircuits use must be one of their own or set at the top
/// level of a file of the section. ngspice would stop on a missing one only when a deck places
/// the device, which a sample deck of another cell may never do.
fn check_fet_parameters(reading: &Reading, own: &str) -> Result<()> {
    let set: BTreeSet<&str> = reading.assignments.keys().map(String::as_str).collect();
    let mut missing: Vec<String> = Vec::new();
    let mut reported = BTreeSet::new();

    for device in CHECKED_DEVICES {
        let mut found = Vec::new();
        for (source, statements) in &reading.statements {
            found.extend(subcircuit(statements, device).map(|(header, body)| (source, header, body)));
        }
        let (source, header, body) = match found.len() {
            1 => found.remove(0),
            count => bail!("{own} defines subcircuit {device} {count} times, not once"),
        };

        // defaults on the .subckt line and the body's .param lines
        let mut locals: BTreeSet<String> = items(keyword(&header.text).1)
            .with_context(|| format!("{source}:{}: cannot read {}", header.line, header.text))?
            .pairs
            .into_iter()
            .map(|pair| pair.name)
            .collect();
        let mut uses: Vec<(usize, String)> = Vec::new();
        for statement in body {
            let place = format!("{source}:{}", statement.line);
            if keyword(&statement.text).0 == ".param" {
                for (name, assignment) in parameter_assignments(statement, source)? {
                    locals.insert(name);
                    uses.push((statement.line, assignment.expression));
                }
            } else {
                let items = items(&statement.text).with_context(|| format!("{place}: cannot read {}", statement.text))?;
                uses.extend(items.pairs.into_iter().map(|pair| (statement.line, pair.value)));
            }
        }

        for (line, expression) in uses {
            for (name, call) in names(&expression) {
                if call || locals.contains(&name) || set.contains(name.as_str()) || !reported.insert(name.clone()) {
                    continue;
                }
                missing.push(format!("{name} (first used by {device} at {source}:{line})"));
            }
        }
    }
    if !missing.is_empty() {
        bail!("{own} sets no parameter {}", missing.join(", "));
    }
    Ok(())
}

/// The header and body of a top-level subcircuit, if the statements define it.
fn subcircuit<'a>(statements: &'a [Statement], device: &str) -> Option<(&'a Statement, &'a [Statement])> {
    let mut depth = 0usize;
    for (index, statement) in statements.iter().enumerate() {
        let (head, rest) = keyword(&statement.text);
        match head.as_str() {
            ".subckt" if depth == 0 && keyword(rest).0 == device => {
                let body = &statements[index + 1..];
                let end = body.iter().position(|later| keyword(&later.text).0 == ".ends").unwrap_or(body.len());
                return Some((statement, &body[..end]));
            }
            ".subckt" => depth += 1,
            ".ends" => depth = depth.saturating_sub(1),
            _ => {}
        }
    }
    None
}

/// The special_nfet_01v8 model and mismatch files, in that order, from the include lines of the
/// files of section tt, made absolute.
pub fn special_nfet_files(library: &Path) -> Result<Vec<PathBuf>> {
    let section = ModelSection::read(library, SPECIAL_NFET_SECTION)?;
    let mut found = Vec::new();
    for line in &section.lines {
        let Some(target) = include_target(line) else { continue };
        let path = PathBuf::from(target);
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let folder = path.parent().unwrap_or(Path::new("."));
        for (number, inner) in text.lines().enumerate() {
            let Some(inner_target) = include_target(inner) else { continue };
            let named = Path::new(&inner_target)
                .file_name()
                .and_then(|name| name.to_str())
                .is_some_and(|name| name.starts_with(SPECIAL_NFET_PREFIX));
            if named {
                let file = folder.join(&inner_target);
                let absolute = file
                    .canonicalize()
                    .with_context(|| format!("{}:{}: cannot find {}", path.display(), number + 1, file.display()))?;
                found.push(absolute);
            }
        }
    }
    let ends = |suffix: &str| found.iter().filter(|file| file.display().to_string().ends_with(suffix)).count();
    if found.len() != 2 || ends("__tt.pm3.spice") != 1 || ends("__mismatch.corner.spice") != 1 {
        bail!(
            "section {SPECIAL_NFET_SECTION} of {} includes {found:?} named {SPECIAL_NFET_PREFIX}*, not one model file and one mismatch file",
            library.display()
        );
    }
    found.sort_by_key(|file| file.display().to_string().ends_with("__mismatch.corner.spice"));
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::ScratchFolder;

    fn kit() -> PathBuf {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
        root.join("sky130A/libs.tech/combined")
    }

    fn library() -> PathBuf {
        kit().join("sky130.lib.spice")
    }

    fn scratch(name: &str) -> ScratchFolder {
        ScratchFolder::temporary(&format!("global-{name}")).unwrap()
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs().max(1e-300)
    }

    fn kit_parameters() -> String {
        std::fs::read_to_string(kit().join("continuous/parameters_fet_tt.spice")).unwrap()
    }

    /// A library whose sections mc and tt load the kit's own files, except that mc loads
    /// `parameters` in place of the kit's fet parameters.
    fn scratch_library(dir: &Path, parameters: &str, with_tt: bool) -> PathBuf {
        std::fs::write(dir.join("parameters_fet_tt.spice"), parameters).unwrap();
        let mut text = String::from("* scratch library\n.lib mc\n");
        for line in ModelSection::read(&library(), "mc").unwrap().lines {
            if line.ends_with("continuous/parameters_fet_tt.spice") {
                text.push_str(&format!(".include {}\n", dir.join("parameters_fet_tt.spice").display()));
            } else {
                text.push_str(&line);
                text.push('\n');
            }
        }
        text.push_str(".endl mc\n");
        if with_tt {
            text.push_str(".lib tt\n");
            for line in ModelSection::read(&library(), "tt").unwrap().lines {
                text.push_str(&line);
                text.push('\n');
            }
            text.push_str(".endl tt\n");
        }
        let path = dir.join("sky130.lib.spice");
        std::fs::write(&path, text).unwrap();
        path
    }

    fn replaced(text: &str, name: &str, line: &str) -> String {
        let prefix = format!(".param {name} =");
        let mut found = 0;
        let lines: Vec<&str> = text
            .lines()
            .map(|original| if original.starts_with(&prefix) { found += 1; line } else { original })
            .collect();
        assert_eq!(found, 1, "{name}");
        lines.join("\n") + "\n"
    }

    fn included(models: &str) -> Vec<PathBuf> {
        models.lines().filter_map(include_target).map(PathBuf::from).collect()
    }

    /// The value that a copy writes for `name`.
    fn written(copy: &Path, name: &str) -> f64 {
        let text = std::fs::read_to_string(copy).unwrap();
        let prefix = format!(".param {name} = ");
        let values: Vec<f64> = text.lines().filter_map(|line| line.strip_prefix(&prefix)).map(|value| value.parse().unwrap()).collect();
        assert_eq!(values.len(), 1, "{name} in {}", copy.display());
        values[0]
    }

    #[test]
    fn special_nfet_files_come_from_section_tt() {
        let pdk = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
        let files = special_nfet_files(&pdk.join("sky130A/libs.tech/combined/sky130.lib.spice")).unwrap();
        assert!(files[0].display().to_string().ends_with("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"), "{files:?}");
        assert!(files[1].display().to_string().ends_with("sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"), "{files:?}");

        let error = special_nfet_files(&pdk.join("nokit/libs.tech/combined/sky130.lib.spice")).unwrap_err();
        assert!(format!("{error:#}").contains("nokit"), "{error:#}");
    }

    #[test]
    fn kit_parameters_and_their_sigmas() {
        let draw = DieDraw::read(&library()).unwrap();
        for parameter in draw.parameters() {
            println!("{:<38} sigma {:<12.6e} {}", parameter.name, parameter.sigma, parameter.place);
        }
        let per_file = |file: &str| draw.parameters().iter().filter(|parameter| parameter.place.contains(file)).count();
        println!(
            "{} process parameters: {} fet, {} resistor, {} capacitor, {} critical",
            draw.parameters().len(),
            per_file("parameters_fet_tt.spice:"),
            per_file("parameters_res_nom.spice:"),
            per_file("parameters_cap_nom.spice:"),
            per_file("critical.spice:")
        );

        // agauss(0, 1.5e-9, 1) and agauss(0, 0.8, 1), times process_mc_factor = 1
        assert!(close(draw.sigma("sw_polycd").unwrap(), 1.5e-9));
        assert!(close(draw.sigma("LVN_THRESHOLD").unwrap(), 0.8));

        // gauss(0, 0.025, 1) is relative to its mean of zero
        assert_eq!(draw.sigma("sw_nsd_pw_cj").unwrap(), 0.0);

        // 1 + exp(0.12 z): exp(0.12^2 / 2) sqrt(exp(0.12^2) - 1)
        let lognormal = (0.0144f64 / 2.0).exp() * (0.0144f64.exp() - 1.0).sqrt();
        let exponential = draw.sigma("sw_nw_rs_mult").unwrap();
        assert!((exponential - lognormal).abs() < 1e-9 * lognormal, "{exponential} against {lognormal}");

        let unknown = draw.sigma("nokit_polycd").unwrap_err();
        assert!(unknown.to_string().contains("no process parameter nokit_polycd"), "{unknown}");
    }

    #[test]
    fn copies_keep_every_other_line() {
        let draw = DieDraw::read(&library()).unwrap();
        let dir = scratch("copies");
        let sample = draw.sample(11, &dir, false, false).unwrap();
        let folder = dir.canonicalize().unwrap();

        // switches, then the section's includes with the copies in place
        let lines: Vec<&str> = sample.models.lines().collect();
        assert!(lines.contains(&".param MC_PR_SWITCH=0"), "{}", sample.models);
        assert!(lines.contains(&".param MC_MM_SWITCH=0"), "{}", sample.models);
        let section = ModelSection::read(&library(), SECTION).unwrap();
        let originals: Vec<PathBuf> = section.lines.iter().filter_map(|line| include_target(line)).map(PathBuf::from).collect();
        let files = included(&sample.models);
        assert_eq!(files.len(), originals.len());

        let mut copied = 0;
        for (file, original) in files.iter().zip(&originals) {
            assert!(file.is_absolute() && file.is_file(), "{}", file.display());
            if file == original {
                continue;
            }
            copied += 1;
            assert!(file.starts_with(&folder), "{}", file.display());
            let copy = std::fs::read_to_string(file).unwrap();
            let kit = std::fs::read_to_string(original).unwrap();
            assert_eq!(copy.lines().count(), kit.lines().count(), "{}", file.display());

            for (number, (new, old)) in copy.lines().zip(kit.lines()).enumerate() {
                let place = format!("{}:{}", original.display(), number + 1);
                match draw.parameters().iter().position(|parameter| parameter.place == place) {
                    Some(index) => {
                        let (name, value) = &sample.values[index];
                        assert_eq!(new, format!(".param {name} = {value:e}"));
                        assert_eq!(written(file, name), *value);
                    }
                    None => assert_eq!(new, old, "{place}"),
                }
            }
        }
        assert_eq!(copied, 4);

        // with mismatch and the special nfet files that corners/tt.spice names
        let sample = draw.sample(11, &dir, true, true).unwrap();
        assert!(sample.models.lines().any(|line| line == ".param MC_MM_SWITCH=1"), "{}", sample.models);
        let corners = kit().join("corners/tt.spice");
        let expected: Vec<PathBuf> = std::fs::read_to_string(&corners)
            .unwrap()
            .lines()
            .filter_map(include_target)
            .filter(|target| target.contains("special_nfet_01v8__"))
            .map(|target| kit().join("corners").join(target).canonicalize().unwrap())
            .collect();
        let files = included(&sample.models);
        assert_eq!(expected.len(), 2);
        assert_eq!(files[files.len() - 2..], expected[..]);
    }

    /// Every file in a folder with its bytes, by name.
    fn contents(folder: &Path) -> Vec<(String, Vec<u8>)> {
        let mut found: Vec<(String, Vec<u8>)> = std::fs::read_dir(folder)
            .unwrap()
            .map(|entry| {
                let path = entry.unwrap().path();
                (path.file_name().unwrap().to_string_lossy().to_string(), std::fs::read(&path).unwrap())
            })
            .collect();
        found.sort();
        found
    }

    #[test]
    fn same_seed_same_copies_and_two_seeds_differ() {
        let draw = DieDraw::read(&library()).unwrap();
        let (first, second) = (scratch("same-a"), scratch("same-b"));
        let die = first.join("die");
        std::fs::create_dir(&die).unwrap();
        std::os::unix::fs::symlink(&die, second.join("die")).unwrap();

        // two parents that name one die folder give one deck text
        let one = draw.sample(7, &die, false, false).unwrap();
        let again = draw.sample(7, &second.join("die"), false, false).unwrap();
        assert_eq!(one.models, again.models);
        assert_eq!(one.values, again.values);
        assert_eq!(one.folder(), again.folder());
        assert!(one.folder().starts_with(first.path()), "{}", one.folder().display());

        // a folder elsewhere holds the same bytes
        let elsewhere = draw.sample(7, &second.join("other"), false, false).unwrap();
        assert_ne!(one.models, elsewhere.models);
        assert_eq!(contents(one.folder()), contents(elsewhere.folder()));

        let other = draw.sample(8, &die, false, false).unwrap();
        assert_ne!(one.models, other.models);
        let differing = one.values.iter().zip(&other.values).filter(|(a, b)| a.1 != b.1).count();
        let drawn = draw.parameters().iter().filter(|parameter| parameter.sigma > 0.0).count();
        assert_eq!(differing, drawn);
        let bytes = |folder: &Path| contents(folder).into_iter().map(|(_, text)| text).collect::<Vec<_>>();
        assert_ne!(bytes(one.folder()), bytes(other.folder()));
    }

    #[test]
    fn seed_folders_outlive_their_samples() {
        let draw = DieDraw::read(&library()).unwrap();
        let dir = scratch("folders");
        let count = |folder: &Path| std::fs::read_dir(folder).unwrap().count();

        // one folder a seed, four copies in each, kept after the samples go
        let samples: Vec<DieSample> = (0..3).chain([1]).map(|seed| draw.sample(seed, &dir, false, false).unwrap()).collect();
        let kept: Vec<(PathBuf, Vec<(String, Vec<u8>)>)> =
            samples.iter().map(|sample| (sample.folder().to_path_buf(), contents(sample.folder()))).collect();
        let size: u64 = kept[0].1.iter().map(|(_, text)| text.len() as u64).sum();
        println!("one seed's folder holds {} copies, {size} bytes", kept[0].1.len());
        assert_eq!(count(&dir), 3);
        for sample in &samples {
            assert!(sample.folder().starts_with(dir.path()), "{}", sample.folder().display());
            assert_eq!(count(sample.folder()), 4);
            assert!(included(&sample.models).iter().all(|file| file.is_file()));
        }
        drop(samples);
        for (folder, files) in &kept {
            assert_eq!(&contents(folder), files, "{}", folder.display());
        }

        // a sample that cannot load special_nfet_01v8 writes nothing
        let plain = DieDraw::read(&scratch_library(&dir, &kit_parameters(), false)).unwrap();
        let out = dir.join("out");
        assert!(plain.sample(5, &out, false, true).is_err());
        assert!(!out.exists());
        let five = plain.sample(5, &out, false, false).unwrap();
        assert!(five.folder().file_name().unwrap().to_str().unwrap().starts_with("seed5-"));
        assert_eq!(count(five.folder()), 4);
    }

    #[test]
    fn garbled_or_older_copies_are_rewritten() {
        let draw = DieDraw::read(&library()).unwrap();
        let dir = scratch("garbled-copies");
        let sample = draw.sample(3, &dir, false, false).unwrap();
        let expected = contents(sample.folder());
        assert_eq!(included(&sample.models).iter().filter(|file| file.starts_with(sample.folder())).count(), 4);

        // a copy cut short, and another holding seed 4's values
        let cut = &expected.iter().find(|(name, _)| name.starts_with("critical.")).unwrap().1;
        std::fs::write(sample.folder().join("critical.seed3.spice"), &cut[..cut.len() / 2]).unwrap();
        let older = draw.sample(4, &dir, false, false).unwrap();
        std::fs::copy(older.folder().join("parameters_fet_tt.seed4.spice"), sample.folder().join("parameters_fet_tt.seed3.spice")).unwrap();
        assert_ne!(contents(sample.folder()), expected);

        let again = draw.sample(3, &dir, false, false).unwrap();
        assert_eq!(again.models, sample.models);
        assert_eq!(contents(again.folder()), expected);
    }

    #[test]
    fn two_threads_drawing_one_seed_end_with_whole_copies() {
        let draw = DieDraw::read(&library()).unwrap();
        let dir = scratch("threads");
        let reference = draw.sample(9, &dir.join("reference"), false, false).unwrap();
        let expected = contents(reference.folder());
        let shared = dir.join("shared");
        let folder = shared.join(reference.folder().file_name().unwrap());

        // each round starts from garbled copies, so that both threads write
        for round in 0..20 {
            if folder.exists() {
                for (name, _) in &expected {
                    std::fs::write(folder.join(name), format!("round {round}")).unwrap();
                }
            }
            let barrier = std::sync::Barrier::new(2);
            let models: Vec<String> = std::thread::scope(|scope| {
                let runs: Vec<_> = (0..2)
                    .map(|_| {
                        let (draw, shared, barrier) = (&draw, &shared, &barrier);
                        scope.spawn(move || {
                            barrier.wait();
                            draw.sample(9, shared, false, false).unwrap().models
                        })
                    })
                    .collect();
                runs.into_iter().map(|run| run.join().unwrap()).collect()
            });
            assert_eq!(models[0], models[1], "round {round}");
            assert_eq!(contents(&folder), expected, "round {round}");
        }
    }

    #[test]
    fn written_values_have_the_kit_sigma() {
        let draw = DieDraw::read(&library()).unwrap();
        let dir = scratch("values");
        let count = 2000;
        let mut polycd = Vec::new();
        let mut threshold = Vec::new();
        for seed in 0..count {
            let sample = draw.sample(seed, &dir, false, false).unwrap();
            let files = included(&sample.models);
            let copy = |name: &str| files.iter().find(|file| file.to_string_lossy().contains(name)).unwrap().clone();
            polycd.push(written(&copy("parameters_fet_tt.seed"), "sw_polycd"));
            threshold.push(written(&copy("critical.seed"), "lvn_threshold"));

            // the test's own copies, read once
            std::fs::remove_dir_all(sample.folder()).unwrap();
        }

        let n = count as f64;
        let mean = |x: &[f64]| x.iter().sum::<f64>() / n;
        let deviation = |x: &[f64]| {
            let m = mean(x);
            (x.iter().map(|v| (v - m).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
        };

        // The kit's lines give sw_polycd = 0 + 1 * 1 * agauss(0, 1.5e-9, 1), so mean 0 and sigma
        // 1.5e-9, and lvn_threshold = 0 + 1 * agauss(0, 0.8, 1), so mean 0 and sigma 0.8. Over 2000
        // samples the 99.9 percent two-sided intervals (z = 3.2905) are a mean within
        // z sigma / sqrt(2000) = 0.07358 sigma of 0 and a deviation within
        // z sigma / sqrt(2 * 1999) = 0.05204 sigma of sigma.
        let z = 3.2905;
        for (name, values, sigma) in [("sw_polycd", &polycd, 1.5e-9), ("lvn_threshold", &threshold, 0.8)] {
            let (m, s) = (mean(values), deviation(values));
            let mean_half_width = z * sigma / n.sqrt();
            let deviation_half_width = z * sigma / (2.0 * (n - 1.0)).sqrt();
            println!("{name}: mean {m:.4e} (0 +- {mean_half_width:.4e}), deviation {s:.4e} ({sigma:e} +- {deviation_half_width:.4e})");
            assert!(m.abs() < mean_half_width, "{name} mean {m}");
            assert!((s - sigma).abs() < deviation_half_width, "{name} deviation {s}");
        }

        // two parameters take independent draws: correlation within z / sqrt(2000) = 0.07358 of 0
        let (mp, mt) = (mean(&polycd), mean(&threshold));
        let covariance = polycd.iter().zip(&threshold).map(|(p, t)| (p - mp) * (t - mt)).sum::<f64>() / (n - 1.0);
        let correlation = covariance / (deviation(&polycd) * deviation(&threshold));
        println!("correlation of sw_polycd and lvn_threshold {correlation:.4}");
        assert!(correlation.abs() < z / n.sqrt(), "{correlation}");
    }

    #[test]
    fn a_fet_parameter_missing_from_the_section_fails() {
        let dir = scratch("missing");
        let parameters: String = kit_parameters().lines().filter(|line| !line.starts_with(".param sw_polycd ")).map(|line| format!("{line}\n")).collect();
        let error = DieDraw::read(&scratch_library(&dir, &parameters, true)).unwrap_err();
        let message = format!("{error:#}");
        println!("{message}");
        assert!(message.contains("sets no parameter sw_polycd (first used by sky130_fd_pr__nfet_01v8 at "), "{message}");
        assert!(message.contains("models_fet.spice:"), "{message}");

        // a name that only pfet_01v8_hvt uses
        let name = "sw_vth0_sky130_fd_pr__pfet_01v8_hvt";
        let parameters: String = kit_parameters().lines().filter(|line| !line.starts_with(&format!(".param {name} "))).map(|line| format!("{line}\n")).collect();
        let error = DieDraw::read(&scratch_library(&dir, &parameters, true)).unwrap_err();
        let message = format!("{error:#}");
        assert!(message.contains(&format!("sets no parameter {name} (first used by sky130_fd_pr__pfet_01v8_hvt at ")), "{message}");

        // the unchanged parameters read
        assert!(DieDraw::read(&scratch_library(&dir, &kit_parameters(), true)).is_ok());
    }

    #[test]
    fn missing_kit_and_garbled_lines_fail() {
        let section = DieDraw::read_section(&library(), "nokit").unwrap_err();
        assert!(section.to_string().contains("has no section nokit"), "{section}");
        let path = DieDraw::read(&kit().join("nokit.lib.spice")).unwrap_err();
        assert!(path.to_string().contains("cannot read the model library"), "{path}");

        let dir = scratch("garbled");
        let read = |name: &str, line: &str| {
            let text = replaced(&kit_parameters(), name, line);
            DieDraw::read(&scratch_library(&dir, &text, true)).map_err(|error| format!("{error:#}"))
        };

        let unbalanced = read("sw_polycd", ".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1").unwrap_err();
        assert!(unbalanced.contains("parameters_fet_tt.spice:19: process parameter sw_polycd"), "{unbalanced}");
        assert!(unbalanced.contains("unbalanced parenthesis"), "{unbalanced}");

        // one draw reads, two do not
        let one = read("sw_polycd", ".param sw_polycd = {0.0} + MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)").unwrap();
        assert!(close(one.sigma("sw_polycd").unwrap(), 1.5e-9));
        let two = read("sw_polycd", ".param sw_polycd = {0.0} + MC_PR_SWITCH*AGAUSS(0,1.5e-09,1) + MC_PR_SWITCH*AGAUSS(0,1e-09,1)").unwrap_err();
        assert!(two.contains("sw_polycd holds 2 draws"), "{two}");

        let unknown = read("sw_polycd", ".param sw_polycd = {0.0} + MC_PR_SWITCH*UNIF(0,1.5e-09)").unwrap_err();
        assert!(unknown.contains("unknown function unif"), "{unknown}");
        let curved = read("sw_polycd", ".param sw_polycd = {0.0} + MC_PR_SWITCH*sqrt(AGAUSS(1,0.1,1))").unwrap_err();
        assert!(curved.contains("neither linearly nor through one exp"), "{curved}");
        let chained = read("sw_activecd", ".param sw_activecd = {sw_polycd*2} + MC_PR_SWITCH*AGAUSS(0,5e-09,1)").unwrap_err();
        assert!(chained.contains("sw_polycd takes its own draw"), "{chained}");
        let shared = read("sw_polycd", ".param sw_polycd = {0.0} + MC_PR_SWITCH*AGAUSS(0,1.5e-09,1) sw_extra = 1").unwrap_err();
        assert!(shared.contains("sw_polycd"), "{shared}");
    }

    #[test]
    fn continued_lines_and_relative_includes_keep_their_places() {
        let dir = scratch("continued");
        std::fs::write(dir.join("extra.spice"), ".param sw_extra = 1\n").unwrap();
        let text = replaced(
            &kit_parameters(),
            "sw_polycd",
            ".param sw_polycd =\n* between\n+ {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n.include \"extra.spice\"",
        );
        let draw = DieDraw::read(&scratch_library(&dir, &text, false)).unwrap();
        assert!(close(draw.sigma("sw_polycd").unwrap(), 1.5e-9));

        let sample = draw.sample(5, &dir.join("out"), false, false).unwrap();
        let copy = included(&sample.models).into_iter().find(|file| file.to_string_lossy().contains("parameters_fet_tt.seed5")).unwrap();
        let copied = std::fs::read_to_string(&copy).unwrap();
        assert_eq!(copied.lines().count(), text.lines().count());
        let lines: Vec<&str> = copied.lines().collect();
        let value = sample.values.iter().find(|(name, _)| name == "sw_polycd").unwrap().1;
        assert_eq!(lines[18], format!(".param sw_polycd = {value:e}"));
        assert_eq!(lines[19..22], ["* between", "*", &format!(".include \"{}\"", dir.join("extra.spice").display())]);

        // special_nfet needs section tt, which this library lacks
        let error = draw.sample(5, &dir.join("out"), false, true).unwrap_err();
        assert!(error.to_string().contains("has no section tt"), "{error}");

        // a relative include that leads nowhere
        let text = replaced(&kit_parameters(), "sw_nldd", ".include nokit.spice");
        let error = DieDraw::read(&scratch_library(&dir, &text, false)).unwrap_err();
        assert!(format!("{error:#}").contains("nokit.spice"), "{error:#}");
    }
}
