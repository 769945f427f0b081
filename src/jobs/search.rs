use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::measure::bisect::{self, Limits};
use crate::measure::constraint;
use crate::measure::{Edge, Thresholds, Wave};
use crate::ngspice::session::Session;

/// A time that moves with the offset of a search, `at + shift * offset`, held no earlier than
/// `not_before` where that is set.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Time {
    pub at: f64,
    pub shift: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub not_before: Option<f64>,
}

impl Time {
    pub fn fixed(at: f64) -> Time {
        Time { at, shift: 0.0, not_before: None }
    }

    pub fn moving(at: f64, shift: f64) -> Time {
        Time { at, shift, not_before: None }
    }

    /// The later of this time and the fixed time `at`.
    pub fn or_fixed(self, at: f64) -> Time {
        Time { not_before: Some(self.not_before.map_or(at, |earliest| earliest.max(at))), ..self }
    }

    /// This time moved later by `delay`.
    pub fn after(self, delay: f64) -> Time {
        Time { at: self.at + delay, shift: self.shift, not_before: self.not_before.map(|earliest| earliest + delay) }
    }

    pub fn resolve(&self, offset: f64) -> f64 {
        let moving = self.at + self.shift * offset;
        self.not_before.map_or(moving, |earliest| moving.max(earliest))
    }
}

/// A straight ramp to `level`, placed by the time it crosses the input threshold.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct SearchEdge {
    pub cross: Time,
    /// Full 0 to 100 percent ramp time.
    pub time: f64,
    pub level: bool,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SearchSource {
    pub name: String,
    pub initial: bool,
    pub edges: Vec<SearchEdge>,
}

/// What a trial must show for it to pass.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "rule", rename_all = "snake_case")]
pub enum Check {
    /// The clock edge at `clock` captures a level: the output makes `edge` and holds it through
    /// `until`, no more than 10 percent later than at the long offset.
    Capture { output: String, edge: Edge, clock: Time, until: Time },
    /// The output stays within 10 percent of the swing of `level` over the window.
    Quiet { output: String, level: bool, from: Time, until: Time },
    /// Latch setup: the output follows the data edge at `data` and holds after `closing`, with a
    /// D to Q delay no more than 10 percent above the long offset's.
    LatchSetup { output: String, edge: Edge, data: Time, closing: Time, until: Time },
}

impl Check {
    fn output(&self) -> &str {
        match self {
            Check::Capture { output, .. } | Check::Quiet { output, .. } | Check::LatchSetup { output, .. } => output,
        }
    }
}

/// A bisection on the offset between a constrained edge and its related edge. The worker runs
/// it on the loaded deck with `measure::bisect`, whose first trial is the high end of the
/// bracket, a long offset: its delays are the references of every later trial.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Search {
    pub name: String,
    pub sources: Vec<SearchSource>,
    /// Commands run before every trial that do not depend on the offset: the output loads.
    pub commands: Vec<String>,
    pub stop: Time,
    pub max_step: f64,
    pub vdd: f64,
    pub thresholds: Thresholds,
    pub checks: Vec<Check>,
    pub low: f64,
    pub high: f64,
    /// A narrower bracket inside `low` to `high` tried first, from the values of a table's
    /// neighbouring points; a search on the kit's grid has none, and then serialises as before.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub guess: Option<(f64, f64)>,
    pub halvings: usize,
    pub resolution: f64,
}

impl Search {
    /// The trials that the search may run: both ends of its bracket, both ends of a guess, and
    /// every halving it is allowed.
    pub fn most_trials(&self) -> usize {
        self.halvings + 2 + if self.guess.is_some() { 2 } else { 0 }
    }
}

/// The outcome of one search. A search that cannot bracket, or that reaches its count limit,
/// is a result with a failure and no value, so that it is cached and reported like any other.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SearchResult {
    /// The smallest offset that passed, and the largest that failed.
    pub value: Option<f64>,
    pub failing: Option<f64>,
    /// Delays of the capture and latch checks at the long offset, in check order; a quiet check
    /// has none. Empty when the long offset did not capture.
    pub references: Vec<Option<f64>>,
    pub trials: usize,
    pub failure: Option<String>,
}

impl SearchResult {
    pub fn fits(&self) -> bool {
        match (self.value, self.failing, &self.failure) {
            (Some(value), Some(failing), None) => value.is_finite() && failing.is_finite() && failing < value,
            (None, None, Some(_)) => true,
            _ => false,
        }
    }
}

fn ramp_start(edge: &SearchEdge, cross: f64, thresholds: &Thresholds) -> f64 {
    let share = if edge.level { thresholds.input_rise } else { 100.0 - thresholds.input_fall } / 100.0;
    cross - share * edge.time
}

/// PWL pairs of a source at one offset. A ramp that starts before the previous one has ended
/// cuts it at the point where the two lines meet, so a pulse shorter than its edges becomes a
/// runt that may never reach the rail.
pub fn pwl(source: &SearchSource, offset: f64, vdd: f64, thresholds: &Thresholds) -> Result<Vec<(f64, f64)>> {
    let volts = |level: bool| if level { vdd } else { 0.0 };
    let mut pairs = vec![(0.0, volts(source.initial))];
    let mut level = source.initial;
    let mut last_cross = f64::NEG_INFINITY;
    for edge in &source.edges {
        let cross = edge.cross.resolve(offset);
        if !(cross > last_cross) {
            bail!("{}: edges cross their threshold out of order at {cross:e} s", source.name);
        }
        last_cross = cross;
        if edge.level == level {
            bail!("{}: an edge to the level it already has", source.name);
        }
        if !(edge.time > 0.0) {
            bail!("{}: an edge with no ramp time", source.name);
        }
        let start = ramp_start(edge, cross, thresholds);
        let slope = (volts(edge.level) - volts(level)) / edge.time;
        let (last_time, last_volts) = *pairs.last().expect("pairs start at t = 0");
        if start <= 0.0 {
            bail!("{}: an edge starts at {start:e} s, before the transient", source.name);
        }
        if start >= last_time {
            pairs.push((start, volts(level)));
        } else {
            // the previous ramp has not ended: meet it where the two lines cross
            let (from_time, from_volts) = pairs[pairs.len() - 2];
            let previous = (last_volts - from_volts) / (last_time - from_time);
            let meet = (volts(level) - from_volts + previous * from_time - slope * start) / (previous - slope);
            if !(meet > from_time) {
                bail!("{}: an edge at {start:e} s swallows the one before it", source.name);
            }
            let meet_volts = from_volts + previous * (meet - from_time);
            pairs.pop();
            pairs.push((meet, meet_volts));
        }
        pairs.push((start + edge.time, volts(edge.level)));
        level = edge.level;
    }
    Ok(pairs)
}

/// The time of a pwl corner as a trial writes it, to seven significant digits.
pub fn pwl_time(time: f64) -> String {
    format!("{time:.6e}")
}

fn alter(source: &SearchSource, pairs: &[(f64, f64)]) -> String {
    let text: Vec<String> = pairs.iter().map(|(t, v)| format!("{} {v}", pwl_time(*t))).collect();
    format!("alter @{}[pwl] = [ {} ]", source.name, text.join(" "))
}

/// What one trial showed: whether every check passed, and the delays of its capture checks.
struct Trial {
    passed: bool,
    delays: Vec<Option<f64>>,
}

/// The time of a pwl corner as ngspice reads it from `alter`.
fn written_time(time: f64) -> f64 {
    pwl_time(time).parse().expect("a number written with {:e} reads back")
}

/// The stop of a trial's transient, clear of the half step past the last breakpoint before it.
/// ngspice 45 can end such a transient with "Timestep too small" at the stop itself: with one
/// trial's stop swept in eighths of a step, only the stops at that half failed
/// (`tests/ngspice_final_step.rs`). A stop within a twentieth of a step of the half moves a quarter
/// step later. The checks end before the stop and do not move.
fn clear_stop(stop: f64, breakpoints: &[f64], max_step: f64) -> f64 {
    let Some(last) = breakpoints.iter().copied().filter(|&t| t < stop).max_by(f64::total_cmp) else {
        return stop;
    };
    let steps = (stop - last) / max_step;
    match (steps - steps.floor() - 0.5).abs() < 0.05 {
        true => stop + 0.25 * max_step,
        false => stop,
    }
}

fn run_trial(session: &mut Session, search: &Search, offset: f64, references: Option<&[Option<f64>]>) -> Result<Trial> {
    let mut breakpoints = Vec::new();
    for source in &search.sources {
        let pairs = pwl(source, offset, search.vdd, &search.thresholds)?;
        breakpoints.extend(pairs.iter().map(|&(time, _)| written_time(time)));
        session.command(&alter(source, &pairs))?;
    }
    for command in &search.commands {
        session.command(command)?;
    }
    let stop = clear_stop(search.stop.resolve(offset), &breakpoints, search.max_step);
    session.command(&format!("tran {:e} {stop:e} 0 {:e}", search.max_step, search.max_step))?;
    let time = session.vector("time")?;
    if time.last().is_none_or(|&t| t < stop * (1.0 - 1e-9)) {
        bail!("transient ended before {stop:e} s");
    }

    let mut passed = true;
    let mut delays = Vec::new();
    for (index, check) in search.checks.iter().enumerate() {
        let values = session.vector(check.output())?;
        let wave = Wave::new(&time, &values)?;
        let (vdd, thresholds) = (search.vdd, &search.thresholds);
        let delay = match check {
            Check::Capture { edge, clock, until, .. } => {
                constraint::capture(&wave, *edge, vdd, thresholds, clock.resolve(offset), until.resolve(offset))?
            }
            Check::LatchSetup { edge, data, closing, until, .. } => constraint::latch_setup(
                &wave,
                *edge,
                vdd,
                thresholds,
                data.resolve(offset),
                closing.resolve(offset),
                until.resolve(offset),
            )?,
            Check::Quiet { level, from, until, .. } => {
                if !constraint::quiet(&wave, *level, vdd, from.resolve(offset), until.resolve(offset))? {
                    passed = false;
                }
                delays.push(None);
                continue;
            }
        };
        match (delay, references) {
            (None, _) => passed = false,
            (Some(delay), Some(references)) => {
                let reference = references.get(index).copied().flatten().context("a capture check has no reference delay")?;
                if constraint::pushed_out(delay, reference) {
                    passed = false;
                }
            }
            (Some(_), None) => {}
        }
        delays.push(delay);
    }
    session.destroy_plots()?;
    Ok(Trial { passed, delays })
}

/// Runs one search on the loaded circuit. Simulator errors end the job; a search that does not
/// bracket or runs out of halvings is a result with its reason.
pub fn run(session: &mut Session, search: &Search) -> Result<SearchResult> {
    let limits = Limits { halvings: search.halvings, resolution: search.resolution };
    let mut references: Option<Vec<Option<f64>>> = None;
    let mut trials = 0;
    let mut simulator_error = None;
    let mut last_offset = search.high;
    let mut pass = |offset: f64| -> Result<bool> {
        trials += 1;
        last_offset = offset;

        // the first trial is the long offset, which sets the references
        let trial = match &references {
            None if offset != search.high => bail!("the first trial must be the long offset"),
            None => run_trial(session, search, offset, None),
            Some(references) => run_trial(session, search, offset, Some(references)),
        };
        match trial {
            Ok(trial) => {
                if references.is_none() && trial.passed {
                    references = Some(trial.delays);
                }
                Ok(trial.passed)
            }
            Err(error) => {
                let message = format!("{error:#}");
                simulator_error = Some(error);
                bail!("{message}")
            }
        }
    };
    let found = bisect::bisect_guessed(search.low, search.high, search.guess, &limits, &mut pass);
    if let Some(error) = simulator_error {
        return Err(error.context(format!("{}: the trial at offset {last_offset:e} s did not run", search.name)));
    }
    let references = references.unwrap_or_default();
    Ok(match found {
        Ok(found) => SearchResult { value: Some(found.value), failing: Some(found.failing), references, trials: found.trials, failure: None },
        Err(error) => SearchResult { value: None, failing: None, references, trials, failure: Some(format!("{error:#}")) },
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_stop_half_a_step_past_the_last_breakpoint_moves_a_quarter_step() {
        let step = 1e-11;
        // the trial of tests/ngspice_final_step.rs: RESET_B's ramp ends at 12.4125 ns
        let breakpoints = [0.0, 6.2875e-9, 8.1625e-9, 1.05375e-8, 1.24125e-8];
        let moved = clear_stop(1.35175e-8, &breakpoints, step);
        assert!((moved - 1.352e-8).abs() < 1e-21, "{moved:e}");
        // in either order of the breakpoints
        let mut reversed = breakpoints;
        reversed.reverse();
        assert_eq!(clear_stop(1.35175e-8, &reversed, step), moved);

        // just inside and just past the band of a twentieth of a step either side of the half
        assert_ne!(clear_stop(1.24125e-8 + 110.46 * step, &breakpoints, step), 1.24125e-8 + 110.46 * step);
        assert_eq!(clear_stop(1.24125e-8 + 110.44 * step, &breakpoints, step), 1.24125e-8 + 110.44 * step);
        assert_ne!(clear_stop(1.24125e-8 + 110.54 * step, &breakpoints, step), 1.24125e-8 + 110.54 * step);
        assert_eq!(clear_stop(1.24125e-8 + 110.56 * step, &breakpoints, step), 1.24125e-8 + 110.56 * step);

        // a whole number of steps, a breakpoint after the stop, and no breakpoint at all
        assert_eq!(clear_stop(1.35125e-8, &breakpoints, step), 1.35125e-8);
        assert_eq!(clear_stop(1.35175e-8, &[1.24125e-8, 2.0e-8], step), moved);
        assert_eq!(clear_stop(1.35175e-8, &[0.0, 2.0e-8], step), 1.35175e-8);
        assert_eq!(clear_stop(1.35175e-8, &[], step), 1.35175e-8);
    }

    fn thresholds() -> Thresholds {
        crate::measure::tests::thresholds(1.0)
    }

    // a high pulse whose width is the offset
    fn pulse() -> SearchSource {
        SearchSource {
            name: "v_clk".into(),
            initial: false,
            edges: vec![
                SearchEdge { cross: Time::fixed(1.0), time: 0.4, level: true },
                SearchEdge { cross: Time::moving(1.0, 1.0), time: 0.4, level: false },
            ],
        }
    }

    #[test]
    fn a_wide_pulse_reaches_both_rails() {
        let pairs = pwl(&pulse(), 1.0, 1.8, &thresholds()).unwrap();
        let expected = [(0.0, 0.0), (0.8, 0.0), (1.2, 1.8), (1.8, 1.8), (2.2, 0.0)];
        assert_eq!(pairs.len(), expected.len());
        for (got, want) in pairs.iter().zip(expected) {
            assert!((got.0 - want.0).abs() < 1e-12 && got.1 == want.1, "{pairs:?}");
        }
    }

    #[test]
    fn a_pulse_shorter_than_its_edges_is_a_runt() {
        // 50 percent points 0.2 apart on 0.4 ramps: the lines meet at three quarters of the swing
        let pairs = pwl(&pulse(), 0.2, 1.8, &thresholds()).unwrap();
        assert_eq!(pairs.len(), 4);
        let (meet, volts) = pairs[2];
        assert!((meet - 1.1).abs() < 1e-12 && (volts - 1.35).abs() < 1e-12, "{pairs:?}");
        assert!((pairs[3].0 - 1.4).abs() < 1e-12 && pairs[3].1 == 0.0, "{pairs:?}");
    }

    #[test]
    fn edges_out_of_order_fail() {
        assert!(pwl(&pulse(), -0.3, 1.8, &thresholds()).is_err());
    }

    #[test]
    fn an_edge_to_the_same_level_fails() {
        let mut source = pulse();
        source.edges[1].level = true;
        assert!(pwl(&source, 1.0, 1.8, &thresholds()).is_err());
    }

    #[test]
    fn moving_times_follow_the_offset() {
        assert_eq!(Time::moving(2.0, -1.0).resolve(0.5), 1.5);
        assert_eq!(Time::fixed(2.0).resolve(0.5), 2.0);
    }

    #[test]
    fn a_held_time_takes_the_later_of_its_two() {
        let held = Time::moving(2.0, 1.0).or_fixed(3.0);
        assert_eq!(held.resolve(0.5), 3.0);
        assert_eq!(held.resolve(1.5), 3.5);
        assert_eq!(Time::moving(2.0, 1.0).or_fixed(3.0).or_fixed(2.5), held);
        assert_eq!(Time::moving(2.0, 1.0).or_fixed(2.5).or_fixed(3.0), held);
        assert_eq!(held.after(0.25).resolve(0.5), 3.25);
        assert_eq!(held.after(0.25).resolve(1.5), 3.75);
    }

    #[test]
    fn a_time_without_a_hold_reads_and_writes_as_before() {
        let text = serde_json::to_string(&Time::moving(2.0, -1.0)).unwrap();
        assert_eq!(text, r#"{"at":2.0,"shift":-1.0}"#);
        assert_eq!(serde_json::from_str::<Time>(&text).unwrap(), Time::moving(2.0, -1.0));
        let held: Time = serde_json::from_str(r#"{"at":2.0,"shift":1.0,"not_before":3.0}"#).unwrap();
        assert_eq!(held.resolve(0.5), 3.0);
    }

    #[test]
    fn a_result_fits_only_when_whole() {
        let good = SearchResult { value: Some(0.2), failing: Some(0.1), references: vec![Some(0.3), None], trials: 5, failure: None };
        assert!(good.fits());
        assert!(!SearchResult { failing: Some(0.3), ..good.clone() }.fits());
        assert!(!SearchResult { value: None, ..good.clone() }.fits());
        assert!(SearchResult { value: None, failing: None, failure: Some("no bracket".into()), ..good.clone() }.fits());
        assert!(!SearchResult { failure: Some("both".into()), ..good }.fits());
    }
}
