use std::collections::BTreeSet;
use std::io::IsTerminal;
use std::path::PathBuf;

use anyhow::{Context, Result, bail};

use super::plan::{Planned, Prepared, Purpose};
use super::{CellRun, Options, Setting, bits, found_key};
use crate::arcs::refine::short;
use crate::arcs::CellList;
use crate::arcs::stimulus::{self, Target};
use crate::jobs::{Job, JobResult};
use crate::jobs::cache::{Cache, KeyContext, Stored, key};
use crate::scratch::ScratchFolder;
use crate::jobs::pool::{self, Pool};
use crate::kit::models::{contents_digest, loaded_files};
use crate::measure::Edge;
use crate::measure::constraint::BAND;

#[derive(Debug, Default)]
pub(super) struct Counts {
    /// Transients of every round so far, cached or not.
    pub planned: usize,
    /// The same transients weighted by their steps (`measure::solver::weight`), against the
    /// list's budget, and those of the step refinement against its reserve.
    pub weighted: f64,
    pub reserve_used: f64,
    pub simulated_jobs: usize,
    pub cached_jobs: usize,
}

/// The workers, in a run folder of their own, and the cache in front of them.
pub(super) struct Simulator {
    pool: Pool,
    cache: Cache,
    key_context: KeyContext,
    terminal: bool,
    cached_only: bool,
    pub counts: Counts,
    // dropped last, after the pool's workers have ended
    _folder: ScratchFolder,
}

impl Simulator {
    pub fn start(options: &Options, prepared: &Prepared) -> Result<Simulator> {
        let mut decks = Vec::new();
        for cell in &prepared.cells {
            decks.extend([&cell.timing_deck, &cell.leakage_deck].into_iter().chain(cell.capacitance_decks.iter().map(|(_, deck, _)| deck)));
            decks.extend((!cell.constraint_deck.is_empty()).then_some(&cell.constraint_deck));
        }
        let mut simulator = Simulator::over(options, decks.into_iter().map(String::as_str), "run")?;
        simulator.cached_only = prepared.cached_only;
        Ok(simulator)
    }

    /// Workers and cache for jobs on the given decks, whose loaded files key the results.
    pub fn over<'a>(options: &Options, decks: impl IntoIterator<Item = &'a str>, name: &str) -> Result<Simulator> {
        let mut files = BTreeSet::new();
        for deck in decks {
            files.extend(loaded_files(deck)?);
        }
        let files: Vec<PathBuf> = files.into_iter().collect();
        let folder = ScratchFolder::inside(&options.root.join("build/run"), name)?;
        let pool = Pool { exe: options.exe.clone(), run_dir: folder.path().to_path_buf(), workers: options.jobs.max(1) };
        let key_context = KeyContext { ngspice_version: pool.ngspice_version()?, files_digest: contents_digest(&files)? };
        let cache = Cache::new(&options.cache)?;
        Ok(Simulator { pool, cache, key_context, terminal: std::io::stderr().is_terminal(), cached_only: false, counts: Counts::default(), _folder: folder })
    }

    /// Outcomes of a round's jobs, in order: from the cache where it holds them, else from the
    /// workers. A round past the list's budget stops before anything is simulated.
    pub fn run(&mut self, round: usize, jobs: &[Planned], list: &CellList, options: &Options) -> Result<Vec<pool::Outcome>> {
        let count: usize = jobs.iter().map(|planned| planned.job.planned()).sum();
        let weighted: f64 = jobs.iter().map(|planned| planned.job.weighted()).sum();
        within(&format!("round {round}"), weighted, self.counts.weighted, "budget", list.budget, &options.cell_list.display())?;
        self.counts.planned += count;
        self.counts.weighted += weighted;
        let jobs: Vec<&Job> = jobs.iter().map(|planned| &planned.job).collect();
        self.outcomes(&jobs, self.counts.planned - count)
    }

    /// A job's result as the cache holds it.
    pub fn stored(&self, job: &Job) -> Stored {
        self.cache.stored(&key(job, &self.key_context), job)
    }

    /// Outcomes of jobs in order, from the cache where it holds them, else from the workers.
    /// Progress counts from `before`, the transients of earlier rounds.
    pub fn outcomes(&mut self, jobs: &[&Job], before: usize) -> Result<Vec<pool::Outcome>> {
        let planned = before + jobs.iter().map(|job| job.planned()).sum::<usize>();
        let keys: Vec<String> = jobs.iter().map(|job| key(job, &self.key_context)).collect();
        let mut outcomes: Vec<Option<pool::Outcome>> = jobs.iter().zip(&keys).map(|(job, k)| self.cache.get(k, job).map(Ok)).collect();
        let missing: Vec<usize> = (0..jobs.len()).filter(|&i| outcomes[i].is_none()).collect();
        if self.cached_only && !missing.is_empty() {
            bail!("{} of {} jobs are not in the cache (first: {}), and this run simulates nothing", missing.len(), jobs.len(), jobs[missing[0]].id);
        }
        self.counts.cached_jobs += jobs.len() - missing.len();
        self.counts.simulated_jobs += missing.len();
        let missing_points: usize = missing.iter().map(|&i| jobs[i].planned()).sum();
        let mut done = planned - missing_points;
        let mut last_tenth = 0;
        let terminal = self.terminal;
        progress(done, planned, terminal, &mut last_tenth);
        let fresh = self.pool.run(missing.iter().map(|&i| jobs[i].clone()).collect(), &mut |points| {
            done += points;
            progress(done, planned, terminal, &mut last_tenth);
        });
        for (&i, outcome) in missing.iter().zip(fresh) {
            if let Ok(result) = &outcome {
                self.cache.put(&keys[i], jobs[i], result)?;
            }
            outcomes[i] = Some(outcome);
        }
        Ok(outcomes.into_iter().map(|outcome| outcome.expect("every job has an outcome")).collect())
    }
}

/// Fails when `cost` transients after `used` would pass `limit`; exactly at the limit is within.
pub(super) fn within(what: &str, cost: f64, used: f64, name: &str, limit: usize, list: &impl std::fmt::Display) -> Result<()> {
    if !(cost >= 0.0 && cost.is_finite()) {
        bail!("{what} counts {cost} transients");
    }
    if used + cost > limit as f64 {
        bail!("{what} needs {cost:.0} transients at 10 ps after {used:.0} of the {name} of {limit} in {list}; nothing more was simulated and no library is written");
    }
    Ok(())
}

fn progress(done: usize, planned: usize, terminal: bool, last_tenth: &mut usize) {
    if terminal {
        eprint!("\rtransients {done}/{planned}");
        if done == planned {
            eprintln!();
        }
    } else {
        let tenth = if planned == 0 { 10 } else { done * 10 / planned };
        if tenth > *last_tenth || done == planned {
            *last_tenth = tenth;
            eprintln!("transients {done}/{planned}");
        }
    }
}

/// Results back to their cells. A failed job fails its cell; a crashed worker fails the run.
pub(super) fn store(cells: &mut [CellRun], jobs: &[Planned], outcomes: Vec<pool::Outcome>, setting: &Setting) -> Result<()> {
    let mut crashes = Vec::new();
    for (Planned { cell, job, purpose }, outcome) in jobs.iter().zip(outcomes) {
        let cell = &mut cells[*cell];
        match (outcome, purpose) {
            (Err(failure), _) if failure.crashed => crashes.push(format!("{}: {}", job.id, failure.message)),
            (Err(failure), Purpose::Constraint(_, points)) => {
                let at: Vec<String> = points.iter().map(|(related, constrained)| format!("({} ns{})", short(*related), constrained.map(|c| format!(", {} ns", short(c))).unwrap_or_default())).collect();
                cell.failure.get_or_insert(format!("{} at {}: {}", job.id, at.join(", "), failure.message));
            }
            (Err(failure), _) => {
                cell.failure.get_or_insert(format!("{}: {}", job.id, failure.message));
            }
            (Ok(result), Purpose::Capacitance(pin)) => {
                if let Err(error) = store_capacitance(cell, pin, &result, setting.vdd) {
                    cell.failure.get_or_insert(format!("{}: {error:#}", job.id));
                }
            }
            (Ok(result), Purpose::InputPower(pin)) => {
                cell.input_energy.insert(pin.clone(), result);
            }
            (Ok(result), Purpose::Leakage(number)) => {
                if let Err(error) = store_leakage(cell, *number, &result, setting) {
                    cell.failure.get_or_insert(format!("{}: {error:#}", job.id));
                }
            }
            (Ok(result), Purpose::Constraint(number, points)) => {
                for (&point, found) in points.iter().zip(result.searches) {
                    if let Some(reason) = &found.failure {
                        let (spec, _) = &cell.constraints[*number];
                        let at = point.1.map(|c| format!(", {c} ns")).unwrap_or_default();
                        cell.failure.get_or_insert(format!("{} at ({} ns{at}): {reason}", spec.label(), point.0));
                    }
                    cell.found.insert(found_key(*number, point), found);
                }
            }
            (Ok(result), Purpose::Timing(points)) => {
                for (&(slew, load), values) in points.iter().zip(result.points) {
                    cell.values.insert(bits(slew, load), values);
                }
            }
        }
    }
    if !crashes.is_empty() {
        bail!("{} job(s) crashed their worker, so no library is written:\n{}", crashes.len(), crashes.join("\n"));
    }
    Ok(())
}

fn store_capacitance(cell: &mut CellRun, pin: &str, result: &JobResult, vdd: f64) -> Result<()> {
    let (_, _, stimulus) = cell.capacitance_decks.iter().find(|(p, _, _)| p == pin).context("capacitance deck")?;
    let mut pair = [0.0; 2];
    for ((_, target), values) in stimulus.measures.iter().zip(&result.points[0]) {
        let Target::Capacitance { edge } = *target else { continue };

        // ngspice counts a source's current positive into its + terminal, so charging the pin reads negative
        let (slot, charge) = match edge {
            Edge::Rise => (0, -values[0]),
            Edge::Fall => (1, values[0]),
        };
        let farads = charge / vdd;
        if !(farads > 0.0) {
            bail!("pin {pin}: charge over swing gives {farads:e} F");
        }
        pair[slot] = farads * 1e12;
    }
    cell.capacitance.insert(pin.to_string(), pair);
    Ok(())
}

fn store_leakage(cell: &mut CellRun, number: usize, result: &JobResult, setting: &Setting) -> Result<()> {
    let state = cell.leakage_states.get(number).context("no such leakage state")?;
    let values = result.points.first().context("a leakage job has no point")?;
    let stimulus = stimulus::leakage_stimulus(&cell.description, &setting.thresholds, state, cell.grid.loads[0]);
    let mut watts = None;
    for ((_, target), values) in stimulus.measures.iter().zip(values) {
        match target {
            Target::Leakage => watts = Some(-values[0] * setting.vdd + values[1]),
            Target::Level { output, level } => {
                let off = if *level { setting.vdd - values[0] } else { values[1] };
                if off > BAND * setting.vdd {
                    bail!("{output} is not at {} in leakage state {}: it spans {:.3} to {:.3} V", u8::from(*level), state.when, values[0], values[1]);
                }
            }
            _ => {}
        }
    }
    let watts = watts.context("a leakage state has no static measure")?;
    if !(watts > 0.0) {
        bail!("leakage state {} draws {watts:e} W from its sources", state.when);
    }
    cell.leakage[number] = watts * 1e9;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_pass_exactly_at_its_limit_runs_and_one_past_it_stops() {
        assert!(within("move 1", 40.0, 60.0, "refinement reserve", 100, &"nokit.toml").is_ok());
        let error = within("move 1", 41.0, 60.0, "refinement reserve", 100, &"nokit.toml").unwrap_err();
        assert_eq!(format!("{error}"), "move 1 needs 41 transients at 10 ps after 60 of the refinement reserve of 100 in nokit.toml; nothing more was simulated and no library is written");
        assert!(within("the sigma samples", 0.0, 0.0, "budget", 0, &"nokit.toml").is_ok());
        assert!(within("move 1", 40.001, 60.0, "refinement reserve", 100, &"nokit.toml").is_err());
        for garbled in [f64::NAN, f64::INFINITY, -1.0] {
            assert!(within("the sigma samples", garbled, 0.0, "budget", 10, &"nokit.toml").is_err(), "{garbled}");
        }
    }
}
