use anyhow::{Context, Result, bail};

use super::plan::{Prepared, Tolerances, render_deck};
use super::simulate::Simulator;
use super::{CellRun, Options, bits};
use crate::arcs::stimulus::{self, Stimulus, Target};
use crate::jobs::pool::Outcome;
use crate::jobs::seeds::Purpose;
use crate::jobs::{Job, Measure};
use crate::liberty::model::TableKind;
use crate::kit::models::{ModelSection, without_mismatch};
use crate::measure::solver::{NOMINAL_STEP, largest_step};

/// Model section of the sample decks, which draws mismatch.
pub const MISMATCH_SECTION: &str = "tt_mm";

/// Model lines of the mismatch section, with mismatch or with MC_MM_SWITCH set to 0.
pub fn section_text(prepared: &Prepared, mismatch: bool) -> Result<String> {
    let library = &prepared.paths.models;
    let mut section = ModelSection::read(library, MISMATCH_SECTION)?;
    if !mismatch {
        section.lines = without_mismatch(&section.lines).with_context(|| format!("section {MISMATCH_SECTION} of {}", library.display()))?;
    }
    Ok(section.text())
}

/// One delay and transition that a sample point measures.
#[derive(Debug, Clone, PartialEq)]
pub struct Quantity {
    pub target: Target,
    pub kinds: [TableKind; 2],
    /// The nominal run's delay and transition of the same arc and side state, in seconds.
    pub nominal: [f64; 2],
    /// Arc and side state, such as `CLK to Q (RESET_B=1)`.
    pub arc: String,
}

/// How a sample point's largest step is set.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Step {
    /// This share of the point's fastest nominal output transition, within the bounds of
    /// `measure::solver`.
    Fraction(f64),
    /// This step in seconds, for a refined point.
    Fixed(f64),
}

/// One point of a cell's sample deck, set from the nominal run.
#[derive(Debug, Clone, PartialEq)]
pub struct SamplePoint {
    /// Input slew in ns and output load in pF.
    pub slew: f64,
    pub load: f64,
    /// Clock level of a flop's clear, the slower in the nominal run.
    pub clear_clock: Option<bool>,
    /// Largest step of the transient, in seconds.
    pub step: f64,
    /// What each measure of the sample fills, in measure order.
    pub quantities: Vec<Quantity>,
}

impl CellRun {
    /// The nominal run's values at a simulated point.
    pub(super) fn nominal_values(&self, slew: f64, load: f64) -> Result<&Vec<Vec<f64>>> {
        self.values.get(&bits(slew, load)).with_context(|| format!("{} has no nominal result at {slew} ns, {load} pF", self.description.name))
    }

    /// Nominal delay and transition of every timing measure of a nominal run's point, with its target.
    fn nominal(&self, setting: &super::Setting, slew: f64, load: f64, values: &[Vec<f64>]) -> Result<Vec<(Target, [f64; 2])>> {
        let stimulus = setting.stimulus(self, slew, load);
        if stimulus.measures.len() != values.len() {
            bail!("{} at {slew} ns, {load} pF: the nominal run holds {} measures, not {}", self.description.name, values.len(), stimulus.measures.len());
        }
        let mut found = Vec::new();
        for ((_, target), values) in stimulus.measures.iter().zip(values) {
            if let Target::Timing { .. } = target {
                let &[delay, transition] = values.as_slice() else { bail!("a timing measure holds {} values", values.len()) };
                found.push((target.clone(), [delay, transition]));
            }
        }
        Ok(found)
    }

    fn sample_stimulus(&self, setting: &super::Setting, point: &SamplePoint) -> Result<Stimulus> {
        stimulus::sample_stimulus(&self.description, &setting.thresholds, setting.vdd, point.slew, point.load, point.clear_clock)
    }
}

impl Prepared {
    /// Every point of a cell's grid as the nominal run refined it.
    pub fn grid_points(&self, name: &str) -> Result<Vec<(f64, f64)>> {
        let cell = self.cell(name)?;
        if !cell.done || cell.failure.is_some() {
            bail!("{name} has no finished nominal run");
        }
        Ok(cell.grid.points())
    }

    /// The sample points of a cell at the given slews (ns) and loads (pF), each with its clear's
    /// clock state and its largest step, `fraction` of its fastest nominal output transition.
    pub fn sample_points(&self, name: &str, fraction: f64, points: &[(f64, f64)]) -> Result<Vec<SamplePoint>> {
        let cell = self.cell(name)?;
        let mut sample_points = Vec::new();
        for &(slew, load) in points {
            let values = cell.nominal_values(slew, load)?;
            sample_points.push(self.sample_point(name, slew, load, values, Step::Fraction(fraction))?);
        }
        Ok(sample_points)
    }

    /// The sample point of a cell at one slew (ns) and load (pF) from the values of a nominal run
    /// there, which may be the run at a refined step.
    pub fn sample_point(&self, name: &str, slew: f64, load: f64, values: &[Vec<f64>], step: Step) -> Result<SamplePoint> {
        let cell = self.cell(name)?;
        let setting = &self.setting;
        let clear = cell.timings.iter().position(|s| s.timing_type.as_deref() == Some("clear"));
        {
            let place = || format!("{name} at {slew} ns, {load} pF");
            let nominal = cell.nominal(setting, slew, load, values).with_context(place)?;
            let clear_clock = match clear {
                Some(index) => {
                    let clock = &cell.description.ff.as_ref().context("a clear without a flop")?.clock_pin;
                    let states: Vec<(String, f64)> = nominal
                        .iter()
                        .filter_map(|(target, values)| match target {
                            Target::Timing { timing, delay: TableKind::CellFall, state, .. } if *timing == index => Some((state.clone(), values[0])),
                            _ => None,
                        })
                        .collect();
                    Some(stimulus::clear_clock_level(clock, &states).with_context(place)?)
                }
                None => None,
            };
            let mut point = SamplePoint { slew, load, clear_clock, step: f64::NAN, quantities: Vec::new() };
            let stimulus = cell.sample_stimulus(setting, &point).with_context(place)?;
            for (_, target) in &stimulus.measures {
                let (_, values) = nominal.iter().find(|(t, _)| t == target).with_context(|| format!("{}: the nominal run has no {target:?}", place()))?;
                let Target::Timing { timing, delay, transition, state } = target else { bail!("{}: a sample measures timing only", place()) };
                let spec = &cell.timings[*timing];
                let state = if state.is_empty() { String::new() } else { format!(" ({state})") };
                let arc = format!("{} to {}{state}", spec.related_pin, spec.pin);
                point.quantities.push(Quantity { target: target.clone(), kinds: [*delay, *transition], nominal: *values, arc });
            }
            let transitions: Vec<f64> = point.quantities.iter().map(|quantity| quantity.nominal[1]).collect();
            point.step = match step {
                Step::Fraction(fraction) => largest_step(fraction, &transitions).with_context(place)?,
                Step::Fixed(step) if step > 0.0 && step.is_finite() => step,
                Step::Fixed(step) => bail!("{}: a step of {step:e} s", place()),
            };
            Ok(point)
        }
    }

    /// One job of a cell's nominal timing transients at the given slews (ns) and loads (pF), on
    /// the deck that characterise sends, at the given largest step.
    pub fn nominal_job(&self, name: &str, id: String, points: &[(f64, f64)], step: f64) -> Result<Job> {
        let setting = &self.setting;
        let cell = self.cell(name)?;
        if !(step > 0.0 && step <= NOMINAL_STEP) {
            bail!("{name}: a nominal run takes a step of at most {NOMINAL_STEP:e} s, not {step:e}");
        }
        let points = points
            .iter()
            .map(|&(slew, load)| stimulus::point(&setting.stimulus(cell, slew, load), &cell.outputs, load, setting.vdd, step))
            .collect::<Result<Vec<_>>>()?;
        Ok(Job { id, deck: cell.timing_deck.clone(), seed: None, points, searches: Vec::new() })
    }

    /// A cell's sample deck on the given model lines. Its sources start as the first grid point
    /// with the clear clocked high, and every point alters them.
    pub fn sample_deck(&self, name: &str, models: &str) -> Result<String> {
        let cell = self.cell(name)?;
        let setting = &self.setting;
        let has_clear = cell.timings.iter().any(|s| s.timing_type.as_deref() == Some("clear"));
        let first = SamplePoint { slew: cell.grid.slews[0], load: cell.grid.loads[0], clear_clock: has_clear.then_some(true), step: f64::NAN, quantities: Vec::new() };
        let stimulus = cell.sample_stimulus(setting, &first)?;
        let mut saves: Vec<String> = cell.description.inputs().map(|p| stimulus::node(&p.name)).collect();
        saves.extend(cell.outputs.iter().map(|o| stimulus::node(o)));
        render_deck(&self.template, "sample", models, &cell.description, &cell.subckt, &setting.header, &stimulus, &cell.outputs, first.load, &saves, &Tolerances::NOMINAL)
    }

    /// One job on a sample deck over the given points, each at its own largest step times `scale`.
    pub fn sample_job(&self, name: &str, id: String, deck: &str, seed: Option<u64>, points: &[SamplePoint], scale: f64) -> Result<Job> {
        let cell = self.cell(name)?;
        let setting = &self.setting;
        let mut job_points = Vec::with_capacity(points.len());
        for point in points {
            let stimulus = cell.sample_stimulus(setting, point)?;
            let measures: Vec<&Target> = stimulus.measures.iter().map(|(_, t)| t).collect();
            if measures.len() != point.quantities.len() || measures.iter().zip(&point.quantities).any(|(target, quantity)| **target != quantity.target) {
                bail!("{name} at {} ns, {} pF: the sample point does not match its transient", point.slew, point.load);
            }
            if stimulus.measures.iter().any(|(m, _)| !matches!(m, Measure::Edge { .. })) {
                bail!("{name}: a sample transient measures edges only");
            }
            job_points.push(stimulus::point(&stimulus, &cell.outputs, point.load, setting.vdd, point.step * scale)?);
        }
        Ok(Job { id, deck: deck.to_string(), seed, points: job_points, searches: Vec::new() })
    }
}

impl Prepared {
    /// The jobs that judge sample points: the zero-mismatch centre on `still`, its rerun at half
    /// the step, then `count` samples on `mismatch` seeded for characterisation, in that order.
    pub fn judged_jobs(&self, name: &str, prefix: &str, still: &str, mismatch: &str, points: &[SamplePoint], count: usize) -> Result<Vec<Job>> {
        let mut jobs = vec![
            self.sample_job(name, format!("{prefix}/centre"), still, None, points, 1.0)?,
            self.sample_job(name, format!("{prefix}/half step"), still, None, points, 0.5)?,
        ];
        jobs.extend(self.seeded_jobs(name, prefix, mismatch, points, 0..count)?);
        Ok(jobs)
    }

    /// The samples of the given numbers on `mismatch`, seeded for characterisation.
    pub fn seeded_jobs(&self, name: &str, prefix: &str, mismatch: &str, points: &[SamplePoint], numbers: std::ops::Range<usize>) -> Result<Vec<Job>> {
        let mut jobs = Vec::new();
        for i in numbers {
            let seed = Purpose::Characterisation.seed(i)?;
            jobs.push(self.sample_job(name, format!("{prefix}/sample {i}"), mismatch, Some(seed), points, 1.0)?);
        }
        Ok(jobs)
    }
}

/// Runs sample jobs through the cache and the workers; one outcome a job, in order.
pub fn simulate(options: &Options, jobs: &[Job]) -> Result<Vec<Outcome>> {
    let decks: std::collections::BTreeSet<&str> = jobs.iter().map(|job| job.deck.as_str()).collect();
    let mut simulator = Simulator::over(options, decks, "samples")?;
    let jobs: Vec<&Job> = jobs.iter().collect();
    simulator.outcomes(&jobs, 0)
}
