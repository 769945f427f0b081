use anyhow::{Context, Result, bail};

use super::plan::Prepared;
use super::sample::{SamplePoint, Step, section_text};
use super::simulate::{Simulator, within};
use super::{Options, bits};
use crate::jobs::cache::Stored;
use crate::jobs::pool::Outcome;
use crate::jobs::{Job, JobResult};
use crate::liberty::model::TableKind;
use crate::measure::solver::{self, FRACTION, Move, NOMINAL_STEP, RATE, centre_ratio, floor_ratio, passes, weight};

/// Samples that a point is judged on before the rest of them run. A point that misses on these
/// moves at once, and its other samples run only at a step where it may stay, so a point is
/// always kept on the judgement of all its samples.
pub const FIRST_SAMPLES: usize = 10;

/// One delay or transition of one arc at one point, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub slew: f64,
    pub load: f64,
    pub arc: String,
    pub kind: TableKind,
    pub step: f64,
    /// Zero-mismatch value of the sample deck, at its step and at half of it.
    pub centre: f64,
    pub half_step: f64,
    /// The nominal run's value of the same arc and side state.
    pub nominal: f64,
    /// Semi-deviations below and above the centre, which the early and late tables take.
    pub early: f64,
    pub late: f64,
    pub samples: usize,
    pub floor_ratio: f64,
    pub centre_ratio: f64,
}

impl Entry {
    pub fn pass(&self) -> bool {
        passes(self.floor_ratio) && passes(self.centre_ratio)
    }

    /// The smaller of early and late, which both rules are judged against.
    pub fn sigma(&self) -> f64 {
        self.early.min(self.late)
    }

    /// The greater of the two ratios.
    pub fn worst(&self) -> f64 {
        self.floor_ratio.max(self.centre_ratio)
    }

    pub fn place(&self) -> String {
        format!("{} {} at {} ns, {} pF", self.arc, self.kind.liberty_name(), self.slew, self.load)
    }
}

/// Early and late sigma of samples about their zero-mismatch centre: the root of twice the mean
/// square of the deviations on each side, over all the samples, where a deviation on the other
/// side counts as zero. Returns (early, late).
pub fn early_late(values: &[f64], centre: f64) -> Result<(f64, f64)> {
    if values.is_empty() {
        bail!("no samples about the centre");
    }
    if !centre.is_finite() {
        bail!("the centre is {centre}");
    }
    if let Some(bad) = values.iter().position(|v| !v.is_finite()) {
        bail!("sample {bad} holds {}", values[bad]);
    }
    let side = |below: bool| {
        let sum: f64 = values.iter().map(|v| v - centre).filter(|d| if below { *d < 0.0 } else { *d > 0.0 }).map(|d| d * d).sum();
        (2.0 * sum / values.len() as f64).sqrt()
    };
    Ok((side(true), side(false)))
}

/// Judges every delay and transition of one point by the change at half the step and by the
/// centre's offset from the nominal run, each over the smaller of early and late. Each argument
/// holds the point's measures in order, a delay and a transition each. A value that is not
/// finite, a result that does not fit, fewer than two samples or an early or late of zero fails.
pub fn judge_point(point: &SamplePoint, centre: &[Vec<f64>], half_step: &[Vec<f64>], samples: &[&[Vec<f64>]]) -> Result<Vec<Entry>> {
    let fits = |values: &[Vec<f64>], what: &str| -> Result<()> {
        if values.len() != point.quantities.len() || values.iter().any(|v| v.len() != 2) {
            bail!("the {what} does not fit the point");
        }
        Ok(())
    };
    fits(centre, "zero-mismatch run")?;
    fits(half_step, "half-step run")?;
    for (index, sample) in samples.iter().enumerate() {
        fits(sample, &format!("sample {index}"))?;
    }

    let mut entries = Vec::new();
    for (measure, quantity) in point.quantities.iter().enumerate() {
        for slot in 0..2 {
            let values: Vec<f64> = samples.iter().map(|sample| sample[measure][slot]).collect();
            let mut entry = Entry {
                slew: point.slew,
                load: point.load,
                arc: quantity.arc.clone(),
                kind: quantity.kinds[slot],
                step: point.step,
                centre: centre[measure][slot],
                half_step: half_step[measure][slot],
                nominal: quantity.nominal[slot],
                early: f64::NAN,
                late: f64::NAN,
                samples: values.len(),
                floor_ratio: f64::NAN,
                centre_ratio: f64::NAN,
            };
            let place = entry.place();
            if let Some(bad) = values.iter().position(|v| !v.is_finite()) {
                bail!("{place}: sample {bad} holds {}", values[bad]);
            }
            if values.len() < 2 {
                bail!("{place}: {} samples are too few for a sigma", values.len());
            }
            (entry.early, entry.late) = early_late(&values, entry.centre).with_context(|| place.clone())?;
            if entry.sigma() == 0.0 {
                let side = if entry.early == 0.0 { "below" } else { "above" };
                bail!("{place}: no sample lies {side} the centre, so one sigma is zero");
            }
            entry.floor_ratio = floor_ratio(entry.centre, entry.half_step, entry.sigma()).with_context(|| place.clone())?;
            entry.centre_ratio = centre_ratio(entry.centre, entry.nominal, entry.sigma()).with_context(|| place.clone())?;
            entries.push(entry);
        }
    }
    Ok(entries)
}

/// The same judgement over several points, from job results that hold them in order.
pub fn judge(points: &[SamplePoint], centre: &JobResult, half_step: &JobResult, samples: &[JobResult]) -> Result<Vec<Entry>> {
    if points.is_empty() {
        bail!("no points to judge");
    }
    let fits = |result: &JobResult, what: &str| -> Result<()> {
        if result.points.len() != points.len() {
            bail!("the {what} holds {} points, not {}", result.points.len(), points.len());
        }
        Ok(())
    };
    fits(centre, "zero-mismatch run")?;
    fits(half_step, "half-step run")?;
    for (index, result) in samples.iter().enumerate() {
        fits(result, &format!("sample {index}"))?;
    }
    let mut entries = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let sample_values: Vec<&[Vec<f64>]> = samples.iter().map(|result| result.points[index].as_slice()).collect();
        entries.extend(judge_point(point, &centre.points[index], &half_step.points[index], &sample_values)?);
    }
    Ok(entries)
}

/// The entry with the greatest value of `ratio`; the first of equals.
pub fn worst(entries: &[Entry], ratio: impl Fn(&Entry) -> f64) -> Result<&Entry> {
    let mut found: Option<&Entry> = None;
    for entry in entries {
        if !ratio(entry).is_finite() {
            bail!("{} has no finite ratio", entry.place());
        }
        if found.is_none_or(|f| ratio(entry) > ratio(f)) {
            found = Some(entry);
        }
    }
    found.context("no entries")
}

/// One point of a cell's sigma run, at the last step that it was judged at.
#[derive(Debug, Clone)]
pub struct SigmaPoint {
    pub point: SamplePoint,
    /// Largest step of the nominal run whose values the point's nominal tables take.
    pub nominal_step: f64,
    /// Steps of the earlier judgements, first to last, the worst ratio of either rule at each and
    /// the samples it was judged on.
    pub earlier_steps: Vec<f64>,
    pub earlier_ratios: Vec<f64>,
    pub earlier_samples: Vec<usize>,
    /// Zero-mismatch values at the step and at half of it, and each sample's, measure by
    /// measure, a delay and a transition each.
    pub centre: Vec<Vec<f64>>,
    pub half_step: Vec<Vec<f64>>,
    pub samples: Vec<Vec<Vec<f64>>>,
    pub entries: Vec<Entry>,
}

impl SigmaPoint {
    pub fn moves(&self) -> usize {
        self.earlier_steps.len()
    }

    pub fn worst_floor(&self) -> Result<&Entry> {
        worst(&self.entries, |e| e.floor_ratio)
    }

    pub fn worst_centre(&self) -> Result<&Entry> {
        worst(&self.entries, |e| e.centre_ratio)
    }

    /// The entry whose greater ratio is the greatest, which decides the point's move.
    pub fn worst(&self) -> Result<&Entry> {
        worst(&self.entries, Entry::worst)
    }
}

/// The sigma run of one cell: every point of its refined grid with its samples, and why its
/// sigma is left out, if it is.
#[derive(Debug, Clone)]
pub struct CellSigma {
    pub cell: String,
    pub samples: usize,
    pub points: Vec<SigmaPoint>,
    pub failure: Option<String>,
}

impl CellSigma {
    pub fn point(&self, slew: f64, load: f64) -> Option<&SigmaPoint> {
        self.points.iter().find(|p| bits(p.point.slew, p.point.load) == bits(slew, load))
    }
}

/// One cell's points waiting for a run at their current step.
struct Run {
    cell: usize,
    sigma: CellSigma,
    mismatch_deck: String,
    still_deck: String,
    waiting: Vec<usize>,
    /// Points that moved on their first samples in this pass.
    moved: Vec<usize>,
    /// The cell's own convergence rate of the step.
    rate: f64,
}

impl Run {
    fn first_samples(&self) -> usize {
        FIRST_SAMPLES.min(self.sigma.samples)
    }
}

/// The jobs of one cell in one pass: centre, half step, then the samples.
struct Pass {
    run: usize,
    jobs: std::ops::Range<usize>,
}

/// Samples of every cell of the list at every point of its refined grid, with the zero-mismatch
/// centre and the half-step rerun of each point. A point that misses the floor or the centre rule
/// moves to the step that `measure::solver` predicts, with its nominal run where that step is
/// below the nominal one, and is judged again. The first pass counts against the list's budget
/// and every move against its refinement reserve, each checked before anything is simulated.
pub(super) fn run(options: &Options, prepared: &mut Prepared, simulator: &mut Simulator) -> Result<()> {
    let Some(samples) = prepared.list.samples.clone() else { return Ok(()) };
    let mismatch = section_text(prepared, true)?;
    let still = section_text(prepared, false)?;
    let mut runs = Vec::new();
    for index in 0..prepared.cells.len() {
        let cell = &prepared.cells[index];
        if cell.failure.is_some() || !crate::arcs::stimulus::has_sample_transient(&cell.description) {
            continue;
        }
        let name = cell.description.name.clone();
        let count = samples.sigma_count(&name);
        match start(prepared, index, count, &mismatch, &still) {
            Ok(run) => runs.push(run),
            Err(error) => {
                let failure = Some(format!("{error:#}"));
                prepared.cells[index].sigma = Some(CellSigma { cell: name, samples: count, points: Vec::new(), failure });
            }
        }
    }

    for pass in 0..=solver::MOVES {
        if runs.iter().all(|run| run.waiting.is_empty()) {
            break;
        }
        let list = options.cell_list.display();
        let moving: Vec<String> = runs.iter().filter(|run| !run.waiting.is_empty()).map(|run| format!("{} points of {}", run.waiting.len(), run.sigma.cell)).collect();
        let what = if pass == 0 { "the sigma samples".to_string() } else { format!("move {pass} of the step refinement ({})", moving.join(", ")) };
        let (budget, reserve) = (prepared.list.budget, prepared.list.refine_reserve);
        let count = |simulator: &mut Simulator, what: &str, cost: f64| -> Result<()> {
            if pass == 0 {
                within(what, cost, simulator.counts.weighted, "budget", budget, &list)?;
                simulator.counts.weighted += cost;
            } else {
                within(what, cost, simulator.counts.reserve_used, "refinement reserve", reserve, &list)?;
                simulator.counts.reserve_used += cost;
            }
            Ok(())
        };

        // centre, half step and the first samples of every waiting point
        count(simulator, &what, first_cost(&runs))?;
        if pass > 0 {
            rerun_nominal(prepared, simulator, &mut runs, pass)?;
        }
        simulate_pass(prepared, simulator, &mut runs, pass, Stage::First)?;

        // the other samples of the points that did not move on their first
        count(simulator, &format!("the rest of {what}"), rest_cost(&runs))?;
        simulate_pass(prepared, simulator, &mut runs, pass, Stage::Rest)?;
    }

    for run in runs {
        prepared.cells[run.cell].sigma = Some(run.sigma);
    }
    Ok(())
}

fn start(prepared: &Prepared, cell: usize, count: usize, mismatch: &str, still: &str) -> Result<Run> {
    let name = prepared.cells[cell].description.name.clone();
    let grid = prepared.grid_points(&name)?;
    let points = prepared.sample_points(&name, FRACTION, &grid)?;
    let mismatch_deck = prepared.sample_deck(&name, mismatch)?;
    let still_deck = prepared.sample_deck(&name, still)?;
    let points: Vec<SigmaPoint> = points
        .into_iter()
        .map(|point| SigmaPoint { point, nominal_step: NOMINAL_STEP, earlier_steps: Vec::new(), earlier_ratios: Vec::new(), earlier_samples: Vec::new(), centre: Vec::new(), half_step: Vec::new(), samples: Vec::new(), entries: Vec::new() })
        .collect();
    let waiting = (0..points.len()).collect();
    let rate = prepared.cells[cell].description.step_rate.unwrap_or(RATE);
    Ok(Run { cell, sigma: CellSigma { cell: name, samples: count, points, failure: None }, mismatch_deck, still_deck, waiting, moved: Vec::new(), rate })
}

/// Transients of the first stage of a pass weighted by their steps: each point's first samples
/// and centre at its step, its half-step rerun, and its nominal run where that moves below the
/// nominal step.
fn first_cost(runs: &[Run]) -> f64 {
    let mut cost = 0.0;
    for run in runs {
        for &index in &run.waiting {
            let point = &run.sigma.points[index];
            let step = point.point.step;
            cost += (run.first_samples() + 1) as f64 * weight(step) + weight(step / 2.0);
            if point.nominal_step < NOMINAL_STEP {
                cost += weight(point.nominal_step);
            }
        }
    }
    cost
}

/// The other samples of each point that stays after its first samples, weighted by their steps.
fn rest_cost(runs: &[Run]) -> f64 {
    let mut cost = 0.0;
    for run in runs {
        for &index in &run.waiting {
            cost += (run.sigma.samples - run.first_samples()) as f64 * weight(run.sigma.points[index].point.step);
        }
    }
    cost
}

/// The nominal run of every waiting point whose step went below the nominal one, into the
/// cell's values, and the point rebuilt from it at its new step.
fn rerun_nominal(prepared: &mut Prepared, simulator: &mut Simulator, runs: &mut [Run], pass: usize) -> Result<()> {
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (run_index, run) in runs.iter().enumerate() {
        for &index in &run.waiting {
            let point = &run.sigma.points[index];
            if point.nominal_step < NOMINAL_STEP {
                let (slew, load) = (point.point.slew, point.point.load);
                let id = format!("{}/sigma/move {pass}/nominal at {slew} ns, {load} pF", run.sigma.cell);
                jobs.push(prepared.nominal_job(&run.sigma.cell, id, &[(slew, load)], point.nominal_step)?);
                owners.push((run_index, index));
            }
        }
    }
    let outcomes = simulator.outcomes(&jobs.iter().collect::<Vec<_>>(), 0)?;
    for ((job, outcome), &(run_index, index)) in jobs.iter().zip(outcomes).zip(&owners) {
        let run = &mut runs[run_index];
        if run.sigma.failure.is_some() {
            continue;
        }
        let result = match outcome {
            Err(failure) if failure.crashed => bail!("{}: {}", job.id, failure.message),
            Err(failure) => {
                fail(run, format!("{}: {}", job.id, failure.message));
                continue;
            }
            Ok(result) => result,
        };
        let values = result.points.into_iter().next().context("a nominal rerun holds no point")?;
        let point = &run.sigma.points[index];
        prepared.cells[run.cell].values.insert(bits(point.point.slew, point.point.load), values);
    }
    for run in runs.iter_mut().filter(|run| run.sigma.failure.is_none()) {
        for &index in &run.waiting {
            let point = &run.sigma.points[index];
            let (slew, load, step) = (point.point.slew, point.point.load, point.point.step);
            let values = prepared.cells[run.cell].values.get(&bits(slew, load)).context("a refined point lost its nominal values")?.clone();
            match prepared.sample_point(&run.sigma.cell, slew, load, &values, Step::Fixed(step)) {
                Ok(rebuilt) => run.sigma.points[index].point = rebuilt,
                Err(error) => {
                    fail(run, format!("{error:#}"));
                    break;
                }
            }
        }
    }
    Ok(())
}

fn fail(run: &mut Run, reason: String) {
    run.sigma.failure.get_or_insert(reason);
    run.waiting.clear();
    run.moved.clear();
}

/// The two stages of a pass.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Stage {
    /// Centre, half step and the first samples of every waiting point.
    First,
    /// The other samples of the points that stayed on their first.
    Rest,
}

/// One stage of every waiting point: simulated or read from the cache, then read back from the
/// cache, judged and moved.
fn simulate_pass(prepared: &Prepared, simulator: &mut Simulator, runs: &mut [Run], pass: usize, stage: Stage) -> Result<()> {
    let mut jobs: Vec<Job> = Vec::new();
    let mut passes = Vec::new();
    for (run_index, run) in runs.iter().enumerate() {
        if run.waiting.is_empty() && stage == Stage::First {
            continue;
        }
        let name = &run.sigma.cell;
        let prefix = format!("{name}/sigma/pass {pass}");
        let points: Vec<SamplePoint> = run.waiting.iter().map(|&index| run.sigma.points[index].point.clone()).collect();
        let first = jobs.len();
        if !points.is_empty() {
            match stage {
                Stage::First => jobs.extend(prepared.judged_jobs(name, &prefix, &run.still_deck, &run.mismatch_deck, &points, run.first_samples())?),
                Stage::Rest => jobs.extend(prepared.seeded_jobs(name, &prefix, &run.mismatch_deck, &points, run.first_samples()..run.sigma.samples)?),
            }
        }
        passes.push(Pass { run: run_index, jobs: first..jobs.len() });
    }
    let outcomes = simulator.outcomes(&jobs.iter().collect::<Vec<_>>(), 0)?;
    let results = read_back(simulator, &jobs, outcomes)?;
    for pass in passes {
        let run = &mut runs[pass.run];
        match stage {
            Stage::First => settle_first(run, &results[pass.jobs]),
            Stage::Rest => settle_rest(run, &results[pass.jobs]),
        }
    }
    Ok(())
}

/// Each job's result, or the reason that leaves the cell's sigma out.
fn found<'a>(run: &mut Run, results: &'a [std::result::Result<JobResult, String>]) -> Option<Vec<&'a JobResult>> {
    let mut found = Vec::new();
    for result in results {
        match result {
            Ok(result) => found.push(result),
            Err(reason) => {
                fail(run, reason.clone());
                return None;
            }
        }
    }
    Some(found)
}

/// Takes one cell's first stage (centre, half step, then the first samples) and moves each
/// waiting point that misses by far on them.
fn settle_first(run: &mut Run, results: &[std::result::Result<JobResult, String>]) {
    let Some(found) = found(run, results) else { return };
    let (centre, half_step, samples) = (found[0], found[1], &found[2..]);
    let waiting = std::mem::take(&mut run.waiting);
    for (slot, &index) in waiting.iter().enumerate() {
        let point = &mut run.sigma.points[index];
        point.centre = centre.points[slot].clone();
        point.half_step = half_step.points[slot].clone();
        point.samples = samples.iter().map(|result| result.points[slot].clone()).collect();
        if early_move(point, run.rate) {
            run.moved.push(index);
        } else {
            run.waiting.push(index);
        }
    }
}

/// Takes one cell's other samples of the points that stayed, judges each on all its samples and
/// moves those that miss; the points that moved early wait beside them.
fn settle_rest(run: &mut Run, results: &[std::result::Result<JobResult, String>]) {
    let Some(found) = found(run, results) else { return };
    let waiting = std::mem::take(&mut run.waiting);
    for (slot, &index) in waiting.iter().enumerate() {
        let point = &mut run.sigma.points[index];
        point.samples.extend(found.iter().map(|result| result.points[slot].clone()));
        match decide(&run.sigma.cell, point, run.rate) {
            Ok(true) => run.waiting.push(index),
            Ok(false) => {}
            Err(reason) => return fail(run, reason),
        }
    }
    run.waiting.append(&mut run.moved);
    run.waiting.sort_unstable();
}

/// Moves a point judged on its first samples when it misses there and has a move left. A point
/// that can't be judged on so few samples, or has no move left, waits for the rest of them.
fn early_move(point: &mut SigmaPoint, rate: f64) -> bool {
    let sample_values: Vec<&[Vec<f64>]> = point.samples.iter().map(Vec::as_slice).collect();
    let Ok(entries) = judge_point(&point.point, &point.centre, &point.half_step, &sample_values) else { return false };
    let Ok(worst) = worst(&entries, Entry::worst).map(Entry::worst) else { return false };
    match solver::next_move_at(point.point.step, worst, point.moves(), rate) {
        Ok(Move::To(step)) => {
            point.entries = entries;
            moved_to(point, step, worst);
            true
        }
        _ => false,
    }
}

/// Records the point's judgement at its present step and moves it.
fn moved_to(point: &mut SigmaPoint, step: f64, worst: f64) {
    point.earlier_steps.push(point.point.step);
    point.earlier_ratios.push(worst);
    point.earlier_samples.push(point.samples.len());
    point.point.step = step;
    point.nominal_step = solver::nominal_step(step);
}

/// Judges a point from its stored values and moves it where either rule misses. True when it
/// moved, and the reason its cell's sigma is left out when it can't be judged or has no move left.
fn decide(cell: &str, point: &mut SigmaPoint, rate: f64) -> std::result::Result<bool, String> {
    let place = format!("{cell} at {} ns, {} pF", point.point.slew, point.point.load);
    let sample_values: Vec<&[Vec<f64>]> = point.samples.iter().map(Vec::as_slice).collect();
    point.entries = judge_point(&point.point, &point.centre, &point.half_step, &sample_values).map_err(|error| format!("{place}: {error:#}"))?;
    let worst = point.worst().map_err(|error| format!("{place}: {error:#}"))?;
    let worst_ratio = worst.worst();
    let described = describe(worst, point);
    match solver::next_move_at(point.point.step, worst_ratio, point.moves(), rate).map_err(|error| format!("{place}: {error:#}"))? {
        Move::Stay => Ok(false),
        Move::Miss => Err(format!("{cell} misses after {} moves: {described}", point.moves())),
        Move::To(step) => {
            moved_to(point, step, worst_ratio);
            Ok(true)
        }
    }
}

/// An entry with its rule, ratio and step, for a report line or a failure.
fn describe(entry: &Entry, point: &SigmaPoint) -> String {
    let rule = if entry.floor_ratio >= entry.centre_ratio { "floor" } else { "centre" };
    format!("{}, {rule} ratio {:.3} at a step of {:.3} ps", entry.place(), entry.worst(), point.point.step * 1e12)
}

/// Each job's result as the cache holds it, or why the cell that owns it is left out. A job
/// that ran must be in the cache, so a missing entry fails the run.
fn read_back(simulator: &Simulator, jobs: &[Job], outcomes: Vec<Outcome>) -> Result<Vec<std::result::Result<JobResult, String>>> {
    let mut results = Vec::with_capacity(jobs.len());
    for (job, outcome) in jobs.iter().zip(outcomes) {
        match outcome {
            Err(failure) if failure.crashed => bail!("{}: {}", job.id, failure.message),
            Err(failure) => results.push(Err(format!("{}: {}", job.id, failure.message))),
            Ok(_) => results.push(read_stored(simulator.stored(job), job)?),
        }
    }
    Ok(results)
}

/// A sample's stored result, or why its cell's sigma is left out; a missing one fails the run.
pub fn read_stored(stored: Stored, job: &Job) -> Result<std::result::Result<JobResult, String>> {
    match stored {
        Stored::Found(result) => Ok(Ok(result)),
        Stored::Garbled(reason) => Ok(Err(format!("{}: {reason}", job.id))),
        Stored::Missing => bail!("{} ran but its result is not in the cache", job.id),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::stimulus::Target;
    use crate::characterise::sample::Quantity;
    use crate::measure::solver::{MOVES, predicted_step, predicted_step_at};

    fn quantity(timing: usize) -> Quantity {
        let target = Target::Timing { timing, delay: TableKind::CellRise, transition: TableKind::RiseTransition, state: String::new() };
        Quantity { target, kinds: [TableKind::CellRise, TableKind::RiseTransition], nominal: [50e-12, 30e-12], arc: format!("A to Y{timing}") }
    }

    // two measures, samples whose early and late are exactly 1 ps about the nominal values
    fn point(centre: [[f64; 2]; 2], half_step: [[f64; 2]; 2]) -> SigmaPoint {
        let spread = 1.5f64.sqrt() * 1e-12;
        point_with(centre, half_step, &[-spread, 0.0, spread])
    }

    fn point_with(centre: [[f64; 2]; 2], half_step: [[f64; 2]; 2], deviations: &[f64]) -> SigmaPoint {
        let sample_point = SamplePoint { slew: 0.1, load: 0.002, clear_clock: None, step: 10e-12, quantities: vec![quantity(0), quantity(1)] };
        let samples = deviations.iter().map(|d| vec![vec![50e-12 + d, 30e-12 + d]; 2]).collect();
        SigmaPoint {
            point: sample_point,
            nominal_step: NOMINAL_STEP,
            earlier_steps: Vec::new(),
            earlier_ratios: Vec::new(),
            earlier_samples: Vec::new(),
            centre: centre.iter().map(|pair| pair.to_vec()).collect(),
            half_step: half_step.iter().map(|pair| pair.to_vec()).collect(),
            samples,
            entries: Vec::new(),
        }
    }

    const AT_NOMINAL: [[f64; 2]; 2] = [[50e-12, 30e-12], [50e-12, 30e-12]];

    fn moved_by(half_step: [[f64; 2]; 2]) -> [[f64; 2]; 2] {
        let mut moved = AT_NOMINAL;
        for (pair, change) in moved.iter_mut().zip(half_step) {
            pair[0] += change[0];
            pair[1] += change[1];
        }
        moved
    }

    #[test]
    fn a_point_just_past_the_limit_moves_and_one_just_inside_stays() {
        let mut inside = point(AT_NOMINAL, moved_by([[0.0999e-12, 0.0], [0.0, 0.0]]));
        assert_eq!(decide("nokit_1", &mut inside, RATE), Ok(false));
        assert_eq!(inside.point.step, NOMINAL_STEP);

        let mut past = point(AT_NOMINAL, moved_by([[0.1001e-12, 0.0], [0.0, 0.0]]));
        assert_eq!(decide("nokit_1", &mut past, RATE), Ok(true));
        assert_eq!(past.earlier_steps, [NOMINAL_STEP]);
        assert!((past.earlier_ratios[0] - 0.1001).abs() < 1e-6);
        assert!(past.point.step < NOMINAL_STEP);
        assert_eq!(past.nominal_step, past.point.step);

        // the centre rule moves a point the same way
        let mut centre = point(moved_by([[0.0, -0.1001e-12], [0.0, 0.0]]), moved_by([[0.0, -0.1001e-12], [0.0, 0.0]]));
        assert_eq!(decide("nokit_1", &mut centre, RATE), Ok(true));
    }

    #[test]
    fn the_worst_entry_decides_in_either_order() {
        // one measure's floor at 0.3 of sigma and the other's centre at 0.12, then the other way round
        let expected = predicted_step(NOMINAL_STEP, 0.3).unwrap();
        for (floor, centre) in [(0, 1), (1, 0)] {
            let mut centres = AT_NOMINAL;
            centres[centre][1] += 0.12e-12;
            let mut halves = centres;
            halves[floor][0] += 0.3e-12;
            let mut judged = point(centres, halves);
            assert_eq!(decide("nokit_1", &mut judged, RATE), Ok(true));
            assert!((judged.point.step - expected).abs() < 1e-18, "{} against {expected}", judged.point.step);
            assert_eq!(judged.worst().unwrap().arc, format!("A to Y{floor}"));
            assert_eq!(judged.worst_centre().unwrap().arc, format!("A to Y{centre}"));
        }
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs()
    }

    #[test]
    fn early_and_late_of_skewed_sets_by_hand() {
        // about 10: deviations -1, 0, 1, 4; late sqrt(2 (1 + 16) / 4), early sqrt(2 (1) / 4)
        let (early, late) = early_late(&[9.0, 10.0, 11.0, 14.0], 10.0).unwrap();
        assert!(close(late, 8.5f64.sqrt()) && close(early, 0.5f64.sqrt()), "{early} {late}");

        // deviations -4, -0.5, 0.5, 1; early sqrt(2 (16 + 0.25) / 4), late sqrt(2 (0.25 + 1) / 4)
        let (early, late) = early_late(&[6.0, 9.5, 10.5, 11.0], 10.0).unwrap();
        assert!(close(early, 8.125f64.sqrt()) && close(late, 0.625f64.sqrt()), "{early} {late}");

        // the centre, not the mean, splits the sides
        let (early, late) = early_late(&[9.0, 10.0, 11.0, 14.0], 11.0).unwrap();
        assert!(close(early, 2.5f64.sqrt()) && close(late, 4.5f64.sqrt()), "{early} {late}");
    }

    #[test]
    fn garbled_samples_give_no_early_or_late() {
        assert!(early_late(&[], 1.0).is_err());
        assert!(early_late(&[1.0, f64::NAN], 1.0).unwrap_err().to_string().contains("sample 1 holds NaN"));
        assert!(early_late(&[1.0, 2.0], f64::INFINITY).is_err());
        assert_eq!(early_late(&[3.0, 3.0], 3.0).unwrap(), (0.0, 0.0));
    }

    #[test]
    fn the_centre_rule_takes_the_smaller_side() {
        // early 1 ps and late 2 ps: deviations -1, -1, 2, 2 ps about the centre
        let skewed = [-1e-12, -1e-12, 2e-12, 2e-12];
        let judged = |offset: f64, moves: usize| {
            let mut centre = AT_NOMINAL;
            centre[0][0] += offset;
            let mut judged = point_with(centre, centre, &skewed.map(|d| d + offset));
            judged.earlier_steps = vec![20e-12; moves];
            judged.earlier_ratios = vec![0.3; moves];
            let decided = decide("nokit_1", &mut judged, RATE);
            (decided, judged)
        };

        let (inside, point) = judged(0.0999e-12, MOVES);
        assert_eq!(inside, Ok(false));
        let entry = &point.entries[0];
        assert!((entry.early - 1e-12).abs() < 1e-18 && (entry.late - 2e-12).abs() < 1e-18, "{entry:?}");

        // past a tenth of early though inside a tenth of late: the cell's sigma is left out
        let (past, _) = judged(0.1001e-12, MOVES);
        let reason = past.unwrap_err();
        assert!(reason.contains("centre ratio 0.100") && reason.contains("A to Y0 cell_rise"), "{reason}");

        // and with a move left the point moves instead
        assert_eq!(judged(0.1001e-12, 0).0, Ok(true));
    }

    #[test]
    fn samples_on_one_side_of_the_centre_fail() {
        let mut one_sided = point_with(AT_NOMINAL, AT_NOMINAL, &[0.0, 1e-12, 2e-12]);
        let reason = decide("nokit_1", &mut one_sided, RATE).unwrap_err();
        assert!(reason.contains("no sample lies below the centre"), "{reason}");
    }

    #[test]
    fn a_point_that_misses_after_the_last_move_leaves_its_sigma_out() {
        let mut last = point(AT_NOMINAL, moved_by([[0.0, 0.0], [0.0, 0.2e-12]]));
        last.earlier_steps = vec![20e-12; MOVES];
        last.earlier_ratios = vec![0.3; MOVES];
        let reason = decide("nokit_1", &mut last, RATE).unwrap_err();
        for part in [format!("misses after {MOVES} moves"), "A to Y1 rise_transition at 0.1 ns, 0.002 pF".into(), "floor ratio 0.200".into(), "step of 10.000 ps".into()] {
            assert!(reason.contains(&part), "{reason} lacks {part}");
        }
    }

    fn run_of(point: SigmaPoint) -> Run {
        run_of_points(vec![point], 3)
    }

    fn run_of_points(points: Vec<SigmaPoint>, samples: usize) -> Run {
        let waiting = (0..points.len()).collect();
        let sigma = CellSigma { cell: "nokit_1".into(), samples, points, failure: None };
        Run { cell: 0, sigma, mismatch_deck: String::new(), still_deck: String::new(), waiting, moved: Vec::new(), rate: RATE }
    }

    fn result(values: Vec<Vec<f64>>) -> JobResult {
        JobResult { points: vec![values], searches: Vec::new(), analysis_seconds: 0.1 }
    }

    fn results(sample: std::result::Result<JobResult, String>) -> Vec<std::result::Result<JobResult, String>> {
        let still = || Ok(result(vec![vec![50e-12, 30e-12]; 2]));
        vec![still(), still(), Ok(result(vec![vec![49e-12, 29e-12]; 2])), sample, Ok(result(vec![vec![51e-12, 31e-12]; 2]))]
    }

    // both stages of a pass whose samples all run in the first
    fn settle(run: &mut Run, results: &[std::result::Result<JobResult, String>]) {
        settle_first(run, results);
        settle_rest(run, &[]);
    }

    #[test]
    fn settled_results_fill_the_point() {
        let mut run = run_of(point(AT_NOMINAL, AT_NOMINAL));
        settle(&mut run, &results(Ok(result(vec![vec![50e-12, 30e-12]; 2]))));
        assert_eq!(run.sigma.failure, None);
        assert!(run.waiting.is_empty());
        assert_eq!(run.sigma.points[0].samples.len(), 3);
        let entry = &run.sigma.points[0].entries[0];
        assert!((entry.early - (2.0f64 / 3.0).sqrt() * 1e-12).abs() < 1e-18, "{entry:?}");
        assert!((entry.late - entry.early).abs() < 1e-18);
    }

    // ten samples whose early and late are 1 ps about the nominal values: five at -1 ps, five at +1 ps
    fn first_ten(half_step: [[f64; 2]; 2]) -> SigmaPoint {
        let deviations: Vec<f64> = (0..10).map(|i| if i % 2 == 0 { -1e-12 } else { 1e-12 }).collect();
        point_with(AT_NOMINAL, half_step, &deviations)
    }

    #[test]
    fn a_point_that_misses_on_its_first_samples_moves_at_once() {
        let mut inside = first_ten(moved_by([[0.0999e-12, 0.0], [0.0, 0.0]]));
        assert!(!early_move(&mut inside, RATE));
        assert_eq!((inside.point.step, inside.moves()), (NOMINAL_STEP, 0));

        let mut past = first_ten(moved_by([[0.0, 0.0], [0.0, 0.1001e-12]]));
        assert!(early_move(&mut past, RATE));
        assert_eq!(past.earlier_samples, [10]);
        assert!((past.earlier_ratios[0] - 0.1001).abs() < 1e-6);
        assert_eq!(past.point.step, predicted_step(NOMINAL_STEP, past.earlier_ratios[0]).unwrap());

        // at a cell's own rate
        let mut faster = first_ten(moved_by([[0.0, 0.0], [0.0, 0.1001e-12]]));
        assert!(early_move(&mut faster, 3.0));
        assert_eq!(faster.point.step, predicted_step_at(NOMINAL_STEP, faster.earlier_ratios[0], 3.0).unwrap());
        assert!(faster.point.step > past.point.step);

        // the last step is judged on every sample
        let mut last = first_ten(moved_by([[0.5e-12, 0.0], [0.0, 0.0]]));
        last.earlier_steps = vec![20e-12; MOVES];
        last.earlier_ratios = vec![0.3; MOVES];
        last.earlier_samples = vec![10; MOVES];
        assert!(!early_move(&mut last, RATE));

        // so few samples can leave a side empty, and then the rest decide
        let mut one_sided = point_with(AT_NOMINAL, moved_by([[0.5e-12, 0.0], [0.0, 0.0]]), &[0.0, 1e-12, 2e-12]);
        assert!(!early_move(&mut one_sided, RATE));
    }

    #[test]
    fn points_that_move_early_wait_beside_those_that_move_on_all_samples() {
        // point 0 misses by 0.3 on its first ten samples; point 1 passes at 0.095 on ten and
        // misses on all twelve, whose last two sit on the centre and narrow both sides
        let points = vec![first_ten(moved_by([[0.3e-12, 0.0], [0.0, 0.0]])), first_ten(moved_by([[0.0, 0.095e-12], [0.0, 0.0]]))];
        let mut run = run_of_points(points, 12);
        let first: Vec<std::result::Result<JobResult, String>> = {
            let mut jobs = Vec::new();
            for job in 0..12 {
                let values = |point: usize| -> Vec<Vec<f64>> {
                    let p = &run.sigma.points[point];
                    match job {
                        0 => p.centre.clone(),
                        1 => p.half_step.clone(),
                        n => p.samples[n - 2].clone(),
                    }
                };
                jobs.push(Ok(JobResult { points: vec![values(0), values(1)], searches: Vec::new(), analysis_seconds: 0.1 }));
            }
            jobs
        };
        settle_first(&mut run, &first);
        assert_eq!((run.moved.clone(), run.waiting.clone()), (vec![0], vec![1]));

        let rest: Vec<std::result::Result<JobResult, String>> = (0..2).map(|_| Ok(result(vec![vec![50e-12, 30e-12]; 2]))).collect();
        settle_rest(&mut run, &rest);
        assert_eq!(run.sigma.failure, None);
        assert_eq!(run.waiting, [0, 1]);
        assert!(run.moved.is_empty());
        let (early, late) = (&run.sigma.points[0], &run.sigma.points[1]);
        assert_eq!((early.samples.len(), early.earlier_samples.clone()), (10, vec![10]));
        assert_eq!((late.samples.len(), late.earlier_samples.clone()), (12, vec![12]));
        assert!((late.earlier_ratios[0] - 0.095 / (10.0f64 / 12.0).sqrt()).abs() < 1e-6, "{:?}", late.earlier_ratios);
    }

    #[test]
    fn a_garbled_or_failed_sample_leaves_the_sigma_out() {
        let mut garbled = run_of(point(AT_NOMINAL, AT_NOMINAL));
        settle(&mut garbled, &results(Err("nokit_1/sigma/pass 0/sample 1: entry does not parse".into())));
        assert!(garbled.sigma.failure.as_deref().unwrap().contains("sample 1: entry does not parse"));
        assert!(garbled.waiting.is_empty());

        let mut nan = run_of(point(AT_NOMINAL, AT_NOMINAL));
        settle(&mut nan, &results(Ok(result(vec![vec![f64::NAN, 30e-12], vec![50e-12, 30e-12]]))));
        assert!(nan.sigma.failure.as_deref().unwrap().contains("sample 1 holds NaN"), "{:?}", nan.sigma.failure);
        assert!(nan.waiting.is_empty());
    }

    #[test]
    fn a_missing_sample_fails_the_run() {
        let job = Job { id: "nokit_1/sigma/pass 0/sample 7".into(), deck: String::new(), seed: Some(7), points: Vec::new(), searches: Vec::new() };
        let error = read_stored(Stored::Missing, &job).unwrap_err();
        assert!(format!("{error}").contains("sample 7 ran but its result is not in the cache"));
        assert!(read_stored(Stored::Garbled("no".into()), &job).unwrap().is_err());
        assert!(read_stored(Stored::Found(result(Vec::new())), &job).unwrap().is_ok());
    }

    #[test]
    fn pass_cost_weights_each_transient_by_its_step() {
        let mut moved = point(AT_NOMINAL, AT_NOMINAL);
        moved.point.step = 2.5e-12;
        moved.nominal_step = 2.5e-12;
        let run = run_of(moved);
        // three samples and the centre at 4 each, the half step at 8, the nominal run at 4
        assert_eq!(first_cost(&[run]), 4.0 * 4.0 + 8.0 + 4.0);

        let mut slow = point(AT_NOMINAL, AT_NOMINAL);
        slow.point.step = 40e-12;
        assert_eq!(first_cost(&[run_of(slow)]), 4.0 * 0.25 + 0.5);

        // with 25 samples, ten and the centre first and fifteen after
        let mut many = run_of_points(vec![point(AT_NOMINAL, AT_NOMINAL)], 25);
        many.sigma.points[0].point.step = 5e-12;
        assert_eq!(first_cost(std::slice::from_ref(&many)), 11.0 * 2.0 + 4.0);
        assert_eq!(rest_cost(&[many]), 15.0 * 2.0);
    }
}
