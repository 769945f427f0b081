use std::fmt::Write;

use anyhow::{Context, Result, bail};

use super::floor::section_text;
use crate::characterise::sample::{self, SamplePoint};
use crate::characterise::{Options, Prepared, Tolerances};
use crate::jobs::seeds::Purpose;
use crate::jobs::{Job, JobResult};
use crate::liberty::model::TableKind;
use crate::measure::solver::{centre_ratio, floor_ratio, passes};
use crate::stats::sample::standard_deviation;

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
    pub sigma: f64,
    pub samples: usize,
    pub floor_ratio: f64,
    pub centre_ratio: f64,
}

impl Entry {
    pub fn pass(&self) -> bool {
        passes(self.floor_ratio) && passes(self.centre_ratio)
    }

    fn place(&self) -> String {
        format!("{} {} at {} ns, {} pF", self.arc, self.kind.liberty_name(), self.slew, self.load)
    }
}

/// Judges every delay and transition of every point by the change at half the step and by the
/// centre's offset from the nominal run, each over the sigma of the samples. Results must fit
/// their points, and a value that is not finite, fewer than two samples or a sigma of zero fails.
pub fn judge(points: &[SamplePoint], centre: &JobResult, half_step: &JobResult, samples: &[JobResult]) -> Result<Vec<Entry>> {
    if points.is_empty() {
        bail!("no points to judge");
    }
    let fits = |result: &JobResult, what: &str| -> Result<()> {
        let widths = result.points.len() == points.len()
            && result.points.iter().zip(points).all(|(values, point)| values.len() == point.quantities.len() && values.iter().all(|v| v.len() == 2));
        if !widths {
            bail!("the {what} does not fit the points");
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
        for (measure, quantity) in point.quantities.iter().enumerate() {
            for slot in 0..2 {
                let values: Vec<f64> = samples.iter().map(|result| result.points[index][measure][slot]).collect();
                let mut entry = Entry {
                    slew: point.slew,
                    load: point.load,
                    arc: quantity.arc.clone(),
                    kind: quantity.kinds[slot],
                    step: point.step,
                    centre: centre.points[index][measure][slot],
                    half_step: half_step.points[index][measure][slot],
                    nominal: quantity.nominal[slot],
                    sigma: f64::NAN,
                    samples: values.len(),
                    floor_ratio: f64::NAN,
                    centre_ratio: f64::NAN,
                };
                let place = entry.place();
                entry.sigma = standard_deviation(&values).with_context(|| place.clone())?;
                if entry.sigma == 0.0 {
                    bail!("{place}: every sample is equal, so sigma is zero");
                }
                entry.floor_ratio = floor_ratio(entry.centre, entry.half_step, entry.sigma).with_context(|| place.clone())?;
                entry.centre_ratio = centre_ratio(entry.centre, entry.nominal, entry.sigma).with_context(|| place.clone())?;
                entries.push(entry);
            }
        }
    }
    Ok(entries)
}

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

/// The entry with the greatest value of `ratio`; the first of equals.
pub fn worst(entries: &[Entry], ratio: impl Fn(&Entry) -> f64) -> Result<&Entry> {
    let mut best: Option<&Entry> = None;
    for entry in entries {
        if !ratio(entry).is_finite() {
            bail!("{} has no finite ratio", entry.place());
        }
        if best.is_none_or(|b| ratio(entry) > ratio(b)) {
            best = Some(entry);
        }
    }
    best.context("no entries")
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
        text.push_str("| slew (ns) | load (pF) | arc | table | step (ps) | centre (ps) | half step (ps) | nominal (ps) | sigma (ps) | floor ratio | centre ratio | result |\n");
        text.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|\n");
        for e in &self.entries {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {:.2} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {} |",
                e.slew,
                e.load,
                e.arc,
                e.kind.liberty_name(),
                e.step * 1e12,
                e.centre * 1e12,
                e.half_step * 1e12,
                e.nominal * 1e12,
                e.sigma * 1e12,
                e.floor_ratio,
                e.centre_ratio,
                if e.pass() { "pass" } else { "fail" }
            );
        }
        text
    }
}

pub const SUMMARY_HEADER: &str = "| cell | fraction | samples | largest floor ratio | at | largest centre ratio | at | failing | analysis a sample point (ms) |\n|---|---|---|---|---|---|---|---|---|\n";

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
    let mut jobs = vec![
        prepared.sample_job(cell, format!("{cell}/floor {fraction}/centre"), &still, None, &sample_points, 1.0)?,
        prepared.sample_job(cell, format!("{cell}/floor {fraction}/half step"), &still, None, &sample_points, 0.5)?,
    ];
    for i in 0..count {
        let seed = Purpose::Characterisation.seed(i)?;
        jobs.push(prepared.sample_job(cell, format!("{cell}/floor {fraction}/sample {i}"), &mismatch, Some(seed), &sample_points, 1.0)?);
    }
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
    let outcome = crate::characterise::run_prepared(options, &mut prepared)?;
    if !outcome.left_out.is_empty() {
        bail!("the nominal run left out {:?}", outcome.left_out);
    }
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::stimulus::Target;
    use crate::characterise::sample::Quantity;

    fn point(slew: f64) -> SamplePoint {
        let target = Target::Timing { timing: 0, delay: TableKind::CellRise, transition: TableKind::RiseTransition, state: String::new() };
        let quantity = Quantity { target, kinds: [TableKind::CellRise, TableKind::RiseTransition], nominal: [50e-12, 30e-12], arc: "A to Y".into() };
        SamplePoint { slew, load: 0.01, clear_clock: None, step: 10e-12, quantities: vec![quantity] }
    }

    fn result(points: usize, delay: f64, transition: f64) -> JobResult {
        JobResult { points: vec![vec![vec![delay, transition]]; points], searches: Vec::new(), analysis_seconds: 0.1 }
    }

    // samples of sigma exactly 1 ps around the nominal values
    fn samples(points: usize) -> Vec<JobResult> {
        [-1e-12, 0.0, 1e-12].iter().map(|d| result(points, 50e-12 + d, 30e-12 + d)).collect()
    }

    #[test]
    fn each_rule_fails_just_past_its_limit() {
        let points = [point(0.01)];
        let good = judge(&points, &result(1, 50e-12, 30e-12), &result(1, 50.0999e-12, 30e-12), &samples(1)).unwrap();
        assert!(good.iter().all(Entry::pass));
        assert!((good[0].floor_ratio - 0.0999).abs() < 1e-6);

        let floor = judge(&points, &result(1, 50e-12, 30e-12), &result(1, 50.1001e-12, 30e-12), &samples(1)).unwrap();
        assert!(!floor[0].pass() && floor[1].pass());

        let centre = judge(&points, &result(1, 50e-12, 29.8999e-12), &result(1, 50e-12, 29.8999e-12), &samples(1)).unwrap();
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
}
