use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::plan::Prepared;
use super::sample::{SamplePoint, Step, section_text};
use super::sigma::CellSigma;
use super::{Options, read_back_counted, report, tables};
use crate::arcs::stimulus::Target;
use crate::jobs::pool::Outcome;
use crate::jobs::seeds::Purpose;
use crate::jobs::{Job, JobResult};
use crate::kit::liberty::{Group, parse};
use crate::liberty::model::{SigmaType, TableKind};
use crate::measure::solver::{self, NOMINAL_STEP};
use crate::stats::ratio::{self, Compared, FAMILY_CONFIDENCE, Judgement};

/// First words of the line that a class miss prints, which the doubled-sigma fault looks for.
pub const MISS: &str = "check-sigma: FAIL sigma tables disagree with fresh Monte Carlo";

/// First words of every other failure: the check could not decide.
pub const UNDECIDED: &str = "check-sigma: FAIL the check could not run";

/// Share of the corner interval between the compared point and the largest-sigma corner.
const CORNER_OFFSET: f64 = 0.25;

/// The four grid points around a point, as (slew index, load index, weight).
pub type Weights = [(usize, usize, f64); 4];

/// Where a compared point lies in its table.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Place {
    /// Middle of the middle interval of both axes.
    Inside,
    /// Middle of the last slew interval, at the inside load.
    LastSlew,
    /// The interval of both axes at the table's largest corner, a quarter of the way from it.
    Corner,
}

impl Place {
    pub fn name(self) -> &'static str {
        match self {
            Place::Inside => "inside",
            Place::LastSlew => "last slew",
            Place::Corner => "corner",
        }
    }
}

/// One `ocv_sigma_*` table of the written library, in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct WrittenTable {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: Option<String>,
    pub kind: TableKind,
    pub sigma_type: SigmaType,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl WrittenTable {
    pub fn name(&self) -> String {
        format!("{} {} to {} ocv_sigma_{} {}", self.cell, self.related_pin, self.pin, self.kind.liberty_name(), self.sigma_type.liberty_name())
    }

    /// The table's value at a point inside its index, as OpenSTA interpolates it, and the four
    /// grid points with their weights.
    pub fn at(&self, slew: f64, load: f64) -> Result<(f64, Weights)> {
        let (i, s) = interval(&self.index_1, slew).with_context(|| format!("{}: slew {slew} ns", self.name()))?;
        let (j, l) = interval(&self.index_2, load).with_context(|| format!("{}: load {load} pF", self.name()))?;
        let weights = [(i, j, (1.0 - s) * (1.0 - l)), (i + 1, j, s * (1.0 - l)), (i, j + 1, (1.0 - s) * l), (i + 1, j + 1, s * l)];
        let value = weights.iter().map(|&(a, b, w)| w * self.values[a][b]).sum();
        Ok((value, weights))
    }

    /// The inside, last-slew and corner points, in ns and pF.
    pub fn points(&self) -> Result<[(Place, f64, f64); 3]> {
        let (slews, loads) = (self.index_1.len(), self.index_2.len());
        if slews < 3 || loads < 3 {
            bail!("{}: a {slews} by {loads} table has no interval inside it", self.name());
        }
        let along = |axis: &[f64], index: usize, share: f64| axis[index] + share * (axis[index + 1] - axis[index]);
        let (inside_slew, inside_load) = ((slews - 2) / 2, (loads - 2) / 2);
        let inside = (Place::Inside, along(&self.index_1, inside_slew, 0.5), along(&self.index_2, inside_load, 0.5));
        let last_slew = (Place::LastSlew, along(&self.index_1, slews - 2, 0.5), inside.2);

        // largest of the four corners; the first of equals
        let corners = [(0, 0), (slews - 1, 0), (0, loads - 1), (slews - 1, loads - 1)];
        let mut largest = corners[0];
        for &(i, j) in &corners[1..] {
            if self.values[i][j] > self.values[largest.0][largest.1] {
                largest = (i, j);
            }
        }
        let toward = |corner: usize, count: usize, axis: &[f64]| {
            if corner == 0 { along(axis, 0, CORNER_OFFSET) } else { along(axis, count - 2, 1.0 - CORNER_OFFSET) }
        };
        let corner = (Place::Corner, toward(largest.0, slews, &self.index_1), toward(largest.1, loads, &self.index_2));
        Ok([inside, last_slew, corner])
    }
}

/// The interval of an ascending axis that holds `value`, and the share of the way along it.
/// A value outside the axis fails, since the check compares inside the grid only.
fn interval(axis: &[f64], value: f64) -> Result<(usize, f64)> {
    if axis.len() < 2 || axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("the index {axis:?} is not ascending");
    }
    if !(value >= axis[0] && value <= axis[axis.len() - 1]) {
        bail!("{value} lies outside the index {axis:?}");
    }
    let index = axis.windows(2).position(|pair| value <= pair[1]).context("no interval")?;
    Ok((index, (value - axis[index]) / (axis[index + 1] - axis[index])))
}

/// Every sigma table of a library. A sigma table under a conditional timing group, a garbled
/// index or a value that is not finite and positive fails.
pub fn written_tables(library: &Group) -> Result<Vec<WrittenTable>> {
    let mut found = Vec::new();
    for cell in library.subgroups("cell") {
        let cell_name = cell.name().context("a cell without a name")?.to_string();
        for pin in cell.subgroups("pin") {
            let pin_name = pin.name().context("a pin without a name")?.to_string();
            for timing in pin.subgroups("timing") {
                for kind in [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition] {
                    let group = format!("ocv_sigma_{}", kind.liberty_name());
                    for table in timing.subgroups(&group) {
                        let related_pin = timing.text("related_pin")?.to_string();
                        let place = format!("{cell_name} {related_pin} to {pin_name} {group}");
                        if timing.attribute("when").is_some() {
                            bail!("{place}: a sigma table under a `when` condition, which this check does not pick");
                        }
                        let sigma_type = match table.optional_text("sigma_type") {
                            Some("early") => SigmaType::Early,
                            Some("late") => SigmaType::Late,
                            other => bail!("{place}: sigma_type {other:?}"),
                        };
                        let index_1 = table.numbers("index_1").with_context(|| place.clone())?;
                        let index_2 = table.numbers("index_2").with_context(|| place.clone())?;
                        let values = table.complex("values").with_context(|| format!("{place}: no values"))?.rows().with_context(|| place.clone())?;
                        if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
                            bail!("{place}: the values do not cover the index");
                        }
                        if let Some(bad) = values.iter().flatten().find(|v| !(v.is_finite() && **v > 0.0)) {
                            bail!("{place}: a sigma of {bad}");
                        }
                        found.push(WrittenTable {
                            cell: cell_name.clone(),
                            related_pin,
                            pin: pin_name.clone(),
                            timing_type: timing.optional_text("timing_type").map(str::to_string),
                            kind,
                            sigma_type,
                            index_1,
                            index_2,
                            values,
                        });
                    }
                }
            }
        }
    }
    if found.is_empty() {
        bail!("the library holds no sigma table");
    }
    Ok(found)
}

/// Early and late of fresh samples about their centre: the root of the mean square of the
/// positive parts of each side's deviations, doubled, since half the samples lie on a side.
pub fn fresh_early_late(values: &[f64], centre: f64) -> Result<(f64, f64)> {
    if values.len() < 2 {
        bail!("{} fresh samples", values.len());
    }
    if !centre.is_finite() {
        bail!("the centre is {centre}");
    }
    let mut squares = [0.0f64; 2];
    for (index, value) in values.iter().enumerate() {
        if !value.is_finite() {
            bail!("fresh sample {index} holds {value}");
        }
        squares[0] += (centre - value).max(0.0).powi(2);
        squares[1] += (value - centre).max(0.0).powi(2);
    }
    let [early, late] = squares.map(|sum| (2.0 * sum / values.len() as f64).sqrt());
    if early == 0.0 || late == 0.0 {
        bail!("no fresh sample lies on one side of the centre");
    }
    Ok((early, late))
}

/// The fresh run of one point of a cell: its step, centre and half-step values and its
/// samples, a delay and a transition each, measure by measure.
#[derive(Debug, Clone)]
pub struct FreshPoint {
    pub point: SamplePoint,
    pub centre: Vec<Vec<f64>>,
    pub half_step: Vec<Vec<f64>>,
    pub samples: Vec<Vec<Vec<f64>>>,
}

impl FreshPoint {
    /// The raw values of one table at this point: its measure's slot of every sample and of the
    /// centre.
    fn values(&self, timing: usize, kind: TableKind) -> Result<(Vec<f64>, f64, f64)> {
        let (measure, slot) = slot_of(&self.point, timing, kind)?;
        let pick = |values: &[Vec<f64>], what: &str| values.get(measure).and_then(|m| m.get(slot)).copied().with_context(|| format!("the {what} misses {}", kind.liberty_name()));
        let samples = self.samples.iter().enumerate().map(|(i, s)| pick(s, &format!("fresh sample {i}"))).collect::<Result<Vec<f64>>>()?;
        Ok((samples, pick(&self.centre, "zero-mismatch run")?, pick(&self.half_step, "half-step run")?))
    }
}

/// Measure and slot of a timing spec's table kind at a sample point.
fn slot_of(point: &SamplePoint, timing: usize, kind: TableKind) -> Result<(usize, usize)> {
    let found: Vec<(usize, usize)> = point
        .quantities
        .iter()
        .enumerate()
        .filter(|(_, q)| matches!(q.target, Target::Timing { timing: t, .. } if t == timing))
        .flat_map(|(m, q)| q.kinds.iter().enumerate().filter(|(_, k)| **k == kind).map(move |(s, _)| (m, s)))
        .collect();
    match found.as_slice() {
        [one] => Ok(*one),
        _ => bail!("{} measures of {} at {} ns, {} pF, not one", found.len(), kind.liberty_name(), point.slew, point.load),
    }
}

/// One compared point of a class.
#[derive(Debug, Clone)]
pub struct Compare {
    pub place: Place,
    pub slew: f64,
    pub load: f64,
    pub step: f64,
    pub table: f64,
    pub table_freedom: f64,
    pub fresh: f64,
    pub fresh_freedom: f64,
    pub floor_ratio: f64,
}

/// One class: a table and its three points.
#[derive(Debug, Clone)]
pub struct Class {
    pub table: WrittenTable,
    pub table_samples: usize,
    pub fresh_samples: usize,
    /// Relative variance of the class's squared one-sided deviation, pooled over its grid and
    /// over its fresh points, and the larger of the two, which sets both freedoms.
    pub table_shape: f64,
    pub fresh_shape: f64,
    pub shape: f64,
    pub points: Vec<Compare>,
}

/// What the check found: its report lines, each failing cell with its worst miss and its row
/// for signoff/pending, and the library written again without those cells.
#[derive(Debug)]
pub struct Checked {
    pub lines: Vec<String>,
    pub misses: Vec<(String, String)>,
    pub rows: Vec<String>,
    pub rewritten: Option<std::path::PathBuf>,
}

/// Reads the written library and the cached characterisation, runs the fresh samples of every
/// cell with sigma tables (or reads them from the cache), and judges every table at its three
/// points. A class that misses leaves its cell out of the library, which is written again.
pub fn check(options: &Options) -> Result<Checked> {
    let list = crate::arcs::CellList::read(&options.cell_list)?;
    let out = options.out.clone().unwrap_or_else(|| options.root.join(&list.out));
    let path = out.join(format!("{}.lib", list.library));
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let library = parse(&text, &path.display().to_string())?;
    let written = written_tables(&library).with_context(|| path.display().to_string())?;
    let (mut prepared, counts) = read_back_counted(options)?;
    if prepared.out.join(format!("{}.lib", prepared.list.library)) != path {
        bail!("the list's library is not {}", path.display());
    }
    let samples = prepared.list.samples.clone().context("the cell list sets no sample counts")?;

    // the fresh run of each cell at the union of its tables' points
    let mut cells: BTreeMap<String, Vec<WrittenTable>> = BTreeMap::new();
    for table in written {
        cells.entry(table.cell.clone()).or_default().push(table);
    }
    let mut classes = Vec::new();
    for (cell, tables) in &cells {
        let run = prepared.sigma(cell)?;
        if let Some(reason) = &run.failure {
            bail!("{cell}: its sigma run failed, yet the library holds its tables ({reason})");
        }
        let grid = prepared.grid_points(cell)?;
        for table in tables {
            same_index(table, &grid)?;
        }
        let mut wanted: Vec<(f64, f64)> = Vec::new();
        for table in tables {
            for (_, slew, load) in table.points()? {
                if !wanted.iter().any(|&(s, l)| s == slew && l == load) {
                    wanted.push((slew, load));
                }
            }
        }
        let count = samples.fresh_count(cell);
        let fresh = fresh_run(options, &prepared, cell, run, tables, &wanted, count)?;
        classes.extend(compare(&prepared, cell, run, tables, &fresh, count)?);
    }

    let compared: Vec<Vec<Compared>> = classes
        .iter()
        .map(|class| class.points.iter().map(|p| Compared { table: p.table, table_freedom: p.table_freedom, fresh: p.fresh, fresh_freedom: p.fresh_freedom }).collect())
        .collect();
    let judgement = ratio::judge(&compared, FAMILY_CONFIDENCE)?;
    let (mut lines, misses) = report_lines(&classes, &judgement);

    // cells with samples whose tables are not in the library
    for cell in prepared.cells.iter().filter_map(|c| c.sigma.as_ref()).map(|run| run.cell.clone()) {
        if cells.contains_key(&cell) {
            continue;
        }
        if !super::early_late::left_out(&text, &cell) {
            bail!("{cell}: the library holds no sigma table of it and no note that it was left out");
        }
        lines.insert(1, format!("check-sigma: {cell} is left out of the library, as its header notes, so its tables are not checked"));
    }

    let mut rewritten = None;
    let mut rows = Vec::new();
    for (cell, error) in &misses {
        rows.push(pending_row(&options.root, &prepared.list.signoff, cell, &format!("sigma against fresh Monte Carlo misses: {error}"))?);
    }
    if !misses.is_empty() {
        for (cell, error) in &misses {
            let run = prepared.cells.iter_mut().find(|c| &c.description.name == cell).context("a missed cell is not in the list")?;
            run.failure = Some(format!("sigma against fresh Monte Carlo misses: {error}"));
        }
        let built = tables::build(&prepared.cells, &prepared.setting);
        let outcome = report::write(options, &prepared, built, &counts)?;
        rewritten = Some(outcome.library);
    }
    Ok(Checked { lines, misses, rows, rewritten })
}

/// The signoff/pending row of a cell that is left out of the library, as signoff names an absent
/// cell (`NAME:liberty:CELL/CORNER/present`), with the reason.
pub fn pending_row(root: &std::path::Path, signoff: &str, cell: &str, reason: &str) -> Result<String> {
    let read = |path: &std::path::Path| -> Result<toml::Value> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        toml::from_str(&text).with_context(|| format!("cannot read {}", path.display()))
    };
    let path = root.join(signoff);
    let config = read(&path)?;
    let name = match config.get("name") {
        Some(name) => name.as_str().context("a name that is not a string")?.to_string(),
        None => path.file_stem().and_then(|s| s.to_str()).context("a configuration without a file name")?.to_string(),
    };
    let mut corners = Vec::new();
    let mut files = vec![config.clone()];
    if let Some(include) = config.get("include") {
        files.push(read(&root.join(include.as_str().context("an include that is not a string")?))?);
    }
    for file in &files {
        for corner in file.get("corner").and_then(|c| c.as_array()).into_iter().flatten() {
            corners.push(corner.get("name").and_then(|n| n.as_str()).context("a corner without a name")?.to_string());
        }
    }
    let [corner] = corners.as_slice() else { bail!("{signoff} has {} corners, not one", corners.len()) };
    Ok(format!("{name}:liberty:{cell}/{corner}/present  {reason}"))
}

/// Fails unless a written table's index is the cell's grid.
fn same_index(table: &WrittenTable, grid: &[(f64, f64)]) -> Result<()> {
    let mut slews: Vec<f64> = grid.iter().map(|p| p.0).collect();
    let mut loads: Vec<f64> = grid.iter().map(|p| p.1).collect();
    for axis in [&mut slews, &mut loads] {
        axis.sort_by(f64::total_cmp);
        axis.dedup();
    }
    let close = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-6 * y.abs());
    if !(close(&table.index_1, &slews) && close(&table.index_2, &loads)) {
        bail!("{}: the index is not the cell's grid", table.name());
    }
    Ok(())
}

/// The cell's unconditional timing spec that a table belongs to.
fn timing_index(prepared: &Prepared, table: &WrittenTable) -> Result<usize> {
    let cell = prepared.cell(&table.cell)?;
    let found: Vec<usize> = cell
        .timings
        .iter()
        .enumerate()
        .filter(|(_, t)| t.when.is_none() && t.related_pin == table.related_pin && t.pin == table.pin && t.timing_type == table.timing_type)
        .map(|(index, _)| index)
        .collect();
    match found.as_slice() {
        [one] => Ok(*one),
        _ => bail!("{}: {} timing specs of the cell match, not one", table.name(), found.len()),
    }
}

/// The grid point of the characterisation nearest a written index value.
fn grid_value(axis: &[f64], written: f64) -> f64 {
    axis.iter().copied().min_by(|a, b| (a - written).abs().total_cmp(&(b - written).abs())).unwrap_or(written)
}

/// The finest step of the four grid points around a point, where the floor held.
fn step_around(run: &CellSigma, table: &WrittenTable, slew: f64, load: f64, slews: &[f64], loads: &[f64]) -> Result<f64> {
    let (_, weights) = table.at(slew, load)?;
    let mut step = f64::INFINITY;
    for (i, j, _) in weights {
        let (s, l) = (grid_value(slews, table.index_1[i]), grid_value(loads, table.index_2[j]));
        let point = run.point(s, l).with_context(|| format!("{}: no sigma samples at {s} ns, {l} pF", run.cell))?;
        step = step.min(point.point.step);
    }
    Ok(step)
}

/// Nominal run, centre, half step and fresh samples of one cell at the given points.
fn fresh_run(options: &Options, prepared: &Prepared, cell: &str, run: &CellSigma, tables: &[WrittenTable], wanted: &[(f64, f64)], count: usize) -> Result<Vec<FreshPoint>> {
    let grid = prepared.grid_points(cell)?;
    let mut slews: Vec<f64> = grid.iter().map(|p| p.0).collect();
    let mut loads: Vec<f64> = grid.iter().map(|p| p.1).collect();
    for axis in [&mut slews, &mut loads] {
        axis.sort_by(f64::total_cmp);
        axis.dedup();
    }

    // nominal values at each point, for its side state
    let mut steps = Vec::new();
    let mut nominal_jobs = Vec::new();
    for &(slew, load) in wanted {
        let step = step_around(run, &tables[0], slew, load, &slews, &loads)?;
        steps.push(step);
        let id = format!("{cell}/check-sigma/nominal at {slew} ns, {load} pF");
        nominal_jobs.push(prepared.nominal_job(cell, id, &[(slew, load)], step.min(NOMINAL_STEP))?);
    }
    let nominal = results(super::sample::simulate(options, &nominal_jobs)?, &nominal_jobs)?;
    let mut points = Vec::new();
    for ((&(slew, load), &step), result) in wanted.iter().zip(&steps).zip(&nominal) {
        let values = result.points.first().context("a nominal run holds no point")?;
        points.push(prepared.sample_point(cell, slew, load, values, Step::Fixed(step))?);
    }

    // centre and half step on the zero-mismatch deck, then the samples
    let still = prepared.sample_deck(cell, &section_text(prepared, false)?)?;
    let mismatch = prepared.sample_deck(cell, &section_text(prepared, true)?)?;
    let prefix = format!("{cell}/check-sigma");
    let mut jobs = vec![
        prepared.sample_job(cell, format!("{prefix}/centre"), &still, None, &points, 1.0)?,
        prepared.sample_job(cell, format!("{prefix}/half step"), &still, None, &points, 0.5)?,
    ];
    for i in 0..count {
        let seed = Purpose::FreshCheck.seed(i)?;
        jobs.push(prepared.sample_job(cell, format!("{prefix}/sample {i}"), &mismatch, Some(seed), &points, 1.0)?);
    }
    let found = results(super::sample::simulate(options, &jobs)?, &jobs)?;
    fresh_points(points, &found)
}

/// Each job's result, or the first failure.
fn results(outcomes: Vec<Outcome>, jobs: &[Job]) -> Result<Vec<JobResult>> {
    if outcomes.len() != jobs.len() {
        bail!("{} outcomes for {} jobs", outcomes.len(), jobs.len());
    }
    outcomes.into_iter().zip(jobs).map(|(outcome, job)| outcome.map_err(|failure| anyhow::anyhow!("{}: {}", job.id, failure.message))).collect()
}

/// Splits centre, half-step and sample results by point. Every result must hold every point
/// with every measure of it.
pub fn fresh_points(points: Vec<SamplePoint>, found: &[JobResult]) -> Result<Vec<FreshPoint>> {
    let [centre, half_step, samples @ ..] = found else { bail!("{} fresh results, not a centre, a half step and samples", found.len()) };
    if samples.len() < 2 {
        bail!("{} fresh samples", samples.len());
    }
    for (index, result) in found.iter().enumerate() {
        if result.points.len() != points.len() {
            bail!("fresh result {index} holds {} points, not {}", result.points.len(), points.len());
        }
        for (point, values) in points.iter().zip(&result.points) {
            if values.len() != point.quantities.len() || values.iter().any(|v| v.len() != 2 || v.iter().any(|x| !x.is_finite())) {
                bail!("fresh result {index} at {} ns, {} pF is garbled", point.slew, point.load);
            }
        }
    }
    Ok(points
        .into_iter()
        .enumerate()
        .map(|(p, point)| FreshPoint {
            point,
            centre: centre.points[p].clone(),
            half_step: half_step.points[p].clone(),
            samples: samples.iter().map(|s| s.points[p].clone()).collect(),
        })
        .collect())
}

/// Each table of a cell at its three points: the written value and the freedom of the
/// characterisation samples around it, the fresh value and its freedom.
fn compare(prepared: &Prepared, cell: &str, run: &CellSigma, tables: &[WrittenTable], fresh: &[FreshPoint], count: usize) -> Result<Vec<Class>> {
    let grid = prepared.grid_points(cell)?;
    let mut slews: Vec<f64> = grid.iter().map(|p| p.0).collect();
    let mut loads: Vec<f64> = grid.iter().map(|p| p.1).collect();
    for axis in [&mut slews, &mut loads] {
        axis.sort_by(f64::total_cmp);
        axis.dedup();
    }
    let mut classes = Vec::new();
    for table in tables {
        let timing = timing_index(prepared, table)?;
        let early = table.sigma_type == SigmaType::Early;

        // the class's shape, pooled over every grid point of its table
        let mut sets = Vec::new();
        for &(slew, load) in &grid {
            let point = run.point(slew, load).with_context(|| format!("{}: no sigma samples at {slew} ns, {load} pF", table.name()))?;
            let (measure, slot) = slot_of(&point.point, timing, table.kind).with_context(|| table.name())?;
            let centre = point.centre.get(measure).and_then(|m| m.get(slot)).copied().with_context(|| format!("{}: no centre at {slew} ns, {load} pF", table.name()))?;
            let values = point.samples.iter().map(|s| s.get(measure).and_then(|m| m.get(slot)).copied().context("a short sample")).collect::<Result<Vec<f64>>>()?;
            sets.push((values, centre));
        }
        let pooled: Vec<(&[f64], f64)> = sets.iter().map(|(values, centre)| (values.as_slice(), *centre)).collect();
        let table_shape = ratio::semi_shape(&pooled, early).with_context(|| table.name())?;

        // and over its fresh points
        let mut fresh_sets = Vec::new();
        for (_, slew, load) in table.points()? {
            let found = fresh.iter().find(|f| f.point.slew == slew && f.point.load == load).with_context(|| format!("{}: no fresh run at {slew} ns, {load} pF", table.name()))?;
            let (values, centre, _) = found.values(timing, table.kind).with_context(|| table.name())?;
            fresh_sets.push((values, centre));
        }
        let pooled: Vec<(&[f64], f64)> = fresh_sets.iter().map(|(values, centre)| (values.as_slice(), *centre)).collect();
        let fresh_shape = ratio::semi_shape(&pooled, early).with_context(|| format!("{}: the fresh samples", table.name()))?;
        let shape = ratio::largest(&[table_shape, fresh_shape])?;
        let grid_freedom = ratio::shape_freedom(shape, run.samples)?;
        let fresh_freedom = ratio::shape_freedom(shape, count)?;

        let mut points = Vec::new();
        for (place, slew, load) in table.points()? {
            let name = || format!("{} at the {} point ({slew} ns, {load} pF)", table.name(), place.name());
            let (value, weights) = table.at(slew, load)?;
            let shares: Vec<f64> = weights.iter().map(|w| w.2).collect();
            let sigmas: Vec<f64> = weights.iter().map(|&(i, j, _)| table.values[i][j]).collect();
            let table_freedom = ratio::interpolated_freedom(&shares, &sigmas, &[grid_freedom; 4]).with_context(name)?;

            // the fresh side
            let found = fresh.iter().find(|f| f.point.slew == slew && f.point.load == load).with_context(|| format!("{}: no fresh run", name()))?;
            let (values, centre, half_step) = found.values(timing, table.kind).with_context(name)?;
            let (fresh_early, fresh_late) = fresh_early_late(&values, centre).with_context(name)?;
            let sigma = if early { fresh_early } else { fresh_late };
            let floor_ratio = solver::floor_ratio(centre, half_step, fresh_early.min(fresh_late)).with_context(name)?;
            if !solver::passes(floor_ratio) {
                bail!("{}: the solver floor misses at a step of {:.3} ps (ratio {floor_ratio:.3}), so the fresh sigma is not decided", name(), found.point.step * 1e12);
            }
            points.push(Compare { place, slew, load, step: found.point.step, table: value, table_freedom, fresh: sigma * 1e9, fresh_freedom, floor_ratio });
        }
        classes.push(Class { table: table.clone(), table_samples: run.samples, fresh_samples: count, table_shape, fresh_shape, shape, points });
    }
    Ok(classes)
}

/// The report of every class, and each cell that misses with its worst point.
fn report_lines(classes: &[Class], judgement: &Judgement) -> (Vec<String>, Vec<(String, String)>) {
    let mut lines = vec![format!(
        "check-sigma: {} comparisons at {} family-wise confidence, alpha {:.3e} each (Bonferroni)",
        judgement.comparisons, judgement.family_confidence, judgement.alpha
    )];
    let mut misses: BTreeMap<String, (f64, String)> = BTreeMap::new();
    for (class, verdict) in classes.iter().zip(&judgement.classes) {
        lines.push(format!(
            "class {}: samples {} table, {} fresh; shape {:.3} table, {:.3} fresh, freedoms {:.1} a grid point, {:.1} fresh; half-width {:.4}, largest fresh {:.4} ps, figure {:.4} ps: {}",
            class.table.name(),
            class.table_samples,
            class.fresh_samples,
            class.table_shape,
            class.fresh_shape,
            2.0 * class.table_samples as f64 / class.shape,
            2.0 * class.fresh_samples as f64 / class.shape,
            verdict.half_width,
            verdict.largest_fresh * 1e3,
            verdict.figure * 1e3,
            if verdict.pass() { "pass" } else { "MISS" }
        ));
        for (point, v) in class.points.iter().zip(&verdict.points) {
            let line = format!(
                "  {:<9} {:.6} ns {:.6} pF step {:.3} ps floor {:.3}: table {:.4} ps (freedom {:.1}), fresh {:.4} ps (freedom {:.1}), ratio {:.4} in {:.4} to {:.4}, error {:.4} ps against {:.4} ps, to bound {:.3}: {}",
                point.place.name(),
                point.slew,
                point.load,
                point.step * 1e12,
                point.floor_ratio,
                point.table * 1e3,
                point.table_freedom,
                point.fresh * 1e3,
                point.fresh_freedom,
                v.ratio,
                v.interval.0,
                v.interval.1,
                v.error * 1e3,
                verdict.figure * 1e3,
                v.error_to_bound(),
                if v.pass() { "pass" } else { "MISS" }
            );
            if !v.pass() {
                let worst = v.error_to_bound();
                let text = format!("{} at the {} point: table {:.4} ps, fresh {:.4} ps, ratio {:.4} outside {:.4} to {:.4} or error {:.4} ps past {:.4} ps", class.table.name(), point.place.name(), point.table * 1e3, point.fresh * 1e3, v.ratio, v.interval.0, v.interval.1, v.error * 1e3, verdict.figure * 1e3);
                let entry = misses.entry(class.table.cell.clone()).or_insert((worst, text.clone()));
                if worst > entry.0 {
                    *entry = (worst, text);
                }
            }
            lines.push(line);
        }
    }
    (lines, misses.into_iter().map(|(cell, (_, text))| (cell, text)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::jobs::pool::Failure;

    const LIBRARY: &str = r#"library (test) {
  cell ("nokit_inv") {
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise ("t") { index_1 ("0.1, 0.2, 0.4, 0.8"); index_2 ("0.01, 0.02, 0.04"); values ("1, 1, 1", "1, 1, 1", "1, 1, 1", "1, 1, 1"); }
        ocv_sigma_cell_rise ("t") {
          sigma_type : "early";
          index_1 ("0.1, 0.2, 0.4, 0.8");
          index_2 ("0.01, 0.02, 0.04");
          values ("1, 2, 4", "3, 5, 8", "6, 9, 13", "11, 15, 20");
        }
      }
    }
  }
}"#;

    fn table() -> WrittenTable {
        written_tables(&parse(LIBRARY, "test").unwrap()).unwrap().remove(0)
    }

    #[test]
    fn tables_are_read_with_their_arc_and_side() {
        let table = table();
        assert_eq!((table.cell.as_str(), table.related_pin.as_str(), table.pin.as_str()), ("nokit_inv", "A", "Y"));
        assert_eq!((table.kind, table.sigma_type), (TableKind::CellRise, SigmaType::Early));
        assert_eq!(table.values[3], vec![11.0, 15.0, 20.0]);
    }

    #[test]
    fn interpolation_off_the_grid_and_in_the_last_interval() {
        let table = table();

        // inside: a quarter along slew 0.2 to 0.4, half along load 0.01 to 0.02
        let (value, weights) = table.at(0.25, 0.015).unwrap();
        let expected = 0.75 * (0.5 * 3.0 + 0.5 * 5.0) + 0.25 * (0.5 * 6.0 + 0.5 * 9.0);
        assert!((value - expected).abs() < 1e-12, "{value} against {expected}");
        assert!((weights.iter().map(|w| w.2).sum::<f64>() - 1.0).abs() < 1e-12);

        // last interval of both axes: 0.7 is three quarters along 0.4 to 0.8, 0.035 is 0.75 along 0.02 to 0.04
        let (value, _) = table.at(0.7, 0.035).unwrap();
        let expected = 0.25 * (0.25 * 9.0 + 0.75 * 13.0) + 0.75 * (0.25 * 15.0 + 0.75 * 20.0);
        assert!((value - expected).abs() < 1e-12, "{value} against {expected}");

        // on the grid and at the far corner
        assert_eq!(table.at(0.2, 0.02).unwrap().0, 5.0);
        assert_eq!(table.at(0.8, 0.04).unwrap().0, 20.0);

        // outside the index
        assert!(table.at(0.05, 0.02).is_err());
        assert!(table.at(0.2, 0.05).is_err());
        assert!(table.at(f64::NAN, 0.02).is_err());
    }

    #[test]
    fn points_lie_off_the_grid_and_by_the_largest_corner() {
        let mut table = table();
        let [inside, last, corner] = table.points().unwrap();
        assert_eq!((inside.0, last.0, corner.0), (Place::Inside, Place::LastSlew, Place::Corner));
        assert!((inside.1 - 0.3).abs() < 1e-12 && (inside.2 - 0.015).abs() < 1e-12, "{inside:?}");
        assert!((last.1 - 0.6).abs() < 1e-12 && last.2 == inside.2, "{last:?}");
        assert!((corner.1 - 0.7).abs() < 1e-12 && (corner.2 - 0.035).abs() < 1e-12, "{corner:?}");

        // the largest corner moves, in either order of the others
        for (at, slew, load) in [((0, 0), 0.125, 0.0125), ((3, 0), 0.7, 0.0125), ((0, 2), 0.125, 0.035)] {
            let mut moved = table.clone();
            moved.values[at.0][at.1] = 30.0;
            let corner = moved.points().unwrap()[2];
            assert!((corner.1 - slew).abs() < 1e-12 && (corner.2 - load).abs() < 1e-12, "{at:?}: {corner:?}");
        }
        table.values[0][0] = 20.0;
        let corner = table.points().unwrap()[2];
        assert!((corner.1 - 0.125).abs() < 1e-12, "a tie goes to the first corner: {corner:?}");

        // too small a table has no inside interval
        let mut small = self::table();
        small.index_1.truncate(2);
        small.values.truncate(2);
        assert!(small.points().is_err());
    }

    #[test]
    fn a_library_without_sigma_or_with_a_garbled_table_fails() {
        let plain = LIBRARY.replace("ocv_sigma_cell_rise", "cell_fall");
        assert!(written_tables(&parse(&plain, "test").unwrap()).is_err());
        for garbled in [
            LIBRARY.replace("\"11, 15, 20\"", "\"11, 15\""),
            LIBRARY.replace("\"11, 15, 20\"", "\"11, 0, 20\""),
            LIBRARY.replace("\"11, 15, 20\"", "\"11, nan, 20\""),
            LIBRARY.replace("sigma_type : \"early\";", "sigma_type : \"both\";"),
            LIBRARY.replace("sigma_type : \"early\";", ""),
            LIBRARY.replace("related_pin : \"A\";", "related_pin : \"A\"; when : \"B\";"),
            LIBRARY.replace("index_1 (\"0.1, 0.2, 0.4, 0.8\");\n", ""),
        ] {
            if let Ok(library) = parse(&garbled, "test") {
                assert!(written_tables(&library).is_err(), "{garbled}");
            }
        }
    }

    #[test]
    fn fresh_early_and_late_against_the_early_late_check() {
        let values = [1.0, 4.0, -2.0, 0.5, 3.0, -1.0];
        let (early, late) = fresh_early_late(&values, 0.5).unwrap();
        // below 0.5: -2 and -1, squares 6.25 and 2.25; above: 1, 4 and 3, squares 0.25, 12.25, 6.25
        assert!((early - (2.0 * 8.5 / 6.0f64).sqrt()).abs() < 1e-12, "{early}");
        assert!((late - (2.0 * 18.75 / 6.0f64).sqrt()).abs() < 1e-12, "{late}");

        let mut random = crate::stats::random::Random::new(11);
        let skewed: Vec<f64> = (0..200).map(|_| random.normal().exp()).collect();
        let ours = fresh_early_late(&skewed, 1.0).unwrap();
        let theirs = super::super::early_late::recompute(&skewed, 1.0).unwrap();
        assert!((ours.0 - theirs.0).abs() < 1e-12 && (ours.1 - theirs.1).abs() < 1e-12, "{ours:?} {theirs:?}");
    }

    #[test]
    fn a_left_out_cell_gets_the_row_of_an_absent_cell() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let row = pending_row(root, "signoff/sample.toml", "sky130_fd_sc_hd__inv_1", "ratio 2.1").unwrap();
        assert_eq!(row, "sample:liberty:sky130_fd_sc_hd__inv_1/tt/present  ratio 2.1");
        assert!(pending_row(root, "signoff/nokit.toml", "sky130_fd_sc_hd__inv_1", "").is_err());
    }

    #[test]
    fn garbled_fresh_samples_fail() {
        assert!(fresh_early_late(&[1.0, f64::NAN, 3.0], 2.0).is_err());
        assert!(fresh_early_late(&[1.0, 2.0, 3.0], f64::INFINITY).is_err());
        assert!(fresh_early_late(&[3.0, 4.0, 5.0], 2.0).is_err(), "nothing below the centre");
        assert!(fresh_early_late(&[3.0], 2.0).is_err());
    }

    fn point() -> SamplePoint {
        SamplePoint { slew: 0.1, load: 0.01, clear_clock: None, step: 1e-12, quantities: Vec::new() }
    }

    fn result(values: Vec<Vec<Vec<f64>>>) -> JobResult {
        JobResult { points: values, searches: Vec::new(), analysis_seconds: 0.0 }
    }

    #[test]
    fn a_missing_or_garbled_fresh_result_fails() {
        let good = || result(vec![vec![]]);
        assert!(fresh_points(vec![point()], &[good(), good(), good(), good()]).is_ok());
        assert!(fresh_points(vec![point()], &[good(), good(), good()]).is_err(), "one sample is too few");
        assert!(fresh_points(vec![point()], &[good(), good(), result(vec![]), good()]).is_err(), "a sample without its point");

        let mut with_measure = point();
        with_measure.quantities.push(super::super::sample::Quantity {
            target: Target::Timing { timing: 0, delay: TableKind::CellRise, transition: TableKind::RiseTransition, state: String::new() },
            kinds: [TableKind::CellRise, TableKind::RiseTransition],
            nominal: [1e-11, 2e-11],
            arc: "A to Y".into(),
        });
        let measured = |delay: f64| result(vec![vec![vec![delay, 2e-11]]]);
        assert!(fresh_points(vec![with_measure.clone()], &[measured(1e-11), measured(1e-11), measured(1.1e-11), measured(0.9e-11)]).is_ok());
        assert!(fresh_points(vec![with_measure.clone()], &[measured(1e-11), measured(1e-11), measured(f64::NAN), measured(0.9e-11)]).is_err());
        assert!(fresh_points(vec![with_measure], &[measured(1e-11), measured(1e-11), result(vec![vec![vec![1e-11]]]), measured(0.9e-11)]).is_err());

        // a job that failed in the workers
        let job = Job { id: "nokit_inv/check-sigma/sample 0".into(), deck: String::new(), seed: Some(1), points: Vec::new(), searches: Vec::new() };
        let failed = vec![Err(Failure { crashed: false, message: "no convergence".into() })];
        let error = format!("{:#}", results(failed, std::slice::from_ref(&job)).unwrap_err());
        assert!(error.contains("sample 0") && error.contains("no convergence"), "{error}");
        assert!(results(Vec::new(), std::slice::from_ref(&job)).is_err());
    }
}
