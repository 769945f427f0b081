use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use plotters::prelude::*;
use serde_json::Value;

pub const CORNER: &str = "tt";

const DELAY_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

// Signoff divides by no less than 1e-15 s, so a kit entry of zero still gives a finite error.
const SMALLEST_KIT_PS: f64 = 0.001;

/// Ours against the kit's, in percent of the kit's value, keeping the sign.
pub fn error_pct(ours: f64, kit: f64) -> f64 {
    100.0 * (ours - kit) / kit.abs().max(SMALLEST_KIT_PS)
}

/// A table entry against the span of ngspice's side states: zero inside it, else against its nearer end.
pub fn span_error_pct(table: f64, low: f64, high: f64) -> f64 {
    if table < low {
        error_pct(table, low)
    } else if table > high {
        error_pct(table, high)
    } else {
        0.0
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    pub count: usize,
    /// Median of the errors' sizes, as in signoff's figures
    pub median: f64,
    /// Largest in size, with its sign; the first of equal sizes
    pub worst: f64,
    pub worst_index: usize,
}

pub fn spread(errors: &[f64]) -> Result<Spread> {
    if errors.is_empty() {
        bail!("no entries to take a median of");
    }
    if let Some(bad) = errors.iter().find(|error| !error.is_finite()) {
        bail!("an error of {bad} is not a number");
    }

    let mut sizes: Vec<f64> = errors.iter().map(|error| error.abs()).collect();
    sizes.sort_by(f64::total_cmp);
    let middle = sizes.len() / 2;
    let median = if sizes.len().is_multiple_of(2) { (sizes[middle - 1] + sizes[middle]) / 2.0 } else { sizes[middle] };

    let mut worst_index = 0;
    for (index, error) in errors.iter().enumerate() {
        if error.abs() > errors[worst_index].abs() {
            worst_index = index;
        }
    }
    Ok(Spread { count: errors.len(), median, worst: errors[worst_index], worst_index })
}

// Entries of one arc type

#[derive(Debug, Clone)]
pub struct Entry {
    /// Cell, arc and index, for naming the worst
    pub label: String,
    pub error: f64,
}

#[derive(Debug, Default)]
pub struct Errors {
    pub kit: Vec<Entry>,
    pub ngspice: Vec<Entry>,
}

/// Delay and slew types under their table's name, constraints as `TIMING_TYPE TABLE`.
pub fn arc_type(timing_type: &str, table: &str) -> Result<String> {
    if DELAY_TABLES.contains(&table) {
        return Ok(table.to_string());
    }
    if matches!(table, "rise_constraint" | "fall_constraint") && !timing_type.is_empty() {
        return Ok(format!("{timing_type} {table}"));
    }
    bail!("`{table}` (timing_type `{timing_type}`) is no table that signoff compares")
}

fn rank(arc_type: &str) -> (usize, &str) {
    let place = DELAY_TABLES.iter().position(|table| *table == arc_type).unwrap_or(DELAY_TABLES.len());
    (place, arc_type)
}

fn is_delay(arc_type: &str) -> bool {
    DELAY_TABLES.contains(&arc_type)
}

// Kit comparison

fn number(text: &str, path: &Path, line: usize, column: &str) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("{}:{line}: `{text}` in column {column} is not a number", path.display()),
    }
}

/// Reads signoff's models/reference.CORNER.csv into the error of each entry, by arc type.
pub fn read_reference(path: &Path) -> Result<BTreeMap<String, Vec<Entry>>> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());

    let Some((_, header)) = lines.next() else {
        bail!("{} is empty", path.display());
    };
    let columns: Vec<&str> = header.split(',').map(str::trim).collect();
    let column = |name: &str| {
        columns.iter().position(|found| *found == name).ok_or_else(|| anyhow!("{}: the header has no column {name}", path.display()))
    };
    let [cell, arc, timing_type, table, index, own, kit] =
        ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"].map(column);
    let (cell, arc, timing_type, table, index, own, kit) = (cell?, arc?, timing_type?, table?, index?, own?, kit?);

    let mut found: BTreeMap<String, Vec<Entry>> = BTreeMap::new();
    for (number_of_line, line) in lines {
        let line_number = number_of_line + 1;
        if line.contains('"') {
            bail!("{}:{line_number}: quoted fields are not read", path.display());
        }
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != columns.len() {
            bail!("{}:{line_number}: {} fields where the header has {}", path.display(), fields.len(), columns.len());
        }
        let kind = arc_type(fields[timing_type], fields[table]).with_context(|| format!("{}:{line_number}", path.display()))?;
        let ours = number(fields[own], path, line_number, "own_ps")?;
        let theirs = number(fields[kit], path, line_number, "kit_ps")?;
        found.entry(kind).or_default().push(Entry {
            label: format!("{} {} at {}", fields[cell], fields[arc], fields[index]),
            error: error_pct(ours, theirs),
        });
    }
    if found.is_empty() {
        bail!("{} holds a header and no entries", path.display());
    }
    Ok(found)
}

// ngspice comparison

#[derive(Debug)]
pub struct Report {
    pub name: String,
    pub verdict: String,
    /// Signoff's kit_median_error figures of the corner
    pub figures: Vec<(String, f64)>,
    /// The reason where signoff's arcs check did not run
    pub ngspice: std::result::Result<BTreeMap<String, Vec<Entry>>, String>,
    /// Items whose ngspice runs gave no figure
    pub unmeasured: Vec<String>,
}

fn text_of<'a>(value: &'a Value, key: &str, path: &Path) -> Result<&'a str> {
    value.get(key).and_then(Value::as_str).ok_or_else(|| anyhow!("{}: no text `{key}`", path.display()))
}

/// Reads signoff's report.json: its name, verdict, figures and the `table_ps` and `ngspice_ps` of its arcs items.
pub fn read_report(path: &Path) -> Result<Report> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let report: Value = serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    let name = text_of(&report, "name", path)?.to_string();
    let verdict = text_of(&report, "verdict", path)?.to_string();

    let figures_found = report.get("figures").and_then(Value::as_object).ok_or_else(|| anyhow!("{}: no object `figures`", path.display()))?;
    let prefix = format!("kit_median_error_{CORNER}_");
    let mut figures = Vec::new();
    for (key, value) in figures_found.iter().filter(|(key, _)| key.starts_with(&prefix)) {
        let figure = value.as_f64().filter(|figure| figure.is_finite()).ok_or_else(|| anyhow!("{}: figure {key} is not a number", path.display()))?;
        figures.push((key.clone(), figure));
    }

    let checks = report.get("checks").and_then(Value::as_object).ok_or_else(|| anyhow!("{}: no object `checks`", path.display()))?;
    let not_run = report.get("not_run").and_then(Value::as_array).ok_or_else(|| anyhow!("{}: no list `not_run`", path.display()))?;
    let mut unmeasured = Vec::new();
    let ngspice = match checks.get("arcs") {
        _ if not_run.iter().any(|name| name.as_str() == Some("arcs")) => Err("signoff's arcs check was not run".to_string()),
        None => Err("report.json holds no arcs check".to_string()),
        Some(arcs) if arcs.get("status").and_then(Value::as_str) == Some("n/a") => {
            let notes: Vec<&str> = arcs.get("notes").and_then(Value::as_array).into_iter().flatten().filter_map(Value::as_str).collect();
            Err(format!("signoff's arcs check had nothing to judge ({})", notes.join("; ")))
        }
        Some(arcs) => Ok(read_arcs(arcs, path, &mut unmeasured)?),
    };
    Ok(Report { name, verdict, figures, ngspice, unmeasured })
}

fn read_arcs(arcs: &Value, path: &Path, unmeasured: &mut Vec<String>) -> Result<BTreeMap<String, Vec<Entry>>> {
    let items = arcs.get("items").and_then(Value::as_array).ok_or_else(|| anyhow!("{}: the arcs check has no list `items`", path.display()))?;
    let mut found: BTreeMap<String, Vec<Entry>> = BTreeMap::new();
    let mut carried = 0;
    for item in items {
        let Some(table) = item.get("table_ps") else { continue };
        carried += 1;
        let name = text_of(item, "name", path)?;
        let garbled = || anyhow!("{}: arcs item {name} is not CELL/CORNER/delay|slew/ARC/rise|fall", path.display());

        // CELL/CORNER/KIND/ARC/EDGE, then /between or /bendN
        let parts: Vec<&str> = name.split('/').collect();
        let [cell, corner, kind, arc, edge, ..] = parts[..] else { return Err(garbled()) };
        if corner != CORNER {
            continue;
        }
        let arc_type = match (kind, edge) {
            ("delay", "rise" | "fall") => format!("cell_{edge}"),
            ("slew", "rise" | "fall") => format!("{edge}_transition"),
            _ => return Err(garbled()),
        };
        let table = table.as_f64().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("{}: table_ps of {name} is not a number", path.display()))?;
        let span: Vec<f64> = item
            .get("ngspice_ps")
            .and_then(Value::as_array)
            .ok_or_else(|| anyhow!("{}: {name} has table_ps and no list ngspice_ps", path.display()))?
            .iter()
            .map(|value| value.as_f64().filter(|value| value.is_finite()))
            .collect::<Option<_>>()
            .ok_or_else(|| anyhow!("{}: ngspice_ps of {name} holds something that is not a number", path.display()))?;
        let (low, high) = match span[..] {
            [] => {
                unmeasured.push(name.to_string());
                continue;
            }
            [only] => (only, only),
            [low, high] if low <= high => (low, high),
            _ => bail!("{}: ngspice_ps of {name} is not a span of two rising values", path.display()),
        };
        let rest = parts[5..].join("/");
        let label = format!("{cell} {arc}{}{rest}", if rest.is_empty() { "" } else { " " });
        found.entry(arc_type).or_default().push(Entry { label, error: span_error_pct(table, low, high) });
    }
    if carried == 0 {
        bail!("{}: the arcs check ran and no item carries table_ps", path.display());
    }
    Ok(found)
}

// Drawing

fn bin_width(range: f64) -> f64 {
    if range <= 0.0 {
        return 1.0;
    }
    let rough = range / 60.0;
    let decade = 10f64.powf(rough.log10().floor());
    [1.0, 2.0, 5.0, 10.0].into_iter().map(|step| step * decade).find(|width| *width >= rough).unwrap_or(10.0 * decade)
}

/// (first bin's lower edge, width, counts)
pub fn bins(errors: &[f64]) -> (f64, f64, Vec<usize>) {
    let low = errors.iter().copied().fold(f64::INFINITY, f64::min).min(0.0);
    let high = errors.iter().copied().fold(f64::NEG_INFINITY, f64::max).max(0.0);
    let width = bin_width(high - low);
    let start = (low / width).floor() * width;
    let mut counts = vec![0; ((high - start) / width).floor() as usize + 1];
    for error in errors {
        let at = (((error - start) / width).floor() as usize).min(counts.len() - 1);
        counts[at] += 1;
    }
    (start, width, counts)
}

fn panel<DB: DrawingBackend>(area: &DrawingArea<DB, plotters::coord::Shift>, title: &str, errors: &[f64], color: RGBColor) -> Result<()>
where
    DB::ErrorType: 'static,
{
    let (start, width, counts) = bins(errors);
    let tallest = counts.iter().copied().max().unwrap_or(1).max(1);
    let end = start + width * counts.len() as f64;
    let mut chart = ChartBuilder::on(area)
        .caption(title, ("sans-serif", 16))
        .margin(12)
        .x_label_area_size(40)
        .y_label_area_size(50)
        .build_cartesian_2d(start..end, 0usize..tallest + tallest / 10 + 1)
        .map_err(|error| anyhow!("{error}"))?;
    let decimals = (-width.log10().floor()).max(0.0) as usize;
    let label = |value: &f64| format!("{:.*}", decimals, if value.abs() < width / 1000.0 { 0.0 } else { *value });
    chart
        .configure_mesh()
        .disable_x_mesh()
        .light_line_style(TRANSPARENT)
        .x_label_formatter(&label)
        .x_desc("error, % of the reference")
        .y_desc("entries")
        .draw()
        .map_err(|error| anyhow!("{error}"))?;
    chart
        .draw_series(counts.iter().enumerate().filter(|(_, count)| **count > 0).map(|(index, count)| {
            let left = start + width * index as f64;
            Rectangle::new([(left, 0), (left + width, *count)], color.filled())
        }))
        .map_err(|error| anyhow!("{error}"))?;
    chart
        .draw_series(std::iter::once(PathElement::new(vec![(0.0, 0), (0.0, tallest + tallest / 10 + 1)], BLACK)))
        .map_err(|error| anyhow!("{error}"))?;
    Ok(())
}

fn title(against: &str, entries: &[Entry]) -> Result<String> {
    let spread = spread(&values(entries))?;
    Ok(format!("{against}: {} entries, median {:.2} %, worst {:+.2} %", spread.count, spread.median, spread.worst))
}

fn values(entries: &[Entry]) -> Vec<f64> {
    entries.iter().map(|entry| entry.error).collect()
}

/// One SVG of an arc type: the kit comparison, and below it the ngspice one where there is any.
pub fn draw(path: &Path, arc_type: &str, errors: &Errors) -> Result<()> {
    let height = if errors.ngspice.is_empty() { 360 } else { 680 };
    let root = SVGBackend::new(path, (760, height)).into_drawing_area();
    root.fill(&WHITE).map_err(|error| anyhow!("{error}"))?;
    let root = root.margin(8, 0, 0, 0).titled(arc_type, ("sans-serif", 22)).map_err(|error| anyhow!("{error}"))?;

    let kit_title = title(&format!("against the kit's {CORNER} table"), &errors.kit)?;
    if errors.ngspice.is_empty() {
        panel(&root, &kit_title, &values(&errors.kit), BLUE)?;
    } else {
        let halves = root.split_evenly((2, 1));
        panel(&halves[0], &kit_title, &values(&errors.kit), BLUE)?;
        panel(&halves[1], &title("against signoff's ngspice runs", &errors.ngspice)?, &values(&errors.ngspice), RED)?;
    }
    root.present().map_err(|error| anyhow!("cannot write {}: {error}", path.display()))?;
    Ok(())
}

// Summary

pub struct Outcome {
    pub summary: String,
    pub drawn: Vec<PathBuf>,
}

fn file_name(arc_type: &str) -> String {
    format!("{}.svg", arc_type.replace(' ', "."))
}

fn row(text: &mut String, name: &str, kit: &[Entry], ngspice: Option<&[Entry]>) -> Result<()> {
    let found = spread(&values(kit)).with_context(|| format!("{name} against the kit"))?;
    write!(text, "| {name} | {} | {:.2} | {:+.2} | {} |", found.count, found.median, found.worst, kit[found.worst_index].label)?;
    match ngspice {
        Some(entries) if !entries.is_empty() => {
            let found = spread(&values(entries))?;
            writeln!(text, " {} | {:+.2} | {} |", found.count, found.worst, entries[found.worst_index].label)?;
        }
        Some(_) => writeln!(text, " 0 | | |")?,
        None => writeln!(text, " | | |")?,
    }
    Ok(())
}

/// Reads a signoff run folder, draws one histogram per arc type into `out` and returns the Markdown summary.
pub fn run(signoff_dir: &Path, out: &Path) -> Result<Outcome> {
    let kit = read_reference(&signoff_dir.join(format!("models/reference.{CORNER}.csv")))?;
    let report = read_report(&signoff_dir.join("report.json"))?;

    let mut types: BTreeMap<String, Errors> = BTreeMap::new();
    for (arc_type, entries) in kit {
        types.entry(arc_type).or_default().kit = entries;
    }
    if let Ok(simulated) = &report.ngspice {
        for (arc_type, entries) in simulated {
            let Some(errors) = types.get_mut(arc_type) else {
                bail!("report.json compares {arc_type} with ngspice, and models/reference.{CORNER}.csv has no entry of it");
            };
            errors.ngspice = entries.clone();
        }
    }
    let mut order: Vec<&String> = types.keys().collect();
    order.sort_by_key(|name| rank(name));

    // histograms
    fs::create_dir_all(out).with_context(|| format!("cannot make {}", out.display()))?;
    let mut drawn = Vec::new();
    for arc_type in &order {
        let path = out.join(file_name(arc_type));
        draw(&path, arc_type, &types[*arc_type])?;
        drawn.push(path);
    }

    // table
    let mut text = format!("# Errors against the kit's {CORNER} tables\n\n");
    writeln!(text, "Run folder `{}`, signoff configuration `{}`, verdict {}.\n", signoff_dir.display(), report.name, report.verdict)?;
    writeln!(
        text,
        "The error of an entry is our value less the kit's, in percent of the kit's value, as signoff's reference check \
         defines it (it divides by no less than 0.001 ps). The median is that of the errors' sizes, as in signoff's \
         figures, and the worst is the largest in size, with its sign. The ngspice columns compare our table with \
         signoff's fresh ngspice runs at the points its arcs check picked, against the nearer end of the span that the \
         side states gave, so a value inside the span reads 0.\n"
    )?;
    text.push_str("| arc type | kit entries | median % | worst % | worst entry | ngspice points | worst % | worst entry |\n");
    text.push_str("|---|---|---|---|---|---|---|---|\n");
    let simulated = report.ngspice.is_ok();
    for arc_type in &order {
        let errors = &types[*arc_type];
        row(&mut text, arc_type, &errors.kit, (simulated && is_delay(arc_type)).then_some(&errors.ngspice[..]))?;
    }
    for (name, delays) in [("all delays and slews", true), ("all constraints", false)] {
        let pooled: Vec<&Errors> = order.iter().filter(|arc_type| is_delay(arc_type) == delays).map(|arc_type| &types[*arc_type]).collect();
        if pooled.is_empty() {
            continue;
        }
        let kit: Vec<Entry> = pooled.iter().flat_map(|errors| errors.kit.clone()).collect();
        let ngspice: Vec<Entry> = pooled.iter().flat_map(|errors| errors.ngspice.clone()).collect();
        row(&mut text, name, &kit, (simulated && delays).then_some(&ngspice[..]))?;
    }

    // signoff's own figures and what is missing
    text.push('\n');
    if report.figures.is_empty() {
        writeln!(text, "report.json gives no kit_median_error figure for {CORNER}.")?;
    } else {
        let figures: Vec<String> = report.figures.iter().map(|(key, value)| format!("{key} {value:.2}")).collect();
        writeln!(text, "Signoff's figures in report.json are {}.", figures.join(" and "))?;
    }
    if let Err(reason) = &report.ngspice {
        writeln!(text, "There is no ngspice comparison, because {reason}.")?;
    }
    if !report.unmeasured.is_empty() {
        writeln!(text, "These arcs items carry no ngspice figure and are not counted: {}.", report.unmeasured.join(", "))?;
    }

    fs::write(out.join("summary.md"), &text).with_context(|| format!("cannot write {}", out.join("summary.md").display()))?;
    Ok(Outcome { summary: text, drawn })
}
