use std::fmt::Write;
use std::path::Path;

use anyhow::{Context, Result, bail};

use super::draws::Parameters;
use crate::characterise::sample::{self, MISMATCH_SECTION, SamplePoint, Step, section_text};
use crate::characterise::{Options, Prepared};
use crate::jobs::seeds::Purpose;
use crate::jobs::{JobResult, Point, worker};
use crate::kit::liberty::{self, Group};
use crate::liberty::model::TableKind;
use crate::measure::solver::{FRACTION, NOMINAL_STEP, nominal_step};
use crate::ngspice::session::Session;

pub const CELL: &str = "sky130_fd_sc_hd__inv_1";
pub const PIN: &str = "Y";
pub const RELATED_PIN: &str = "A";

/// The point of the comparison, the middle of the kit's 7 by 7 grid of A to Y (ns, pF).
pub const SLEW: f64 = 0.122474;
pub const LOAD: f64 = 0.00952062;

/// Bounds of sensitivity sigma over table sigma, wide enough for the sampling spread of the
/// table and narrow enough to catch a doubled or halved table.
pub const LOWER: f64 = 0.7;
pub const UPPER: f64 = 1.4;

/// Largest change of a contribution between the full and the half shift, as a share of the
/// quantity's sigma.
pub const SHIFT_AGREEMENT: f64 = 0.05;

/// The delays that the gate judges, and the transitions that are only reported.
pub const DELAYS: [TableKind; 2] = [TableKind::CellRise, TableKind::CellFall];
pub const TRANSITIONS: [TableKind; 2] = [TableKind::RiseTransition, TableKind::FallTransition];

// deck instance of the cell, as decks/cell.sp names it
const INSTANCE: &str = "xdut";

// a read-back delvto may differ from the value sent by the rounding of its text
const READ_BACK: f64 = 1e-9;

/// One transistor of the cell's netlist, W and L in um.
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub instance: String,
    pub model: String,
    pub width: f64,
    pub length: f64,
}

impl Transistor {
    /// The BSIM4 instance inside the kit's device subcircuit, which holds one transistor named
    /// M and the device's name.
    pub fn delvto(&self) -> String {
        format!("@m.{INSTANCE}.{}.m{}[delvto]", self.instance, self.model).to_lowercase()
    }
}

/// The transistors of `cell` in a deck that holds its subcircuit.
pub fn transistors(deck: &str, cell: &str) -> Result<Vec<Transistor>> {
    let mut lines: Vec<String> = Vec::new();
    for line in deck.lines() {
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }

    let opens = |line: &str| {
        let mut words = line.split_whitespace();
        words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell)
    };
    let start = lines.iter().position(|line| opens(line)).with_context(|| format!("the deck has no subcircuit {cell}"))?;
    if lines[start + 1..].iter().any(|line| opens(line)) {
        bail!("the deck defines {cell} twice");
    }

    let mut found = Vec::new();
    for line in &lines[start + 1..] {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if first.eq_ignore_ascii_case(".ends") {
            if found.is_empty() {
                bail!("{cell} holds no transistor");
            }
            return Ok(found);
        }
        if !first.to_ascii_lowercase().starts_with('x') {
            continue;
        }
        let named = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
        let model = words[named - 1];
        if !(model.starts_with("sky130_fd_pr__") && model.contains("fet")) {
            bail!("{cell} instance {first} is a {model}, not a transistor");
        }
        let size = |name: &str| -> Result<f64> {
            let text = words[named..]
                .iter()
                .find_map(|word| word.split_once('=').filter(|(key, _)| key.eq_ignore_ascii_case(name)).map(|(_, value)| value))
                .with_context(|| format!("{cell} instance {first} has no {name}"))?;
            let value: f64 = text.parse().with_context(|| format!("{cell} instance {first}: {name}={text} is not a number"))?;
            if !(value > 0.0 && value.is_finite()) {
                bail!("{cell} instance {first}: {name}={text} is not a positive size");
            }
            Ok(value)
        };
        found.push(Transistor { instance: first.to_string(), model: model.to_string(), width: size("w")?, length: size("l")? });
    }
    bail!("the subcircuit {cell} has no .ends")
}

/// Root sum of squares; an empty list or a value that is not finite fails.
pub fn quadrature(contributions: &[f64]) -> Result<f64> {
    if contributions.is_empty() {
        bail!("no contributions to sum");
    }
    if let Some(bad) = contributions.iter().find(|value| !value.is_finite()) {
        bail!("a contribution of {bad:e}");
    }
    Ok(contributions.iter().map(|value| value * value).sum::<f64>().sqrt())
}

/// Slope of one quantity on one transistor's delvto, in seconds per volt, from central
/// differences at the full and at half the shift.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Slope {
    pub kind: TableKind,
    pub full: f64,
    pub half: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub transistor: Transistor,
    /// delvto per unit mismatch draw, from the kit's own expression, in volts.
    pub spread: f64,
    /// delvto of the zero-mismatch deck, read from the device.
    pub delvto: f64,
    /// delvto read back at the full shift up and down.
    pub shifted: [f64; 2],
    pub slopes: Vec<Slope>,
}

impl Device {
    pub fn slope(&self, kind: TableKind) -> Result<&Slope> {
        self.slopes.iter().find(|s| s.kind == kind).with_context(|| format!("{} has no {} slope", self.transistor.instance, kind.liberty_name()))
    }
}

/// The measured sensitivities of the cell at one point.
#[derive(Debug, Clone)]
pub struct Sensitivity {
    pub point: SamplePoint,
    /// Each quantity of the zero-mismatch deck, in seconds.
    pub centre: Vec<(TableKind, f64)>,
    pub devices: Vec<Device>,
    /// ngspice's analysis time of the shifted runs, in seconds.
    pub analysis_seconds: f64,
}

impl Sensitivity {
    /// Sigma of one quantity from the slopes at the full shift, or at half of it.
    pub fn sigma(&self, kind: TableKind, half: bool) -> Result<f64> {
        let mut contributions = Vec::new();
        for device in &self.devices {
            let slope = device.slope(kind)?;
            contributions.push(if half { slope.half } else { slope.full } * device.spread);
        }
        quadrature(&contributions)
    }

    /// Fails where any contribution moves by more than SHIFT_AGREEMENT of its quantity's sigma
    /// between the full and the half shift, since the solver would then decide the figure.
    pub fn check_shifts(&self, kinds: &[TableKind]) -> Result<()> {
        let mut misses = Vec::new();
        for &kind in kinds {
            let sigma = self.sigma(kind, false)?;
            if sigma.is_nan() || sigma <= 0.0 {
                bail!("{} has a sensitivity sigma of {sigma:e} s", kind.liberty_name());
            }
            for device in &self.devices {
                let slope = device.slope(kind)?;
                let change = ((slope.half - slope.full) * device.spread).abs() / sigma;
                if change.is_nan() || change > SHIFT_AGREEMENT {
                    misses.push(format!(
                        "{} of {} moves by {change:.4} of sigma between the full and the half shift",
                        kind.liberty_name(),
                        device.transistor.instance
                    ));
                }
            }
        }
        if !misses.is_empty() {
            bail!("{}", misses.join("; "));
        }
        Ok(())
    }

    pub fn centre(&self, kind: TableKind) -> Result<f64> {
        self.centre.iter().find(|(k, _)| *k == kind).map(|(_, v)| *v).with_context(|| format!("no centre {}", kind.liberty_name()))
    }

    /// Device table, one line a transistor and quantity.
    pub fn table(&self) -> Result<String> {
        let mut text = format!(
            "sensitivity of {CELL} {RELATED_PIN} to {PIN} at {} ns, {} pF, largest step {:.3} ps, shifts of one spread and of half of it\n",
            self.point.slew,
            self.point.load,
            self.point.step * 1e12
        );
        text.push_str("device | model | W (um) | L (um) | delvto (mV) | spread (mV) | quantity | slope (ps/mV) | half-shift slope (ps/mV) | contribution (ps)\n");
        for device in &self.devices {
            let transistor = &device.transistor;
            for kind in DELAYS.iter().chain(&TRANSITIONS) {
                let slope = device.slope(*kind)?;
                let _ = writeln!(
                    text,
                    "{} | {} | {} | {} | {:.4} | {:.4} | {} | {:.5} | {:.5} | {:.4}",
                    transistor.instance,
                    transistor.model,
                    transistor.width,
                    transistor.length,
                    device.delvto * 1e3,
                    device.spread * 1e3,
                    kind.liberty_name(),
                    slope.full * 1e9,
                    slope.half * 1e9,
                    slope.full * device.spread * 1e12
                );
            }
        }
        Ok(text)
    }
}

/// Delvto of every transistor as the device holds it.
fn read_delvto(session: &Session, transistors: &[Transistor]) -> Result<Vec<f64>> {
    transistors
        .iter()
        .map(|transistor| {
            let name = transistor.delvto();
            session.vector(&name)?.first().copied().with_context(|| format!("{name} is empty"))
        })
        .collect()
}

/// One transient of the loaded deck with each transistor's delvto at its own value plus its
/// shift. Every value is sent and read back, so no shift of an earlier run stays behind.
fn shifted_run(session: &mut Session, deck: &str, point: &Point, transistors: &[Transistor], base: &[f64], shifts: &[f64]) -> Result<(Vec<Vec<f64>>, Vec<f64>)> {
    for ((transistor, value), shift) in transistors.iter().zip(base).zip(shifts) {
        session.command(&format!("alter {} = {:.12e}", transistor.delvto(), value + shift))?;
    }
    let read = read_delvto(session, transistors)?;
    for (((transistor, value), shift), read) in transistors.iter().zip(base).zip(shifts).zip(&read) {
        let off = (read - (value + shift)).abs();
        if off.is_nan() || off > READ_BACK {
            bail!("{} reads {read:e} V after it was set to {:e} V", transistor.delvto(), value + shift);
        }
    }
    let values = worker::run_point(session, deck, point)?;
    session.destroy_plots()?;
    Ok((values, read))
}

/// Each measured quantity of one run, by the point's quantities.
fn quantities(point: &SamplePoint, values: &[Vec<f64>]) -> Result<Vec<(TableKind, f64)>> {
    if values.len() != point.quantities.len() || values.iter().any(|v| v.len() != 2) {
        bail!("a run returned {} measures where the point has {}", values.len(), point.quantities.len());
    }
    let mut found = Vec::new();
    for (quantity, pair) in point.quantities.iter().zip(values) {
        for (kind, value) in quantity.kinds.iter().zip(pair) {
            if !value.is_finite() {
                bail!("{} is {value}", kind.liberty_name());
            }
            if found.iter().any(|(k, _)| k == kind) {
                bail!("the point measures {} twice", kind.liberty_name());
            }
            found.push((*kind, *value));
        }
    }
    for kind in DELAYS.iter().chain(&TRANSITIONS) {
        if !found.iter().any(|(k, _)| k == kind) {
            bail!("the point measures no {}", kind.liberty_name());
        }
    }
    Ok(found)
}

/// The cell's sample point at SLEW and LOAD from a nominal run of our own. With `reported`, the
/// step that characterise took at the point, a refined point takes that step and its nominal run
/// moves with it, as in characterise.
pub fn sample_point(session: &mut Session, prepared: &Prepared, reported: Option<f64>) -> Result<SamplePoint> {
    let nominal = |session: &mut Session, step: f64| -> Result<Vec<Vec<f64>>> {
        let job = prepared.nominal_job(CELL, format!("{CELL}/sensitivity/nominal"), &[(SLEW, LOAD)], step)?;
        let result = worker::run(session, &job)?;
        result.points.into_iter().next().context("the nominal run holds no point")
    };
    let values = nominal(session, NOMINAL_STEP)?;
    let first = prepared.sample_point(CELL, SLEW, LOAD, &values, Step::Fraction(FRACTION))?;
    let Some(reported) = reported else { return Ok(first) };

    if first.step == reported {
        return Ok(first);
    }
    if reported > first.step {
        bail!("characterise reports a step of {:.3} ps at {SLEW} ns, {LOAD} pF, above the first step of {:.3} ps", reported * 1e12, first.step * 1e12);
    }
    let values = if nominal_step(reported) < NOMINAL_STEP { nominal(session, nominal_step(reported))? } else { values };
    prepared.sample_point(CELL, SLEW, LOAD, &values, Step::Fixed(reported))
}

/// Slopes of every quantity on every transistor's delvto at the point, on the zero-mismatch
/// sample deck, each a central difference at plus and minus one spread and at half of that.
pub fn measure(session: &mut Session, prepared: &Prepared, point: &SamplePoint) -> Result<Sensitivity> {
    let deck = prepared.sample_deck(CELL, &section_text(prepared, false)?)?;
    let job = prepared.sample_job(CELL, format!("{CELL}/sensitivity"), &deck, None, std::slice::from_ref(point), 1.0)?;
    let run_point = job.points.first().context("the sensitivity job holds no point")?;
    let transistors = transistors(&deck, CELL)?;
    let parameters = Parameters::read(&prepared.paths.models, MISMATCH_SECTION)?;
    let spreads = transistors
        .iter()
        .map(|transistor| parameters.threshold_shift_per_draw(&transistor.model, transistor.width, transistor.length))
        .collect::<Result<Vec<f64>>>()?;
    if let Some((transistor, spread)) = transistors.iter().zip(&spreads).find(|(_, spread)| !(spread.abs() > 0.0 && spread.is_finite())) {
        bail!("{} ({}) has a delvto spread of {spread:e} V", transistor.instance, transistor.model);
    }

    let start = session.analysis_seconds()?;
    session.load(&deck).context("the zero-mismatch sample deck did not load")?;
    let measured = shifted_runs(session, &deck, run_point, point, &transistors, &spreads);
    let analysis_seconds = session.analysis_seconds()? - start;
    let removed = session.remove_circuit();
    let (centre, devices) = measured?;
    removed?;
    Ok(Sensitivity { point: point.clone(), centre, devices, analysis_seconds })
}

type Measured = (Vec<(TableKind, f64)>, Vec<Device>);

fn shifted_runs(session: &mut Session, deck: &str, run_point: &Point, point: &SamplePoint, transistors: &[Transistor], spreads: &[f64]) -> Result<Measured> {
    let base = read_delvto(session, transistors)?;
    let zero = vec![0.0; transistors.len()];
    let (values, _) = shifted_run(session, deck, run_point, transistors, &base, &zero)?;
    let centre = quantities(point, &values)?;

    let mut devices = Vec::new();
    for (index, transistor) in transistors.iter().enumerate() {
        let place = || format!("{} ({})", transistor.instance, transistor.model);
        let mut slopes: Vec<Slope> = centre.iter().map(|(kind, _)| Slope { kind: *kind, full: f64::NAN, half: f64::NAN }).collect();
        let mut shifted = [f64::NAN; 2];
        for share in [1.0, 0.5] {
            let shift = share * spreads[index];
            let mut ends = Vec::new();
            for (side, sign) in [1.0, -1.0].into_iter().enumerate() {
                let mut shifts = zero.clone();
                shifts[index] = sign * shift;
                let (values, read) = shifted_run(session, deck, run_point, transistors, &base, &shifts).with_context(place)?;
                if share == 1.0 {
                    shifted[side] = read[index];
                }
                ends.push(quantities(point, &values).with_context(place)?);
            }
            for (slope, ((kind, up), (_, down))) in slopes.iter_mut().zip(ends[0].iter().zip(&ends[1])) {
                debug_assert_eq!(slope.kind, *kind);
                let value = (up - down) / (2.0 * shift);
                if share == 1.0 { slope.full = value } else { slope.half = value }
            }
        }
        devices.push(Device { transistor: transistor.clone(), spread: spreads[index], delvto: base[index], shifted, slopes });
    }
    Ok((centre, devices))
}

// Library

/// Early and late sigma of one table at one point, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TableSigma {
    pub early: f64,
    pub late: f64,
}

pub fn read_library(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the library {}", path.display()))?;
    liberty::parse(&text, &path.display().to_string())
}

fn exactly_one<'a>(mut found: impl Iterator<Item = &'a Group>, what: &str) -> Result<&'a Group> {
    let first = found.next().with_context(|| format!("no {what}"))?;
    if let Some(second) = found.next() {
        bail!("{what} appears twice, at lines {} and {}", first.line, second.line);
    }
    Ok(first)
}

fn same_axis(axis: &[f64], other: &[f64]) -> bool {
    axis.len() == other.len() && axis.iter().zip(other).all(|(a, b)| (a - b).abs() <= 1e-9 * a.abs().max(b.abs()))
}

fn position(axis: &[f64], value: f64, what: &str) -> Result<usize> {
    let mut found = axis.iter().enumerate().filter(|(_, x)| (**x - value).abs() <= 1e-9 * value.abs());
    let (index, _) = found.next().with_context(|| format!("{value} is not on the {what} axis {axis:?}"))?;
    if found.next().is_some() {
        bail!("{value} appears twice on the {what} axis {axis:?}");
    }
    Ok(index)
}

/// The early and late sigma of one delay or transition of `cell` from pin `pin` related to
/// `related` at a grid point (ns, pF), read from the `ocv_sigma_*` groups of its timing group.
/// Each table must carry the nominal table's index and hold a positive finite value there.
pub fn table_sigma(library: &Group, cell: &str, pin: &str, related: &str, kind: TableKind, slew: f64, load: f64) -> Result<TableSigma> {
    let unit = library.text("time_unit")?;
    if unit != "1ns" {
        bail!("the library's time unit is {unit}, not 1ns");
    }
    let cell_group = exactly_one(library.groups.iter().filter(|g| g.kind == "cell" && g.name() == Some(cell)), &format!("cell {cell}"))?;
    let pin_group = exactly_one(cell_group.groups.iter().filter(|g| g.kind == "pin" && g.name() == Some(pin)), &format!("pin {pin} of {cell}"))?;
    let timing = exactly_one(
        pin_group.subgroups("timing").filter(|g| g.optional_text("related_pin") == Some(related)),
        &format!("timing group of {cell} pin {pin} related to {related}"),
    )?;

    let name = kind.liberty_name();
    let nominal = exactly_one(timing.subgroups(name), &format!("{name} table of {}", timing.label()))?;
    let (index_1, index_2) = (nominal.numbers("index_1")?, nominal.numbers("index_2")?);
    let i = position(&index_1, slew, &format!("slew ({name} index_1)"))?;
    let j = position(&index_2, load, &format!("load ({name} index_2)"))?;

    let sigma_name = format!("ocv_sigma_{name}");
    let mut by_type: [Vec<&Group>; 2] = [Vec::new(), Vec::new()];
    for table in timing.subgroups(&sigma_name) {
        let mut types = table.attributes.iter().filter(|a| a.name == "sigma_type");
        let Some(attribute) = types.next() else { bail!("{} has no sigma_type", table.label()) };
        if types.next().is_some() {
            bail!("{} states sigma_type twice", table.label());
        }
        match attribute.value.text() {
            "early" => by_type[0].push(table),
            "late" => by_type[1].push(table),
            other => bail!("{} has sigma_type {other}", table.label()),
        }
    }
    for (tables, sigma_type) in by_type.iter().zip(["early", "late"]) {
        if let [first, second, ..] = tables.as_slice() {
            bail!("{sigma_name} with sigma_type {sigma_type} appears twice, at lines {} and {}", first.line, second.line);
        }
    }

    let mut values = [f64::NAN; 2];
    for (slot, sigma_type) in ["early", "late"].into_iter().enumerate() {
        let table = by_type[slot].first().with_context(|| format!("no {sigma_name} table with sigma_type {sigma_type} in {}", timing.label()))?;
        let place = table.label();
        let (own_1, own_2) = (table.numbers("index_1")?, table.numbers("index_2")?);
        if !same_axis(&own_1, &index_1) || !same_axis(&own_2, &index_2) {
            bail!("{place} does not carry the index of its {name} table");
        }
        let rows = table.complex("values").with_context(|| format!("{place} has no values"))?.rows()?;
        if rows.len() != index_1.len() || rows.iter().any(|row| row.len() != index_2.len()) {
            bail!("{place} holds values that are not {} rows of {}", index_1.len(), index_2.len());
        }
        let value = rows[i][j];
        if !(value > 0.0 && value.is_finite()) {
            bail!("{place} holds {value} at {slew} ns, {load} pF");
        }
        values[slot] = value * 1e-9;
    }
    Ok(TableSigma { early: values[0], late: values[1] })
}

// Gate

/// Sensitivity sigma of one delay against the table, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Comparison {
    pub kind: TableKind,
    pub sensitivity: f64,
    pub table: TableSigma,
}

impl Comparison {
    /// Sensitivity over early and over late.
    pub fn ratios(&self) -> [f64; 2] {
        [self.sensitivity / self.table.early, self.sensitivity / self.table.late]
    }

    pub fn pass(&self) -> bool {
        self.ratios().iter().all(|&ratio| within(ratio))
    }
}

/// LOWER to UPPER, both ends included; NaN is outside.
pub fn within(ratio: f64) -> bool {
    (LOWER..=UPPER).contains(&ratio)
}

/// One line a delay with both ratios.
pub fn comparison_table(comparisons: &[Comparison]) -> String {
    let mut text = String::from("delay | sensitivity sigma (ps) | early (ps) | late (ps) | sensitivity / early | sensitivity / late | result\n");
    for comparison in comparisons {
        let [early, late] = comparison.ratios();
        let _ = writeln!(
            text,
            "{} | {:.4} | {:.4} | {:.4} | {early:.3} | {late:.3} | {}",
            comparison.kind.liberty_name(),
            comparison.sensitivity * 1e12,
            comparison.table.early * 1e12,
            comparison.table.late * 1e12,
            if comparison.pass() { "pass" } else { "fail" }
        );
    }
    text
}

/// Fails unless every delay of the list lies within bounds against both tables.
pub fn judge(comparisons: &[Comparison]) -> Result<()> {
    if comparisons.is_empty() {
        bail!("no delays to judge");
    }
    let misses: Vec<String> = comparisons
        .iter()
        .filter(|comparison| !comparison.pass())
        .map(|comparison| {
            let [early, late] = comparison.ratios();
            format!("{} sensitivity over early {early:.3}, over late {late:.3}, outside {LOWER} to {UPPER}", comparison.kind.liberty_name())
        })
        .collect();
    if !misses.is_empty() {
        bail!("{}", misses.join("; "));
    }
    Ok(())
}

// Monte Carlo

/// Sigma, early and late of one quantity over mismatch samples, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SampleSigma {
    pub kind: TableKind,
    pub sigma: f64,
    pub early: f64,
    pub late: f64,
}

/// Standard deviation, and the root mean square of the deviations below and above `centre`
/// over all samples times the root of two.
pub fn sample_sigma(kind: TableKind, values: &[f64], centre: f64) -> Result<SampleSigma> {
    if let Some(bad) = values.iter().chain([&centre]).find(|v| !v.is_finite()) {
        bail!("{} holds {bad}", kind.liberty_name());
    }
    let sigma = crate::stats::sample::standard_deviation(values)?;
    let side = |below: bool| {
        let sum: f64 = values.iter().map(|v| if (*v < centre) == below { (v - centre).powi(2) } else { 0.0 }).sum();
        (2.0 * sum / values.len() as f64).sqrt()
    };
    Ok(SampleSigma { kind, sigma, early: side(true), late: side(false) })
}

/// `count` mismatch samples of the point on the sample deck, seeded for characterisation, through
/// the workers and the cache, with each quantity's sigma, early and late around `centre`.
pub fn monte_carlo(options: &Options, prepared: &Prepared, point: &SamplePoint, centre: &[(TableKind, f64)], count: usize) -> Result<Vec<SampleSigma>> {
    if count < 2 {
        bail!("a sigma needs at least 2 samples, not {count}");
    }
    let deck = prepared.sample_deck(CELL, &section_text(prepared, true)?)?;
    let mut jobs = Vec::with_capacity(count);
    for index in 0..count {
        let seed = Purpose::Characterisation.seed(index)?;
        jobs.push(prepared.sample_job(CELL, format!("{CELL}/sensitivity/sample {index}"), &deck, Some(seed), std::slice::from_ref(point), 1.0)?);
    }
    let outcomes = sample::simulate(options, &jobs)?;
    let mut runs: Vec<Vec<(TableKind, f64)>> = Vec::with_capacity(count);
    for (job, outcome) in jobs.iter().zip(outcomes) {
        let result: JobResult = outcome.map_err(|failure| anyhow::anyhow!("{}: {}", job.id, failure.message))?;
        let values = result.points.first().with_context(|| format!("{} holds no point", job.id))?;
        runs.push(quantities(point, values).with_context(|| job.id.clone())?);
    }
    let mut sigmas = Vec::new();
    for kind in DELAYS.iter().chain(&TRANSITIONS) {
        let value = |run: &[(TableKind, f64)]| run.iter().find(|(k, _)| k == kind).map(|(_, v)| *v);
        let centre = value(centre).with_context(|| format!("no centre {}", kind.liberty_name()))?;
        let values: Vec<f64> = runs.iter().map(|run| value(run)).collect::<Option<_>>().context("a sample lacks a quantity")?;
        sigmas.push(sample_sigma(*kind, &values, centre)?);
    }
    Ok(sigmas)
}

// Run

/// What the check printed, and why it fails, if it does.
pub struct Outcome {
    pub text: String,
    pub failures: Vec<String>,
}

/// The sensitivity sigma of the cell at the point against the list's library, with `samples`
/// mismatch samples of the same point beside them when asked for. Every figure that can be
/// computed is printed, and each that can't becomes a failure.
pub fn run(options: &Options, samples: usize) -> Result<Outcome> {
    let prepared = crate::characterise::prepare(options)?;
    let mut failures = Vec::new();
    let mut text = String::new();
    let library_path = prepared.out.join(format!("{}.lib", prepared.list.library));

    // step of characterise at the point, from its run read back from the cache
    let reported = crate::characterise::read_back(options)
        .and_then(|sampled| {
            let point = sampled.sigma(CELL)?.point(SLEW, LOAD).with_context(|| format!("{CELL} has no sigma point at {SLEW} ns, {LOAD} pF"))?;
            Ok(point.point.step)
        })
        .context("the characterise run of the list does not read back from the cache");
    if let Err(error) = &reported {
        failures.push(format!("{error:#}"));
        text.push_str("the characterise run gives no step, so the point takes its first step\n");
    }

    // slopes
    let mut session = Session::new()?;
    let point = sample_point(&mut session, &prepared, reported.ok())?;
    let found = measure(&mut session, &prepared, &point)?;
    text.push_str(&found.table()?);
    text.push_str("quantity | zero mismatch (ps) | sensitivity sigma (ps) | at half the shift (ps) | judged\n");
    for kind in DELAYS.iter().chain(&TRANSITIONS) {
        let _ = writeln!(
            text,
            "{} | {:.4} | {:.4} | {:.4} | {}",
            kind.liberty_name(),
            found.centre(*kind)? * 1e12,
            found.sigma(*kind, false)? * 1e12,
            found.sigma(*kind, true)? * 1e12,
            if DELAYS.contains(kind) { "yes" } else { "no" }
        );
    }
    if let Err(error) = found.check_shifts(&DELAYS) {
        failures.push(format!("{error:#}"));
    }

    // tables
    let library = read_library(&library_path);
    let mut comparisons = Vec::new();
    for kind in DELAYS {
        let table = library.as_ref().map_err(|error| anyhow::anyhow!("{error:#}")).and_then(|library| table_sigma(library, CELL, PIN, RELATED_PIN, kind, SLEW, LOAD));
        match table {
            Ok(table) => comparisons.push(Comparison { kind, sensitivity: found.sigma(kind, false)?, table }),
            Err(error) => failures.push(format!("{} in {}: {error:#}", kind.liberty_name(), library_path.display())),
        }
    }
    if !comparisons.is_empty() {
        text.push_str(&comparison_table(&comparisons));
        if let Err(error) = judge(&comparisons) {
            failures.push(format!("{error:#}"));
        }
    }

    // plain Monte Carlo beside it
    if samples > 0 {
        let sigmas = monte_carlo(options, &prepared, &point, &found.centre, samples)?;
        let _ = writeln!(
            text,
            "{samples} mismatch samples of the point on the {MISMATCH_SECTION} sample deck, seeds {} to {}",
            Purpose::Characterisation.seed(0)?,
            Purpose::Characterisation.seed(samples - 1)?
        );
        text.push_str("quantity | sensitivity sigma (ps) | sample sigma (ps) | early (ps) | late (ps) | over sigma | over early | over late\n");
        for sampled in &sigmas {
            let sensitivity = found.sigma(sampled.kind, false)?;
            let _ = writeln!(
                text,
                "{} | {:.4} | {:.4} | {:.4} | {:.4} | {:.3} | {:.3} | {:.3}",
                sampled.kind.liberty_name(),
                sensitivity * 1e12,
                sampled.sigma * 1e12,
                sampled.early * 1e12,
                sampled.late * 1e12,
                sensitivity / sampled.sigma,
                sensitivity / sampled.early,
                sensitivity / sampled.late
            );
        }
    }
    Ok(Outcome { text, failures })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sensitivity").join(name)
    }

    fn sigma_of(name: &str, kind: TableKind) -> Result<TableSigma> {
        table_sigma(&read_library(&case(name))?, CELL, PIN, RELATED_PIN, kind, SLEW, LOAD)
    }

    fn comparison(kind: TableKind, ratio: f64) -> Comparison {
        Comparison { kind, sensitivity: ratio * 2e-12, table: TableSigma { early: 2e-12, late: 2e-12 } }
    }

    #[test]
    fn quadrature_of_hand_values() {
        assert_eq!(quadrature(&[3.0, 4.0]).unwrap(), 5.0);
        assert_eq!(quadrature(&[-3.0, 4.0, 12.0]).unwrap(), 13.0);
        assert!((quadrature(&[1e-12, 1e-12]).unwrap() - 2f64.sqrt() * 1e-12).abs() < 1e-27);
        assert!(quadrature(&[]).is_err());
        assert!(quadrature(&[1.0, f64::NAN]).is_err());
        assert!(quadrature(&[f64::INFINITY]).is_err());
    }

    #[test]
    fn ratios_just_inside_pass_and_just_past_fail() {
        for ratio in [0.7001, 1.3999, 0.7, 1.4] {
            assert!(judge(&[comparison(TableKind::CellRise, ratio)]).is_ok(), "{ratio}");
        }
        for ratio in [0.6999, 1.4001, f64::NAN, f64::INFINITY] {
            assert!(judge(&[comparison(TableKind::CellRise, ratio)]).is_err(), "{ratio}");
        }
    }

    #[test]
    fn early_and_late_are_each_judged() {
        let mut low_early = comparison(TableKind::CellFall, 1.0);
        low_early.table.early = 2e-12 / 1.4001;
        assert!(judge(&[low_early]).is_err());
        low_early.table.early = 2e-12 / 1.3999;
        assert!(judge(&[low_early]).is_ok());

        let mut high_late = comparison(TableKind::CellFall, 1.0);
        high_late.table.late = 2e-12 / 0.6999;
        assert!(judge(&[high_late]).is_err());
        high_late.table.late = 2e-12 / 0.7001;
        assert!(judge(&[high_late]).is_ok());
    }

    #[test]
    fn a_failing_delay_fails_first_or_last() {
        let good = comparison(TableKind::CellRise, 1.0);
        for bad in [comparison(TableKind::CellFall, 0.6999), comparison(TableKind::CellFall, 1.4001)] {
            for list in [[bad, good], [good, bad]] {
                let error = judge(&list).unwrap_err().to_string();
                assert!(error.contains("cell_fall") && !error.contains("cell_rise"), "{error}");
            }
        }
        assert!(judge(&[good, good]).is_ok());
        assert!(judge(&[]).is_err());
    }

    #[test]
    fn the_hand_made_library_reads_at_the_point() {
        let close = |found: f64, expected: f64| (found - expected).abs() < 1e-9 * expected;
        let rise = sigma_of("inv_1.lib", TableKind::CellRise).unwrap();
        assert!(close(rise.early, 3.1e-12) && close(rise.late, 3.4e-12), "{rise:?}");
        let fall = sigma_of("inv_1.lib", TableKind::CellFall).unwrap();
        assert!(close(fall.early, 2.6e-12) && close(fall.late, 2.9e-12), "{fall:?}");
    }

    #[test]
    fn a_missing_library_or_table_fails() {
        assert!(sigma_of("nokit.lib", TableKind::CellRise).is_err());
        let error = sigma_of("missing_early.lib", TableKind::CellRise).unwrap_err().to_string();
        assert!(error.contains("sigma_type early"), "{error}");
        assert!(sigma_of("missing_early.lib", TableKind::CellFall).is_ok());
        let error = sigma_of("inv_1.lib", TableKind::RiseTransition).unwrap_err().to_string();
        assert!(error.contains("no rise_transition table"), "{error}");
    }

    #[test]
    fn a_garbled_or_bad_value_fails() {
        let error = format!("{:#}", sigma_of("garbled_value.lib", TableKind::CellRise).unwrap_err());
        assert!(error.contains("is not a number"), "{error}");
        for kind in DELAYS {
            let error = format!("{:#}", sigma_of("bad_values.lib", kind).unwrap_err());
            assert!(error.contains("at 0.122474 ns"), "{error}");
        }
    }

    #[test]
    fn sigma_type_twice_or_absent_fails() {
        let error = sigma_of("late_twice.lib", TableKind::CellFall).unwrap_err().to_string();
        assert!(error.contains("appears twice"), "{error}");
        let error = sigma_of("no_sigma_type.lib", TableKind::CellRise).unwrap_err().to_string();
        assert!(error.contains("has no sigma_type"), "{error}");
        let error = sigma_of("other_index.lib", TableKind::CellRise).unwrap_err().to_string();
        assert!(error.contains("does not carry the index"), "{error}");
    }

    #[test]
    fn a_point_off_the_grid_fails() {
        let library = read_library(&case("inv_1.lib")).unwrap();
        assert!(table_sigma(&library, CELL, PIN, RELATED_PIN, TableKind::CellRise, 0.1224, LOAD).is_err());
        assert!(table_sigma(&library, CELL, PIN, RELATED_PIN, TableKind::CellRise, SLEW, 0.0095).is_err());
        assert!(table_sigma(&library, "sky130_fd_sc_hd__nokit_1", PIN, RELATED_PIN, TableKind::CellRise, SLEW, LOAD).is_err());
        assert!(table_sigma(&library, CELL, PIN, "B", TableKind::CellRise, SLEW, LOAD).is_err());
    }

    #[test]
    fn transistors_of_an_extracted_inverter() {
        let deck = "* deck\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 w=0.65 l=0.15\n\
                    X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26\n+ w=1 l=0.15\nCw0 A VGND 4.768e-17\n.ends sky130_fd_sc_hd__inv_1\nxdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1\n.end\n";
        let found = transistors(deck, CELL).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(found[1], Transistor { instance: "X1".into(), model: "sky130_fd_pr__pfet_01v8_hvt".into(), width: 1.0, length: 0.15 });
        assert_eq!(found[0].delvto(), "@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]");

        assert!(transistors(deck, "sky130_fd_sc_hd__nokit_1").is_err());
        assert!(transistors(&deck.replace("w=0.65", "w=0.65u"), CELL).is_err());
        assert!(transistors(&deck.replace("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 w=0.65 l=0.15", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 w=0.65"), CELL).is_err());
        assert!(transistors(&deck.replace(".ends sky130_fd_sc_hd__inv_1\n", ""), CELL).is_err());
    }

    #[test]
    fn early_and_late_of_skewed_samples() {
        // deviations -1, -1, +1, +3 around a centre of 10
        let found = sample_sigma(TableKind::CellRise, &[9.0, 9.0, 11.0, 13.0], 10.0).unwrap();
        assert!((found.early - (2.0f64 * 2.0 / 4.0).sqrt()).abs() < 1e-12);
        assert!((found.late - (2.0f64 * 10.0 / 4.0).sqrt()).abs() < 1e-12);
        assert!(sample_sigma(TableKind::CellRise, &[9.0, f64::NAN], 10.0).is_err());
        assert!(sample_sigma(TableKind::CellRise, &[9.0], 10.0).is_err());
    }

    fn sensitivity(full: [f64; 2], half: [f64; 2]) -> Sensitivity {
        let transistor = |instance: &str| Transistor { instance: instance.into(), model: "sky130_fd_pr__nfet_01v8".into(), width: 0.65, length: 0.15 };
        let device = |instance: &str, index: usize| Device {
            transistor: transistor(instance),
            spread: 0.01,
            delvto: 0.0,
            shifted: [0.01, -0.01],
            slopes: vec![Slope { kind: TableKind::CellFall, full: full[index], half: half[index] }],
        };
        let point = SamplePoint { slew: SLEW, load: LOAD, clear_clock: None, step: 10e-12, quantities: Vec::new() };
        Sensitivity { point, centre: Vec::new(), devices: vec![device("X0", 0), device("X1", 1)], analysis_seconds: 0.0 }
    }

    #[test]
    fn contributions_add_in_quadrature_and_the_half_shift_is_checked() {
        // slopes of 300 and 400 ps/V at 10 mV give 3 and 4 ps
        let found = sensitivity([300e-12, 400e-12], [300e-12, 400e-12]);
        assert!((found.sigma(TableKind::CellFall, false).unwrap() - 5e-12).abs() < 1e-24);
        assert!(found.check_shifts(&[TableKind::CellFall]).is_ok());
        assert!(found.sigma(TableKind::CellRise, false).is_err());

        // 5 ps of sigma allows 0.25 ps, 25 ps/V at 10 mV, on either device
        for half in [[326e-12, 400e-12], [300e-12, 374e-12]] {
            let found = sensitivity([300e-12, 400e-12], half);
            assert!(found.check_shifts(&[TableKind::CellFall]).is_err(), "{half:?}");
        }
        for half in [[324e-12, 400e-12], [300e-12, 424e-12]] {
            let found = sensitivity([300e-12, 400e-12], half);
            assert!(found.check_shifts(&[TableKind::CellFall]).is_ok(), "{half:?}");
        }
    }
}
