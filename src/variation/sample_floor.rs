use std::fmt::Write;

use anyhow::{Context, Result, bail};

use super::floor::section_text;
use crate::characterise::sample::{self, SamplePoint, Step};
pub use crate::characterise::sigma::{Entry, judge, worst};
use crate::characterise::{Options, Prepared, Tolerances};
use crate::jobs::seeds::Purpose;
use crate::jobs::{Job, JobResult};
use crate::measure::solver::{nominal_step, passes};

/// The floor of one cell's sample deck at one step fraction.
#[derive(Debug, Clone)]
pub struct SampleFloor {
    pub cell: String,
    pub fraction: f64,
    pub seeds: (u64, u64),
    pub entries: Vec<Entry>,
    pub points: usize,
    /// ngspice's analysis time of the samples over their points, in seconds.
    pub analysis_per_point: f64,
}

impl SampleFloor {
    pub fn pass(&self) -> bool {
        self.entries.iter().all(Entry::pass)
    }

    pub fn worst_floor(&self) -> Result<&Entry> {
        worst(&self.entries, |e| e.floor_ratio)
    }

    pub fn worst_centre(&self) -> Result<&Entry> {
        worst(&self.entries, |e| e.centre_ratio)
    }

    /// The entry with the greatest of its two ratios.
    pub fn worst_either(&self) -> Result<&Entry> {
        worst(&self.entries, |e| e.floor_ratio.max(e.centre_ratio))
    }

    /// One line of the study's summary table.
    pub fn summary_row(&self) -> Result<String> {
        let (floor, centre) = (self.worst_floor()?, self.worst_centre()?);
        let failing = self.entries.iter().filter(|e| !e.pass()).count();
        Ok(format!(
            "| {} | {} | {} | {:.4} | {} | {:.4} | {} | {} of {} | {:.1} |",
            short(&self.cell),
            self.fraction,
            self.entries.first().map(|e| e.samples).unwrap_or(0),
            floor.floor_ratio,
            floor.place(),
            centre.centre_ratio,
            centre.place(),
            failing,
            self.entries.len(),
            self.analysis_per_point * 1e3,
        ))
    }

    pub fn markdown(&self) -> String {
        let mut text = format!(
            "{} at fraction {}, {} points, seeds {} to {}, {:.1} ms of analysis a sample point\n\n",
            self.cell,
            self.fraction,
            self.points,
            self.seeds.0,
            self.seeds.1,
            self.analysis_per_point * 1e3
        );
        text.push_str(ENTRY_HEADER);
        for entry in &self.entries {
            text.push_str(&entry_row(entry));
        }
        text
    }
}

const ENTRY_HEADER: &str = "| slew (ns) | load (pF) | arc | table | step (ps) | centre (ps) | half step (ps) | nominal (ps) | early (ps) | late (ps) | floor ratio | centre ratio | result |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";

fn entry_row(e: &Entry) -> String {
    format!(
        "| {} | {} | {} | {} | {:.3} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {} |\n",
        e.slew,
        e.load,
        e.arc,
        e.kind.liberty_name(),
        e.step * 1e12,
        e.centre * 1e12,
        e.half_step * 1e12,
        e.nominal * 1e12,
        e.early * 1e12,
        e.late * 1e12,
        e.floor_ratio,
        e.centre_ratio,
        if e.pass() { "pass" } else { "fail" }
    )
}

pub const SUMMARY_HEADER: &str = "| cell | fraction | samples | largest floor ratio | at | largest centre ratio | at | failing | analysis a sample point (ms) |\n|---|---|---|---|---|---|---|---|---|\n";

/// A step in ps, without the binary tail of its product.
fn ps(step: f64) -> f64 {
    (step * 1e15).round() / 1e3
}

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

fn results(outcomes: Vec<crate::jobs::pool::Outcome>, jobs: &[Job]) -> Result<Vec<JobResult>> {
    outcomes
        .into_iter()
        .zip(jobs)
        .map(|(outcome, job)| outcome.map_err(|failure| anyhow::anyhow!("job {} failed: {}", job.id, failure.message)))
        .collect()
}

/// The floor of a cell's sample deck at `fraction` over the given points: a zero-mismatch run at
/// each point's step and at half of it, and `count` mismatch samples seeded for characterisation.
/// The list must have had its nominal run on `prepared`.
pub fn measure(options: &Options, prepared: &Prepared, cell: &str, fraction: f64, points: &[(f64, f64)], count: usize) -> Result<SampleFloor> {
    if count < 2 {
        bail!("sigma needs at least two samples, not {count}");
    }
    let sample_points = prepared.sample_points(cell, fraction, points)?;
    let mismatch = prepared.sample_deck(cell, &section_text(prepared, true)?)?;
    let still = prepared.sample_deck(cell, &section_text(prepared, false)?)?;
    let jobs = prepared.judged_jobs(cell, &format!("{cell}/floor {fraction}"), &still, &mismatch, &sample_points, count)?;
    let results = results(sample::simulate(options, &jobs)?, &jobs)?;
    let entries = judge(&sample_points, &results[0], &results[1], &results[2..])?;
    let analysis: f64 = results[2..].iter().map(|r| r.analysis_seconds).sum();
    Ok(SampleFloor {
        cell: cell.to_string(),
        fraction,
        seeds: (Purpose::Characterisation.seed(0)?, Purpose::Characterisation.seed(count - 1)?),
        entries,
        points: sample_points.len(),
        analysis_per_point: analysis / (count * sample_points.len()) as f64,
    })
}

/// Mean analysis time a point of the sample deck as it was before the lean timeline: the nominal
/// timeline without energy windows at the nominal 10 ps step, over `count` mismatch samples.
pub fn baseline_cost(options: &Options, prepared: &Prepared, cell: &str, points: &[(f64, f64)], count: usize) -> Result<f64> {
    let models = section_text(prepared, true)?;
    let (deck, timing_points) = prepared.timing_deck(cell, "floor", &models, points, &Tolerances::NOMINAL)?;
    let mut jobs = Vec::new();
    for i in 0..count {
        let seed = Purpose::Characterisation.seed(i)?;
        jobs.push(Job { id: format!("{cell}/baseline/sample {i}"), deck: deck.clone(), seed: Some(seed), points: timing_points.clone(), searches: Vec::new() });
    }
    let results = results(sample::simulate(options, &jobs)?, &jobs)?;
    let analysis: f64 = results.iter().map(|r| r.analysis_seconds).sum();
    Ok(analysis / (count * points.len()).max(1) as f64)
}

/// The floor of every cell of a list at each fraction over its whole refined grid, and the cost
/// of the deck before the lean timeline. Writes one table a cell and fraction and a summary into
/// `out`, and returns the summary.
pub fn study(options: &Options, fractions: &[f64], samples: &[(String, usize)], baseline: usize, out: &std::path::Path) -> Result<String> {
    let mut prepared = crate::characterise::prepare(options)?;
    crate::characterise::run_nominal(options, &mut prepared)?;
    std::fs::create_dir_all(out)?;
    let mut summary = String::from(SUMMARY_HEADER);
    let mut costs = String::from("\n| cell | points | analysis a point before (ms) |\n|---|---|---|\n");
    for (cell, count) in samples {
        let points = prepared.grid_points(cell)?;
        for &fraction in fractions {
            let floor = measure(options, &prepared, cell, fraction, &points, *count)?;
            std::fs::write(out.join(format!("{}_{fraction}.md", short(cell))), floor.markdown())?;
            summary.push_str(&floor.summary_row()?);
            summary.push('\n');
            eprintln!("{}", floor.summary_row()?);
        }
        if baseline > 0 {
            let before = baseline_cost(options, &prepared, cell, &points, baseline)?;
            let _ = writeln!(costs, "| {} | {} | {:.1} |", short(cell), points.len(), before * 1e3);
        }
    }
    summary.push_str(&costs);
    std::fs::write(out.join("summary.md"), &summary)?;
    Ok(summary)
}

/// One point of a cell run at one largest step, with its nominal run at the same step or at the
/// nominal one, whichever is finer.
#[derive(Debug, Clone)]
pub struct StepRatios {
    pub cell: String,
    pub slew: f64,
    pub load: f64,
    pub step: f64,
    pub entries: Vec<Entry>,
    /// ngspice's analysis time of one sample, in seconds.
    pub analysis_per_sample: f64,
}

impl StepRatios {
    pub fn worst_floor(&self) -> Result<&Entry> {
        worst(&self.entries, |e| e.floor_ratio)
    }

    pub fn worst_centre(&self) -> Result<&Entry> {
        worst(&self.entries, |e| e.centre_ratio)
    }

    /// The greater ratio of the entry that decides the point's move.
    pub fn worst(&self) -> Result<f64> {
        Ok(worst(&self.entries, Entry::worst)?.worst())
    }

    fn same_point(&self, other: &StepRatios) -> bool {
        self.cell == other.cell && self.slew == other.slew && self.load == other.load
    }
}

/// Factor by which a ratio falls for each halving of the step from `coarse_step` to the finer
/// `fine_step`. Steps and ratios must be positive and finite.
pub fn rate_per_halving(coarse_step: f64, coarse_ratio: f64, fine_step: f64, fine_ratio: f64) -> Result<f64> {
    for step in [coarse_step, fine_step] {
        if !(step > 0.0 && step.is_finite()) {
            bail!("a step of {step:e} s has no rate");
        }
    }
    if fine_step >= coarse_step {
        bail!("a step of {fine_step:e} s is not finer than {coarse_step:e} s");
    }
    for ratio in [coarse_ratio, fine_ratio] {
        if !(ratio > 0.0 && ratio.is_finite()) {
            bail!("a ratio of {ratio} has no rate");
        }
    }
    let halvings = (coarse_step / fine_step).log2();
    let rate = (coarse_ratio / fine_ratio).powf(1.0 / halvings);
    if !rate.is_finite() {
        bail!("no finite rate from {coarse_ratio} at {coarse_step:e} s to {fine_ratio} at {fine_step:e} s");
    }
    Ok(rate)
}

/// The least rate of a point's worst ratio over every step change that starts from a miss, at
/// the points that miss at their first step, with the finer row of that change. Each point's
/// rows must follow one another from coarse to fine.
pub fn least_rate(rows: &[StepRatios]) -> Result<Option<(f64, &StepRatios)>> {
    let mut found: Option<(f64, &StepRatios)> = None;
    let mut first_misses = false;
    for (index, row) in rows.iter().enumerate() {
        let Some(coarse) = index.checked_sub(1).map(|before| &rows[before]).filter(|before| before.same_point(row)) else {
            first_misses = !passes(row.worst()?);
            continue;
        };
        let coarse_worst = coarse.worst()?;
        if !first_misses || passes(coarse_worst) {
            continue;
        }
        let rate = rate_per_halving(coarse.step, coarse_worst, row.step, row.worst()?)?;
        if found.is_none_or(|(least, _)| rate < least) {
            found = Some((rate, row));
        }
    }
    Ok(found)
}

/// A rate between two rows of one point, or a dash where either ratio is zero.
fn rate_cell(coarse: Option<&StepRatios>, row: &StepRatios, ratio: impl Fn(&StepRatios) -> Result<f64>) -> Result<String> {
    let Some(coarse) = coarse else { return Ok("-".to_string()) };
    let (before, after) = (ratio(coarse)?, ratio(row)?);
    if before == 0.0 || after == 0.0 {
        return Ok("-".to_string());
    }
    Ok(format!("{:.2}", rate_per_halving(coarse.step, before, row.step, after)?))
}

/// The worst ratio of each rule and of both at every point and step, and each one's rate from the
/// step above.
pub fn convergence_table(rows: &[StepRatios]) -> Result<String> {
    let mut text = String::from(
        "| cell | slew (ns) | load (pF) | step (ps) | samples | worst floor ratio | at | rate | worst centre ratio | at | rate | worst ratio | rate | analysis a sample (ms) |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for (index, row) in rows.iter().enumerate() {
        let coarse = index.checked_sub(1).map(|before| &rows[before]).filter(|before| before.same_point(row));
        let (floor, centre) = (row.worst_floor()?, row.worst_centre()?);
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.4} | {} {} | {} | {:.4} | {} {} | {} | {:.4} | {} | {:.1} |",
            short(&row.cell),
            row.slew,
            row.load,
            ps(row.step),
            floor.samples,
            floor.floor_ratio,
            floor.arc,
            floor.kind.liberty_name(),
            rate_cell(coarse, row, |r| Ok(r.worst_floor()?.floor_ratio))?,
            centre.centre_ratio,
            centre.arc,
            centre.kind.liberty_name(),
            rate_cell(coarse, row, |r| Ok(r.worst_centre()?.centre_ratio))?,
            row.worst()?,
            rate_cell(coarse, row, StepRatios::worst)?,
            row.analysis_per_sample * 1e3,
        );
    }
    Ok(text)
}

/// A point of the study written as CELL=SLEW:LOAD, in ns and pF.
pub fn parse_point(text: &str) -> Result<(String, f64, f64)> {
    let (cell, place) = text.split_once('=').with_context(|| format!("`{text}` is no CELL=SLEW:LOAD"))?;
    let (slew, load) = place.split_once(':').with_context(|| format!("`{text}` is no CELL=SLEW:LOAD"))?;
    let slew: f64 = slew.trim().parse().with_context(|| format!("`{text}` has no slew"))?;
    let load: f64 = load.trim().parse().with_context(|| format!("`{text}` has no load"))?;
    if cell.is_empty() || !(slew > 0.0 && slew.is_finite() && load > 0.0 && load.is_finite()) {
        bail!("`{text}` names no cell or no point");
    }
    Ok((cell.to_string(), slew, load))
}

/// A cell's points at each largest step (seconds, coarse to fine): the nominal run at the step or
/// at the nominal one, whichever is finer, the sample point built from it, its zero-mismatch
/// centre and half-step rerun and `count` mismatch samples, judged as the sigma run judges.
pub fn converge(options: &Options, prepared: &Prepared, cell: &str, points: &[(f64, f64)], steps: &[f64], count: usize) -> Result<Vec<StepRatios>> {
    if count < 2 {
        bail!("sigma needs at least two samples, not {count}");
    }
    if steps.is_empty() || steps.iter().any(|s| !(*s > 0.0 && s.is_finite())) || steps.windows(2).any(|pair| pair[1] >= pair[0]) {
        bail!("the steps {steps:?} do not fall from coarse to fine");
    }
    let runs: Vec<(f64, f64, f64)> = points.iter().flat_map(|&(slew, load)| steps.iter().map(move |&step| (slew, load, step))).collect();

    // nominal runs
    let mut nominal_jobs = Vec::new();
    for &(slew, load, step) in &runs {
        let id = format!("{cell}/convergence/nominal at {slew} ns, {load} pF, {} ps", ps(step));
        nominal_jobs.push(prepared.nominal_job(cell, id, &[(slew, load)], nominal_step(step))?);
    }
    let nominal = results(sample::simulate(options, &nominal_jobs)?, &nominal_jobs)?;
    let mut sample_points: Vec<SamplePoint> = Vec::new();
    for (&(slew, load, step), result) in runs.iter().zip(&nominal) {
        let values = result.points.first().context("a nominal run holds no point")?;
        sample_points.push(prepared.sample_point(cell, slew, load, values, Step::Fixed(step))?);
    }

    // centre, half step and samples
    let mismatch = prepared.sample_deck(cell, &section_text(prepared, true)?)?;
    let still = prepared.sample_deck(cell, &section_text(prepared, false)?)?;
    let mut jobs = Vec::new();
    for point in &sample_points {
        let place = format!("{cell}/convergence/{} ns, {} pF, {} ps", point.slew, point.load, ps(point.step));
        let one = std::slice::from_ref(point);
        jobs.extend(prepared.judged_jobs(cell, &place, &still, &mismatch, one, count)?);
    }
    let results = results(sample::simulate(options, &jobs)?, &jobs)?;

    let mut rows = Vec::new();
    for (point, found) in sample_points.iter().zip(results.chunks(count + 2)) {
        let entries = judge(std::slice::from_ref(point), &found[0], &found[1], &found[2..])?;
        let analysis: f64 = found[2..].iter().map(|r| r.analysis_seconds).sum();
        rows.push(StepRatios { cell: cell.to_string(), slew: point.slew, load: point.load, step: point.step, entries, analysis_per_sample: analysis / count as f64 });
    }
    Ok(rows)
}

/// The convergence of every point over the steps (seconds), after the list's nominal run, with
/// each cell's sample count. Writes the table and every entry into `out` and returns the table.
pub fn convergence_study(options: &Options, points: &[(String, f64, f64)], steps: &[f64], samples: &[(String, usize)], out: &std::path::Path) -> Result<String> {
    if let Some((cell, _, _)) = points.iter().find(|(cell, _, _)| !samples.iter().any(|(c, _)| c == cell)) {
        bail!("{cell} has a point but no sample count");
    }
    let mut prepared = crate::characterise::prepare(options)?;
    crate::characterise::run_nominal(options, &mut prepared)?;

    let mut rows = Vec::new();
    for (cell, count) in samples {
        let cell_points: Vec<(f64, f64)> = points.iter().filter(|(c, _, _)| c == cell).map(|&(_, slew, load)| (slew, load)).collect();
        if !cell_points.is_empty() {
            rows.extend(converge(options, &prepared, cell, &cell_points, steps, *count)?);
        }
    }

    let mut table = convergence_table(&rows)?;
    if let Some((rate, row)) = least_rate(&rows)? {
        let _ = writeln!(
            table,
            "\nLeast rate a halving from a miss, at points that miss at {} ps: {rate:.2}, into {} ps at {} ({} ns, {} pF).",
            ps(steps[0]),
            ps(row.step),
            short(&row.cell),
            row.slew,
            row.load
        );
    }
    let mut entries = String::new();
    for (cell, _) in samples {
        let cell_rows: Vec<&StepRatios> = rows.iter().filter(|row| &row.cell == cell).collect();
        if cell_rows.is_empty() {
            continue;
        }
        let count = cell_rows.iter().flat_map(|row| &row.entries).next().map_or(0, |entry| entry.samples);
        let _ = write!(entries, "{cell}, {count} samples\n\n{ENTRY_HEADER}");
        for entry in cell_rows.iter().flat_map(|row| &row.entries) {
            entries.push_str(&entry_row(entry));
        }
        entries.push('\n');
    }
    std::fs::create_dir_all(out)?;
    std::fs::write(out.join("summary.md"), &table)?;
    std::fs::write(out.join("entries.md"), entries)?;
    Ok(table)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::stimulus::Target;
    use crate::characterise::sample::{Quantity, SamplePoint};
    use crate::liberty::model::TableKind;

    fn point(slew: f64) -> SamplePoint {
        let target = Target::Timing { timing: 0, delay: TableKind::CellRise, transition: TableKind::RiseTransition, state: String::new() };
        let quantity = Quantity { target, kinds: [TableKind::CellRise, TableKind::RiseTransition], nominal: [50e-12, 30e-12], arc: "A to Y".into() };
        SamplePoint { slew, load: 0.01, clear_clock: None, step: 10e-12, quantities: vec![quantity] }
    }

    fn result(points: usize, delay: f64, transition: f64) -> JobResult {
        JobResult { points: vec![vec![vec![delay, transition]]; points], searches: Vec::new(), analysis_seconds: 0.1 }
    }

    // samples whose early and late are exactly 1 ps about the nominal values
    fn samples(points: usize) -> Vec<JobResult> {
        samples_about(points, 50e-12, 30e-12)
    }

    fn samples_about(points: usize, delay: f64, transition: f64) -> Vec<JobResult> {
        let spread = 1.5f64.sqrt() * 1e-12;
        [-spread, 0.0, spread].iter().map(|d| result(points, delay + d, transition + d)).collect()
    }

    #[test]
    fn each_rule_fails_just_past_its_limit() {
        let points = [point(0.01)];
        let good = judge(&points, &result(1, 50e-12, 30e-12), &result(1, 50.0999e-12, 30e-12), &samples(1)).unwrap();
        assert!(good.iter().all(Entry::pass));
        assert!((good[0].floor_ratio - 0.0999).abs() < 1e-6);

        let floor = judge(&points, &result(1, 50e-12, 30e-12), &result(1, 50.1001e-12, 30e-12), &samples(1)).unwrap();
        assert!(!floor[0].pass() && floor[1].pass());

        let centre = judge(&points, &result(1, 50e-12, 29.8999e-12), &result(1, 50e-12, 29.8999e-12), &samples_about(1, 50e-12, 29.8999e-12)).unwrap();
        assert!(centre[0].pass() && !centre[1].pass());
        assert!((centre[1].centre_ratio - 0.1001).abs() < 1e-6);
    }

    #[test]
    fn worst_in_either_order() {
        let points = [point(0.01), point(1.5)];
        for (larger, smaller) in [(0, 1), (1, 0)] {
            // the half-step run moves delays, the centre sits off the nominal transitions
            let mut centre = result(2, 50e-12, 30e-12);
            centre.points[smaller][0][1] += 0.04e-12;
            centre.points[larger][0][1] += 0.03e-12;
            let mut half = centre.clone();
            half.points[larger][0][0] += 0.05e-12;
            half.points[smaller][0][0] += 0.02e-12;
            let entries = judge(&points, &centre, &half, &samples(2)).unwrap();
            let floor = SampleFloor { cell: "nokit".into(), fraction: 0.1, seeds: (0, 2), entries, points: 2, analysis_per_point: 0.0 };
            assert_eq!(floor.worst_floor().unwrap().slew, points[larger].slew);
            assert_eq!(floor.worst_centre().unwrap().slew, points[smaller].slew);
            assert_eq!(floor.worst_either().unwrap().slew, points[larger].slew);
            assert!(floor.pass());
        }
    }

    #[test]
    fn missing_and_garbled_results_fail() {
        let points = [point(0.01)];
        let good = result(1, 50e-12, 30e-12);
        assert!(judge(&points, &result(2, 50e-12, 30e-12), &good, &samples(1)).is_err());
        assert!(judge(&points, &good, &result(0, 50e-12, 30e-12), &samples(1)).is_err());
        assert!(judge(&[], &good, &good, &samples(1)).is_err());
        assert!(judge(&points, &good, &good, &samples(2)).is_err());
        assert!(judge(&points, &good, &good, &samples(1)[..1]).is_err());
        assert!(judge(&points, &good, &good, &[good.clone(), good.clone()]).is_err());
        for garble in [f64::NAN, f64::INFINITY] {
            assert!(judge(&points, &result(1, garble, 30e-12), &good, &samples(1)).is_err());
            assert!(judge(&points, &good, &result(1, 50e-12, garble), &samples(1)).is_err());
            let mut bad = samples(1);
            bad[1].points[0][0][1] = garble;
            assert!(judge(&points, &good, &good, &bad).is_err());
        }
        let mut short = samples(1);
        short[2].points[0][0].pop();
        assert!(judge(&points, &good, &good, &short).is_err());
    }

    fn step_row(slew: f64, step: f64, floor: f64, centre: f64) -> StepRatios {
        let entry = Entry {
            slew,
            load: 0.01,
            arc: "A to Y".into(),
            kind: TableKind::RiseTransition,
            step,
            centre: 30e-12,
            half_step: 30e-12,
            nominal: 30e-12,
            early: 1e-12,
            late: 1e-12,
            samples: 3,
            floor_ratio: floor,
            centre_ratio: centre,
        };
        StepRatios { cell: "nokit".into(), slew, load: 0.01, step, entries: vec![entry], analysis_per_sample: 0.0 }
    }

    #[test]
    fn rate_counts_halvings_between_the_steps() {
        assert!((rate_per_halving(10e-12, 4.0, 5e-12, 1.0).unwrap() - 4.0).abs() < 1e-12);
        assert!((rate_per_halving(10e-12, 9.0, 2.5e-12, 1.0).unwrap() - 3.0).abs() < 1e-12);
        // a ratio that grows gives a rate below one
        assert!((rate_per_halving(10e-12, 0.5, 5e-12, 1.0).unwrap() - 0.5).abs() < 1e-12);
    }

    #[test]
    fn rate_needs_a_finer_step_just_past_the_coarse_one() {
        assert!(rate_per_halving(10e-12, 1.0, 10e-12, 1.0).is_err());
        assert!(rate_per_halving(10e-12, 1.0, 10e-12 * (1.0 + 1e-9), 1.0).is_err());
        assert_eq!(rate_per_halving(10e-12, 1.0, 10e-12 * (1.0 - 1e-9), 1.0).unwrap(), 1.0);
    }

    #[test]
    fn rate_of_garbled_input_fails() {
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(rate_per_halving(10e-12, bad, 5e-12, 1.0).is_err(), "{bad}");
            assert!(rate_per_halving(10e-12, 1.0, 5e-12, bad).is_err(), "{bad}");
            assert!(rate_per_halving(bad * 1e-12, 1.0, 5e-12, 1.0).is_err(), "{bad}");
            assert!(rate_per_halving(10e-12, 1.0, bad * 1e-12, 1.0).is_err(), "{bad}");
        }
    }

    #[test]
    fn least_rate_in_either_order() {
        // rates of 5 and 3 a halving; the second point's floor and centre take turns as its worst
        let fast = [step_row(0.01, 10e-12, 2.5, 0.01), step_row(0.01, 5e-12, 0.5, 0.01)];
        let slow = [step_row(0.1, 10e-12, 0.02, 0.9), step_row(0.1, 5e-12, 0.3, 0.05)];
        for rows in [[fast.clone(), slow.clone()].concat(), [slow.clone(), fast.clone()].concat()] {
            let (rate, row) = least_rate(&rows).unwrap().unwrap();
            assert!((rate - 3.0).abs() < 1e-12);
            assert_eq!((row.slew, row.step), (0.1, 5e-12));
        }
    }

    #[test]
    fn least_rate_leaves_out_changes_from_a_pass() {
        // the first point passes at its first step, the second only from 5 ps on
        let rows = [
            step_row(0.01, 10e-12, 0.09, 0.0),
            step_row(0.01, 5e-12, 0.08, 0.0),
            step_row(0.1, 10e-12, 0.4, 0.0),
            step_row(0.1, 5e-12, 0.05, 0.0),
            step_row(0.1, 2.5e-12, 0.04, 0.0),
        ];
        let (rate, row) = least_rate(&rows).unwrap().unwrap();
        assert!((rate - 8.0).abs() < 1e-12);
        assert_eq!(row.step, 5e-12);
        assert!(least_rate(&rows[..2]).unwrap().is_none());

        let mut garbled = rows.to_vec();
        garbled[3].entries[0].floor_ratio = f64::NAN;
        assert!(least_rate(&garbled).is_err());
    }

    #[test]
    fn points_parse_and_garbled_ones_fail() {
        assert_eq!(parse_point("sky130_fd_sc_hd__inv_1=0.122474:0.00133517").unwrap(), ("sky130_fd_sc_hd__inv_1".to_string(), 0.122474, 0.00133517));
        for bad in ["sky130_fd_sc_hd__inv_1", "inv_1=0.1", "=0.1:0.01", "inv_1=0.1:", "inv_1=x:0.01", "inv_1=0:0.01", "inv_1=0.1:NaN"] {
            assert!(parse_point(bad).is_err(), "{bad}");
        }
    }
}
