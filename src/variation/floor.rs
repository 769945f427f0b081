use std::collections::BTreeMap;
use std::fmt::Write;
use std::time::Instant;

use anyhow::{Context, Result, bail};

use crate::characterise::{Prepared, Tolerances};
use crate::jobs::seeds::Purpose;
use crate::jobs::{Job, Measure, Point, worker};
pub use crate::characterise::sample::section_text;
pub use crate::kit::models::without_mismatch;
use crate::liberty::model::TableKind;
use crate::measure::Edge;
use crate::measure::solver::{LIMIT, centre_ratio, floor_ratio, passes};
use crate::ngspice::session::Session;
use crate::stats::sample::standard_deviation;


pub const QUANTITIES: [TableKind; 4] = [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition];

pub const CELL: &str = "sky130_fd_sc_hd__inv_1";

pub const SECTION: &str = crate::characterise::sample::MISMATCH_SECTION;

/// The points of the gate, fastest slew at the largest load and slowest slew at the smallest.
pub const POINTS: [FloorPoint; 2] = [FloorPoint { slew: 0.01, load: 0.18 }, FloorPoint { slew: 1.5, load: 0.0005 }];

/// Input slew in ns and output load in pF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FloorPoint {
    pub slew: f64,
    pub load: f64,
}

/// One quantity at one point, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Observation {
    pub point: FloorPoint,
    pub quantity: TableKind,
    pub at_step: f64,
    pub at_half_step: f64,
    /// The nominal deck's value at its own settings.
    pub nominal: f64,
    pub samples: Vec<f64>,
}

/// The judgement of one observation, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub point: FloorPoint,
    pub quantity: TableKind,
    pub at_step: f64,
    pub change: f64,
    /// Distance of the zero-mismatch value from the nominal deck's.
    pub offset: f64,
    pub sigma: f64,
    pub samples: usize,
    pub ratio: f64,
    pub pass: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Floor {
    entries: Vec<Entry>,
}

impl Floor {
    /// One entry a point and quantity, points in the order asked for.
    pub fn entries(&self) -> &[Entry] {
        &self.entries
    }

    pub fn pass(&self) -> bool {
        self.entries.iter().all(|entry| entry.pass)
    }

    /// The entry with the greatest ratio.
    pub fn worst(&self) -> &Entry {
        self.entries.iter().max_by(|a, b| a.ratio.total_cmp(&b.ratio)).expect("a floor holds at least one entry")
    }

    pub fn markdown(&self) -> String {
        let mut text = String::from("| slew (ns) | load (pF) | quantity | at step (ps) | change (ps) | offset (ps) | sigma (ps) | samples | ratio | result |\n");
        text.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
        for entry in &self.entries {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {:.3} | {:.5} | {:.5} | {:.4} | {} | {:.4} | {} |",
                entry.point.slew,
                entry.point.load,
                entry.quantity.liberty_name(),
                entry.at_step * 1e12,
                entry.change * 1e12,
                entry.offset * 1e12,
                entry.sigma * 1e12,
                entry.samples,
                entry.ratio,
                if entry.pass { "pass" } else { "fail" }
            );
        }
        text
    }
}

fn describe(point: FloorPoint) -> String {
    format!("{} ns, {} pF", point.slew, point.load)
}

/// Judges every quantity at every point by the larger of its change at half the step and its offset
/// from the nominal deck, over sigma. A missing, repeated or unexpected observation, a value
/// that is not finite, fewer than two samples or a sigma of zero is an error.
pub fn judge(points: &[FloorPoint], observations: &[Observation]) -> Result<Floor> {
    if points.is_empty() {
        bail!("no points to judge");
    }
    for (i, point) in points.iter().enumerate() {
        if !point.slew.is_finite() || !point.load.is_finite() {
            bail!("point {i} is not finite");
        }
        if points[..i].contains(point) {
            bail!("point {} is asked for twice", describe(*point));
        }
    }
    if let Some(stray) = observations.iter().find(|o| !points.contains(&o.point)) {
        bail!("{} at {} belongs to no point asked for", stray.quantity.liberty_name(), describe(stray.point));
    }

    let mut entries = Vec::new();
    for &point in points {
        for quantity in QUANTITIES {
            let place = format!("{} at {}", quantity.liberty_name(), describe(point));
            let mut found = observations.iter().filter(|o| o.point == point && o.quantity == quantity);
            let observation = found.next().with_context(|| format!("no {place}"))?;
            if found.next().is_some() {
                bail!("{place} is given twice");
            }
            if !observation.at_step.is_finite() || !observation.at_half_step.is_finite() || !observation.nominal.is_finite() {
                bail!("{place}: a rerun value is not finite");
            }
            let sigma = standard_deviation(&observation.samples).with_context(|| place.clone())?;
            if sigma == 0.0 {
                bail!("{place}: every sample is equal, so sigma is zero");
            }
            let change = (observation.at_half_step - observation.at_step).abs();
            let offset = (observation.at_step - observation.nominal).abs();
            let ratio = floor_ratio(observation.at_step, observation.at_half_step, sigma)?.max(centre_ratio(observation.at_step, observation.nominal, sigma)?);
            entries.push(Entry {
                point,
                quantity,
                at_step: observation.at_step,
                change,
                offset,
                sigma,
                samples: observation.samples.len(),
                ratio,
                pass: passes(ratio),
            });
        }
    }
    Ok(Floor { entries })
}

/// The delay and transition kinds of each measure of a point, by the output edge it measures.
fn kinds(point: &Point) -> Result<Vec<(TableKind, TableKind)>> {
    let mut kinds = Vec::new();
    for measure in &point.measures {
        let Measure::Edge { output_edge, .. } = measure else {
            bail!("the timing deck measures a charge");
        };
        let pair = match output_edge {
            Edge::Rise => (TableKind::CellRise, TableKind::RiseTransition),
            Edge::Fall => (TableKind::CellFall, TableKind::FallTransition),
        };
        if kinds.contains(&pair) {
            bail!("the timing deck measures the {} edge twice", pair.0.liberty_name());
        }
        kinds.push(pair);
    }
    if kinds.len() != 2 {
        bail!("the timing deck measures {} edge(s), not a rise and a fall", kinds.len());
    }
    Ok(kinds)
}

/// Values of one job by point index and quantity.
fn values(job: &Job, result: &crate::jobs::JobResult) -> Result<BTreeMap<(usize, TableKind), f64>> {
    if !result.fits(job) {
        bail!("job {} returned values that do not fit its points", job.id);
    }
    let mut values = BTreeMap::new();
    for (index, (point, measured)) in job.points.iter().zip(&result.points).enumerate() {
        for ((delay, transition), pair) in kinds(point)?.into_iter().zip(measured) {
            values.insert((index, delay), pair[0]);
            values.insert((index, transition), pair[1]);
        }
    }
    Ok(values)
}

/// Monte Carlo values of every quantity at every point, in seconds.
pub struct Samples {
    pub tolerances: Tolerances,
    pub seeds: (u64, u64),
    pub values: BTreeMap<(usize, TableKind), Vec<f64>>,
    pub seconds_per_sample: f64,
}

/// Values of the zero-mismatch deck at its step and at half the step, in seconds.
pub struct Reruns {
    pub tolerances: Tolerances,
    pub at_step: BTreeMap<(usize, TableKind), f64>,
    pub at_half_step: BTreeMap<(usize, TableKind), f64>,
}

fn slews_and_loads() -> Vec<(f64, f64)> {
    POINTS.iter().map(|p| (p.slew, p.load)).collect()
}

/// Runs `count` mismatch samples of inv_1 at both points, each sample one parse and seeded for
/// characterisation.
pub fn run_samples(session: &mut Session, prepared: &Prepared, tolerances: &Tolerances, count: usize) -> Result<Samples> {
    let models = section_text(prepared, true)?;
    let (deck, points) = prepared.timing_deck(CELL, "floor", &models, &slews_and_loads(), tolerances)?;
    let first = Purpose::Characterisation.seed(0)?;
    let mut values: BTreeMap<(usize, TableKind), Vec<f64>> = BTreeMap::new();
    let start = Instant::now();
    for i in 0..count {
        let seed = Purpose::Characterisation.seed(i)?;
        let job = Job { id: format!("floor/sample{i}"), deck: deck.clone(), seed: Some(seed), points: points.clone(), searches: Vec::new() };
        let result = worker::run(session, &job)?;
        for (key, value) in self::values(&job, &result)? {
            values.entry(key).or_default().push(value);
        }
    }
    let seconds_per_sample = start.elapsed().as_secs_f64() / count.max(1) as f64;
    let last = if count == 0 { first } else { Purpose::Characterisation.seed(count - 1)? };
    Ok(Samples { tolerances: *tolerances, seeds: (first, last), values, seconds_per_sample })
}

/// Runs the zero-mismatch deck at its step and again at half the step.
pub fn rerun(session: &mut Session, prepared: &Prepared, tolerances: &Tolerances) -> Result<Reruns> {
    let models = section_text(prepared, false)?;
    let (deck, points) = prepared.timing_deck(CELL, "floor", &models, &slews_and_loads(), tolerances)?;
    let halved: Vec<Point> = points
        .iter()
        .map(|point| {
            let mut point = point.clone();
            point.tran.step /= 2.0;
            point.tran.max_step /= 2.0;
            point
        })
        .collect();
    let at_step = Job { id: "floor/step".into(), deck: deck.clone(), seed: None, points, searches: Vec::new() };
    let at_half_step = Job { id: "floor/half_step".into(), deck, seed: None, points: halved, searches: Vec::new() };
    let step_result = worker::run(session, &at_step)?;
    let half_result = worker::run(session, &at_half_step)?;
    Ok(Reruns { tolerances: *tolerances, at_step: values(&at_step, &step_result)?, at_half_step: values(&at_half_step, &half_result)? })
}

pub struct FloorReport {
    pub samples: Tolerances,
    pub reruns: Tolerances,
    pub seeds: (u64, u64),
    pub seconds_per_sample: f64,
    pub floor: Floor,
}

impl FloorReport {
    /// `nominal` holds the reruns of the nominal deck at its own settings.
    pub fn new(samples: &Samples, reruns: &Reruns, nominal: &Reruns) -> Result<FloorReport> {
        let mut observations = Vec::new();
        for (index, &point) in POINTS.iter().enumerate() {
            for quantity in QUANTITIES {
                let key = (index, quantity);
                let (Some(&at_step), Some(&at_half_step), Some(&nominal)) = (reruns.at_step.get(&key), reruns.at_half_step.get(&key), nominal.at_step.get(&key)) else {
                    continue;
                };
                let samples = samples.values.get(&key).cloned().unwrap_or_default();
                observations.push(Observation { point, quantity, at_step, at_half_step, nominal, samples });
            }
        }
        let floor = judge(&POINTS, &observations)?;
        Ok(FloorReport { samples: samples.tolerances, reruns: reruns.tolerances, seeds: samples.seeds, seconds_per_sample: samples.seconds_per_sample, floor })
    }

    pub fn markdown(&self) -> String {
        let settings = |t: &Tolerances| format!("reltol {:e}, trtol {}, largest step {} ps", t.reltol, t.trtol, t.max_step * 1e12);
        let worst = self.floor.worst();
        let mut text = format!(
            "The solver floor of {CELL} is the change of each value when the zero-mismatch deck (section {SECTION} with MC_MM_SWITCH=0) is rerun at half its largest step, \
             and the offset of that deck from the nominal deck at the nominal settings, against the sigma of {} mismatch samples (seeds {} to {}). \
             The larger of the two must stay below {LIMIT} of sigma at every point.\n\n",
            worst.samples, self.seeds.0, self.seeds.1
        );
        if self.samples == self.reruns {
            let _ = writeln!(text, "Both runs use {}.\n", settings(&self.samples));
        } else {
            let _ = writeln!(text, "The samples use {}, and the reruns use {}.\n", settings(&self.samples), settings(&self.reruns));
        }
        text.push_str(&self.floor.markdown());
        let _ = writeln!(
            text,
            "\nThe largest ratio is {:.4} ({} at {}), so the floor {}.",
            worst.ratio,
            worst.quantity.liberty_name(),
            describe(worst.point),
            if self.floor.pass() { "passes" } else { "fails" }
        );
        text
    }
}

/// The floor at `tolerances` from `count` samples, each sample and rerun in this session.
pub fn measure(session: &mut Session, prepared: &Prepared, tolerances: &Tolerances, count: usize) -> Result<FloorReport> {
    let samples = run_samples(session, prepared, tolerances, count)?;
    let reruns = rerun(session, prepared, tolerances)?;
    let nominal = if *tolerances == Tolerances::NOMINAL { None } else { Some(rerun(session, prepared, &Tolerances::NOMINAL)?) };
    FloorReport::new(&samples, &reruns, nominal.as_ref().unwrap_or(&reruns))
}

#[cfg(test)]
mod tests {
    use super::*;

    const FAST: FloorPoint = FloorPoint { slew: 0.01, load: 0.18 };
    const SLOW: FloorPoint = FloorPoint { slew: 1.5, load: 0.0005 };

    // samples of sigma exactly 1 ps
    fn unit_samples() -> Vec<f64> {
        vec![-1e-12, 0.0, 1e-12]
    }

    fn observations(point: FloorPoint, change: f64) -> Vec<Observation> {
        QUANTITIES
            .iter()
            .map(|&quantity| Observation { point, quantity, at_step: 50e-12, at_half_step: 50e-12 + change, nominal: 50e-12, samples: unit_samples() })
            .collect()
    }

    #[test]
    fn just_below_the_limit_passes_and_just_past_it_fails() {
        let below = judge(&[FAST], &observations(FAST, 0.0999e-12)).unwrap();
        assert!(below.pass());
        assert!((below.worst().ratio - 0.0999).abs() < 1e-9);

        let past = judge(&[FAST], &observations(FAST, 0.1001e-12)).unwrap();
        assert!(!past.pass());
        assert_eq!(past.entries().iter().filter(|e| !e.pass).count(), 4);

        // a negative change counts by its size
        assert!(!judge(&[FAST], &observations(FAST, -0.1001e-12)).unwrap().pass());
    }

    #[test]
    fn offset_from_the_nominal_deck_counts_like_a_change() {
        let mut given = observations(FAST, 0.01e-12);
        given[1].nominal = given[1].at_step - 0.1001e-12;
        let floor = judge(&[FAST], &given).unwrap();
        assert!(!floor.pass());
        assert_eq!(floor.worst().quantity, QUANTITIES[1]);
        assert!((floor.worst().offset - 0.1001e-12).abs() < 1e-20);

        given[1].nominal = given[1].at_step + 0.0999e-12;
        assert!(judge(&[FAST], &given).unwrap().pass());
        given[1].nominal = f64::NAN;
        assert!(judge(&[FAST], &given).is_err());
    }

    #[test]
    fn one_failing_entry_fails_the_floor() {
        let mut given = observations(FAST, 0.01e-12);
        given.extend(observations(SLOW, 0.01e-12));
        given[6].at_half_step = given[6].at_step + 0.2e-12;
        let floor = judge(&[FAST, SLOW], &given).unwrap();
        assert!(!floor.pass());
        assert_eq!(floor.entries().iter().filter(|e| !e.pass).count(), 1);
        assert_eq!((floor.worst().point, floor.worst().quantity), (SLOW, QUANTITIES[2]));
    }

    #[test]
    fn worst_entry_in_either_order() {
        let mut first_worse = observations(FAST, 0.05e-12);
        first_worse.extend(observations(SLOW, 0.02e-12));
        let floor = judge(&[FAST, SLOW], &first_worse).unwrap();
        assert_eq!(floor.worst().point, FAST);
        assert!((floor.worst().ratio - 0.05).abs() < 1e-9);

        let mut second_worse = observations(FAST, 0.02e-12);
        second_worse.extend(observations(SLOW, 0.05e-12));
        let floor = judge(&[FAST, SLOW], &second_worse).unwrap();
        assert_eq!(floor.worst().point, SLOW);
        assert!((floor.worst().ratio - 0.05).abs() < 1e-9);

        // within one point, the larger ratio first and then second
        for (larger, smaller) in [(0, 1), (1, 0)] {
            let mut quantities = observations(FAST, 0.01e-12);
            quantities[larger].at_half_step = quantities[larger].at_step + 0.04e-12;
            quantities[smaller].at_half_step = quantities[smaller].at_step + 0.02e-12;
            assert_eq!(judge(&[FAST], &quantities).unwrap().worst().quantity, QUANTITIES[larger]);
        }

        // a larger sigma makes a larger change the smaller ratio
        let mut quantities = observations(FAST, 0.01e-12);
        quantities[2].at_half_step = quantities[2].at_step + 0.06e-12;
        quantities[2].samples = vec![-2e-12, 0.0, 2e-12];
        quantities[3].at_half_step = quantities[3].at_step + 0.04e-12;
        assert_eq!(judge(&[FAST], &quantities).unwrap().worst().quantity, QUANTITIES[3]);
    }

    #[test]
    fn missing_points_and_quantities_fail() {
        let given = observations(FAST, 0.01e-12);
        assert!(judge(&[FAST, SLOW], &given).is_err());
        assert!(judge(&[FAST], &given[1..]).is_err());
        assert!(judge(&[], &given).is_err());

        // repeated or stray observations
        let mut twice = given.clone();
        twice.push(given[0].clone());
        assert!(judge(&[FAST], &twice).is_err());
        let mut stray = given.clone();
        stray.extend(observations(SLOW, 0.01e-12));
        assert!(judge(&[FAST], &stray).is_err());
        assert!(judge(&[FAST, FAST], &given).is_err());
    }

    #[test]
    fn garbled_values_fail() {
        for garble in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let mut given = observations(FAST, 0.01e-12);
            given[1].at_step = garble;
            assert!(judge(&[FAST], &given).is_err());
            let mut given = observations(FAST, 0.01e-12);
            given[2].at_half_step = garble;
            assert!(judge(&[FAST], &given).is_err());
            let mut given = observations(FAST, 0.01e-12);
            given[3].samples[1] = garble;
            assert!(judge(&[FAST], &given).is_err());
        }
        let nan_point = FloorPoint { slew: f64::NAN, load: 0.18 };
        assert!(judge(&[nan_point], &observations(nan_point, 0.0)).is_err());
    }

    #[test]
    fn too_few_samples_or_no_spread_fail() {
        let mut given = observations(FAST, 0.01e-12);
        given[0].samples = vec![1e-12];
        assert!(judge(&[FAST], &given).is_err());
        given[0].samples = Vec::new();
        assert!(judge(&[FAST], &given).is_err());
        given[0].samples = vec![3e-12, 3e-12, 3e-12];
        assert!(judge(&[FAST], &given).is_err());

        // two samples are enough
        given[0].samples = vec![0.0, 1e-12];
        assert!(judge(&[FAST], &given).is_ok());
    }

    #[test]
    fn mismatch_switch_turned_off() {
        let lines: Vec<String> = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".include /x/models_fet.spice"].iter().map(|s| s.to_string()).collect();
        let off = without_mismatch(&lines).unwrap();
        assert_eq!(off, [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".include /x/models_fet.spice"]);

        assert!(without_mismatch(&lines[1..]).is_err());
        let mut twice = lines.clone();
        twice.push(".param mc_mm_switch = 1".into());
        assert!(without_mismatch(&twice).is_err());
        assert!(without_mismatch(&[".param MC_MM_SWITCH=1 MC_PR_SWITCH=0".to_string()]).is_err());
    }

    #[test]
    fn table_lists_every_entry() {
        let mut given = observations(FAST, 0.01e-12);
        given.extend(observations(SLOW, 0.2e-12));
        let table = judge(&[FAST, SLOW], &given).unwrap().markdown();
        assert_eq!(table.lines().count(), 2 + 8);
        assert!(table.contains("| 0.01 | 0.18 | cell_rise | 50.000 | 0.01000 | 0.00000 | 1.0000 | 3 | 0.0100 | pass |"));
        assert!(table.contains("| 1.5 | 0.0005 | fall_transition | 50.000 | 0.20000 | 0.00000 | 1.0000 | 3 | 0.2000 | fail |"));
    }
}
