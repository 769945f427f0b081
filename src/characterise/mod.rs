pub mod early_late;
pub mod fresh;
mod plan;
mod report;
pub mod sample;
pub mod sigma;
mod simulate;
pub mod storage;
mod tables;

use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::PathBuf;

use anyhow::{Context, Result};

use crate::arcs::Description;
use crate::arcs::constraint::ConstraintSpec;
use crate::arcs::refine::{ConstraintGrid, ConstraintPoint, Grid};
use crate::arcs::stimulus::{self, LeakageState, Stimulus, TimingSpec};
use crate::jobs::JobResult;
use crate::jobs::search::SearchResult;
use crate::kit::header::Header;
use crate::kit::netlist::Subckt;
use crate::measure::{Edge, Thresholds};

pub use plan::{KitPaths, Prepared, Tolerances, TrialDeck, prepare};

#[derive(Debug, Clone)]
pub struct Options {
    pub cell_list: PathBuf,
    pub root: PathBuf,
    pub pdk_root: PathBuf,
    pub exe: PathBuf,
    pub jobs: usize,
    pub cache: PathBuf,
    /// Folder for the library, the report and the extraction in place of the list's `out`, so
    /// that a study (the kit report, the solver floor) leaves the list's own run alone.
    pub out: Option<PathBuf>,
}

#[derive(Debug)]
pub struct Outcome {
    pub library: PathBuf,
    /// SHA-256 of the library text as this run wrote it.
    pub library_digest: String,
    pub report: PathBuf,
    pub left_out: Vec<(String, String)>,
    /// Cells whose sigma is left out, with the reason.
    pub sigma_left_out: Vec<(String, String)>,
    pub transients: usize,
    /// Transients weighted by their steps, and those of the step refinement.
    pub weighted: f64,
    pub reserve_used: f64,
    pub simulated_jobs: usize,
    pub cached_jobs: usize,
}

/// Plans the jobs, simulates them, builds the tables round by round until no interval misses, runs
/// the sigma samples with their step refinement, and writes the library and its report.
pub fn run(options: &Options) -> Result<Outcome> {
    run_prepared(options, &mut prepare(options)?)
}

/// The same run on a list that is already prepared, whose decks then stay at hand for the
/// caller's own studies.
pub fn run_prepared(options: &Options, prepared: &mut Prepared) -> Result<Outcome> {
    let mut simulator = nominal_rounds(options, prepared)?;
    sigma::run(options, prepared, &mut simulator)?;
    let built = tables::build(&prepared.cells, &prepared.setting);
    report::write(options, prepared, built, &simulator.counts)
}

/// The nominal run and the sigma samples of a list that has been characterised, every job read
/// back from the cache and nothing simulated or written, for checks of the written library.
pub fn read_back(options: &Options) -> Result<Prepared> {
    read_back_counted(options).map(|(prepared, _)| prepared)
}

fn read_back_counted(options: &Options) -> Result<(Prepared, simulate::Counts)> {
    let mut prepared = prepare(options)?;
    prepared.cached_only = true;
    let mut simulator = nominal_rounds(options, &mut prepared)?;
    sigma::run(options, &mut prepared, &mut simulator)?;
    Ok((prepared, simulator.counts))
}

/// The nominal run alone, with no sigma samples and nothing written, for studies of the sample
/// decks that set their own steps.
pub fn run_nominal(options: &Options, prepared: &mut Prepared) -> Result<()> {
    nominal_rounds(options, prepared).map(|_| ())
}

fn nominal_rounds(options: &Options, prepared: &mut Prepared) -> Result<simulate::Simulator> {
    let mut simulator = simulate::Simulator::start(options, prepared)?;
    for round in 0.. {
        let jobs = plan::round(prepared, round)?;
        if jobs.is_empty() {
            break;
        }
        let outcomes = simulator.run(round, &jobs, &prepared.list, options)?;
        simulate::store(&mut prepared.cells, &jobs, outcomes, &prepared.setting)?;
        tables::refine(&mut prepared.cells, &prepared.setting, round, prepared.list.refine_rounds);
    }
    Ok(simulator)
}

/// One cell through the run: its decks, its grid as refined so far and every result.
struct CellRun {
    description: Description,
    subckt: Subckt,
    area: f64,
    timings: Vec<TimingSpec>,
    outputs: Vec<String>,
    grid: Grid,
    timing_deck: String,
    capacitance_decks: Vec<(String, String, Stimulus)>,
    capacitance_load: f64,
    /// Constraint specs with the kit's template and grid of their table.
    constraints: Vec<(ConstraintSpec, KitGrid)>,
    constraint_deck: String,
    /// The grid of each constraint table by its name, the kit's refined where it needs points.
    constraint_grids: BTreeMap<String, ConstraintGrid>,
    /// Each table's grid as it stood when its last round was checked, every point with results,
    /// from which the searches of new points take their guessed brackets.
    constraint_known: BTreeMap<String, ConstraintGrid>,
    /// Search results by spec number and point.
    found: BTreeMap<(usize, u64, Option<u64>), SearchResult>,
    /// Intervals of constraint tables whose centre was checked, by table name and bounds.
    constraint_checked: BTreeSet<(String, (u64, u64, u64, u64))>,
    /// Intervals of two axes judged at their dense points (`ConstraintInterval::checks`), since
    /// their centre stood past 0.8 of the bound after `refine_rounds`.
    constraint_dense: BTreeSet<(String, (u64, u64, u64, u64))>,
    /// Every interval marked in any round, split or not.
    constraint_marks: Vec<tables::ConstraintMark>,
    /// The marks of intervals that the final grids hold, each within the bound, described.
    constraint_misses_left: Vec<String>,
    constraint_rounds: usize,
    constraints_done: bool,
    /// Output power tables: timing index, output edge and the kit's grid.
    output_power: Vec<(usize, Edge, KitGrid)>,
    /// Input power: pin, its kit grids for rise and fall, and the energies found at each slew.
    input_power: Vec<(String, KitGrid, KitGrid)>,
    input_energy: BTreeMap<String, JobResult>,
    leakage_states: Vec<LeakageState>,
    leakage_deck: String,
    leakage: Vec<f64>,
    saves: Vec<String>,
    values: HashMap<(u64, u64), Vec<Vec<f64>>>,
    checked: BTreeSet<(u64, u64, u64, u64)>,
    capacitance: BTreeMap<String, [f64; 2]>,
    misses_left: Vec<String>,
    /// Samples, steps and judgements of the sigma run, once it has run.
    sigma: Option<sigma::CellSigma>,
    rounds: usize,
    transients: usize,
    failure: Option<String>,
    done: bool,
}

impl CellRun {
    /// Whether the timing grid is still refined.
    fn active(&self) -> bool {
        !self.done && self.failure.is_none()
    }

    /// Whether the constraint grids are still refined.
    fn constraints_active(&self) -> bool {
        !self.constraints_done && self.failure.is_none() && !self.constraints.is_empty()
    }
}

/// The key of a search result: spec number and point.
fn found_key(number: usize, (related, constrained): ConstraintPoint) -> (usize, u64, Option<u64>) {
    (number, related.to_bits(), constrained.map(f64::to_bits))
}

struct Setting {
    header: Header,
    thresholds: Thresholds,
    vdd: f64,
}

impl Setting {
    fn stimulus(&self, cell: &CellRun, slew: f64, load: f64) -> Stimulus {
        stimulus::timing_stimulus(&cell.description, &self.thresholds, slew, load, true)
    }

    /// The same transient without energy windows, for sample decks, which write no power.
    fn sample_stimulus(&self, cell: &CellRun, slew: f64, load: f64) -> Stimulus {
        stimulus::timing_stimulus(&cell.description, &self.thresholds, slew, load, false)
    }
}

/// Template and index of a kit table that we fill with our own values.
#[derive(Debug, Clone, PartialEq)]
struct KitGrid {
    template: String,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
}

fn bits(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

/// The grid value that a kit index value names: the kit writes the same slews and loads with
/// other roundings in its power tables (0.0230505800 and 0.0230506000).
fn on_grid(axis: &[f64], value: f64) -> Result<f64> {
    axis.iter()
        .copied()
        .find(|&x| (x - value).abs() <= 1e-4 * value.abs().max(1e-9))
        .with_context(|| format!("{value} is not a point of the grid {axis:?}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_index_values_find_their_grid_point() {
        let axis = [0.0005, 0.0013351700, 0.0035653300];
        assert_eq!(on_grid(&axis, 0.0013351650).unwrap(), 0.0013351700);
        assert_eq!(on_grid(&axis, 0.0005).unwrap(), 0.0005);
        assert!(on_grid(&axis, 0.0014).is_err());
        assert!(on_grid(&axis, f64::NAN).is_err());
    }
}
